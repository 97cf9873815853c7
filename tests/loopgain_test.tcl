source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas loopgain.tcl]
set work [work_folder loopgain]
set pi [expr {acos(-1.0)}]

proc loopgain {path} {
    lassign [run_script tclsh $::script $path] code out err
    if {$code != 0} {
        return "exit $code: $err"
    }
    if {![regexp {^pm_deg = (\S+)\nunity_hz = (\S+)$} $out -> margin unity]} {
        return "unexpected output: $out"
    }
    return [list $margin $unity]
}

proc refused {path} {
    lassign [run_script tclsh $::script $path] code out err
    return [list [expr {$code != 0}] [string length $out] [llength [split $err \n]]]
}

# complex arithmetic on {re im} pairs
proc complex_add {a b} {list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]}

proc complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc complex_negate {a} {list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]}

# two-pole loop T = a0 / ((1 + s/p1)(1 + s/p2)), poles in Hz
proc two_pole {a0 p1 p2 frequency} {
    set denominator [complex_multiply [list 1.0 [expr {$frequency / $p1}]] [list 1.0 [expr {$frequency / $p2}]]]
    complex_divide [list $a0 0.0] $denominator
}

proc three_pole {a0 p1 frequency} {
    set pole [list 1.0 [expr {$frequency / $p1}]]
    complex_divide [list $a0 0.0] [complex_multiply $pole [complex_multiply $pole $pole]]
}

# unity crossing and margin of the two-pole loop in closed form
proc two_pole_margin {a0 p1 p2} {
    set b [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
    set a [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
    set c [expr {1.0 - $a0 * $a0}]
    set unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($unity / $p1) + atan($unity / $p2)) * 180.0 / $::pi}]
    list $margin $unity
}

# the break sees a returning side of source impedance zs and a loop input of
# load impedance zl, and the gain a behind zs is chosen so that the true
# return ratio a zl / (zs + zl) equals the wanted loop gain
# both probe currents point in the direction of loop flow
proc probe_line {frequency gain zs zl} {
    set ratio [complex_divide [complex_add $zs $zl] $zl]
    set a [complex_multiply $gain $ratio]
    set tv [complex_add $a [complex_divide $zs $zl]]

    set vz [list 2e-3 [expr {1e-3 * sin($frequency * 1e-7)}]]
    set vx [complex_divide $vz [complex_add {1.0 0.0} $tv]]
    set vy [complex_negate [complex_multiply $tv $vx]]

    set iz {1e-6 0.0}
    set admittance [complex_add [complex_divide {1.0 0.0} $zl] [complex_divide [complex_add {1.0 0.0} $a] $zs]]
    set v [complex_divide $iz $admittance]
    set ix [complex_divide $v $zl]
    set iy [complex_negate [complex_divide [complex_multiply $v [complex_add {1.0 0.0} $a]] $zs]]

    return [format "%.6e %s" $frequency [join [lmap value [concat $vx $vy $ix $iy] {format %.15e $value}]]]
}

# resistive return side, load of resistance and capacitance
proc impedances {frequency rs rl cl} {
    set zs [list $rs 0.0]
    set omega [expr {2.0 * $::pi * $frequency}]
    set zl [complex_divide [list $rl 0.0] [list 1.0 [expr {$omega * $rl * $cl}]]]
    list $zs $zl
}

proc write_tones {name frequencies gain_command rs rl cl} {
    set path [file join $::work $name]
    set channel [open $path w]
    foreach frequency $frequencies {
        lassign [impedances $frequency $rs $rl $cl] zs zl
        puts $channel [probe_line $frequency [{*}$gain_command $frequency] $zs $zl]
    }
    close $channel
    return $path
}

# tones at harmonics of a 300 ns window
set harmonics {}
for {set n 1} {$n <= 30} {incr n} {
    lappend harmonics [expr {$n * 1e7 / 3.0}]
}

set dense {}
for {set n 0} {$n <= 60} {incr n} {
    lappend dense [expr {1e5 * 10.0 ** ($n / 20.0)}]
}

proc within {measured expected tolerance} {
    expr {abs($measured - $expected) <= $tolerance ? "ok" : "$measured against $expected"}
}

proc check {result expected} {
    if {[llength $result] != 2 || ![string is double [lindex $result 0]]} {
        return $result
    }
    lassign $result margin unity
    lassign $expected margin_expected unity_expected
    list [within $margin $margin_expected 0.5] \
         [within [expr {$unity / $unity_expected}] 1.0 0.02]
}

# known loops

set both [write_tones both.txt $harmonics {two_pole 1000.0 3e4 4e7} 2e3 1e5 0.5e-12]
set voltage [write_tones voltage.txt $harmonics {two_pole 1000.0 3e4 4e7} 2e3 1e15 0.0]

test loopgain-both-finite {two-pole loop, both injections finite} -body {
    check [loopgain $both] \
          [two_pole_margin 1000.0 3e4 4e7]
} -result {ok ok}

