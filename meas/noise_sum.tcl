set boltzmann 1.380649e-23

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set value [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $value -> mantissa suffix]} {
        error "not a number: '$text'"
    }
    foreach {name factor} $scale {
        if {[string match "${name}*" $suffix]} {
            return [expr {$mantissa * $factor}]
        }
    }
    return [expr {double($mantissa)}]
}

proc check_positive {name value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$name must be a positive number, got '$value'"
    }
}

# differential, in V^2: 2 k T (Cs + Cp + Cin) / Cs^2
proc sampled_noise_v2 {cs cp cin temp_k} {
    global boltzmann
    check_positive cs $cs
    check_positive temp_k $temp_k
    foreach name {cp cin} {
        set value [set $name]
        if {![string is double -strict $value] || $value < 0} {
            error "$name must be a number not below zero, got '$value'"
        }
    }
    return [expr {2.0 * $boltzmann * $temp_k * ($cs + $cp + $cin) / ($cs * $cs)}]
}

# trapezoidal integral of a density in V^2/Hz from fmin to the last point
proc integrate_psd {freqs psd fmin} {
    if {[llength $freqs] != [llength $psd]} {
        error "frequency and density lists differ in length"
    }
    if {[llength $freqs] < 2} {
        error "need at least two points to integrate"
    }
    check_positive fmin $fmin
    set total 0.0
    set previous_f ""
    foreach f $freqs value $psd {
        check_positive frequency $f
        if {![string is double -strict $value] || $value < 0} {
            error "density must be a number not below zero, got '$value'"
        }
        if {$previous_f ne "" && $f <= $previous_f} {
            error "frequencies must rise, $f follows $previous_f"
        }
        if {$previous_f ne "" && $f > $fmin} {
            set low $previous_f
            set low_value $previous_value
            if {$low < $fmin} {
                set low_value [expr {$previous_value + ($value - $previous_value) * ($fmin - $low) / ($f - $low)}]
                set low $fmin
            }
            set total [expr {$total + 0.5 * ($value + $low_value) * ($f - $low)}]
        }
        set previous_f $f
        set previous_value $value
    }
    if {[lindex $freqs 0] > $fmin} {
        error "density starts at [lindex $freqs 0] Hz, above the lower limit $fmin Hz"
    }
    if {[lindex $freqs end] <= $fmin} {
        error "density ends below the lower limit $fmin Hz"
    }
    return $total
}

# two columns (frequency, density in V/sqrt(Hz)) as written by wrdata
proc read_spectrum {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set freqs {}
    set density {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2} {
            error "$path: expected two columns, got '$line'"
        }
        lassign $line f value
        if {![string is double -strict $f] || ![string is double -strict $value]} {
            error "$path: not numbers: '$line'"
        }
        lappend freqs $f
        lappend density $value
    }
    if {[llength $freqs] < 2} {
        error "$path: no spectrum"
    }
    return [list $freqs $density]
}

proc rss {args} {
    set total 0.0
    foreach value $args {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
        set total [expr {$total + $value * $value}]
    }
    return [expr {sqrt($total)}]
}

# joined, lower-case lines of one subcircuit
proc subckt_lines {netlist_text name} {
    set lines {}
    foreach line [split $netlist_text \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        set lower [string tolower $line]
        if {[regexp {^\.subckt\s+(\S+)} $lower -> found]} {
            set inside [expr {$found eq [string tolower $name]}]
            continue
        }
        if {$inside && [string match ".ends*" $lower]} {
            return $body
        }
        if {$inside && $lower ne "" && [string index $lower 0] ne "*"} {
            lappend body $lower
        }
    }
    error "no subcircuit $name in the netlist"
}

proc instance_parameters {fields} {
    set parameters {}
    foreach field $fields {
        if {[regexp {^([a-z_]+)=(.+)$} $field -> key value]} {
            dict set parameters $key [string trim $value "'\""]
        }
    }
    return $parameters
}

# hold capacitors (cap_mim_m3_1 between top and bottom plate), the plain
# capacitors on each top plate, and those across the hold capacitors, from the
# tatsu_core subcircuit
proc core_capacitors {netlist_text} {
    set result [dict create]
    foreach side {p n} {
        dict set result hold_$side {}
        dict set result wire_$side 0.0
        dict set result plate_$side 0.0
    }
    foreach line [subckt_lines $netlist_text tatsu_core] {
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 0]
        if {[string index $name 0] eq "x" && [lsearch -glob $fields "*cap_mim_m3_1"] == 3} {
            set nodes [lsort [lrange $fields 1 2]]
            foreach side {p n} {
                if {$nodes eq [lsort [list bot$side top$side]]} {
                    set parameters [instance_parameters [lrange $fields 4 end]]
                    set mf 1
                    if {[dict exists $parameters mf]} { set mf [dict get $parameters mf] }
                    if {![dict exists $parameters w] || ![dict exists $parameters l]} {
                        error "hold capacitor $name has no W or L"
                    }
                    dict lappend result hold_$side [list [dict get $parameters w] [dict get $parameters l] $mf]
                }
            }
        } elseif {[string index $name 0] eq "c" && [llength $fields] >= 4} {
            set nodes [lrange $fields 1 2]
            foreach side {p n} {
                if {"top$side" ni $nodes} continue
                set key [expr {"bot$side" in $nodes ? "plate_$side" : "wire_$side"}]
                set value [lindex $fields 3]
                regexp {^(?:c|value)=(.+)$} $value -> value
                dict set result $key [expr {[dict get $result $key] + [spice_number $value]}]
            }
        }
    }
    foreach side {p n} {
        if {[llength [dict get $result hold_$side]] == 0} {
            error "no cap_mim_m3_1 between top$side and bot$side in tatsu_core"
        }
    }
    return $result
}

# Magic's sky130 deck keeps the MiM plane out of the stack between metal3 and
# metal4, so it takes the metal4 over a cap_mim_m3_1's top-plate contact for
# wiring above the unit's own bottom plate, which is the device counted twice.
# The area term is the deck's metal4 to metal3 overlap. The edge term and the
# contact's inset from the drawn W fit the kit cell extracted alone at 5, 11.03,
# 18.8 and 20 um, and hold for square units only.
set own_overlap_area 84.03e-18
set own_overlap_edge 44.93e-18
set own_overlap_inset 0.39

proc own_plate_overlap {units} {
    global own_overlap_area own_overlap_edge own_overlap_inset
    set total 0.0
    foreach unit $units {
        lassign $unit width length mf
        foreach name {width length mf} {
            check_positive $name [set $name]
        }
        if {$width != $length} {
            error "unit of $width by $length um is not square, and the overlap is known for square units only"
        }
        set contact [expr {$width - $own_overlap_inset}]
        set unit_overlap [expr {$own_overlap_area * $contact * $contact + $own_overlap_edge * 4.0 * $contact}]
        set total [expr {$total + $mf * $unit_overlap}]
    }
    return $total
}

# real capacitance across one side's hold capacitor: the extracted
# plate-to-plate capacitance less the units' own overlap
proc plate_wiring {caps side} {
    set extracted [dict get $caps plate_$side]
    set own [own_plate_overlap [dict get $caps hold_$side]]
    set wiring [expr {$extracted - $own}]
    if {$wiring < 0} {
        error [format "the extraction puts %.2f fF across the hold capacitor of side %s, less than the units' own overlap of %.2f fF, so it no longer counts the device twice" \
            [expr {$extracted * 1e15}] $side [expr {$own * 1e15}]]
    }
    return $wiring
}
