* tatsu track-and-hold, top level

* the analog top level: while HOLD is high no track phase starts
.subckt tatsu_analog VDD VSS CLK HOLD IBIAS INP INN OUTP OUTN

xclock CLK HOLD P1 P1B P1E P1EB P2 P2B VDD VSS tatsu_clkgen

xcore INP INN TOPP TOPN OUTP OUTN VX P1 P1B P1E P1EB P2 P2B RAIL VDD VSS tatsu_core

* top plates cross to the ota inputs so that the hold loop is negative
xota TOPN TOPP OUTP OUTN CMC PBIAS NBIAS P1 P1B RAIL VDD VSS tatsu_ota

xcmfb OUTP OUTN CMC VOCM VCMB P1 P1B P2 P2B VDD VSS tatsu_cmfb

xbias IBIAS PBIAS NBIAS VX VOCM VCMB VDD VSS tatsu_bias

* boost rail of the drivers, mirrored from the ibias diode
xrail IBIAS RAIL VDD VSS tatsu_boostrail

.ends tatsu_analog

* the ip: the analog top level and the droop self-test sequencer, whose
* synthesised netlist on the kit's standard cells is build/selftest/tatsu_selftest.spice
.subckt tatsu VDD VSS CLK IBIAS INP INN OUTP OUTN RESETN TEST HLEN1 HLEN0 RECORD

xanalog VDD VSS CLK HOLD IBIAS INP INN OUTP OUTN tatsu_analog

xselftest CLK RESETN TEST HLEN1 HLEN0 HOLD RECORD VDD VSS tatsu_selftest

.ends tatsu
