source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas selftest_long.tcl]

set long_cases [file join $cases selftest_long]

test long-run-figures {a finished run gives its corner, status, figure line and rows} -body {
    lassign [read_long_run [file join $long_cases ff]] corner command status figures rows
    list $corner $status [llength $figures] [llength $rows]
} -result {ff 1 1 2}

test long-run-failed {a run that printed nothing is kept with its status} -body {
    lassign [read_long_run [file join $long_cases ss]] corner command status figures rows
    list $corner $status $figures $rows
} -result {ss 1 {} {}}

test long-report {the report lists each run in the given order, the failed one as such} -body {
    set text [long_report [list [read_long_run [file join $long_cases ss]] [read_long_run [file join $long_cases ff]]]]
    list [regexp -all -line {^## (ss|ff)$} $text] [expr {[string first "## ss" $text] < [string first "## ff" $text]}] \
        [regexp {printed no figures} $text] [regexp {row selftest_droop, met} $text]
} -result {2 1 1 1}

test long-missing-folder {a missing run folder fails} -body {
    read_long_run [file join $long_cases tt]
} -returnCodes error -match glob -result {no such file: *tt/command}

test long-no-exit {a log without its exit line fails} -body {
    set folder [work_folder long]
    file copy -force [file join $long_cases ff command] [file join $folder command]
    write_file [file join $folder sim.log] "selftest ff: record_cycles=16\n"
    read_long_run $folder
} -returnCodes error -match glob -result {*has no exit line}

test long-silent-pass {a run that exited 0 without figures fails} -body {
    set folder [work_folder long-silent]
    file copy -force [file join $long_cases ff command] [file join $folder command]
    write_file [file join $folder sim.log] "exit 0\n"
    read_long_run $folder
} -returnCodes error -match glob -result {*has no figures or rows*}

test long-other-bench {a command of another bench fails} -body {
    set folder [work_folder long-other]
    write_file [file join $folder command] "signoff sim signoff/tatsu.toml held --corner ff --out x\n"
    write_file [file join $folder sim.log] "exit 0\n"
    read_long_run $folder
} -returnCodes error -match glob -result {*expected a signoff sim line of the selftest bench*}

cleanupTests
