bootdrv_long bench: the three drivers with their switch loads, level after a 1024-cycle off phase
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* klu solves the extracted netlist's matrix faster than the default sparse solver
.option klu

* supply and clock
vdd vdd 0 {vdd}

* three normal cycles, clk low for 1024 cycles, then two normal cycles
vclk clock_source 0 pwl(0 0 10n 0 11n {vdd} 510n {vdd} 511n 0
+ 1010n 0 1011n {vdd} 1510n {vdd} 1511n 0
+ 2010n 0 2011n {vdd} 2510n {vdd} 2511n 0
+ 1027.01u 0 1027.011u {vdd} 1027.51u {vdd} 1027.511u 0
+ 1028.01u 0 1028.011u {vdd} 1028.51u {vdd} 1028.511u 0)
rclk clock_source clk 50

* hold tied low by the kit's tie cell
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1
xclk clk hold p1 p1b p1e p1eb p2 p2b vdd 0 tatsu_clkgen

* bias current into a copy of the ibias diode of tatsu_bias, which feeds the rail
iibias vdd ibias {ibias}
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrail ibias rail vdd 0 tatsu_boostrail

* the core is the driver load: its switches see their highest passed levels
vpass075 pass075 0 0.75
vpass065 pass065 0 0.65
vpass055 pass055 0 0.55
xcore pass075 pass075 topp topn pass055 pass055 pass065 p1 p1b p1e p1eb p2 p2b rail vdd 0 tatsu_core

* the step bound is set far above the print step, which would otherwise also bound it,
* so that the integrator runs long steps through the idle stretch
.tran 0.05n 1028.6u 0 0.5u

.control
save xcore.g1 xcore.g1e xcore.g2 xcore.g1_dummy xcore.g1e_dummy xcore.g2_dummy rail vdd
run

* normal track phase from 2.01 us, first track phase after the idle stretch from 1027.01 us
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran normal_rise when v(xcore.g1)=half rise=1 td=2u
meas tran idle_rise when v(xcore.g1)=half rise=1 td=1027u
meas tran later_rise when v(xcore.g1)=half rise=1 td=1028u
let normal_settled = normal_rise + 20n
let idle_settled = idle_rise + 20n
let later_settled = later_rise + 20n
meas tran level_normal min v(xcore.g1) from=normal_settled to=2.509u
meas tran level_idle min v(xcore.g1) from=idle_settled to=1027.509u
meas tran level_later min v(xcore.g1) from=later_settled to=1028.509u
meas tran g1e_idle_rise when v(xcore.g1e)=half rise=1 td=1027u
let g1e_idle_settled = g1e_idle_rise + 20n
meas tran g1e_level_idle min v(xcore.g1e) from=g1e_idle_settled to=1027.509u
meas tran g1_peak max v(xcore.g1) from=0 to=1028.6u
meas tran g1e_peak max v(xcore.g1e) from=0 to=1028.6u
meas tran g2_peak max v(xcore.g2) from=0 to=1028.6u
meas tran dummy_peak_g1 max v(xcore.g1_dummy) from=0 to=1028.6u
meas tran dummy_peak_g1e max v(xcore.g1e_dummy) from=0 to=1028.6u
meas tran dummy_peak_g2 max v(xcore.g2_dummy) from=0 to=1028.6u
meas tran dummy_end_idle find v(xcore.g1_dummy) at=1027u

let level_after_idle_v = min(level_idle, g1e_level_idle)
let level_normal_v = level_normal
let level_next_v = level_later
let idle_shift_mv = 1000*(level_idle - level_normal)
let gate_high_max_v = max(max(g1_peak, g1e_peak), g2_peak)
let dummy_high_max_v = max(max(dummy_peak_g1, dummy_peak_g1e), dummy_peak_g2)
let dummy_end_idle_v = dummy_end_idle
print level_after_idle_v
print level_normal_v
print level_next_v
print idle_shift_mv
print gate_high_max_v
print dummy_high_max_v
print dummy_end_idle_v
.endc
.end
