source [file join [file dirname [file normalize [info script]]] plotting.tcl]

# lowest and highest boosted level of one bootdrv run, as rows {vdd lowest highest}
proc gate_levels {folder corner low_row high_row} {
    lassign [read_sweep $folder] bench run_corner setting supplies
    if {$bench ne "bootdrv" || $run_corner ne $corner || $setting ne "vdd"} {
        error "$folder is a sweep of $setting on $bench at $run_corner, not of vdd on bootdrv at $corner"
    }
    if {[llength [lsort -unique -real $supplies]] < 2} {
        error "$folder: fewer than two supply points"
    }
    check_extracted_core $folder
    set records [read_values $folder]
    set levels {}
    foreach supply [lsort -unique -real $supplies] {
        if {[catch {
            lappend levels [list $supply \
                [row_value $records $low_row $corner vdd $supply] \
                [row_value $records $high_row $corner vdd $supply]]
        } message]} {
            error "$folder: $message"
        }
    }
    return $levels
}

# the gate-drive window from the rows on the two figures, as {level words}
proc window_lines {floor_rows ceiling_rows} {
    set lines {}
    foreach row $floor_rows {
        if {[dict get $row min] ne ""} {
            set words floor
            if {[llength [dict get $row corners]]} {
                append words " at [join [dict get $row corners] {, }]"
            }
            lappend lines [list [dict get $row min] $words]
        }
    }
    foreach row $ceiling_rows {
        if {[dict get $row max] ne ""} {
            lappend lines [list [dict get $row max] ceiling]
        }
    }
    if {![llength $lines]} {
        error "the specification sets no floor or ceiling on the boosted gate level"
    }
    return [lsort -unique -index 0 -real $lines]
}

proc main {arguments} {
    lassign [plot_arguments $arguments "gate_level_plot.tcl config png tt=RUN ss=RUN ff=RUN"] \
        image runs tables conditions
    set floor_rows [figure_rows $tables bootdrv.gate_high_min_v]
    set ceiling_rows [figure_rows $tables bootdrv.gate_high_max_v]
    set window [window_lines $floor_rows $ceiling_rows]

    # every row on a figure holds the same value, so the first one is read
    set low_row [dict get [lindex $floor_rows 0] name]
    set high_row [dict get [lindex $ceiling_rows 0] name]

    set blocks {}
    set curves {}
    set summary {}
    set supplies {}
    set lowest 1e9
    set highest -1e9
    foreach line $window {
        set lowest [expr {min($lowest, [lindex $line 0])}]
        set highest [expr {max($highest, [lindex $line 0])}]
    }
    dict for {corner folder} $runs {
        set levels [gate_levels $folder $corner $low_row $high_row]
        set words [corner_words $conditions $corner 0]
        set colour [dict get $::plot_colours $corner]
        lappend blocks [datablock $corner $levels]
        lappend curves "\$$corner using 1:2 with linespoints lw 2 pt 7 lc rgb '$colour' title '$words, lowest'"
        lappend curves "\$$corner using 1:3 with linespoints lw 2 dt 2 pt 6 lc rgb '$colour' title '$words, highest'"

        set low [lindex [lsort -real -index 1 $levels] 0]
        set high [lindex [lsort -real -index 2 $levels] end]
        lappend summary [format "%s: lowest %.4f V at VDD %g V, highest %.4f V at VDD %g V" \
            $corner [lindex $low 1] [lindex $low 0] [lindex $high 2] [lindex $high 0]]
        foreach row $levels {
            lassign $row supply low_level high_level
            set lowest [expr {min($lowest, $low_level)}]
            set highest [expr {max($highest, $high_level)}]
            lappend supplies $supply
        }
    }
    set supplies [lsort -real $supplies]

    set commands $blocks
    lappend commands \
        "set title \"Boosted gate level against supply, extracted core, signoff sim\\nlowest at the end of its phase, highest with overshoot\"" \
        "set xlabel 'supply VDD (V)'" \
        "set ylabel 'boosted gate level (V)'" \
        [format "set xrange \[%g:%g\]" [expr {[lindex $supplies 0] - 0.05}] [expr {[lindex $supplies end] + 0.05}]] \
        [format "set yrange \[%g:%g\]" [expr {0.05 * floor($lowest / 0.05 - 0.6)}] [expr {0.05 * ceil($highest / 0.05 + 0.6)}]] \
        "set grid" \
        "set key below maxrows 2 samplen 2 width -2 font ',9' offset 0,-0.4"
    foreach line $window {
        lassign $line level words
        lappend commands \
            "set arrow from graph 0, first $level to graph 1, first $level nohead dt 3 lw 1.5 lc rgb '#404040'" \
            [format "set label '%s, %.2f V' at graph 0.98, first %s right offset 0,0.6 font ',9' textcolor rgb '#404040'" $words $level $level]
    }
    lappend commands "plot [join $curves {, }]"
    draw_png $image meas/gate_level_plot.tcl $commands

    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_main {main $argv}
}
