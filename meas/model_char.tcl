# characterisation of the real-number model: sequences, tables and the file
# that model/tatsu_model.sv reads

# de bruijn sequence of order 2 over count symbols: every ordered pair once, cyclic
proc debruijn {count} {
    set sequence {}
    set work [lrepeat [expr {2 * $count + 1}] 0]
    debruijn_step $count 1 1 work sequence
    return $sequence
}

proc debruijn_step {count t p work_name sequence_name} {
    upvar 1 $work_name work $sequence_name sequence
    if {$t > 2} {
        if {2 % $p == 0} {
            lappend sequence {*}[lrange $work 1 $p]
        }
        return
    }
    lset work $t [lindex $work [expr {$t - $p}]]
    debruijn_step $count [expr {$t + 1}] $p work sequence
    for {set j [expr {[lindex $work [expr {$t - $p}]] + 1}]} {$j < $count} {incr j} {
        lset work $t $j
        debruijn_step $count [expr {$t + 1}] $t work sequence
    }
}

# dc levels, one per clock cycle, as pwl sources; each level starts 5 ns into
# its track phase and is held to the next
proc level_sources {values fclk vicm} {
    set period [expr {1.0 / $fclk}]
    set plus {}
    set minus {}
    set cycle 0
    foreach value $values {
        set high [expr {$vicm + $value / 2.0}]
        set low [expr {$vicm - $value / 2.0}]
        if {$cycle == 0} {
            lappend plus 0 $high
            lappend minus 0 $low
        } else {
            set start [expr {$cycle * $period + 5e-9}]
            lappend plus $start [lindex $plus end] [expr {$start + 2e-9}] $high
            lappend minus $start [lindex $minus end] [expr {$start + 2e-9}] $low
        }
        incr cycle
    }
    set format {}
    foreach {list name} [list $plus vinp $minus vinn] {
        set points {}
        foreach {time value} $list {
            lappend points [format "%.6e %.6f" $time $value]
        }
        append format "$name ${name}s 0 pwl([join $points { }])\n"
    }
    regsub -all {vinps} $format {inps} format
    regsub -all {vinns} $format {inns} format
    return $format
}

# rows of numbers with exactly count fields
proc read_numbers {path count layout} {
    set rows {}
    foreach record [read_records $path $count $layout] {
        lassign $record number fields
        set row {}
        foreach field $fields {
            if {[catch {parse_number $field} value]} {
                error "$path:$number: $value"
            }
            lappend row $value
        }
        lappend rows $row
    }
    return $rows
}

# named scalars, one "name value" a line
proc read_scalars {path names} {
    set values [dict create]
    foreach row [read_records $path 2 "'name value'"] {
        lassign $row number fields
        lassign $fields name text
        if {[catch {parse_number $text} value]} {
            error "$path:$number: $value"
        }
        dict set values $name $value
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "$path has no $name"
        }
    }
    return $values
}

# the source resistance of the fixture, which the pedestal run read from its
# resistors on the two inputs; the model takes one value for both
proc source_resistance {path} {
    set values [read_scalars $path {rinp_ohm rinn_ohm}]
    set plus [dict get $values rinp_ohm]
    set minus [dict get $values rinn_ohm]
    if {$plus <= 0.0 || $minus <= 0.0} {
        error "$path: a source resistance that is not positive, $plus and $minus ohm"
    }
    if {abs($plus - $minus) > 1e-6 * max($plus, $minus)} {
        error "$path: the sources differ, $plus ohm on inp and $minus ohm on inn"
    }
    return $plus
}

