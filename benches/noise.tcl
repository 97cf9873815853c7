set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas common.tcl]
source [file join $root meas noise_sum.tcl]
source [file join $root meas command_bench.tcl]

set run_dir [environment SIGNOFF_DIR]
set header [file normalize [environment SIGNOFF_HEADER]]
set netlist [file normalize [environment SIGNOFF_NETLIST]]
set temp_c [environment SIGNOFF_TEMP]
set fclk [environment SIGNOFF_FCLK]
foreach {name value} [list SIGNOFF_TEMP $temp_c SIGNOFF_FCLK $fclk] {
    if {![string is double -strict $value]} {
        fail "$name is not a number: '$value'"
    }
}
set temp_k [expr {$temp_c + 273.15}]
set fmin [expr {$fclk / 64.0}]
file mkdir $run_dir
cd $run_dir

set handle [open $netlist r]
set netlist_text [read $handle]
close $handle
if {[catch {core_capacitors $netlist_text} caps]} {
    fail $caps
}

# hold capacitance at the corner's cap models, with the wiring across it
if {[catch {
    set plate [dict create p [plate_wiring $caps p] n [plate_wiring $caps n]]
} message]} {
    fail $message
}
set cs [expr {[hold_capacitance $caps $header] + [dict get $plate p]}]
set cp [dict get $caps wire_p]

# ota in hold, with the same hold capacitors and top-plate loads
set hold_lines [hold_cap_lines $caps]
foreach side {p n} {
    lappend hold_lines "cplate$side bot$side top$side [dict get $plate $side]"
}
set handle [open [file join $root benches noise ota_noise.sp] r]
set body [read $handle]
close $handle

# KLU gives wrong .noise results, so the sparse solver is selected here.
set ota_deck "ota noise in hold
.include $header
.include $netlist
.option sparse
$body
vbotp outp botp 0
vbotn outn botn 0
[join $hold_lines \n]
.control
op
ac lin 1 1e6 1e6
let cin_f = imag((i(vmxp) - i(vmxn))/(v(inn_g) - v(inp_g)))/(2*pi*1e6)
print cin_f
noise v(outp,outn) vvp dec 50 $fmin 1e9
setplot noise1
wrdata [file join $run_dir spectrum.txt] onoise_spectrum
print onoise_spectrum\[0\]
.endc
.end"
set cin [dict get [run_ngspice ota_noise $ota_deck {cin_f}] cin_f]

if {[catch {
    lassign [read_spectrum [file join $run_dir spectrum.txt]] freqs density
    set psd {}
    foreach value $density {
        lappend psd [expr {$value * $value}]
    }
    set ota_v2 [integrate_psd $freqs $psd $fmin]
    set sampled_v2 [sampled_noise_v2 $cs $cp $cin $temp_k]
} message]} {
    fail $message
}
set total [rss [expr {sqrt($sampled_v2)}] [expr {sqrt($ota_v2)}]]

puts [format "cs_pf = %.4f" [expr {$cs * 1e12}]]
puts [format "plate_ff = %.2f" [expr {[dict get $plate p] * 1e15}]]
puts [format "cp_pf = %.4f" [expr {$cp * 1e12}]]
puts [format "cin_pf = %.4f" [expr {$cin * 1e12}]]
puts [format "vn_sampled_uvrms = %.2f" [expr {sqrt($sampled_v2) * 1e6}]]
puts [format "vn_ota_uvrms = %.2f" [expr {sqrt($ota_v2) * 1e6}]]
puts [format "vn_uvrms = %.2f" [expr {$total * 1e6}]]
puts [format "vn_uvrms is an estimate from .noise and kT/C analysis at %.2f C, integrated from %.0f Hz, not a transient noise simulation." $temp_c $fmin]
