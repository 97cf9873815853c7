# long records on the real-number model, from a characterisation file that the
# model_sfdr bench wrote at a corner, and the report of their results
#
#   model_study.tcl spectrum CORNER CHAR RESULT PNG
#   model_study.tcl sweep CORNER CHAR RESULT
#   model_study.tcl report MARKDOWN PNG RESULT...
#
# A result file holds "command ...", "status ok|failed ..." and figure lines,
# so that a failed run is reported as well as a good one.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas model_run.tcl]

set full_scale 0.4

proc scalar_from {char name} {
    foreach line [split [read_text $char] \n] {
        if {[regexp "^scalar $name (\\S+)\$" $line -> value]} {
            return [parse_number $value]
        }
    }
    error "$char has no scalar $name"
}

proc record_sfdr {char points bin amplitude} {
    global root
    set dir [file rootname [file normalize $char]]-records
    file mkdir $dir
    set record [file join $dir record-$points-$bin-$amplitude.txt]
    set vdd [scalar_from $char vdd_v]
    model_record $root $char $record \
        [list +vdd=$vdd +points=$points +bin=$bin +amp=$amplitude +warm=12]
    lassign [analyse_record [read_record $record $points] $bin] spectrum sfdr fundamental spur_bin
    return [list $sfdr $spur_bin $record]
}

proc write_result {path lines} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc command_line {} {
    return "tclsh meas/model_study.tcl [join $::argv { }]"
}

# 4096 held samples of a full-scale tone near 31/64 fclk
proc spectrum {corner char result image} {
    set points 4096
    set bin 1983
    set lines [list "command [command_line]" "corner $corner"]
    if {[catch {
        lassign [record_sfdr $char $points $bin 0.2] sfdr spur_bin record
        exec tclsh [file join $::root meas spectrum_plot.tcl] -points $points -bin $bin $record $image
    } message]} {
        write_result $result [concat $lines [list "status failed [string map {\n " "} $message]"]]
        fail $message
    }
    lappend lines "status ok" [format "sfdr_db %.2f" $sfdr] "spur_bin $spur_bin" \
        "points $points" "bin $bin" "plot [file tail $image]"
    write_result $result $lines
    puts [format "model spectrum %s: sfdr_db = %.2f, spur in bin %d of %d" $corner $sfdr $spur_bin $points]
}

# sfdr against input frequency and amplitude, 256-point records
proc sweep {corner char result} {
    set points 256
    set lines [list "command [command_line]" "corner $corner"]
    set failed 0
    foreach amplitude {0.2 0.1 0.02} {
        foreach bin {3 15 31 63 95 127} {
            set dbfs [expr {20.0 * log10(2.0 * $amplitude / $::full_scale)}]
            if {[catch {record_sfdr $char $points $bin $amplitude} figures]} {
                lappend lines [format "point %.4f %.1f failed %s" [expr {double($bin) / $points}] \
                    $dbfs [string map {\n " "} $figures]]
                set failed 1
                continue
            }
            lassign $figures sfdr spur_bin
            lappend lines [format "point %.4f %.1f %.2f %d" [expr {double($bin) / $points}] $dbfs $sfdr $spur_bin]
        }
    }
    lappend lines [expr {$failed ? "status failed at one point or more" : "status ok"}]
    write_result $result $lines
    if {$failed} {
        fail "the sweep at $corner failed at one point or more, see $result"
    }
    puts "model sweep $corner: [expr {[llength $lines] - 3}] points in $result"
}

proc read_result {path} {
    set result [dict create path $path points {} status "failed: no status line"]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(command|corner|status|plot|points|bin|spur_bin|sfdr_db) (.*)$} $line -> key value]} {
            dict set result $key $value
        } elseif {[regexp {^point (.*)$} $line -> value]} {
            dict lappend result points $value
        } elseif {[string trim $line] ne ""} {
            error "$path: cannot read '$line'"
        }
    }
    foreach key {command corner} {
        if {![dict exists $result $key]} {
            error "$path has no $key line"
        }
    }
    return $result
}

