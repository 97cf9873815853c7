source [file join [file dirname [file normalize [info script]]] loopgain.tcl]

# a boosted gate that moves more than this during the window means the
# switches were not in their normal hold state
set droop_limit_mv 10.0

# lines of run, gate and movement in mV, returned as {worst run gate}
proc read_droop {path} {
    set worst ""
    foreach record [read_records $path 3 "'run gate millivolts'"] {
        lassign $record number fields
        lassign $fields run gate text
        if {[catch {parse_number $text} movement]} {
            error "$path:$number: $movement"
        }
        if {$movement < 0.0} {
            error "$path:$number: negative movement $text"
        }
        if {$worst eq "" || $movement > [lindex $worst 0]} {
            set worst [list $movement $run $gate]
        }
    }
    if {$worst eq ""} {
        error "$path holds no gate movement"
    }
    return $worst
}

proc main {arguments} {
    switch -- [llength $arguments] {
        0 {
            set folder [file dirname [run_file gate_droop.txt]]
        }
        1 {
            set folder [lindex $arguments 0]
        }
        default {
            error "usage: stability.tcl ?run_folder?"
        }
    }

    lassign [read_droop [file join $folder gate_droop.txt]] droop run gate
    if {$droop > $::droop_limit_mv} {
        error [format "gate %s moved by %.3g mV during the window of the %s run, more than %g mV, so no margin is given" \
            $gate $droop $run $::droop_limit_mv]
    }

    # each loop stands alone, so a loop that cannot be read leaves only its own row unmeasured
    set figures {}
    set failures {}
    foreach loop {ota cmfb} {
        if {[catch {loop_margin [file join $folder loopgain_$loop.txt]} result]} {
            lappend failures "$loop loop: $result"
            continue
        }
        lassign $result margin unity
        lappend figures pm_${loop}_deg $margin unity_${loop}_hz $unity
    }
    if {[llength $figures] == 0} {
        error "neither loop could be read: [join $failures {; }]"
    }

    foreach {name value} $figures {
        print_figure $name $value
    }
    print_figure gate_droop_mv $droop
    foreach failure $failures {
        puts "# no margin for the $failure"
        puts stderr "stability.tcl: no margin for the $failure"
    }
}

run_main {main $argv}
