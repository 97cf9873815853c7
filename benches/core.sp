core bench: boosted gate levels of the drawn core, driven by the clock generator and the boost rail
.include build/cells/tatsu_clkgen.spice
.include build/cells/tatsu_boostrail.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* klu solves the extracted netlist's matrix faster than the default sparse solver
.option klu

vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 10n 1n 1n 499n 1u)
rclk clock_source clk 50
* hold tied low by the kit's tie cell
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1
xclk clk hold p1 p1b p1e p1eb p2 p2b vdd 0 tatsu_clkgen

* ibias diode as in tatsu_bias, feeding the rail
iibias vdd ibias {ibias}
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrail ibias rail vdd 0 tatsu_boostrail

* switches at their highest passed levels
vpass075 pass075 0 0.75
vpass065 pass065 0 0.65
vpass055 pass055 0 0.55
xcore pass075 pass075 topp topn pass055 pass055 pass065 p1 p1b p1e p1eb p2 p2b rail vdd 0 tatsu_core

* the boosted edges are resolved by the error control at reltol 1e-4, so the
* 0.2 ns bound only keeps the peaks' reading within a millivolt
.option reltol=1e-4
.tran 0.05n 3.03u 0 0.2n

.control
save xcore.g1 xcore.g1e xcore.g2 vdd
run

* third cycle: track from 2.01 us, hold from 2.51 us, next track at 3.01 us
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran g1_rise when v(xcore.g1)=half rise=1 td=2u
meas tran g1e_rise when v(xcore.g1e)=half rise=1 td=2u
meas tran g2_rise when v(xcore.g2)=half rise=1 td=2u
let g1_settled = g1_rise + 20n
let g1e_settled = g1e_rise + 20n
let g2_settled = g2_rise + 20n
meas tran g1_level min v(xcore.g1) from=g1_settled to=2.509u
meas tran g1e_level min v(xcore.g1e) from=g1e_settled to=2.509u
meas tran g2_level min v(xcore.g2) from=g2_settled to=3.009u
meas tran g1_peak max v(xcore.g1) from=0 to=3.03u
meas tran g1e_peak max v(xcore.g1e) from=0 to=3.03u
meas tran g2_peak max v(xcore.g2) from=0 to=3.03u

let gate_level_min_v = min(min(g1_level, g1e_level), g2_level)
let gate_peak_max_v = max(max(g1_peak, g1e_peak), g2_peak)
print g1_level
print g1e_level
print g2_level
print gate_level_min_v
print gate_peak_max_v
.endc
.end
