source [file join [file dirname [file normalize [info script]]] support.tcl]

set script [file join $root meas stability.tcl]
set work [work_folder stability]

# a run folder with the two loop-gain files and the given gate movements
proc make_run {name ota cmfb droop} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    if {$ota ne ""} {
        file copy [file join $::cases $ota] [file join $folder loopgain_ota.txt]
    }
    if {$cmfb ne ""} {
        file copy [file join $::cases $cmfb] [file join $folder loopgain_cmfb.txt]
    }
    if {$droop ne ""} {
        write_file [file join $folder gate_droop.txt] $droop
    }
    return $folder
}

proc stability {folder} {
    lassign [run_script tclsh $::script $folder] code out err
    if {$code != 0} {
        return "exit $code: $err"
    }
    set figures {}
    foreach line [split $out \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            return "stray output: $line"
        }
        if {[string match unity_* $name]} {
            lappend figures $name [format %.2f [expr {$value / 1e6}]]
        } else {
            lappend figures $name [format %.1f $value]
        }
    }
    return $figures
}

# a failing run prints no figure and one line on stderr
proc refused {folder} {
    lassign [run_script tclsh $::script $folder] code out err
    list [expr {$code != 0}] [string length $out] [llength [split $err \n]]
}

set quiet "plain g1 0.2\ndm_voltage g2 3.0\ncm_current g1e 0.4\n"

# the case files come from a switched two-stage loop of controlled sources,
# whose loop gains from .ac at the tone frequencies give 69.3 degrees at
# 10.23 MHz for the differential loop and 48.7 degrees at 11.44 MHz for the
# common-mode loop

test stability-figures {both loops read and named, with the largest movement} -body {
    stability [make_run figures stability_ota.txt stability_cmfb.txt $quiet]
} -result {pm_ota_deg 69.3 unity_ota_hz 10.23 pm_cmfb_deg 48.7 unity_cmfb_hz 11.44 gate_droop_mv 3.0}

test stability-files-swapped {the files exchanged give the figures exchanged} -body {
    stability [make_run swapped stability_cmfb.txt stability_ota.txt $quiet]
} -result {pm_ota_deg 48.7 unity_ota_hz 11.44 pm_cmfb_deg 69.3 unity_cmfb_hz 10.23 gate_droop_mv 3.0}

# gate movement guard

test stability-droop-9 {9 mV passes} -body {
    dict get [stability [make_run droop9 stability_ota.txt stability_cmfb.txt "plain g2 9.0\n"]] gate_droop_mv
} -result 9.0

test stability-droop-10 {exactly 10 mV passes} -body {
    dict get [stability [make_run droop10 stability_ota.txt stability_cmfb.txt "plain g2 10.0\n"]] gate_droop_mv
} -result 10.0

test stability-droop-11 {11 mV fails} -body {
    refused [make_run droop11 stability_ota.txt stability_cmfb.txt "plain g2 11.0\n"]
} -result {1 0 1}

test stability-droop-worst-first {the largest movement on the first line} -body {
    refused [make_run first stability_ota.txt stability_cmfb.txt "plain g2 11.0\ndm_current g1 2.0\n"]
} -result {1 0 1}

test stability-droop-worst-last {the largest movement on the last line} -body {
    refused [make_run last stability_ota.txt stability_cmfb.txt "plain g1 2.0\ncm_voltage g1e 11.0\n"]
} -result {1 0 1}

test stability-droop-reason {the refusal names the gate and the run} -body {
    run_script tclsh $script [make_run reason stability_ota.txt stability_cmfb.txt "plain g1 2.0\ncm_voltage g1e 11.0\n"]
    string match "*gate g1e moved by 11 mV*cm_voltage run*" [string trim [read_file [file join $work stderr.txt]]]
} -result 1

# missing and garbled inputs

# one loop that cannot be read leaves only its own figures out, and says so
proc partial {folder} {
    lassign [run_script tclsh $::script $folder] code out err
    set names {}
    set notes {}
    foreach line [split [string trim $out] \n] {
        if {[regexp {^(\w+) = \S+$} $line -> name]} {
            lappend names $name
        } elseif {[regexp {^# no margin for the (\w+) loop} $line -> loop]} {
            lappend notes $loop
        } else {
            return "stray output: $line"
        }
    }
    list $code $names $notes
}

test stability-no-ota {no differential loop file} -body {
    partial [make_run no_ota "" stability_cmfb.txt $quiet]
} -result {0 {pm_cmfb_deg unity_cmfb_hz gate_droop_mv} ota}

test stability-no-cmfb {no common-mode loop file} -body {
    partial [make_run no_cmfb stability_ota.txt "" $quiet]
} -result {0 {pm_ota_deg unity_ota_hz gate_droop_mv} cmfb}

test stability-no-loops {neither loop file} -body {
    refused [make_run no_loops "" "" $quiet]
} -result {1 0 1}

test stability-no-droop {no gate movement file} -body {
    refused [make_run no_droop stability_ota.txt stability_cmfb.txt ""]
} -result {1 0 1}

test stability-empty-droop {a gate movement file with no lines} -body {
    refused [make_run empty_droop stability_ota.txt stability_cmfb.txt "\n"]
} -result {1 0 1}

test stability-garbled-droop {a movement that is not a number} -body {
    refused [make_run garbled_droop stability_ota.txt stability_cmfb.txt "plain g2 3.O\n"]
} -result {1 0 1}

test stability-run-folder {reads the run folder from SIGNOFF_DIR} -body {
    set folder [make_run signoff stability_ota.txt stability_cmfb.txt $quiet]
    lassign [run_script env SIGNOFF_DIR=$folder tclsh $script] code out err
    list $code [llength [split $out \n]]
} -result {0 5}

file delete -force $work
cleanupTests
