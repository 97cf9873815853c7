source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas spectrum_plot.tcl]
set work [work_folder spectrum]
set empty [file join $work empty]
file mkdir $empty
set tclsh [info nameofexecutable]

# run with no gnuplot on the path, so a refusal cannot come from gnuplot
proc refused {args} {
    set image [file join $::work refused.png]
    file delete -force $image
    lassign [run_script env PATH=$::empty $::tclsh $::script {*}$args $image] code out err
    list [expr {$code != 0}] [string length $out] [llength [split $err \n]] [file exists $image] $err
}

test spectrum-garbled {a garbled record is refused before gnuplot is looked for} -body {
    lrange [refused [file join $cases sfdr_garbled.txt]] 0 3
} -result {1 0 1 0}

test spectrum-garbled-reason {the refusal names the bad value} -body {
    string match "*sfdr_garbled.txt:20: not a number*" [lindex [refused [file join $cases sfdr_garbled.txt]] 4]
} -result 1

test spectrum-missing {no such file} -body {
    lrange [refused [file join $work absent.txt]] 0 3
} -result {1 0 1 0}

test spectrum-no-gnuplot {a good record fails when gnuplot is missing} -body {
    set result [refused [file join $cases sfdr_hd3.txt]]
    list {*}[lrange $result 0 3] [string match "*gnuplot*" [lindex $result 4]]
} -result {1 0 1 0 1}

test spectrum-plot {the known record gives a small 640 by 400 image and its sfdr} -body {
    set image [file join $work hd3.png]
    lassign [run_script $tclsh $script [file join $cases sfdr_hd3.txt] $image] code out err
    list $code $out [png_size $image] [expr {[file size $image] < 60000}]
} -result [list 0 "sfdr_db = 60" {640 400} 1]

file delete -force $work
cleanupTests
