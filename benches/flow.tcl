set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]
source [file join $root flow report.tcl]
source [file join $root meas command_bench.tcl]

set corners {
    ss ss_n40C_1v28
    ff ff_100C_1v65
}
set cores 1

set work_dir [file normalize [environment SIGNOFF_DIR]]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]

# an openroad session of one thread on the final database; its output is kept
proc openroad_figures {script names log settings} {
    foreach {name value} $settings {
        set ::env($name) $value
    }
    set status [catch {exec openroad -exit -no_init -threads 1 $script > $log 2>@1} message]
    set text [read_text $log]
    if {$status || [regexp -line {^\[ERROR} $text]} {
        error "openroad failed on [file tail $script] (log $log)"
    }
    return [tool_figures $text $names [file tail $log]]
}

run_main {
    set times [run_flow $work_dir finish $cores]
    set results [flow_results $work_dir]
    foreach name {6_final.odb 6_final.spef 6_final.gds} {
        if {![file isfile [file join $results $name]]} {
            error "the flow wrote no $name"
        }
    }

    set drc [drc_violations [file join [flow_reports $work_dir] 5_route_drc.rpt]]
    set routing [openroad_figures [file join $root flow routing.tcl] {antenna_nets unrouted_nets} \
        [file join $work_dir routing.log] [list FLOW_RESULTS $results]]
    set antenna [parse_integer [dict get $routing antenna_nets] antenna_nets]
    set unrouted [parse_integer [dict get $routing unrouted_nets] unrouted_nets]
    set violations [expr {$drc + $antenna + $unrouted}]

    set setup {}
    set hold {}
    foreach {corner lib} $corners {
        set figures [openroad_figures [file join $root flow timing.tcl] {setup_slack_ns hold_slack_ns} \
            [file join $work_dir timing-$corner.log] \
            [list FLOW_RESULTS $results FLOW_SDC [file join $root flow tatsu_selftest.sdc] \
                FLOW_LIB [file join $lib_dir sky130_fd_sc_hd__$lib.lib] \
                FLOW_REPORT [file join $work_dir timing-$corner.rpt]]]
        dict set setup $corner [check_slack [parse_number [dict get $figures setup_slack_ns]] "setup slack at $lib"]
        dict set hold $corner [check_slack [parse_number [dict get $figures hold_slack_ns]] "hold slack at $lib"]
    }

    puts "violations = $violations"
    puts "drc_violations = $drc"
    puts "antenna_nets = $antenna"
    puts "unrouted_nets = $unrouted"
    print_figure setup_slack_ns [worst_slack [dict values $setup]]
    print_figure hold_slack_ns [worst_slack [dict values $hold]]
    foreach {corner lib} $corners {
        print_figure setup_slack_${corner}_ns [dict get $setup $corner]
        print_figure hold_slack_${corner}_ns [dict get $hold $corner]
    }
    print_figure flow_elapsed_s [dict get $times elapsed_s]
    print_figure flow_cpu_s [dict get $times cpu_s]
}