test loopgain-voltage-only {high-impedance loop input, Ti is almost infinite} -body {
    check [loopgain $voltage] \
          [two_pole_margin 1000.0 3e4 4e7]
} -result {ok ok}

test loopgain-current-only {current-source return, Tv is almost infinite} -body {
    check [loopgain [write_tones current.txt $harmonics {two_pole 1000.0 3e4 4e7} 1e15 1e5 0.5e-12]] \
          [two_pole_margin 1000.0 3e4 4e7]
} -result {ok ok}

test loopgain-low-margin {second pole near the crossing} -body {
    check [loopgain [write_tones low.txt $harmonics {two_pole 2000.0 1e4 1.2e7} 5e3 2e5 1e-12]] \
          [two_pole_margin 2000.0 1e4 1.2e7]
} -result {ok ok}

test loopgain-margin-value {the two-pole case has a margin of about 58 degrees at 25 MHz} -body {
    lassign [loopgain $both] margin unity
    list [format %.0f $margin] [format %.2g $unity]
} -result {58 2.5e+07}

test loopgain-unwrapped {three-pole loop whose phase passes -180 degrees before unity} -body {
    set a0 30.0
    set p1 1e6
    set unity [expr {$p1 * sqrt($a0 ** (2.0 / 3.0) - 1.0)}]
    set margin [expr {180.0 - 3.0 * atan($unity / $p1) * 180.0 / $pi}]
    check [loopgain [write_tones three.txt $dense [list three_pole $a0 $p1] 2e3 1e5 0.2e-12]] \
          [list $margin $unity]
} -result {ok ok}

# lines built from chosen values of T, with Ti near infinity
proc write_gains {name rows} {
    set path [file join $::work $name]
    set channel [open $path w]
    foreach {frequency magnitude phase} $rows {
        set angle [expr {$phase * $::pi / 180.0}]
        set gain [list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
        puts $channel [format "%.6e 1 0 %.15e %.15e 1 0 -1e12 0" $frequency {*}[complex_negate $gain]]
    }
    close $channel
    return $path
}

test loopgain-two-crossings-worst-first {the lower crossing has the smaller margin} -body {
    loopgain [write_gains first.txt {1e6 2.0 -150 4e6 0.5 -150 9e6 2.0 -100 16e6 0.5 -100}]
} -result {30 2e+06}

test loopgain-two-crossings-worst-last {the upper crossing has the smaller margin} -body {
    loopgain [write_gains last.txt {1e6 2.0 -100 4e6 0.5 -100 9e6 2.0 -150 16e6 0.5 -150}]
} -result {30 1.2e+07}

# loops that must be refused

test loopgain-above-unity {|T| stays above unity at every tone} -body {
    refused [write_tones above.txt [lrange $harmonics 0 5] {two_pole 1000.0 3e4 4e7} 2e3 1e5 0.5e-12]
} -result {1 0 1}

test loopgain-below-unity {|T| stays below unity at every tone} -body {
    refused [write_tones below.txt $harmonics {two_pole 1.0 3e4 4e7} 2e3 1e5 0.5e-12]
} -result {1 0 1}

set good [split [string trim [read_file $both]] \n]

proc write_lines {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test loopgain-reversed {vy of the wrong sign gives positive feedback at low frequency} -body {
    set lines [split [string trim [read_file $voltage]] \n]
    refused [write_lines reversed.txt [lmap line $lines {
        lassign $line frequency vxr vxi vyr vyi ixr ixi iyr iyi
        list $frequency $vxr $vxi [expr {-$vyr}] [expr {-$vyi}] $ixr $ixi $iyr $iyi
    }]]
} -result {1 0 1}

test loopgain-short-line {a line with eight fields} -body {
    refused [write_lines short.txt [lreplace $good 3 3 [lrange [lindex $good 3] 0 7]]]
} -result {1 0 1}

test loopgain-garbled {a field that is not a number} -body {
    refused [write_lines garbled.txt [lreplace $good 3 3 [lreplace [lindex $good 3] 2 2 1.2.3]]]
} -result {1 0 1}

test loopgain-nan {a NaN phasor} -body {
    refused [write_lines nan.txt [lreplace $good 3 3 [lreplace [lindex $good 3] 5 5 nan]]]
} -result {1 0 1}

test loopgain-zero-vx {a zero phasor at the loop input} -body {
    refused [write_lines zero.txt [lreplace $good 3 3 [lreplace [lindex $good 3] 1 2 0 0]]]
} -result {1 0 1}

test loopgain-one-tone {a single tone} -body {
    refused [write_lines one.txt [lrange $good 0 0]]
} -result {1 0 1}

test loopgain-missing {no such file} -body {
    refused [file join $work absent.txt]
} -result {1 0 1}

test loopgain-run-folder {reads loopgain.txt from SIGNOFF_DIR} -body {
    file copy -force $both [file join $work loopgain.txt]
    lassign [run_script env SIGNOFF_DIR=$work tclsh $script] code out err
    list $code [regexp {^pm_deg = \S+\nunity_hz = \S+$} $out]
} -result {0 1}

file delete -force $work
cleanupTests
