source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas ron_plot.tcl]
source $script
set work [work_folder ron]
set empty [file join $work empty]
file mkdir $empty
set tclsh [info nameofexecutable]

set tt_file [file join $cases ron_char_tt.txt]
set tt_text [read_file $tt_file]

# the test input with some lines changed
proc variant {name substitutions} {
    write_file [file join $::work $name] [string map $substitutions $::tt_text]
}

set ss_file [variant ss.txt {"scalar vdd_v 1.2" "scalar vdd_v 1.1"}]
set ff_file [variant ff.txt {"scalar vdd_v 1.2" "scalar vdd_v 1.4"}]

# run with no gnuplot on the path, so a refusal cannot come from gnuplot
proc refused {args} {
    set image [file join $::work refused.png]
    write_file $image "older image"
    lassign [run_script env PATH=$::empty $::tclsh $::script $image {*}$args] code out err
    list [expr {$code != 0}] [string length $out] [llength [split $err \n]] [read_file $image] $err
}

proc corners {tt} {
    list tt=$tt ss=$::ss_file ff=$::ff_file
}

# reading

test ron-known {the test input gives its supply and table, with the grid and the other table left out} -body {
    lassign [read_characterisation $tt_file] scalars tables
    list $scalars [dict keys $tables] [llength [dict get $tables ron_ohm]] \
        [lindex [dict get $tables ron_ohm] 0] [lindex [dict get $tables ron_ohm] end] [dict get $tables settle_ns]
} -result {{temp_c 27.0 vdd_v 1.2} {ron_ohm settle_ns} 25 {0.25 150.0} {0.85 240.0} {{0.25 2.1} {0.55 2.4} {0.85 3.0}}}

test ron-switch {supply and on-resistance of one corner} -body {
    lassign [switch_resistance $tt_file] supply rows
    list $supply [llength $rows] [lindex $rows 12]
} -result {1.2 25 {0.55 175.7}}

test ron-comments-in-table {comment and blank lines inside a table are passed over} -body {
    lassign [switch_resistance [variant inner.txt {"0.55 175.7\n" "0.55 175.7\n\n# middle of the range\n"}]] supply rows
    list [llength $rows] [lindex $rows 13]
} -result {25 {0.575 178.9}}

test ron-corner-order {corners come out as tt, ss, ff whatever order they are given in} -body {
    dict keys [corner_paths {ff=c ss=b tt=a} {tt ss ff}]
} -result {tt ss ff}

# inputs that must be refused, leaving an older image alone

test ron-missing-file {no such file} -body {
    lrange [refused {*}[corners [file join $work absent.txt]]] 0 3
} -result {1 0 1 {older image}}

test ron-missing-file-reason {the refusal names the file} -body {
    string match "*no such file*absent.txt" [lindex [refused {*}[corners [file join $work absent.txt]]] 4]
} -result 1

test ron-garbled-number {a resistance that is not a number} -body {
    set result [refused {*}[corners [variant garbled.txt {"0.55 175.7" "0.55 175,7"}]]]
    list {*}[lrange $result 0 3] [string match "*garbled.txt:27: not a number: '175,7'" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test ron-garbled-supply {a supply that is not a number} -body {
    lrange [refused {*}[corners [variant supply.txt {"scalar vdd_v 1.2" "scalar vdd_v 1.2V"}]]] 0 3
} -result {1 0 1 {older image}}

test ron-missing-supply {no vdd_v} -body {
    set result [refused {*}[corners [variant nosupply.txt {"scalar vdd_v 1.2\n" ""}]]]
    list {*}[lrange $result 0 3] [string match "*no scalar vdd_v" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test ron-missing-table {no ron_ohm} -body {
    lrange [refused {*}[corners [variant notable.txt {"table ron_ohm" "table ron_max_ohm"}]]] 0 3
} -result {1 0 1 {older image}}

test ron-short-table {a table with a line fewer than its count} -body {
    lrange [refused {*}[corners [variant short.txt {"0.575 178.9\n" ""}]]] 0 3
} -result {1 0 1 {older image}}

test ron-truncated {a file that ends inside the table} -body {
    set cut [string range $tt_text 0 [string first "0.6 182.3" $tt_text]-1]
    lrange [refused {*}[corners [write_file [file join $work cut.txt] $cut]]] 0 3
} -result {1 0 1 {older image}}

test ron-short-grid {a grid with a line fewer than NX by NY} -body {
    lrange [refused {*}[corners [variant grid.txt {"0.55 0.3 3.8\n" ""}]]] 0 3
} -result {1 0 1 {older image}}

test ron-stray-line {a line outside every block} -body {
    lrange [refused {*}[corners [variant stray.txt {"scalar temp_c 27" "temp_c 27"}]]] 0 3
} -result {1 0 1 {older image}}

test ron-falling-levels {input levels that do not rise} -body {
    lrange [refused {*}[corners [variant falling.txt {"0.575 178.9" "0.5 178.9"}]]] 0 3
} -result {1 0 1 {older image}}

test ron-missing-corner {no file for ff} -body {
    set result [refused tt=$tt_file ss=$ss_file]
    list {*}[lrange $result 0 3] [string match "*no path given for corner ff" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test ron-empty-corner {an empty path, as make gives for an unset CHAR_FF} -body {
    lrange [refused tt=$tt_file ss=$ss_file ff=] 0 3
} -result {1 0 1 {older image}}

test ron-unknown-corner {a corner that is not tt, ss or ff} -body {
    lrange [refused {*}[corners $tt_file] sf=$tt_file] 0 3
} -result {1 0 1 {older image}}

test ron-no-gnuplot {good files fail when gnuplot is missing} -body {
    set result [refused {*}[corners $tt_file]]
    list {*}[lrange $result 0 3] [string match "*gnuplot*" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

# drawing

test ron-plot {the test files give a 640 by 400 image and the range of each corner} -body {
    set image [file join $work ron.png]
    lassign [run_script $tclsh $script $image {*}[corners $tt_file]] code out err
    list $code $out [png_size $image] [file exists [file join $work ron.partial.png]]
} -result [list 0 "tt: VDD 1.2 V, lowest 150.0 ohm at 0.25 V, highest 240.0 ohm at 0.85 V
ss: VDD 1.1 V, lowest 150.0 ohm at 0.25 V, highest 240.0 ohm at 0.85 V
ff: VDD 1.4 V, lowest 150.0 ohm at 0.25 V, highest 240.0 ohm at 0.85 V" {640 400} 0]

file delete -force $work
cleanupTests
