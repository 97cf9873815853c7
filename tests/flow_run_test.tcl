source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root flow run.tcl]

set work [work_folder flow_run]
set bench [file join $root benches flow.tcl]

proc outcome {body} {
    if {[catch {uplevel 1 $body} result]} {
        return "error: $result"
    }
    return $result
}

# time's record of the whole make

test times-known {elapsed, and user plus system as CPU time} -body {
    flow_times [write_file [file join $::work ok.time] "98.90 88.16 11.98\n"]
} -result {elapsed_s 98.9 cpu_s 100.14}

test times-failed-make {time's status line before the figures is passed over} -body {
    flow_times [write_file [file join $::work status.time] "Command exited with non-zero status 2\n3.10 2.00 1.00\n"]
} -result {elapsed_s 3.1 cpu_s 3.0}

test times-garbled {a record that is not three numbers fails} -body {
    outcome {flow_times [write_file [file join $::work bad.time] "98.90 user\n"]}
} -match glob -result {error: *bad.time: expected 'elapsed user system' in seconds, got '98.90 user'}

test times-missing {a missing record fails} -body {
    outcome {flow_times [file join $::work none.time]}
} -match glob -result {error: no such file*}

# the line that a failure message quotes

test error-line-tool {the tool's own error ahead of make's} -body {
    flow_error_line [file join $cases flow_finish.log]
} -result {Error: detail_route.tcl, 78 Design has unrouted nets.}

test error-line-make {make's error where no tool said one} -body {
    flow_error_line [write_file [file join $::work make.log] "yosys -c synth.tcl\nmake: *** \[Makefile:268: synth\] Error 2\n"]
} -result {make: *** [Makefile:268: synth] Error 2}

# the bench fails with one message and no figure when the flow can't run

test bench-no-flow {a FLOW_HOME without the flow's Makefile} -body {
    lassign [run_script env FLOW_HOME=$::work SIGNOFF_DIR=[file join $::work run] tclsh $::bench] code out err
    list $code $out $err
} -result {1 {} {flow.tcl: FLOW_HOME does not hold the flow's Makefile}}

test bench-no-run-folder {no SIGNOFF_DIR} -body {
    lassign [run_script env -u SIGNOFF_DIR tclsh $::bench] code out err
    list $code $out $err
} -result {1 {} {flow.tcl: SIGNOFF_DIR is not set}}

file delete -force $work
cleanupTests
