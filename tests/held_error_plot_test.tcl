source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas held_error_plot.tcl]
source $script
set work [work_folder held-error]
set empty [file join $work empty]
file mkdir $empty
set tclsh [info nameofexecutable]

set config [write_file [file join $work config.toml] {[[corner]]
name = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
vdd = 1.1
temp = 0

[[corner]]
name = "ff"
vdd = 1.4
temp = 70

[[spec]]
name = "held_error"
figure = "held.error_mv"
max = 4
at = {vid = [-0.4, 0.0, 0.4]}

[[spec]]
name = "held_error_mismatch"
figure = "held.error_mv"
max = 3
samples = 30
corners = ["ss"]
}]

set inputs {-0.4 -0.2 0.0 0.2 0.4}
set extracted "* tatsu_core, extracted by Magic\n.subckt tatsu_core a b\n.ends\n"

# signed error at an input, made up for each corner
proc signed_error {corner input} {
    set offset [dict get {tt 0.1 ss -0.3 ff 0.5} $corner]
    format %.5g [expr {$offset + 2.5 * $input}]
}

# a run folder as the Makefile leaves it, with the lines that signoff sim prints
proc held_run {corner {replace {}}} {
    set folder [file join $::work held-$corner]
    file delete -force $folder
    file mkdir [file join $folder spec]
    write_file [file join $folder command] \
        "signoff sim $::config held --corner $corner --samples 0 --at vid=[join $::inputs ,] --out build/plots/held-$corner -j 2\n"
    set log ""
    foreach input $::inputs {
        set error [signed_error $corner $input]
        set vheld [format %.5g [expr {$input + $error / 1000.0}]]
        append log "held $corner vid=$input: vheld=$vheld, error_mv=[format %.5g [expr {abs($error)}]], signed_error_mv=$error, outcm_v=0.54394, vocm_v=0.54422, cm_error_mv=0.2792\n"
    }
    append log "row held_error, met on the schematic: 1.5 mV (at most 4) at $corner vid=0.4; 5 values from 0.1 to 1.5\n"
    append log "Not a sign-off. Schematic of tatsu_ota; runs in build/plots/held-$corner/spec\nexit 0\n"
    write_file [file join $folder sim.log] [string map $replace $log]
    foreach input $::inputs {
        file mkdir [file join $folder spec held ${corner}_vid_$input]
        write_file [file join $folder spec held ${corner}_vid_$input cells.spice] $::extracted
    }
    return $folder
}

# three good runs, laid anew for each test
proc good_runs {} {
    list tt=[held_run tt] ss=[held_run ss] ff=[held_run ff]
}

# run with no gnuplot on the path, so a refusal cannot come from gnuplot
proc refused {args} {
    set image [file join $::work refused.png]
    write_file $image "older image"
    lassign [run_script env PATH=$::empty $::tclsh $::script {*}$args] code out err
    list [expr {$code != 0}] [string length $out] [llength [split $err \n]] [read_file $image] $err
}

proc refused_runs {args} {
    refused $::config [file join $::work refused.png] {*}$args
}

# reading

test held-errors {signed error at each input, in rising order} -body {
    held_errors [held_run ss] ss
} -result {{-0.4 -1.3} {-0.2 -0.8} {0.0 -0.3} {0.2 0.2} {0.4 0.7}}

test held-limits {the limit on the size of the error, the mismatch row left out} -body {
    limit_lines [figure_rows [config_tables $config] held.error_mv]
} -result 4.0

test held-project-limit {the project's configuration gives its limit} -body {
    cd $root
    limit_lines [figure_rows [config_tables signoff/tatsu.toml] held.error_mv]
} -result 4.0

test held-exit-one {a missed row leaves exit 1, and the figures still count} -body {
    lindex [held_errors [held_run tt {"exit 0" "exit 1"}] tt] end
} -result {0.4 1.1}

# inputs that must be refused, leaving an older image alone

