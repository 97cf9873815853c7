source [file join [file dirname [file normalize [info script]]] common.tcl]

# differential level of each cycle: the sfdr bench's tone at the sample taken
# delay (in clock periods) after the fall of clk that ends the track phase
proc sine_levels {cycles amplitude bin points {delay 0.0}} {
    set pi [expr {acos(-1.0)}]
    set levels {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        lappend levels [expr {$amplitude * sin(2.0 * $pi * $bin * ($cycle + 0.5 + $delay) / $points)}]
    }
    return $levels
}

set staircase_figures {sine_sfdr_db staircase_sfdr_db gap_db sine_spur_bin staircase_spur_bin t_sample_ns
    t_sample_record_ns}

# the command, exit status and figures of one run folder, as written by the make target
proc read_staircase_run {folder} {
    lassign [read_run_folder $folder staircase] corner command status log
    if {$status != 0} {
        error "$folder: signoff sim exited with status $status"
    }
    if {![regexp -line "^staircase $corner: (.*)$" $log -> line]} {
        error "$folder/sim.log has no figures of the staircase bench at $corner"
    }
    set figures [dict create]
    foreach pair [split $line ,] {
        if {![regexp {^\s*(\w+)=(\S+)\s*$} $pair -> name text]} {
            error "$folder/sim.log: garbled figure '[string trim $pair]'"
        }
        if {[catch {parse_number $text} value]} {
            error "$folder/sim.log: $name: $value"
        }
        dict set figures $name $value
    }
    foreach name $::staircase_figures {
        if {![dict exists $figures $name]} {
            error "$folder/sim.log has no $name"
        }
    }
    return [list $corner $command $figures]
}

proc staircase_report {runs} {
    set lines [list "# Sine against a DC staircase" "" \
        "This file is written by `meas/staircase.tcl` (`make memory-staircase CORNER=ss`) from the `signoff sim` run of the staircase bench named below, on the extracted core with the other cells from their schematics. The bench simulates the sfdr bench's record, a 0.8 Vppd tone at 31/64 fclk read as 64 held samples after twelve warm-up cycles, and then the same samples as a staircase of DC levels. The sample is taken when G1E falls and cuts off the top plates, t_sample after the fall of CLK, so each level is the tone's value at the fall of G1E that ends a track phase. The level is applied from 5 ns into that track phase, so the input stands still while S1 is on. The delay t_sample is measured in a five-cycle run of the staircase deck before the record, and again at the record's last sample. Both records go through the DFT of the sfdr row, with bin 0 left out." \
        "" \
        "The staircase keeps every other effect of the sfdr record, including the memory of the previous hold, so the gap between the two SFDRs is the distortion that the input moving in track adds." ""]
    foreach run $runs {
        lassign $run corner command figures
        lappend lines "## $corner" "" "`$command`" "" \
            "| Record | SFDR | Largest spur |" "|---|---|---|" \
            [format "| sine | %.2f dB | bin %d |" [dict get $figures sine_sfdr_db] [expr {int([dict get $figures sine_spur_bin])}]] \
            [format "| staircase | %.2f dB | bin %d |" [dict get $figures staircase_sfdr_db] [expr {int([dict get $figures staircase_spur_bin])}]] \
            "" \
            [format "The staircase's SFDR less the sine's is %.2f dB. G1E falls %.2f ns after CLK in the five-cycle run and %.2f ns at the end of the record." \
                [dict get $figures gap_db] [dict get $figures t_sample_ns] [dict get $figures t_sample_record_ns]] ""
    }
    return [join $lines \n]
}

# benches/staircase.tcl sources this file for its levels, so the script's own
# path and not its name tells a run of the report
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    run_main {write_run_report staircase.tcl $argv read_staircase_run staircase_report}
}
