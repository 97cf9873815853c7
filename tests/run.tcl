set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set skipped 0
set broken {}

set files [lsort [glob -nocomplain -directory tests *_test.tcl]]
if {![llength $files]} {
    puts "no test files under tests"
    lappend broken tests
}

foreach path $files {
    set status [catch {exec [info nameofexecutable] $path {*}$argv 2>@1} output options]
    if {$status} {
        set output [string trimright [regsub {child process exited abnormally$} $output ""]]
    }
    if {$output ne ""} {
        puts $output
    }

    # tcltest ends each file with one summary line of counts
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$} \
            $output -> total file_passed file_skipped file_failed] || $status} {
        puts "[file tail $path]: did not run to its summary"
        lappend broken $path
        continue
    }
    incr passed $file_passed
    incr skipped $file_skipped
    incr failed $file_failed
}

# a file that could not run counts as one failure
incr failed [llength $broken]

set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts $summary
exit [expr {$failed > 0}]