test held-missing-log {sim.log missing} -body {
    set folder [held_run ff]
    file delete [file join $folder sim.log]
    set result [refused_runs tt=[held_run tt] ss=[held_run ss] ff=$folder]
    list {*}[lrange $result 0 3] [string match "*no such file*sim.log" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test held-garbled-value {an error that is not a number} -body {
    set result [refused_runs tt=[held_run tt {signed_error_mv=0.6 signed_error_mv=0.6.1}] ss=[held_run ss] ff=[held_run ff]]
    list {*}[lrange $result 0 3] [string match "*signed_error_mv at tt vid=0.2: not a number: '0.6.1'" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test held-none {an error that the run did not measure} -body {
    lrange [refused_runs tt=[held_run tt {signed_error_mv=0.6 signed_error_mv=none}] ss=[held_run ss] ff=[held_run ff]] 0 3
} -result {1 0 1 {older image}}

test held-failed-run {a run that failed prints no figures} -body {
    set folder [held_run ff {"held ff vid=0.2: vheld" "held ff vid=0.2: ngspice error; see run.log\nignored: vheld"}]
    set result [refused_runs tt=[held_run tt] ss=[held_run ss] ff=$folder]
    list {*}[lrange $result 0 3] [string match "*no signed_error_mv printed at ff vid=0.2*" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test held-missing-point {an input with no line} -body {
    lrange [refused_runs tt=[held_run tt] ss=[held_run ss {"held ss vid=0.0:" "held ss vid=0.05:"}] ff=[held_run ff]] 0 3
} -result {1 0 1 {older image}}

test held-no-exit {a log that signoff sim did not finish} -body {
    lrange [refused_runs tt=[held_run tt {"exit 0\n" ""}] ss=[held_run ss] ff=[held_run ff]] 0 3
} -result {1 0 1 {older image}}

test held-exit-two {a configuration that signoff could not read} -body {
    lrange [refused_runs tt=[held_run tt {"exit 0" "exit 2"}] ss=[held_run ss] ff=[held_run ff]] 0 3
} -result {1 0 1 {older image}}

test held-missing-corner {no run for ss} -body {
    set result [refused_runs tt=[held_run tt] ff=[held_run ff]]
    list {*}[lrange $result 0 3] [string match "*no path given for corner ss" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test held-wrong-corner {a run of ff given as ss} -body {
    lrange [refused_runs tt=[held_run tt] ss=[held_run ff] ff=[held_run ff]] 0 3
} -result {1 0 1 {older image}}

test held-schematic-core {a run with no netlist of the core} -body {
    set folder [held_run tt]
    file delete -force [file join $folder spec held]
    set result [refused_runs tt=$folder ss=[held_run ss] ff=[held_run ff]]
    list {*}[lrange $result 0 3] [string match "*no cells.spice under spec" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test held-no-limit {a configuration with no row on the held error} -body {
    set other [write_file [file join $work other.toml] "\[\[spec\]\]\nname = \"x\"\nfigure = \"held.outcm_v\"\nmax = 1\n"]
    lrange [refused $other [file join $work refused.png] {*}[good_runs]] 0 3
} -result {1 0 1 {older image}}

test held-garbled-config {a configuration line that is not a key and value} -body {
    set other [write_file [file join $work garbled.toml] "\[\[spec\]\]\nname \"held_error\"\n"]
    lrange [refused $other [file join $work refused.png] {*}[good_runs]] 0 3
} -result {1 0 1 {older image}}

test held-no-gnuplot {good runs fail when gnuplot is missing} -body {
    set result [refused_runs {*}[good_runs]]
    list {*}[lrange $result 0 3] [string match "*gnuplot*" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

# drawing

test held-plot {good runs give a 640 by 400 image and the extremes of each corner} -body {
    set image [file join $work held.png]
    lassign [run_script $tclsh $script $config $image {*}[good_runs]] code out err
    list $code $out [png_size $image]
} -result [list 0 "tt: lowest -0.9000 mV at vid -0.4 V, highest 1.1000 mV at vid 0.4 V
ss: lowest -1.3000 mV at vid -0.4 V, highest 0.7000 mV at vid 0.4 V
ff: lowest -0.5000 mV at vid -0.4 V, highest 1.5000 mV at vid 0.4 V" {640 400}]

file delete -force $work
cleanupTests
