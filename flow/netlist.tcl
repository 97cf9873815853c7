set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run.tcl]
source [file join $root flow spice.tcl]

if {[llength $argv] != 1} {
    fail "usage: netlist.tcl OUT_DIR"
}
set out_dir [file normalize [lindex $argv 0]]

run_main {
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit_spice [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    file mkdir $out_dir

    # the flow's own synthesis step, with the flow's configuration
    set work_dir [file join $out_dir orfs]
    run_flow $work_dir synth 1
    set verilog [file join $out_dir tatsu_selftest.v]
    file copy -force [file join [flow_results $work_dir] 1_2_yosys.v] $verilog

    set cdl [file join $out_dir tatsu_selftest.cdl]
    set log [file join $out_dir write_cdl.log]
    set env(FLOW_NETLIST) $verilog
    set env(FLOW_KIT_SPICE) $kit_spice
    set env(FLOW_CDL) $cdl
    if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow write_cdl.tcl] > $log 2>@1}]} {
        error "openroad could not write the CDL netlist (log $log)"
    }

    lassign [selftest_spice [read_text $cdl] [read_text $kit_spice] tatsu_selftest \
        {CLK RESETN TEST HLEN1 HLEN0 HOLD RECORD} {VDD VSS}] text cells transistors
    set handle [open [file join $out_dir tatsu_selftest.spice] w]
    puts -nonewline $handle $text
    close $handle
    puts "tatsu_selftest: $cells cells, $transistors transistors"
}
