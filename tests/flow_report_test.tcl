source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas common.tcl]
source [file join $root flow report.tcl]

set work [work_folder flow_report]

proc outcome {body} {
    if {[catch {uplevel 1 $body} result]} {
        return "error: $result"
    }
    return $result
}

# routing violations

test drc-two {two entries, each with its detail lines} -body {
    drc_violations [file join $cases flow_drc_two.rpt]
} -result 2

test drc-clean {the router writes an empty report when it ends clean} -body {
    drc_violations [file join $cases flow_drc_clean.rpt]
} -result 0

test drc-garbled {a line that is no part of an entry fails} -body {
    outcome {drc_violations [file join $cases flow_drc_garbled.rpt]}
} -match glob -result {error: *flow_drc_garbled.rpt:4: not a routing violation entry*}

test drc-detail-first {detail lines with no entry before them fail} -body {
    outcome {drc_violations [write_file [file join $::work detail.rpt] "\tsrcs: net:_041_\n"]}
} -match glob -result {error: *detail.rpt:1: not a routing violation entry*}

test drc-missing {a missing report fails, never reads as clean} -body {
    outcome {drc_violations [file join $::work none.rpt]}
} -match glob -result {error: no such file*}

# figures among a tool's output

set session "OpenROAD 26Q2\n\[INFO ORD-0030\] Using 1 thread(s).\nsetup_slack_ns = 292.8703\nhold_slack_ns = 0.1202\n"

test figures-known {both figures read as printed, the banner ignored} -body {
    tool_figures $session {setup_slack_ns hold_slack_ns} timing.log
} -result {setup_slack_ns 292.8703 hold_slack_ns 0.1202}

test figures-missing {a figure the session did not print fails} -body {
    outcome {tool_figures "setup_slack_ns = 1.5\n" {setup_slack_ns hold_slack_ns} timing.log}
} -result {error: timing.log printed no hold_slack_ns}

test figures-garbled {a figure that is not a number fails} -body {
    outcome {tool_figures "antenna_nets = NULL\n" antenna_nets routing.log}
} -result {error: routing.log printed antenna_nets = 'NULL', not a number}

test figures-twice {a figure printed twice fails} -body {
    outcome {tool_figures "hold_slack_ns = 0.2\nhold_slack_ns = 0.3\n" hold_slack_ns timing.log}
} -result {error: timing.log printed hold_slack_ns more than once}

test figures-inf {an unconstrained slack is refused} -body {
    outcome {check_slack 1e+30 "setup slack at ss_n40C_1v28"}
} -result {error: setup slack at ss_n40C_1v28 is 1e+30 ns, so no constrained path was timed}

# worst of the two corners

test worst-first {the lower slack first} -body {
    worst_slack {0.1202 1.9525}
} -result 0.1202

test worst-second {the lower slack second} -body {
    worst_slack {1.9525 0.1202}
} -result 0.1202

test worst-negative {a negative slack is the worst} -body {
    worst_slack {292.87 -0.03}
} -result -0.03

test worst-none {no corner is an error} -body {
    outcome {worst_slack {}}
} -result {error: no slack to compare}

file delete -force $work
cleanupTests
