source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas common.tcl]
source [file join $root meas model_run.tcl]
source [file join $root meas logic_run.tcl]

set work [work_folder logic]
set char [file join $cases model_char_tt.txt]

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "error: $message"
    }
    return "no error"
}

test logic-count-known {the count of a bench log is read} -body {
    read_count [read_file [file join $cases logic_bench.log]] failures
} -result 2

test logic-count-missing {a log with no count is refused} -body {
    error_of {read_count [read_file [file join $cases logic_bench.log]] reset_unknowns}
} -result "error: the testbench printed no reset_unknowns"

test logic-count-garbled {a cut count is refused} -body {
    error_of {read_count [read_file [file join $cases logic_garbled.log]] failures}
} -match glob -result "error: garbled count: 'failures = *'"

test logic-count-twice {a count printed twice is refused} -body {
    error_of {read_count "failures = 0\nfailures = 3\n" failures}
} -result "error: the testbench printed failures 2 times"

test logic-reset-rtl {the RTL leaves no output unknown after reset} -body {
    reset_test $root rtl [file join $work reset_rtl.log]
} -result 0

test logic-reset-open-output {an undriven RECORD counts at each of the 106 instants} -body {
    reset_test $root [file join $cases selftest_record_open.v] [file join $work reset_open.log]
} -result 106

test logic-reset-no-netlist {a missing netlist stops the reset test} -body {
    error_of {reset_test $root [file join $work none.v] [file join $work reset_none.log]}
} -match glob -result "error: no gate-level netlist at *none.v"

test logic-compile-error {a netlist that does not compile stops the bench} -body {
    set netlist [write_file [file join $work broken.v] "module tatsu_selftest(CLK);\n  input CLK\nendmodule\n"]
    error_of {reset_test $root $netlist [file join $work reset_broken.log]}
} -match glob -result "error: iverilog failed on tatsu_reset_tb:*"

test logic-model-fatal {a model that stops on its supply stops the bench} -body {
    set other [write_file [file join $work char_1v4.txt] \
        [string map {"scalar vdd_v 1.2" "scalar vdd_v 1.4"} [read_file $char]]]
    error_of {logic_bench $root rtl $other [file join $work logic_fatal.log]}
} -match glob -result "error: tatsu_selftest_tb stopped: tatsu_model: ERROR: supply 1.2 V, characterised at 1.4 V"

test logic-no-char {a missing characterisation file stops the bench} -body {
    error_of {logic_bench $root rtl [file join $work none.txt] [file join $work logic_none.log]}
} -match glob -result "error: no characterisation file *none.txt"

test logic-bench-rtl {the sequencer passes every check of the sequence bench} -body {
    lindex [logic_bench $root rtl $char [file join $work logic_rtl.log]] 0
} -result 0

test logic-bench-no-netlist {the bench script fails without the gate-level netlist} -body {
    set env(SIGNOFF_DIR) [file join $work run]
    set result [run_script [info nameofexecutable] [file join $root benches logic.tcl] \
        [file join $work none.v]]
    unset env(SIGNOFF_DIR)
    lreplace $result 2 2 [string match "*no gate-level netlist of tatsu_selftest at *none.v" [lindex $result 2]]
} -result {1 {} 1}

test logic-bench-no-icarus {the bench script fails without Icarus} -body {
    set saved $env(PATH)
    set env(PATH) [work_folder logic-empty-path]
    set env(SIGNOFF_DIR) [file join $work run]
    set result [run_script [info nameofexecutable] [file join $root benches logic.tcl] \
        [file join $cases selftest_record_open.v]]
    set env(PATH) $saved
    unset env(SIGNOFF_DIR)
    lreplace $result 2 2 [string match "*Icarus Verilog is not installed*" [lindex $result 2]]
} -result {1 {} 1}

file delete -force $work [file join [file dirname $work] tatsu-logic-empty-path-[pid]]
cleanupTests