# the held error of each cycle of a level sequence, as a grid against the
# sample (rows) and the previous level (columns)
proc pedestal_grid {levels sequence rows first} {
    set count [llength $levels]
    set grid [dict create]
    set held [dict create]
    foreach row $rows {
        lassign $row cycle value
        dict set held [expr {int($cycle)}] $value
    }
    for {set cycle [expr {$first + 1}]} {$cycle < [llength $sequence]} {incr cycle} {
        if {![dict exists $held $cycle] || ![dict exists $held [expr {$cycle - 1}]]} {
            error "the pedestal run has no held sample in cycle $cycle or the one before"
        }
        set sample [lindex $levels [lindex $sequence $cycle]]
        set previous [dict get $held [expr {$cycle - 1}]]
        dict set grid [lindex $sequence $cycle],[lindex $sequence $cycle-1] \
            [list $sample $previous [dict get $held $cycle]]
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            if {![dict exists $grid $i,$j]} {
                error "the pedestal grid has a hole at sample [lindex $levels $i] after [lindex $levels $j]"
            }
        }
    }
    return $grid
}

# e(v), the ota input beyond its offset that holds the output at v, with 1/A
# linear between the gain table's points, as the model takes it
proc gain_error {table v} {
    set points [llength $table]
    if {$points < 2} {
        error "the gain table needs two points"
    }
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$first > 0.0 || $last < 0.0} {
        error "the gain table must span zero output"
    }
    if {$v < $first || $v > $last} {
        error "output $v lies outside the gain table, $first to $last"
    }
    return [expr {[gain_integral $table $v] - [gain_integral $table 0.0]}]
}

proc gain_integral {table v} {
    set total 0.0
    for {set i 0} {$i < [llength $table] - 1} {incr i} {
        lassign [lindex $table $i] x0 a0
        lassign [lindex $table $i+1] x1 a1
        if {$v <= $x0} {
            break
        }
        set end [expr {min($v, $x1)}]
        set a_end [expr {$a0 + ($a1 - $a0) * ($end - $x0) / ($x1 - $x0)}]
        set total [expr {$total + ($end - $x0) * (1.0 / $a0 + 1.0 / $a_end) / 2.0}]
    }
    return $total
}

# the devices of S1P, the nfets whose gate is g1 and that touch inp, with
# their nodes renamed for a deck of their own
proc s1_devices {netlist_text} {
    set devices {}
    foreach line [subckt_lines $netlist_text tatsu_core] {
        if {![regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*nfet\S*)(.*)$} $line -> name drain gate source bulk model rest]} {
            continue
        }
        if {$gate ne "g1" || ("inp" ni [list $drain $source])} {
            continue
        }
        set other [expr {$drain eq "inp" ? $source : $drain}]
        lappend devices "$name nin ng nbot 0 $model$rest"
        if {$other ne "botp"} {
            error "S1 device $name joins inp to $other, not to botp"
        }
    }
    if {[llength $devices] == 0} {
        error "no nfet with its gate on g1 touches inp in tatsu_core"
    }
    return $devices
}

# wiring capacitance on a bottom plate, the hold capacitors left out
proc bottom_wiring {netlist_text side} {
    set total 0.0
    foreach line [subckt_lines $netlist_text tatsu_core] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "c" || [llength $fields] < 4} {
            continue
        }
        if {"bot$side" ni [lrange $fields 1 2]} {
            continue
        }
        set value [lindex $fields 3]
        regexp {^(?:c|value)=(.+)$} $value -> value
        set total [expr {$total + [spice_number $value]}]
    }
    return $total
}

# the characterisation file: scalars, tables and the pedestal grid
proc write_char {path header scalars tables grid} {
    set text ""
    foreach line $header {
        append text "# $line\n"
    }
    foreach {name value} $scalars {
        if {![string is double -strict $value]} {
            error "scalar $name is not a number: '$value'"
        }
        append text [format "scalar %s %.9g\n" $name $value]
    }
    foreach {name rows} $tables {
        append text "table $name [llength $rows]\n"
        foreach row $rows {
            append text [format "%.6g %.9g\n" {*}$row]
        }
    }
    lassign $grid name xs ys values
    append text "grid $name [llength $xs] [llength $ys]\n"
    foreach x $xs row $values {
        foreach y $ys value $row {
            append text [format "%.6g %.6g %.9g\n" $x $y $value]
        }
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
