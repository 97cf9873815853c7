package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas wiring_caps.tcl]
set case [tcltest::viewFile [file join $root tests cases wiring_caps.spice]]

proc rounded {values} {
    lmap value $values {expr {[string is double -strict $value] ? round($value * 1000) / 1000.0 : $value}}
}

test wiring-known {ground, total and the largest coupling, either terminal order and any case} -body {
    rounded [wiring_caps $case {TOPP topn}]
} -result {TOPP 4.0 9.5 botp 4.5 topn 0.0 1.0 topp 1.0}

test wiring-absent-net {a net with no capacitor has none} -body {
    rounded [wiring_caps $case {VX}]
} -result {VX 0.0 0.0 - 0.0}

test wiring-no-capacitor {a netlist without capacitors must fail} -body {
    wiring_caps "X0 a b sky130_fd_pr__cap_mim_m3_1 l=1 w=1\n" {a}
} -returnCodes error -result {no capacitor in the netlist}

test wiring-garbled {a capacitor line with a missing value must fail} -body {
    wiring_caps "Cw0 a b\n" {a}
} -returnCodes error -match glob -result {capacitor line with 3 fields*}

test wiring-bad-value {a value that is no number must fail} -body {
    wiring_caps "Cw0 a b 1.5f\n" {a}
} -returnCodes error -match glob -result {not a number*}

cleanupTests
