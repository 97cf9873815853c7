# runs the self-test logic's testbenches in Icarus, on the RTL or on a
# gate-level netlist of sky130_fd_sc_hd cells

# sources and options that stand for the sequencer: its RTL, or a netlist
# with the kit's cell models
proc logic_sources {root netlist} {
    if {$netlist eq "rtl"} {
        return [list [list [file join $root rtl tatsu_selftest.sv]] {}]
    }
    if {![file isfile $netlist]} {
        error "no gate-level netlist at $netlist"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the cell models cannot be found"
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
    set sources {}
    foreach name {primitives.v sky130_fd_sc_hd.v} {
        if {![file isfile [file join $models $name]]} {
            error "no cell model $name under $models"
        }
        lappend sources [file join $models $name]
    }
    lappend sources $netlist
    set options {-DFUNCTIONAL -DUNIT_DELAY=#1}
    if {[regexp {\m(input|inout)\s+VPWR\M} [read_text $netlist]]} {
        lappend options -DUSE_POWER_PINS
    }
    return [list $sources $options]
}

# compiles a testbench, runs it to its log and returns what it printed; a
# compile error, a $fatal or an error line of the model stops it
proc icarus_run {top sources options log} {
    set image [file rootname $log].vvp
    file delete -force $image $log
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$options {*}$sources 2>@1} message]} {
        error "iverilog failed on $top: [string trim $message]"
    }
    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set output [read_text $log]
    foreach line [split $output \n] {
        if {[regexp {^(FATAL|ERROR):|: ERROR:} $line]} {
            error "$top stopped: [string trim $line]"
        }
    }
    if {$status} {
        error "vvp failed on $top: [string trim $message]"
    }
    return $output
}

# the count that a testbench printed once as "name = N"
proc read_count {output name} {
    set lines [regexp -all -inline -line "^$name = .*$" $output]
    if {[llength $lines] == 0} {
        error "the testbench printed no $name"
    }
    if {[llength $lines] > 1} {
        error "the testbench printed $name [llength $lines] times"
    }
    if {![regexp "^$name = (\[0-9\]{1,9})$" [lindex $lines 0] -> count]} {
        error "garbled count: '[lindex $lines 0]'"
    }
    scan $count %d count
    return $count
}

# failed checks of the sequence bench around the model, and their lines
proc logic_bench {root netlist char_file log} {
    if {![file isfile $char_file]} {
        error "no characterisation file $char_file"
    }
    lassign [logic_sources $root $netlist] sources options
    set sources [concat [list [file join $root model tatsu_model.sv]] $sources \
        [list [file join $root benches logic tatsu_selftest_tb.sv]]]
    lappend options "-Ptatsu_selftest_tb.CHAR_FILE=\"[file normalize $char_file]\""
    set output [icarus_run tatsu_selftest_tb $sources $options $log]
    return [list [read_count $output failures] [regexp -all -inline -line {^FAIL .*$} $output]]
}

# outputs found unknown or floating by the reset test
proc reset_test {root netlist log} {
    lassign [logic_sources $root $netlist] sources options
    lappend sources [file join $root benches logic tatsu_reset_tb.sv]
    return [read_count [icarus_run tatsu_reset_tb $sources $options $log] reset_unknowns]
}
