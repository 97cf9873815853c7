source [file join [file dirname [file normalize [info script]]] plotting.tcl]

# the next data line of a block, as its numbers; blank and comment lines in between are passed over
proc block_line {path lines numberVar width layout} {
    upvar 1 $numberVar number
    while {$number < [llength $lines]} {
        set line [string trim [lindex $lines $number]]
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path:$number: expected $layout, got '$line'"
        }
        if {[catch {lmap field $fields {parse_number $field}} numbers]} {
            error "$path:$number: $numbers"
        }
        return $numbers
    }
    error "$path: the file ends inside a block"
}

# scalars and tables of a characterisation file, as {scalars tables}; grids are read and left out
proc read_characterisation {path} {
    set lines [split [read_text $path] \n]
    set scalars [dict create]
    set tables [dict create]
    set names {}
    set number 0
    while {$number < [llength $lines]} {
        set line [string trim [lindex $lines $number]]
        incr number
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [lindex $fields 1]
        if {[lindex $fields 0] ni {scalar table grid}} {
            error "$path:$number: expected a scalar, table or grid line, got '$line'"
        }
        if {$name in $names} {
            error "$path:$number: $name is given twice"
        }
        lappend names $name
        switch -- [lindex $fields 0] {
            scalar {
                if {[llength $fields] != 3} {
                    error "$path:$number: expected 'scalar NAME VALUE', got '$line'"
                }
                if {[catch {parse_number [lindex $fields 2]} value]} {
                    error "$path:$number: scalar $name: $value"
                }
                dict set scalars $name $value
            }
            table {
                if {[llength $fields] != 3 || [catch {parse_integer [lindex $fields 2] count} count]} {
                    error "$path:$number: expected 'table NAME COUNT', got '$line'"
                }
                set rows {}
                for {set row 0} {$row < $count} {incr row} {
                    lappend rows [block_line $path $lines number 2 "'X Y' of table $name"]
                }
                dict set tables $name $rows
            }
            grid {
                if {[llength $fields] != 4 || [catch {
                    expr {[parse_integer [lindex $fields 2] NX] * [parse_integer [lindex $fields 3] NY]}
                } count]} {
                    error "$path:$number: expected 'grid NAME NX NY', got '$line'"
                }
                for {set row 0} {$row < $count} {incr row} {
                    block_line $path $lines number 3 "'X Y Z' of grid $name"
                }
            }
        }
    }
    return [list $scalars $tables]
}

# supply and on-resistance table of one corner, as {vdd rows}
proc switch_resistance {path} {
    lassign [read_characterisation $path] scalars tables
    if {![dict exists $scalars vdd_v]} {
        error "$path: no scalar vdd_v"
    }
    if {![dict exists $tables ron_ohm]} {
        error "$path: no table ron_ohm"
    }
    set rows [dict get $tables ron_ohm]
    if {[llength $rows] < 2} {
        error "$path: table ron_ohm holds fewer than two points"
    }
    set previous ""
    foreach row $rows {
        lassign $row level resistance
        if {$previous ne "" && $level <= $previous} {
            error "$path: the input levels of ron_ohm do not rise at $level V"
        }
        if {$resistance <= 0} {
            error "$path: on-resistance $resistance ohm at $level V"
        }
        set previous $level
    }
    return [list [dict get $scalars vdd_v] $rows]
}

proc main {arguments} {
    set usage "ron_plot.tcl png tt=FILE ss=FILE ff=FILE"
    if {[llength $arguments] < 1} {
        error "usage: $usage"
    }
    set words [lassign $arguments image]
    check_image_name $image
    set files [corner_paths $words $::plot_corners]

    set blocks {}
    set curves {}
    set summary {}
    dict for {corner path} $files {
        lassign [switch_resistance $path] supply rows
        set colour [dict get $::plot_colours $corner]
        lappend blocks [datablock $corner $rows]
        lappend curves [format "\$%s using 1:2 with linespoints lw 2 pt 7 ps 0.6 lc rgb '%s' title '%s, VDD %g V'" \
            $corner $colour $corner $supply]

        set sorted [lsort -real -index 1 $rows]
        set low [lindex $sorted 0]
        set high [lindex $sorted end]
        lappend summary [format "%s: VDD %g V, lowest %.1f ohm at %g V, highest %.1f ohm at %g V" \
            $corner $supply [lindex $low 1] [lindex $low 0] [lindex $high 1] [lindex $high 0]]
    }

    set commands $blocks
    lappend commands \
        "set title 'On-resistance of S1 against input level, from the characterisation files of the model'" \
        "set xlabel 'input level (V)'" \
        "set ylabel 'on-resistance (ohm)'" \
        "set yrange \[0:*\]" \
        "set grid" \
        "set key below maxrows 1 samplen 2 width -2 font ',9' offset 0,-0.4" \
        "plot [join $curves {, }]"
    draw_png $image meas/ron_plot.tcl $commands

    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_main {main $argv}
}
