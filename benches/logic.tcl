set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas command_bench.tcl]
source [file join $root meas model_run.tcl]
source [file join $root meas logic_run.tcl]

set usage "logic.tcl ?NETLIST?"
if {[llength $argv] > 1} {
    fail "usage: $usage"
}
set netlist [file normalize [file join $root [expr {[llength $argv] ? [lindex $argv 0] : "build/selftest/tatsu_selftest.v"}]]]
set char_file [file join $root tests cases model_char_tt.txt]

set run_dir [environment SIGNOFF_DIR]
file mkdir $run_dir
cd $run_dir

run_main {
    model_tools
    if {![file isfile $netlist]} {
        error "no gate-level netlist of tatsu_selftest at $netlist"
    }

    # the sequence bench on the RTL and on the netlist
    set views [list rtl $netlist]
    set names {rtl gates}
    set labels {RTL "gate-level netlist"}

    set failures 0
    foreach view $views name $names label $labels {
        lassign [logic_bench $root $view $char_file [file join $run_dir logic_$name.log]] count lines
        puts "sequence bench on the $label: $count failed checks"
        foreach line [lrange $lines 0 9] {
            puts "  $line"
        }
        if {[llength $lines] > 10} {
            puts "  ... [expr {[llength $lines] - 10}] more in logic_$name.log"
        }
        incr failures $count
    }

    set unknowns 0
    foreach view $views name $names label $labels {
        set count [reset_test $root $view [file join $run_dir reset_$name.log]]
        puts "reset test on the $label: $count unknown or floating outputs"
        incr unknowns $count
    }

    puts "gate-level netlist: $netlist"
    puts "failures = $failures"
    puts "reset_unknowns = $unknowns"
}
