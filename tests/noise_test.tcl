package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas noise_sum.tcl]

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# sampled term

test sampled-known {Cs 1 pF, Cp 0.08 pF, Cin 0.3 pF at 343.15 K} -body {
    set v2 [sampled_noise_v2 1e-12 0.08e-12 0.3e-12 343.15]
    list [close_to $v2 1.307604e-8 1e-4] [close_to [expr {sqrt($v2) * 1e6}] 114.351 1e-4]
} -result {1 1}

test sampled-swapped {Cs and Cin swapped give another answer} -body {
    set right [sampled_noise_v2 1e-12 0.08e-12 0.3e-12 343.15]
    set wrong [sampled_noise_v2 0.3e-12 0.08e-12 1e-12 343.15]
    expr {$wrong / $right > 5}
} -result 1

test sampled-temperature {proportional to absolute temperature} -body {
    set hot [sampled_noise_v2 1e-12 0 0 343.15]
    set cold [sampled_noise_v2 1e-12 0 0 273.15]
    close_to [expr {$hot / $cold}] [expr {343.15 / 273.15}] 1e-9
} -result 1

test sampled-bad-cs {zero hold capacitance must fail} -body {
    sampled_noise_v2 0 0.08e-12 0.3e-12 343.15
} -returnCodes error -match glob -result {cs must be*}

test sampled-garbled {text in place of a capacitance must fail} -body {
    sampled_noise_v2 1e-12 abc 0.3e-12 343.15
} -returnCodes error -match glob -result {cp must be*}

# integration

test integrate-flat {flat density, lower limit between points} -body {
    set freqs {1e3 1e4 1e5 1e6}
    set psd {1e-12 1e-12 1e-12 1e-12}
    close_to [integrate_psd $freqs $psd 15625] [expr {1e-12 * (1e6 - 15625)}] 1e-9
} -result 1

test integrate-falling {a/f density against a ln(f2/f1)} -body {
    set freqs {}
    set psd {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {1e3 * pow(10.0, $k / 100.0)}]
        lappend freqs $f
        lappend psd [expr {1e-9 / $f}]
    }
    close_to [integrate_psd $freqs $psd 1e4] [expr {1e-9 * log(1e7 / 1e4)}] 2e-3
} -result 1

test integrate-lower-limit {points below the limit add nothing} -body {
    set full [integrate_psd {1e3 2e3 3e3} {5e-12 1e-12 1e-12} 2e3]
    close_to $full 1e-9 1e-9
} -result 1

test integrate-empty {no points must fail} -body {
    integrate_psd {} {} 1e4
} -returnCodes error -match glob -result {need at least two*}

test integrate-length {lists of unequal length must fail} -body {
    integrate_psd {1e3 1e4} {1e-12} 1e3
} -returnCodes error -match glob -result {*differ in length}

test integrate-order {falling frequencies must fail} -body {
    integrate_psd {1e4 1e3 1e5} {1e-12 1e-12 1e-12} 1e3
} -returnCodes error -match glob -result {frequencies must rise*}

test integrate-starts-late {a spectrum that starts above the limit must fail} -body {
    integrate_psd {2e4 1e5} {1e-12 1e-12} 1e4
} -returnCodes error -match glob -result {density starts at*}

# spectrum file

test spectrum-read {two columns} -body {
    set path [makeFile "1e3 2e-6\n1e4 1e-6\n" spectrum_good.txt]
    read_spectrum $path
} -result {{1e3 1e4} {2e-6 1e-6}}

test spectrum-garbled {a garbled line must fail} -body {
    set path [makeFile "1e3 2e-6\n1e4 nan?\n" spectrum_bad.txt]
    read_spectrum $path
} -returnCodes error -match glob -result {*not numbers*}

