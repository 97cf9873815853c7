source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas model_char.tcl]
source [file join $root meas staircase.tcl]

set script [file join $root meas staircase.tcl]
set work [work_folder staircase]
set run_case [file join $cases staircase ss]

proc run_folder {name command log} {
    set folder [file join $::work $name]
    file mkdir $folder
    write_file [file join $folder command] "$command\n"
    write_file [file join $folder sim.log] $log
    return $folder
}

set case_command [string trim [read_file [file join $run_case command]]]
set case_log [read_file [file join $run_case sim.log]]

# levels

test staircase-levels {the tone's value at each fall of clk, half a period into the cycle} -body {
    lmap level [sine_levels 4 0.4 31 64] {format %.6f $level}
} -result {0.399518 -0.395671 0.388013 -0.376618}

test staircase-levels-delay {a delay in clock periods moves each sample later by as much} -body {
    lmap level [sine_levels 3 0.4 31 64 0.25] {format %.6f $level}
} -result {0.302884 -0.327034 0.348035}

test staircase-levels-tone {holds 13 to 76 read the levels as a 0.4 V tone in bin 31 and nothing else} -body {
    lassign [analyse_record [lrange [sine_levels 77 0.4 31 64] 12 75] 31] spectrum sfdr fundamental
    list [format %.9f $fundamental] [expr {$sfdr > 200.0}]
} -result {0.400000000 1}

test staircase-sources {each level is reached 7 ns into its cycle and held to 5 ns into the next} -body {
    set text [level_sources [sine_levels 3 0.4 31 64] 1e6 0.55]
    regexp {vinp inps 0 pwl\(([^)]*)\)} $text -> points
    join $points " "
} -result {0.000000e+00 0.749759 1.005000e-06 0.749759 1.007000e-06 0.352165 2.005000e-06 0.352165 2.007000e-06 0.744006}

# run folders

test staircase-run {a finished run gives its corner and every figure} -body {
    lassign [read_staircase_run $run_case] corner command figures
    list $corner [dict get $figures sine_sfdr_db] [dict get $figures staircase_sfdr_db] [dict get $figures gap_db] \
        [dict get $figures t_sample_ns]
} -result {ss 74.153 78.589 4.436 5.911}

test staircase-report {the report names the command and tabulates both records} -body {
    set text [staircase_report [list [read_staircase_run $run_case]]]
    list [regexp -all -line {^## ss$} $text] [string match "*`$case_command`*" $text] \
        [regexp -line {^\| sine \| 74\.15 dB \| bin 29 \|$} $text] \
        [regexp -line {^\| staircase \| 78\.59 dB \| bin 29 \|$} $text] [regexp {is 4\.44 dB\. G1E falls 5\.91 ns after CLK in the five-cycle run and 5\.92 ns} $text]
} -result {1 1 1 1 1}

test staircase-script {the script writes the report of its run folders} -body {
    set output [file join $work report.md]
    lassign [run_script tclsh $script $output $run_case] code out err
    list $code $out $err [string equal [read_file $output] [staircase_report [list [read_staircase_run $run_case]]]]
} -result {0 {} {} 1}

# folders that must be refused

test staircase-failed-run {a run that exited with an error fails, whatever it printed} -body {
    read_staircase_run [run_folder failed $case_command [string map {"exit 0" "exit 1"} $case_log]]
} -returnCodes error -match glob -result {*signoff sim exited with status 1}

test staircase-no-exit {a log without its exit line fails} -body {
    read_staircase_run [run_folder no-exit $case_command [string map {"exit 0" ""} $case_log]]
} -returnCodes error -match glob -result {*has no exit line}

test staircase-no-figures {a run that exited 0 without figures fails} -body {
    read_staircase_run [run_folder silent $case_command "exit 0\n"]
} -returnCodes error -match glob -result {*has no figures of the staircase bench at ss}

test staircase-missing-figure {a figure line without the gap fails} -body {
    read_staircase_run [run_folder no-gap $case_command [string map {" gap_db=4.436," ""} $case_log]]
} -returnCodes error -match glob -result {*has no gap_db}

test staircase-nan {a figure that is not a number fails} -body {
    read_staircase_run [run_folder nan $case_command [string map {staircase_sfdr_db=78.589 staircase_sfdr_db=nan} $case_log]]
} -returnCodes error -match glob -result {*staircase_sfdr_db: not a number: 'nan'}

test staircase-garbled {a figure without its name fails} -body {
    read_staircase_run [run_folder garbled $case_command [string map {gap_db=4.436 4.436} $case_log]]
} -returnCodes error -match glob -result {*garbled figure '4.436'}

test staircase-other-corner {figures of another corner than the command's fail} -body {
    read_staircase_run [run_folder other-corner $case_command [string map {"staircase ss:" "staircase tt:"} $case_log]]
} -returnCodes error -match glob -result {*has no figures of the staircase bench at ss}

test staircase-other-bench {a command of another bench fails} -body {
    read_staircase_run [run_folder other-bench "signoff sim signoff/tatsu.toml sfdr --corner ss --out x" $case_log]
} -returnCodes error -match glob -result {*expected a signoff sim line of the staircase bench*}

test staircase-missing-folder {a missing run folder fails} -body {
    read_staircase_run [file join $work absent]
} -returnCodes error -match glob -result {no such file: *absent/command}

test staircase-script-usage {the script without a run folder prints one line on stderr and writes nothing} -body {
    set output [file join $work unwritten.md]
    lassign [run_script tclsh $script $output] code out err
    list $code $out [llength [split $err \n]] [file exists $output]
} -result {1 {} 1 0}

test staircase-script-failure {a refused run folder leaves no report} -body {
    set output [file join $work refused.md]
    lassign [run_script tclsh $script $output [run_folder refused $case_command "exit 0\n"]] code out err
    list $code $out [llength [split $err \n]] [file exists $output]
} -result {1 {} 1 0}

file delete -force $work
cleanupTests
