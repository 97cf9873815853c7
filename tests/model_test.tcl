source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas common.tcl]
source [file join $root meas noise_sum.tcl]
source [file join $root meas model_char.tcl]
source [file join $root meas model_run.tcl]

set work [work_folder model]

# an ideal track-and-hold at 1.2 V whose only error is a pedestal of 0.01 x^3,
# so that its HD3 is 0.01 A^3 / 4 and its SFDR 67.96 dB at A = 0.4 V
proc cubic_char {} {
    set lines {
        "# ideal track-and-hold with a cubic pedestal"
        "scalar vdd_v 1.2" "scalar c_track_f 1e-12" "scalar beta 0.6" "scalar slew_v_per_s 1e8"
        "scalar f_loop_hz 2e7" "scalar t_sample_s 3e-9" "scalar t_hold_s 15e-9" "scalar t_track_s 15e-9"
        "scalar vocm_v 0.55" "scalar rsource_ohm 100"
        "table ron_ohm 2" "0.2 100" "0.9 100"
        "table gain 3" "-0.5 1e7" "0 1e7" "0.5 1e7"
        "grid pedestal_v 16 2"
    }
    for {set i 0} {$i < 16} {incr i} {
        set x [expr {-0.45 + 0.06 * $i}]
        foreach y {-0.45 0.45} {
            lappend lines [format "%.4f %.4f %.9e" $x $y [expr {0.01 * $x ** 3}]]
        }
    }
    return "[join $lines \n]\n"
}

proc char_file {name text} {
    return [write_file [file join $::work $name] $text]
}

# the model's sfdr on the sfdr bench's record, or the error message
proc model_sfdr {char {plusargs {+vdd=1.2}}} {
    set record [file join $::work record.txt]
    if {[catch {model_record $::root $char $record $plusargs} message]} {
        return "error: $message"
    }
    lassign [analyse_record [read_record $record 64] 31] spectrum sfdr
    return [format "%.1f" $sfdr]
}

test model-cubic-pedestal {a cubic pedestal gives its HD3 within 0.5 dB} -body {
    set sfdr [model_sfdr [char_file cubic.txt [cubic_char]]]
    expr {abs($sfdr - 67.96) < 0.5}
} -result 1

test model-missing-char {a missing characterisation file stops the bench} -body {
    model_sfdr [file join $work none.txt]
} -match glob -result "error: no characterisation file*"

test model-garbled-scalar {a garbled number stops the model} -body {
    model_sfdr [char_file garbled.txt [string map {"scalar beta 0.6" "scalar beta 0,6"} [cubic_char]]]
} -match glob -result "error: the model stopped: tatsu_model: ERROR: *line 4: expected 'scalar NAME VALUE'"

test model-unknown-line {an unknown line stops the model} -body {
    model_sfdr [char_file unknown.txt "[cubic_char]beta 0.6\n"]
} -match glob -result "error: the model stopped: *cannot read 'beta'"

test model-table-hole {a table one point short stops the model} -body {
    model_sfdr [char_file hole.txt [string map {"table gain 3" "table gain 4"} [cubic_char]]]
} -match glob -result "error: the model stopped: *table gain needs 'X Y' at point 4"

test model-grid-hole {a grid one point short stops the model} -body {
    set text [cubic_char]
    set text [string range $text 0 [string last "0.4500 0.4500" $text]-1]
    model_sfdr [char_file grid_hole.txt $text]
} -match glob -result "error: the model stopped: *grid pedestal_v ends after 31 of 32 points"

test model-missing-scalar {a missing scalar stops the model} -body {
    model_sfdr [char_file no_beta.txt [string map {"scalar beta 0.6\n" ""} [cubic_char]]]
} -match glob -result "error: the model stopped: *a scalar is missing"

test model-missing-source {a file with no source resistance stops the model} -body {
    model_sfdr [char_file no_source.txt [string map {"scalar rsource_ohm 100\n" ""} [cubic_char]]]
} -match glob -result "error: the model stopped: *a scalar is missing"

test model-negative-source {a negative source resistance stops the model} -body {
    model_sfdr [char_file negative_source.txt [string map {"rsource_ohm 100" "rsource_ohm -100"} [cubic_char]]]
} -match glob -result "error: the model stopped: *rsource_ohm must not be negative"