test spectrum-missing {a missing file must fail} -body {
    read_spectrum [file join [temporaryDirectory] no_such_spectrum.txt]
} -returnCodes error -match glob -result {couldn't open*}

# parts

test rss-parts {root sum of squares} -body {
    rss 3 4
} -result 5.0

test spice-numbers {suffixes} -body {
    set values {}
    foreach {text expected} {80f 8e-14 0.08p 8e-14 2MEG 2e6 1.5 1.5 3m 3e-3 10k 1e4} {
        lappend values [close_to [spice_number $text] $expected 1e-12]
    }
    set values
} -result {1 1 1 1 1 1}

test spice-garbled {a garbled value must fail} -body {
    spice_number 8x0f
} -returnCodes error -match glob -result {not a number*}

# netlist reader

set case_text [tcltest::viewFile [file join $root tests cases core_caps.spice]]

test core-hold {hold capacitors of each side, in either node order, continuation lines joined} -body {
    set caps [core_capacitors $case_text]
    list [dict get $caps hold_p] [dict get $caps hold_n]
} -result {{{11.18 11.18 1} {11.18 11.18 1} {11.18 11.18 2}} {{11.18 11.18 4}}}

test core-wire {plain capacitors on each top plate, not across the hold capacitor} -body {
    set caps [core_capacitors $case_text]
    list [close_to [dict get $caps wire_p] 80e-15 1e-9] [close_to [dict get $caps wire_n] 80e-15 1e-9]
} -result {1 1}

test core-plate {plain capacitors across each hold capacitor, in either node order} -body {
    set caps [core_capacitors $case_text]
    list [close_to [dict get $caps plate_p] 5e-15 1e-9] [dict get $caps plate_n]
} -result {1 0.0}

test core-missing {a netlist without tatsu_core must fail} -body {
    core_capacitors ".subckt tatsu_ota a b\n.ends\n"
} -returnCodes error -match glob -result {no subcircuit tatsu_core*}

test core-no-hold {tatsu_core without hold capacitors must fail} -body {
    core_capacitors ".subckt tatsu_core topp botp\nc1 topp 0 80f\n.ends\n"
} -returnCodes error -match glob -result {no cap_mim_m3_1 between topp*}

# plate wiring

test own-overlap-sizes {kit cell extracted alone by Magic at four sizes} -body {
    set values {}
    foreach {size extracted} {5 2.61423e-15 11.03 11.425e-15 18.8 31.7884e-15 20 35.8378e-15} {
        lappend values [close_to [own_plate_overlap [list [list $size $size 1]]] $extracted 1e-3]
    }
    set values
} -result {1 1 1 1}

test own-overlap-units {units and mf add up} -body {
    set one [own_plate_overlap {{11.03 11.03 1}}]
    set four [own_plate_overlap {{11.03 11.03 1} {11.03 11.03 1} {11.03 11.03 2}}]
    close_to $four [expr {4 * $one}] 1e-12
} -result 1

test own-overlap-rectangle {a unit that is not square must fail} -body {
    own_plate_overlap {{20 5 1}}
} -returnCodes error -match glob -result {*not square*}

set plate_text [tcltest::viewFile [file join $root tests cases core_plates.spice]]

test plate-drawn {the drawn array: 46.78 fF across four units leaves 1.08 fF of wiring} -body {
    set caps [core_capacitors $plate_text]
    list [close_to [dict get $caps plate_p] 46.7823e-15 1e-9] \
        [close_to [plate_wiring $caps p] 1.0814e-15 1e-3] [close_to [plate_wiring $caps n] 1.0744e-15 1e-3]
} -result {1 1 1}

test plate-drawn-wire {the coupling to the other side's bottom plate stays top-plate wiring} -body {
    set caps [core_capacitors $plate_text]
    close_to [dict get $caps wire_p] [expr {1.77067e-14 + 9.11607e-15 + 1.0933e-15}] 1e-9
} -result 1

test plate-counted-once {less than the units' own overlap must fail} -body {
    plate_wiring [core_capacitors $case_text] p
} -returnCodes error -match glob -result {*no longer counts the device twice}

test sampled-drawn {ff reading: Cs 0.8749 pF with 1.08 fF of plate wiring, Cp 28.7 fF, Cin 0.643 pF at 343.15 K} -body {
    set caps [core_capacitors $plate_text]
    set cs [expr {0.8749e-12 + [plate_wiring $caps p]}]
    close_to [expr {sqrt([sampled_noise_v2 $cs 28.7e-15 0.643e-12 343.15]) * 1e6}] 138.243 1e-4
} -result 1

cleanupTests
