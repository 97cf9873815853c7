source [file join [file dirname [file normalize [info script]]] plotting.tcl]

# signed held error of one held run, as rows {vid error_mv}
proc held_errors {folder corner} {
    lassign [read_sweep $folder] bench run_corner setting inputs
    if {$bench ne "held" || $run_corner ne $corner || $setting ne "vid"} {
        error "$folder is a sweep of $setting on $bench at $run_corner, not of vid on held at $corner"
    }
    if {[llength [lsort -unique -real $inputs]] < 2} {
        error "$folder: fewer than two input points"
    }
    check_extracted_core $folder
    set printed [read_printed $folder held]
    set errors {}
    foreach input [lsort -unique -real $inputs] {
        if {[catch {
            lappend errors [list $input [printed_value $printed signed_error_mv $corner vid $input]]
        } message]} {
            error "$folder: $message"
        }
    }
    return $errors
}

# the held error row limits the size of the error, so its line is drawn on both sides
proc limit_lines {rows} {
    set limits {}
    foreach row $rows {
        if {[dict get $row max] ne ""} {
            lappend limits [dict get $row max]
        }
    }
    if {![llength $limits]} {
        error "the specification sets no limit on the held error"
    }
    return [lsort -unique -real $limits]
}

proc main {arguments} {
    lassign [plot_arguments $arguments "held_error_plot.tcl config png tt=RUN ss=RUN ff=RUN"] \
        image runs tables conditions
    set limits [limit_lines [figure_rows $tables held.error_mv]]

    set blocks {}
    set curves {}
    set summary {}
    set inputs {}
    set largest [lindex $limits end]
    dict for {corner folder} $runs {
        set errors [held_errors $folder $corner]
        set colour [dict get $::plot_colours $corner]
        lappend blocks [datablock $corner $errors]
        lappend curves "\$$corner using 1:2 with linespoints lw 2 pt 7 ps 0.7 lc rgb '$colour' title '[corner_words $conditions $corner 1]'"

        set sorted [lsort -real -index 1 $errors]
        set low [lindex $sorted 0]
        set high [lindex $sorted end]
        lappend summary [format "%s: lowest %.4f mV at vid %g V, highest %.4f mV at vid %g V" \
            $corner [lindex $low 1] [lindex $low 0] [lindex $high 1] [lindex $high 0]]
        foreach row $errors {
            lappend inputs [lindex $row 0]
            set largest [expr {max($largest, abs([lindex $row 1]))}]
        }
    }
    set inputs [lsort -real $inputs]
    set span [expr {ceil($largest + 1.0)}]

    set commands $blocks
    lappend commands \
        "set title 'Signed held error against DC input, extracted core, signoff sim'" \
        "set xlabel 'differential input vid (V)'" \
        "set ylabel 'held output minus input (mV)'" \
        [format "set xrange \[%g:%g\]" [expr {[lindex $inputs 0] - 0.05}] [expr {[lindex $inputs end] + 0.05}]] \
        [format "set yrange \[%g:%g\]" [expr {-$span}] $span] \
        "set grid" \
        "set key below maxrows 1 samplen 2 width -2 font ',9' offset 0,-0.4"
    foreach limit $limits {
        foreach level [list $limit [expr {-$limit}]] {
            lappend commands \
                "set arrow from graph 0, first $level to graph 1, first $level nohead dt 3 lw 1.5 lc rgb '#404040'" \
                [format "set label 'limit %+g mV' at graph 0.02, first %s offset 0,%s font ',9' textcolor rgb '#404040'" \
                    $level $level [expr {$level > 0 ? 0.6 : -0.6}]]
        }
    }
    lappend commands "plot [join $curves {, }]"
    draw_png $image meas/held_error_plot.tcl $commands

    puts [join $summary \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_main {main $argv}
}
