source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas model_study.tcl]
set work [work_folder model-study]

proc result_file {name lines} {
    return [write_file [file join $::work $name] "[join $lines \n]\n"]
}

test report-lists-failures {a failed spectrum and a failed sweep point reach the report} -body {
    set spectrum [result_file spectrum-ss.txt {
        "command tclsh meas/model_study.tcl spectrum ss a b c"
        "corner ss"
        "status failed the model stopped: tatsu_model: ERROR: x"
    }]
    set sweep [result_file sweep-tt.txt {
        "command tclsh meas/model_study.tcl sweep tt a b"
        "corner tt"
        "point 0.0117 0.0 71.09 9"
        "point 0.1211 0.0 failed the model stopped"
        "point 0.0117 -6.0 90.11 15"
        "status failed at one point or more"
    }]
    set markdown [file join $work results.md]
    set image [file join $work sweep.png]
    lassign [run_script tclsh $script report $markdown $image $spectrum $sweep] code out err
    set text [read_file $markdown]
    list $code [string match "*| ss | none | none | failed the model stopped*" $text] \
        [string match "*| 0.1211 | 0.0 | failed: the model stopped | |*" $text] \
        [string match "*| 0.0117 | -6.0 | 90.11 | 15 |*" $text] [file size $image]
} -match glob -result {0 1 1 1 [1-9]*}

test report-garbled-line {a garbled line of a result file stops the report} -body {
    set bad [result_file sweep-ff.txt {"command x" "corner ff" "sfdr is good"}]
    lassign [run_script tclsh $script report [file join $work bad.md] [file join $work bad.png] $bad] code out err
    list $code $err
} -match glob -result {1 {model_study.tcl: *sweep-ff.txt: cannot read 'sfdr is good'}}

test report-missing-corner {a result file with no corner line stops the report} -body {
    set bad [result_file sweep-ss.txt {"command x" "status ok"}]
    lassign [run_script tclsh $script report [file join $work bad.md] [file join $work bad.png] $bad] code out err
    list $code $err
} -match glob -result {1 {model_study.tcl: *sweep-ss.txt has no corner line}}

file delete -force $work
cleanupTests