# doc/model_results.md and the sfdr-against-frequency plot
proc report {markdown image args} {
    set spectra {}
    set sweeps {}
    foreach path $args {
        set result [read_result $path]
        if {[string match spectrum-* [file tail $path]]} {
            lappend spectra $result
        } else {
            lappend sweeps $result
        }
    }
    set text "# Results on the real-number model\n\n"
    append text "This file is written by `meas/model_study.tcl report` (`make model-results`) from the result files of `make model-spectrum` and `make model-sweep`. Each figure comes from model/tatsu_model.sv in Icarus, with the characterisation file that the model_sfdr bench wrote at the corner named, from the extracted core and the other cells as schematics. Failed runs are listed as failed.\n"
    if {[llength $spectra]} {
        append text "\n## Long spectra\n\n4096 held samples of a 0.8 Vppd tone at 1983/4096 fclk.\n\n| Corner | SFDR | Largest spur | Status | Command |\n|---|---|---|---|---|\n"
        foreach result $spectra {
            set sfdr [expr {[dict exists $result sfdr_db] ? "[dict get $result sfdr_db] dB" : "none"}]
            set spur [expr {[dict exists $result spur_bin] ? "bin [dict get $result spur_bin]" : "none"}]
            append text "| [dict get $result corner] | $sfdr | $spur | [dict get $result status] | `[dict get $result command]` |\n"
        }
    }
    set plot_data {}
    if {[llength $sweeps]} {
        append text "\n## SFDR against input frequency and amplitude\n\n256 held samples per point. The amplitude is in dB below the 0.8 Vppd full scale.\n"
        foreach result $sweeps {
            set corner [dict get $result corner]
            append text "\n### $corner\n\n`[dict get $result command]`, status [dict get $result status].\n\n| fin / fclk | Amplitude (dBFS) | SFDR (dB) | Largest spur (bin) |\n|---|---|---|---|\n"
            set series ""
            foreach point [dict get $result points] {
                lassign $point frequency dbfs sfdr spur
                if {$sfdr eq "failed"} {
                    append text "| $frequency | $dbfs | failed: [lrange $point 3 end] | |\n"
                    continue
                }
                append text "| $frequency | $dbfs | $sfdr | $spur |\n"
                if {$dbfs == 0.0} {
                    append series "$frequency $sfdr\n"
                }
            }
            lappend plot_data $corner $series
        }
    }
    set handle [open $markdown w]
    puts -nonewline $handle $text
    close $handle
    if {[llength $plot_data]} {
        plot_sweep $image $plot_data
    }
}

proc plot_sweep {image plot_data} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set blocks ""
    set plots {}
    set index 0
    foreach {corner series} $plot_data {
        append blocks "\$c$index << EOD\n${series}EOD\n"
        lappend plots "\$c$index using 1:2 with linespoints lw 2 title '$corner'"
        incr index
    }
    file delete -force $image
    set script [join [list \
        "set terminal pngcairo size 640,400 font ',10'" \
        "set output '$image'" \
        "set title 'SFDR against input frequency, 0.8 Vppd, real-number model (256 points)'" \
        "set xlabel 'input frequency / fclk'" \
        "set ylabel 'SFDR (dB)'" \
        "set xrange \[0:0.5\]" \
        "set grid" \
        "set key bottom left" \
        "${blocks}plot [join $plots {, }], 58 with lines dt 2 lc rgb '#888888' title 'limit 58 dB'" \
        "unset output"] \n]
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        error "gnuplot failed: $message"
    }
}

proc main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        spectrum {
            if {[llength $arguments] != 4} {
                error "usage: model_study.tcl spectrum CORNER CHAR RESULT PNG"
            }
            spectrum {*}$arguments
        }
        sweep {
            if {[llength $arguments] != 3} {
                error "usage: model_study.tcl sweep CORNER CHAR RESULT"
            }
            sweep {*}$arguments
        }
        report {
            if {[llength $arguments] < 3} {
                error "usage: model_study.tcl report MARKDOWN PNG RESULT..."
            }
            report {*}$arguments
        }
        default {
            error "usage: model_study.tcl spectrum|sweep|report ..."
        }
    }
}

run_main {main $argv}
