proc fail {message} {
    puts stderr "[file tail $::argv0]: [string map {\n " "} $message]"
    exit 1
}

# run a script body and turn any error into a one-line failure
proc run_main {body} {
    if {[catch {uplevel #0 $body} message]} {
        fail $message
    }
}

proc run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set and no input file was given"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the corner, command, exit status and log of a run folder that a make target
# wrote around one signoff sim run of a bench (files command and sim.log)
proc read_run_folder {folder bench} {
    set command [string trim [read_text [file join $folder command]]]
    if {![regexp "^signoff sim \\S+ $bench --corner (\\w+) " $command -> corner]} {
        error "$folder/command: expected a signoff sim line of the $bench bench, got '$command'"
    }
    set log [read_text [file join $folder sim.log]]
    if {![regexp -line {^exit (\d+)$} $log -> status]} {
        error "$folder/sim.log has no exit line"
    }
    return [list $corner $command $status $log]
}

# a report script's main: read each run folder and write the report to OUTPUT
proc write_run_report {script arguments reader reporter} {
    if {[llength $arguments] < 2} {
        error "usage: $script OUTPUT RUN_FOLDER..."
    }
    set runs {}
    foreach folder [lrange $arguments 1 end] {
        lappend runs [$reader $folder]
    }
    set handle [open [lindex $arguments 0] w]
    puts -nonewline $handle "[string trimright [$reporter $runs] \n]\n"
    close $handle
}

# the non-blank lines of a record file as {line_number fields}, each with exactly count fields
proc read_records {path count layout} {
    set records {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$path:$number: expected $layout, got '[string trim $line]'"
        }
        lappend records [list $number $fields]
    }
    return $records
}

# plain decimal numbers only, so nan, inf and hex never pass
proc parse_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "not a number: '$text'"
    }
    set value [expr {double($text)}]
    if {abs($value) > 1.7976931348623157e308} {
        error "number out of range: '$text'"
    }
    return $value
}

proc parse_integer {text what} {
    if {![regexp {^[0-9]{1,9}$} $text]} {
        error "$what must be a whole number, not '$text'"
    }
    scan $text %d value
    return $value
}

proc print_figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# held-sample records

proc read_samples {path} {
    set times {}
    set values {}
    foreach record [read_records $path 2 "'time value'"] {
        lassign $record number fields
        if {[catch {
            lappend times [parse_number [lindex $fields 0]]
            lappend values [parse_number [lindex $fields 1]]
        } message]} {
            error "$path:$number: $message"
        }
    }
    return [list $times $values]
}

# a skipped or doubled sample breaks coherence without changing the count
proc check_spacing {times} {
    set gaps {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        lappend gaps [expr {[lindex $times $i] - [lindex $times $i-1]}]
    }
    set step [lindex [lsort -real $gaps] [expr {[llength $gaps] / 2}]]
    if {$step <= 0} {
        error "sample times do not increase"
    }
    set index 1
    foreach gap $gaps {
        incr index
        if {abs($gap - $step) > 0.01 * $step} {
            error "sample $index is [format %.4g $gap] s after the one before, not [format %.4g $step] s"
        }
    }
}

# bin amplitude: a sine of amplitude A reads A in its bin
proc amplitudes {values} {
    set count [llength $values]
    set pi [expr {acos(-1.0)}]
    set result {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        set real 0.0
        set imag 0.0
        set n 0
        foreach value $values {
            set angle [expr {2.0 * $pi * (($k * $n) % $count) / $count}]
            set real [expr {$real + $value * cos($angle)}]
            set imag [expr {$imag - $value * sin($angle)}]
            incr n
        }
        set scale [expr {($k == 0 || 2 * $k == $count) ? 1.0 : 2.0}]
        lappend result [expr {$scale * hypot($real, $imag) / $count}]
    }
    return $result
}

# options shared by the record readers, returned as {points bin files}
proc record_options {arguments usage} {
    set points 64
    set bin 31
    set files {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -points {
                set arguments [lassign $arguments value]
                set points [parse_integer $value -points]
            }
            -bin {
                set arguments [lassign $arguments value]
                set bin [parse_integer $value -bin]
            }
            default {
                if {[string match -* $word]} {
                    error "usage: $usage"
                }
                lappend files $word
            }
        }
    }
    if {$points < 8} {
        error "-points must be at least 8"
    }
    if {$bin < 1 || 2 * $bin >= $points} {
        error "-bin must lie between 1 and [expr {($points - 1) / 2}]"
    }
    return [list $points $bin $files]
}

proc read_record {path points} {
    lassign [read_samples $path] times values
    if {[llength $values] != $points} {
        error "$path holds [llength $values] samples, expected $points"
    }
    check_spacing $times
    return $values
}

# spectrum with the tone and the largest spur, as {amplitudes sfdr_db fundamental spur_bin}
proc analyse_record {values bin} {
    set spectrum [amplitudes $values]
    set fundamental [lindex $spectrum $bin]

    # bin 0 is left out because the ADC removes offset by correlated double sampling
    set spur 0.0
    set spur_bin 0
    for {set k 1} {$k < [llength $spectrum]} {incr k} {
        if {$k != $bin && [lindex $spectrum $k] > $spur} {
            set spur [lindex $spectrum $k]
            set spur_bin $k
        }
    }
    if {$fundamental <= 0.0 || $spur <= 0.0} {
        error "no tone or no spur above zero in bin $bin"
    }
    return [list $spectrum [expr {20.0 * log10($fundamental / $spur)}] $fundamental $spur_bin]
}

# the records of a spec/values.csv that signoff writes, as {row where value unit netlist}
proc read_values_csv {path} {
    package require csv
    set lines [split [string trim [read_text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a table of values"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5 || [catch {parse_number [lindex $fields 2]} value]} {
            error "$path:$number: garbled line '$line'"
        }
        lappend records [lreplace $fields 2 2 $value]
    }
    return $records
}
