source [file join [file dirname [file normalize [info script]]] common.tcl]

# 0 dBFS is the amplitude of the 0.8 Vppd full-scale tone
set full_scale 0.4

proc main {arguments} {
    set usage "spectrum_plot.tcl ?-points N? ?-bin K? held_samples png"
    lassign [record_options $arguments $usage] points bin files
    if {[llength $files] != 2} {
        error "usage: $usage"
    }
    lassign $files path image
    if {[regexp {['\n]} $image]} {
        error "output name must not hold a quote or a newline: $image"
    }

    set values [read_record $path $points]
    if {[catch {analyse_record $values $bin} result]} {
        error "$path: $result"
    }
    lassign $result spectrum sfdr fundamental spur_bin

    # an empty bin is drawn at the floor
    set data ""
    set lowest 0.0
    for {set k 1} {$k < [llength $spectrum]} {incr k} {
        set amplitude [lindex $spectrum $k]
        set level [expr {$amplitude > 0.0 ? 20.0 * log10($amplitude / $::full_scale) : -160.0}]
        set level [expr {max($level, -160.0)}]
        set lowest [expr {min($lowest, $level)}]
        append data [format "%.6f %.3f\n" [expr {double($k) / $points}] $level]
    }
    set floor [expr {20.0 * floor(($lowest - 5.0) / 20.0)}]

    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    file delete -force $image
    set script [join [list \
        "set terminal pngcairo size 640,400 font ',10'" \
        "set output '$image'" \
        [format "set title 'SFDR %.1f dB, largest spur in bin %d'" $sfdr $spur_bin] \
        "set xlabel 'frequency / fclk'" \
        "set ylabel 'amplitude (dBFS)'" \
        "set xrange \[0:0.5\]" \
        "set yrange \[$floor:10\]" \
        "set grid" \
        "unset key" \
        "\$spectrum << EOD" \
        "${data}EOD" \
        "plot \$spectrum using 1:($floor):(0):(\$2 - $floor) with vectors nohead lw 2 lc rgb '#1f4e99', \$spectrum using 1:2 with points pt 7 ps 0.6 lc rgb '#1f4e99'" \
        "unset output"] \n]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
    if {![file isfile $image] || [file size $image] == 0} {
        error "gnuplot wrote no image to $image"
    }

    print_figure sfdr_db $sfdr
}

run_main {main $argv}
