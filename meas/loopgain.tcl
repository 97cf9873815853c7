source [file join [file dirname [file normalize [info script]]] common.tcl]

# both probe currents are positive in the direction of loop flow, from the
# returning side y into the break and on into the input side x, which makes
# T positive at low frequency for a negative-feedback loop

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0.0} {
        error "division by a zero phasor"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc read_tones {path} {
    set tones {}
    foreach record [read_records $path 9 "9 fields (frequency, then vx vy ix iy as real and imaginary parts)"] {
        lassign $record number fields
        if {[catch {
            set row {}
            foreach field $fields {
                lappend row [parse_number $field]
            }
        } message]} {
            error "$path:$number: $message"
        }
        if {[lindex $row 0] <= 0.0} {
            error "$path:$number: tone frequency must be positive"
        }
        lappend tones $row
    }
    return [lsort -real -index 0 $tones]
}

# double injection after Middlebrook, Tv = -vy/vx, Ti = -iy/ix, T = (Tv Ti - 1) / (Tv + Ti + 2)
proc loop_gain {row} {
    lassign $row frequency vxr vxi vyr vyi ixr ixi iyr iyi
    set tv [complex_divide [list [expr {-$vyr}] [expr {-$vyi}]] [list $vxr $vxi]]
    set ti [complex_divide [list [expr {-$iyr}] [expr {-$iyi}]] [list $ixr $ixi]]
    lassign [complex_multiply $tv $ti] product_re product_im
    set numerator [list [expr {$product_re - 1.0}] $product_im]
    set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                          [expr {[lindex $tv 1] + [lindex $ti 1]}]]
    return [complex_divide $numerator $denominator]
}

proc loop_margin {path} {
    set tones [read_tones $path]
    if {[llength $tones] < 2} {
        error "$path holds [llength $tones] tones, at least 2 are needed"
    }

    set frequencies {}
    set magnitudes {}
    set phases {}
    set previous ""
    foreach row $tones {
        set frequency [lindex $row 0]
        if {$frequency == $previous} {
            error "$path: tone at $frequency Hz appears twice"
        }
        set previous $frequency
        if {[catch {loop_gain $row} gain]} {
            error "$path: tone at [format %.6g $frequency] Hz: $gain"
        }
        lassign $gain real imag
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude == 0.0} {
            error "$path: loop gain is zero at $frequency Hz"
        }
        set phase [expr {atan2($imag, $real) * 180.0 / acos(-1.0)}]
        if {[llength $phases]} {
            set last [lindex $phases end]
            set phase [expr {$phase - 360.0 * round(($phase - $last) / 360.0)}]
        }
        lappend frequencies $frequency
        lappend magnitudes $magnitude
        lappend phases $phase
    }

    # every downward crossing is judged, and the one with the least margin is printed
    set margin ""
    for {set i 1} {$i < [llength $frequencies]} {incr i} {
        set above [expr {log([lindex $magnitudes $i-1])}]
        set below [expr {log([lindex $magnitudes $i])}]
        if {$above < 0.0 || $below >= 0.0} {
            continue
        }
        set share [expr {$above / ($above - $below)}]
        set low [expr {log([lindex $frequencies $i-1])}]
        set high [expr {log([lindex $frequencies $i])}]
        set crossing [expr {exp($low + $share * ($high - $low))}]
        set phase [expr {[lindex $phases $i-1] + $share * ([lindex $phases $i] - [lindex $phases $i-1])}]
        set candidate [expr {180.0 + $phase}]
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set unity $crossing
        }
    }
    if {$margin eq ""} {
        error "$path: |T| does not fall through unity between [format %.4g [lindex $frequencies 0]] and [format %.4g [lindex $frequencies end]] Hz"
    }

    # a loop with its probe signs reversed would otherwise read as a large margin
    if {$margin > 180.0} {
        error "$path: phase of T at unity is [format %+.1f [expr {$margin - 180.0}]] degrees, which no negative-feedback loop has, so a probe sign is reversed"
    }

    return [list $margin $unity]
}

proc main {arguments} {
    if {[llength $arguments] > 1} {
        error "usage: loopgain.tcl ?file?"
    }
    if {[llength $arguments] == 1} {
        set path [lindex $arguments 0]
    } else {
        set path [run_file loopgain.txt]
    }

    lassign [loop_margin $path] margin unity
    print_figure pm_deg $margin
    print_figure unity_hz $unity
}

# the procs above are shared with stability.tcl, which sources this file
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    run_main {main $argv}
}