# exit status of the model on a record, and its fatal line
proc model_exit {char plusargs} {
    set image [file join $::work exit.vvp]
    exec iverilog -g2012 -o $image "-Ptatsu_record_tb.CHAR_FILE=\"$char\"" \
        [file join $::root model tatsu_model.sv] [file join $::root model tatsu_record_tb.sv]
    set code 0
    if {[catch {exec vvp -n $image +out=[file join $::work exit.txt] {*}$plusargs 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $status 2]
    }
    set fatal [lindex [regexp -all -inline -line {^FATAL: .*$} $output] 0]
    return [list $code [regsub {^FATAL: \S+: } $fatal {}]]
}

test model-outside-ron {an input below the ron table stops the model with a nonzero exit} -body {
    set char [char_file narrow_ron.txt [string map {"0.2 100\n" "0.5 100\n"} [cubic_char]]]
    model_exit $char {+vdd=1.2}
} -match glob -result {1 {tatsu_model: ERROR: *narrow_ron.txt: ron_ohm at 0.4* lies outside the table, 0.5 to 0.9}}

test model-outside-grid {a sample beyond the pedestal grid stops the bench} -body {
    model_sfdr [char_file cubic.txt [cubic_char]] {+vdd=1.2 +amp=0.25}
} -match glob -result "error: the model stopped: tatsu_model: ERROR: *cubic.txt: pedestal_v at sample 0.4* after * lies outside the grid, -0.45 to 0.45 by -0.45 to 0.45"

test model-outside-gain {a held output beyond the gain table stops the bench} -body {
    set text [string map {"table gain 3\n-0.5 1e7\n0 1e7\n0.5 1e7" "table gain 3\n-0.3 1e7\n0 1e7\n0.3 1e7"} [cubic_char]]
    model_sfdr [char_file narrow_gain.txt $text]
} -match glob -result "error: the model stopped: tatsu_model: ERROR: *narrow_gain.txt: gain at 0.4* lies outside the table, -0.3 to 0.3"

test model-other-supply {the model refuses a supply that it was not characterised at} -body {
    model_sfdr [char_file supply.txt [cubic_char]] {+vdd=1.4}
} -match glob -result "error: the model stopped: *supply 1.4 V, characterised at 1.2 V"

test model-no-icarus {a missing Icarus stops the bench} -body {
    set saved $env(PATH)
    set env(PATH) [work_folder empty-path]
    set result [model_sfdr [char_file cubic.txt [cubic_char]]]
    set env(PATH) $saved
    set result
} -match glob -result "error: Icarus Verilog is not installed*"

test model-icarus-error {an Icarus compile error stops the bench} -body {
    set record [file join $work record.txt]
    catch {model_record $root [char_file cubic.txt [cubic_char]] $record {+vdd=1.2} no_such_tb} message
    set message
} -match glob -result "iverilog failed:*"

test debruijn-pairs {the level sequence holds every ordered pair once} -body {
    set sequence [debruijn 7]
    set pairs {}
    set count [llength $sequence]
    for {set i 0} {$i < $count} {incr i} {
        lappend pairs [lindex $sequence $i],[lindex $sequence [expr {($i + 1) % $count}]]
    }
    list $count [llength [lsort -unique $pairs]]
} -result {49 49}

test pedestal-grid-hole {a level pair with no held sample is a hole} -body {
    set levels {-0.1 0.0 0.1}
    set sequence [debruijn 3]
    lappend sequence [lindex $sequence 0]
    set rows {}
    for {set cycle 0} {$cycle < [llength $sequence] - 1} {incr cycle} {
        lappend rows [list $cycle [lindex $levels [lindex $sequence $cycle]]]
    }
    catch {pedestal_grid $levels $sequence $rows 0} message
    set message
} -match glob -result "the pedestal run has no held sample in cycle 9*"

proc source_file {name lines} {
    return [write_file [file join $::work $name] "[join $lines \n]\n"]
}

test source-resistance {the source resistance is read from the pedestal run} -body {
    source_resistance [source_file source.txt {"rinp_ohm 100" "rinn_ohm 1.000e+02"}]
} -result 100.0

test source-resistance-unequal {sources that differ on the two inputs are refused} -body {
    catch {source_resistance [source_file unequal.txt {"rinp_ohm 100" "rinn_ohm 50"}]} message
    set message
} -match glob -result "*unequal.txt: the sources differ, 100.0 ohm on inp and 50.0 ohm on inn"

test source-resistance-missing {a pedestal run with no source line is refused} -body {
    catch {source_resistance [source_file one_side.txt {"rinp_ohm 100"}]} message
    set message
} -match glob -result "*one_side.txt has no rinn_ohm"

test gain-error-flat {e(v) is v/A for a flat gain} -body {
    format %.6g [gain_error {{-0.5 1000.0} {0.0 1000.0} {0.5 1000.0}} 0.4]
} -result 0.0004

test gain-error-outside {an output outside the gain table is refused} -body {
    catch {gain_error {{-0.5 1000.0} {0.5 1000.0}} 0.6} message
    set message
} -result "output 0.6 lies outside the gain table, -0.5 to 0.5"

test s1-devices-missing {a core with no S1 is refused} -body {
    catch {s1_devices ".subckt tatsu_core inp inn\nx1 a b c d sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n"} message
    set message
} -result "no nfet with its gate on g1 touches inp in tatsu_core"

test s1-devices-extracted {the extracted form of S1 is found} -body {
    s1_devices ".subckt tatsu_core INP INN\nX71 botp g1 INP VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 w=8 l=0.15\n.ends\n"
} -result {{x71 nin ng nbot 0 sky130_fd_pr__nfet_01v8_lvt ad=2.32 w=8 l=0.15}}

file delete -force $work
cleanupTests
