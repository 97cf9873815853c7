source [file join [file dirname [file normalize [info script]]] common.tcl]

# the command, the exit line, the printed figures and the row lines of one
# run folder of the long self-test, as written by the make target
proc read_long_run {folder} {
    lassign [read_run_folder $folder selftest] corner command status log
    set figures [regexp -all -inline -line "^selftest $corner\[ :\].*$" $log]
    set rows [regexp -all -inline -line {^row selftest_\S+.*$} $log]
    if {$status == 0 && (![llength $figures] || ![llength $rows])} {
        error "$folder/sim.log has no figures or rows of the selftest bench"
    }
    return [list $corner $command $status $figures $rows]
}

proc long_report {runs} {
    set lines [list "# The 1024-cycle droop test" "" \
        "This file is written by `meas/selftest_long.tcl` (`make selftest-long`) from one `signoff sim` run of the selftest bench per corner with HLEN = 3, a stretched hold of 1024 clock cycles, at 70 C. Each run simulates the whole IP with its synthesised logic on the kit's transistor-level cells and the extracted core. The rows named are the selftest rows of signoff/tatsu.toml, which CI runs with HLEN = 0 (16 cycles). A failed run is listed with its exit status." ""]
    foreach run $runs {
        lassign $run corner command status figures rows
        lappend lines "## $corner" "" "`$command`, exit status $status." ""
        if {[llength $figures] || [llength $rows]} {
            lappend lines "```" {*}$figures {*}$rows "```" ""
        } else {
            lappend lines "The run printed no figures." ""
        }
    }
    return "[join $lines \n]"
}

if {[info exists argv0] && [file tail $argv0] eq "selftest_long.tcl"} {
    run_main {write_run_report selftest_long.tcl $argv read_long_run long_report}
}
