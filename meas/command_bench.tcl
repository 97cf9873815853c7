# shared by the command benches, which run their own ngspice decks in $SIGNOFF_DIR

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc environment_number {name} {
    set value [environment $name]
    if {![string is double -strict $value]} {
        fail "$name is not a number: '$value'"
    }
    return $value
}

# the same ngspice settings as signoff's own runs: one thread, and the kit's
# parameter syntax
proc write_spiceinit {run_dir root} {
    set handle [open [file join $run_dir .spiceinit] w]
    puts $handle "set num_threads=1"
    puts $handle "set ng_nomodcheck"
    puts $handle "set norefvalue"
    puts $handle "set numdgt=10"
    puts $handle "set ngbehavior=hsa"
    puts $handle "setcs sourcepath = ( \$sourcepath '$root' )"
    close $handle
}

# a warning line, such as a gmin stepping that failed before another method
# found the operating point, is not an error
proc run_ngspice {deck_name text names} {
    set deck [file join $::run_dir $deck_name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle
    set log [file join $::run_dir $deck_name.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        fail "ngspice failed on $deck_name: $message"
    }
    set handle [open $log r]
    set output [read $handle]
    close $handle
    foreach line [split $output \n] {
        if {[regexp {(?:[Ee]rror|aborted|failed)} $line] && ![regexp {^\s*Warning} $line]} {
            fail "$deck_name: [string trim $line]"
        }
    }
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] || ![string is double -strict $value]} {
            fail "$deck_name printed no $name"
        }
        dict set values $name $value
    }
    return $values
}

# hold capacitors of both sides from core_capacitors, with their top-plate
# wiring, as instance lines between botp/topp and botn/topn
proc hold_cap_lines {caps} {
    set lines {}
    foreach side {p n} {
        set index 0
        foreach unit [dict get $caps hold_$side] {
            lassign $unit width length mf
            lappend lines "xcs$side[incr index] bot$side top$side sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=$mf m=$mf"
        }
        lappend lines "cwire$side top$side vss [dict get $caps wire_$side]"
    }
    return $lines
}

# one side's hold capacitance at the corner's cap models
proc hold_capacitance {caps header} {
    set lines {}
    set index 0
    foreach unit [dict get $caps hold_p] {
        lassign $unit width length mf
        lappend lines "xcs[incr index] plate 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length MF=$mf m=$mf"
    }
    set deck "hold capacitance
.include $header
.option sparse
vplate plate 0 dc 0 ac 1
[join $lines \n]
.control
ac lin 1 1e6 1e6
let cs_f = imag(-i(vplate))/(2*pi*1e6)
print cs_f
.endc
.end"
    return [dict get [run_ngspice hold_cap $deck {cs_f}] cs_f]
}
