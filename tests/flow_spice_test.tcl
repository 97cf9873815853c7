source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root meas common.tcl]
source [file join $root flow spice.tcl]

set ports {CLK RESETN TEST HLEN1 HLEN0 HOLD RECORD}
set cdl [read_file [file join $cases flow_selftest.cdl]]
set kit [read_file [file join $cases flow_kit_cells.spice]]

proc assemble {cdl_text} {
    if {[catch {selftest_spice $cdl_text $::kit tatsu_selftest $::ports {VDD VSS}} result]} {
        return "error: $result"
    }
    return $result
}

# the subcircuit names of an assembled netlist, in order
proc subcircuits {text} {
    set names {}
    foreach {match name} [regexp -all -inline -line {^\.subckt (\S+)} $text] {
        lappend names $name
    }
    return $names
}

test spice-header {ports in the given order, supplies last} -body {
    lindex [split [lindex [assemble $cdl] 0] \n] 1
} -result {.subckt tatsu_selftest CLK RESETN TEST HLEN1 HLEN0 HOLD RECORD VDD VSS}

test spice-instances {continued instance lines are joined} -body {
    lrange [split [lindex [assemble $cdl] 0] \n] 2 6
} -result {{Xrequest CLK TEST RESETN VSS VSS VDD VDD request sky130_fd_sc_hd__dfrtp_1} {X_001_ request HLEN0 VSS VSS VDD VDD _001_ sky130_fd_sc_hd__nand2_1} {X_002_ _001_ HLEN1 VSS VSS VDD VDD HOLD sky130_fd_sc_hd__nand2_1} {X_003_ HOLD VSS VSS VDD VDD RECORD sky130_fd_sc_hd__buf_1} {.ends tatsu_selftest}}

test spice-cells {only the design's subcircuit, none of the kit's cells} -body {
    subcircuits [lindex [assemble $cdl] 0]
} -result {tatsu_selftest}

test spice-counts {4 cells: 3 + 4 + 4 + 2 x 2 transistors} -body {
    lrange [assemble $cdl] 1 2
} -result {4 15}

test spice-supplies-in-header {a netlist that already lists the supplies is accepted} -body {
    lindex [split [lindex [assemble [string map {"+ TEST" "+ TEST VDD VSS"} $cdl]] 0] \n] 1
} -result {.subckt tatsu_selftest CLK RESETN TEST HLEN1 HLEN0 HOLD RECORD VDD VSS}

test spice-wrong-ports {a bus bit left in brackets fails} -body {
    assemble [string map {HLEN0 {HLEN[0]}} $cdl]
} -match glob -result {error: the netlist's ports are 'CLK HLEN\[0\] HLEN1 HOLD RECORD RESETN TEST'*}

test spice-unknown-cell {a cell that the kit's file lacks fails} -body {
    assemble [string map {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_16} $cdl]
} -result {error: the kit's cell file has no subcircuit sky130_fd_sc_hd__buf_16}

test spice-unfinished {a netlist cut short fails} -body {
    assemble [string map {".ENDS tatsu_selftest" ""} $cdl]
} -result {error: no complete .subckt tatsu_selftest}

test spice-other-design {a netlist of another design fails} -body {
    assemble [string map {"SUBCKT tatsu_selftest" "SUBCKT gcd"} $cdl]
} -match glob -result {error: line 5: expected one .subckt tatsu_selftest*}

test spice-stray-line {a line that is no instance fails} -body {
    assemble [string map {".ENDS" "R1 HOLD VSS 1k\n.ENDS"} $cdl]
} -match glob -result {error: line 12: not an instance of tatsu_selftest: 'R1 HOLD VSS 1k'}

test spice-empty {an empty netlist fails} -body {
    assemble ""
} -result {error: no complete .subckt tatsu_selftest}

test spice-kit-unclosed {a kit file with a cell left open fails} -body {
    selftest_spice $cdl ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8\n" \
        tatsu_selftest $ports {VDD VSS}
} -returnCodes error -result {sky130_fd_sc_hd__inv_1 has no .ends}

cleanupTests
