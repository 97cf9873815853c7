source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas gate_level_plot.tcl]
source $script
set work [work_folder gate-level]
set empty [file join $work empty]
file mkdir $empty
set tclsh [info nameofexecutable]

# a configuration in two files, as the project splits its own
set limits [write_file [file join $work limits.toml] {kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vicm = 0.55}

[[corner]]
name = "ss"
vdd = 1.1
temp = 0

[[corner]]
name = "ff"
vdd = 1.4
temp = 70

[[spec]]
name = "function"
figure = "function.error_mv"
max = 4
}]
set config [write_file [file join $work config.toml] "include = \"$limits\"

\[spice\]
options = \"method=gear\"

\[\[spec\]\]
name = \"level_ss\"
figure = \"bootdrv.gate_high_min_v\"
min = 1.66   # floor at the slow corner
corners = \[\"ss\"\]
at = {vdd = \[1.1, 1.4\]}

\[\[spec\]\]
name = \"level_ff\"
figure = \"bootdrv.gate_high_min_v\"
min = 1.56
corners = \[\"ff\"\]

\[\[spec\]\]
name = \"ceiling\"
figure = \"bootdrv.gate_high_max_v\"
max = 1.90
at = {vdd = 1.4}
"]

set extracted "* tatsu_core, extracted by Magic\n.subckt tatsu_core a b\n.ends\n"

# lowest and highest level at a supply, made up for each corner
proc levels {corner supply} {
    set offset [dict get {tt 0.0 ss -0.02 ff 0.05} $corner]
    set step [expr {round(($supply - 1.1) / 0.1)}]
    list [format %.4f [expr {1.68 + $offset + 0.015 * $step}]] [format %.4f [expr {1.75 + $offset + 0.03 * $step}]]
}

# a run folder as the Makefile leaves it, with values.csv written as signoff sim writes it
proc bootdrv_run {corner {supplies {1.1 1.2 1.3 1.4}}} {
    set folder [file join $::work bootdrv-$corner]
    file delete -force $folder
    file mkdir [file join $folder spec]
    write_file [file join $folder command] \
        "signoff sim $::config bootdrv --corner $corner --at vdd=1.1,1.2,1.3,1.4 --samples 0 --out build/plots/bootdrv-$corner -j 2\n"
    set csv "row,where,value,unit,netlist\n"
    foreach row {level_ss level_ff ceiling} column {0 0 1} {
        foreach supply $supplies {
            append csv "$row,$corner vdd=$supply,[lindex [levels $corner $supply] $column],V,schematic\n"
        }
    }
    write_file [file join $folder spec values.csv] $csv
    write_file [file join $folder sim.log] "Not a sign-off.\nexit 0\n"
    foreach supply $supplies {
        file mkdir [file join $folder spec bootdrv ${corner}_vdd_$supply]
        write_file [file join $folder spec bootdrv ${corner}_vdd_$supply cells.spice] $::extracted
    }
    return $folder
}

# three good runs, laid anew for each test
proc good_runs {} {
    list tt=[bootdrv_run tt] ss=[bootdrv_run ss] ff=[bootdrv_run ff]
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

test gate-config {corners and rows come from the configuration and its include} -body {
    set tables [config_tables $config]
    list [corner_conditions $tables] [lmap row [figure_rows $tables bootdrv.gate_high_min_v] {dict get $row name}]
} -result {{tt {1.2 27} ss {1.1 0} ff {1.4 70}} {level_ss level_ff}}

test gate-window {floors by corner and the ceiling, lowest first} -body {
    set tables [config_tables $config]
    window_lines [figure_rows $tables bootdrv.gate_high_min_v] [figure_rows $tables bootdrv.gate_high_max_v]
} -result {{1.56 {floor at ff}} {1.66 {floor at ss}} {1.9 ceiling}}

test gate-project-window {the project's configuration gives its gate-drive window} -body {
    cd $root
    set tables [config_tables signoff/tatsu.toml]
    list [window_lines [figure_rows $tables bootdrv.gate_high_min_v] [figure_rows $tables bootdrv.gate_high_max_v]] \
        [corner_words [corner_conditions $tables] ss 0]
} -result {{{1.56 {floor at ff}} {1.66 {floor at ss}} {1.9 ceiling}} {ss, 0 C}}

test gate-levels {lowest and highest level at each supply, in rising order} -body {
    gate_levels [bootdrv_run ss {1.4 1.1 1.3 1.2}] ss level_ss ceiling
} -result {{1.1 1.66 1.73} {1.2 1.675 1.76} {1.3 1.69 1.79} {1.4 1.705 1.82}}

test gate-sweep {the sweep comes from the command that made the run} -body {
    read_sweep [bootdrv_run ff]
} -result {bootdrv ff vdd {1.1 1.2 1.3 1.4}}

# inputs that must be refused, leaving an older image alone

test gate-missing-values {values.csv missing} -body {
    set folder [bootdrv_run ff]
    file delete [file join $folder spec values.csv]
    set result [refused_runs tt=[bootdrv_run tt] ss=[bootdrv_run ss] ff=$folder]
    list {*}[lrange $result 0 3] [string match "*no such file*values.csv" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test gate-missing-command {the command file missing} -body {
    set folder [bootdrv_run ff]
    file delete [file join $folder command]
    lrange [refused_runs tt=[bootdrv_run tt] ss=[bootdrv_run ss] ff=$folder] 0 3
} -result {1 0 1 {older image}}

test gate-missing-config {no such configuration} -body {
    lrange [refused [file join $work absent.toml] [file join $work refused.png] {*}[good_runs]] 0 3
} -result {1 0 1 {older image}}

test gate-garbled-value {a level that is not a number} -body {
    set folder [bootdrv_run ss]
    set path [file join $folder spec values.csv]
    write_file $path [string map {",ss vdd=1.3,1.6900," ",ss vdd=1.3,1.69O0,"} [read_file $path]]
    set result [refused_runs tt=[bootdrv_run tt] ss=$folder ff=[bootdrv_run ff]]
    list {*}[lrange $result 0 3] [string match "*values.csv:4: garbled line*" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test gate-missing-point {a supply point with no value, as a failed run leaves it} -body {
    set result [refused_runs tt=[bootdrv_run tt {1.1 1.2 1.4}] ss=[bootdrv_run ss] ff=[bootdrv_run ff]]
    list {*}[lrange $result 0 3] [string match "*0 values of level_ss at tt vdd=1.3, expected one" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test gate-garbled-command {a command with no sweep} -body {
    set folder [bootdrv_run tt]
    write_file [file join $folder command] "signoff sim $config bootdrv --corner tt --out x -j 2\n"
    lrange [refused_runs tt=$folder ss=[bootdrv_run ss] ff=[bootdrv_run ff]] 0 3
} -result {1 0 1 {older image}}

test gate-missing-corner {no run for ff} -body {
    set result [refused_runs tt=[bootdrv_run tt] ss=[bootdrv_run ss]]
    list {*}[lrange $result 0 3] [string match "*no path given for corner ff" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test gate-wrong-corner {a run of ss given as tt} -body {
    lrange [refused_runs tt=[bootdrv_run ss] ss=[bootdrv_run ss] ff=[bootdrv_run ff]] 0 3
} -result {1 0 1 {older image}}

test gate-schematic-core {a run on the schematic of the core} -body {
    set folder [bootdrv_run ss]
    write_file [file join $folder spec bootdrv ss_vdd_1.2 cells.spice] ".subckt tatsu_core a b\n.ends\n"
    set result [refused_runs tt=[bootdrv_run tt] ss=$folder ff=[bootdrv_run ff]]
    list {*}[lrange $result 0 3] [string match "*cells.spice: tatsu_core is not the extracted layout" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

test gate-no-floor {a configuration with no row on the gate level} -body {
    lrange [refused $limits [file join $work refused.png] {*}[good_runs]] 0 3
} -result {1 0 1 {older image}}

test gate-no-gnuplot {good runs fail when gnuplot is missing} -body {
    set result [refused_runs {*}[good_runs]]
    list {*}[lrange $result 0 3] [string match "*gnuplot*" [lindex $result 4]]
} -result {1 0 1 {older image} 1}

# drawing

test gate-plot {good runs give a 640 by 400 image and the extremes of each corner} -body {
    set image [file join $work gate.png]
    lassign [run_script $tclsh $script $config $image {*}[good_runs]] code out err
    list $code $out [png_size $image]
} -result [list 0 "tt: lowest 1.6800 V at VDD 1.1 V, highest 1.8400 V at VDD 1.4 V
ss: lowest 1.6600 V at VDD 1.1 V, highest 1.8200 V at VDD 1.4 V
ff: lowest 1.7300 V at VDD 1.1 V, highest 1.8900 V at VDD 1.4 V" {640 400}]

file delete -force $work
cleanupTests
