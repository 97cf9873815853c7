bootdrv bench: clock generator driving the core, boosted gate levels and timing
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* klu solves the extracted netlist's matrix faster than the default sparse solver
.option klu

* supply and clock
vdd vdd 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 10n 1n 1n 499n 1u)
rclk clock_source clk 50

* hold tied low by the kit's tie cell
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1
xclk clk hold p1 p1b p1e p1eb p2 p2b vdd 0 tatsu_clkgen

* bias current into a copy of the ibias diode of tatsu_bias, which feeds the rail
iibias vdd ibias {ibias}
xibias ibias ibias 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xrail ibias rail vdd 0 tatsu_boostrail

* the core itself is the driver load: its switches see their highest passed levels
vpass075 pass075 0 0.75
vpass065 pass065 0 0.65
vpass055 pass055 0 0.55
xcore pass075 pass075 topp topn pass055 pass055 pass065 p1 p1b p1e p1eb p2 p2b rail vdd 0 tatsu_core

* the boosted edges are resolved by the error control at reltol 1e-4, so the
* 0.2 ns bound only keeps the peaks' reading within a millivolt
.option reltol=1e-4
.tran 0.05n 4.03u 0 0.2n

.control
save xcore.g1 xcore.g1e xcore.g2 xcore.g1_dummy xcore.g1e_dummy xcore.g2_dummy rail vdd i(vdd)
run

* the fourth cycle is read: track from 3.01 us, hold from 3.51 us, next track at 4.01 us
meas tran supply find v(vdd) at=1u
let half = supply/2
meas tran g1_rise when v(xcore.g1)=half rise=1 td=3u
meas tran g1_fall when v(xcore.g1)=half fall=1 td=3u
meas tran g1e_rise when v(xcore.g1e)=half rise=1 td=3u
meas tran g1e_fall when v(xcore.g1e)=half fall=1 td=3u
meas tran g2_rise when v(xcore.g2)=half rise=1 td=3u
meas tran g2_fall when v(xcore.g2)=half fall=1 td=3.5u
meas tran g2_fall_before when v(xcore.g2)=half fall=1 td=2.9u

* level at the end of each phase, read up to 1 ns before the clock edge
let g1_settled = g1_rise + 20n
let g1e_settled = g1e_rise + 20n
let g2_settled = g2_rise + 20n
meas tran g1_level min v(xcore.g1) from=g1_settled to=3.509u
meas tran g1e_level min v(xcore.g1e) from=g1e_settled to=3.509u
meas tran g2_level min v(xcore.g2) from=g2_settled to=4.009u

meas tran g1_peak max v(xcore.g1) from=0 to=4.03u
meas tran g1e_peak max v(xcore.g1e) from=0 to=4.03u
meas tran g2_peak max v(xcore.g2) from=0 to=4.03u
meas tran dummy_peak_g1 max v(xcore.g1_dummy) from=0 to=4.03u
meas tran dummy_peak_g1e max v(xcore.g1e_dummy) from=0 to=4.03u
meas tran dummy_peak_g2 max v(xcore.g2_dummy) from=0 to=4.03u
meas tran rail_end find v(rail) at=4.009u
meas tran rail_min min v(rail) from=3u to=4.03u
meas tran rail_max max v(rail) from=3u to=4.03u

let g2_early = g2_rise + 150n
let g2_late = g2_rise + 450n
meas tran g2_at_early find v(xcore.g2) at=g2_early
meas tran g2_at_late find v(xcore.g2) at=g2_late

* boost edges, 10 to 90 percent of the phase-end level
let g1_low = 0.1*g1_level
let g1_high = 0.9*g1_level
let g1e_low = 0.1*g1e_level
let g1e_high = 0.9*g1e_level
let g2_low = 0.1*g2_level
let g2_high = 0.9*g2_level
meas tran g1_edge_start when v(xcore.g1)=g1_low rise=1 td=3u
meas tran g1_edge_end when v(xcore.g1)=g1_high rise=1 td=3u
meas tran g1e_edge_start when v(xcore.g1e)=g1e_low rise=1 td=3u
meas tran g1e_edge_end when v(xcore.g1e)=g1e_high rise=1 td=3u
meas tran g2_edge_start when v(xcore.g2)=g2_low rise=1 td=3u
meas tran g2_edge_end when v(xcore.g2)=g2_high rise=1 td=3u

meas tran supply_current avg i(vdd) from=1.01u to=4.01u

let g1_high_min_v = g1_level
let g1e_high_min_v = g1e_level
let g2_high_min_v = g2_level
let gate_high_max_v = max(max(g1_peak, g1e_peak), g2_peak)
let dummy_high_max_v = max(max(dummy_peak_g1, dummy_peak_g1e), dummy_peak_g2)
let rail_v = rail_end
let rail_dip_mv = 1000*(rail_max - rail_min)
let gate_high_min_v = min(min(g1_level, g1e_level), g2_level)
let g2_droop_mv = 1000*abs(g2_at_early - g2_at_late)
let early_ns = 1e9*(g1_fall - g1e_fall)
let gap_track_to_hold = g2_rise - g1_fall
let gap_hold_to_track = g1_rise - g2_fall_before
let nonoverlap_min_ns = 1e9*min(gap_track_to_hold, gap_hold_to_track)
let hold_ns = 1e9*(g2_fall - g2_rise)
let edge_g1 = g1_edge_end - g1_edge_start
let edge_g1e = g1e_edge_end - g1e_edge_start
let edge_g2 = g2_edge_end - g2_edge_start
let edge_max_ns = 1e9*max(max(edge_g1, edge_g1e), edge_g2)
let idd_ua = -1e6*supply_current
print g1_high_min_v
print g1e_high_min_v
print g2_high_min_v
print gate_high_min_v
print gate_high_max_v
print g2_droop_mv
print early_ns
print nonoverlap_min_ns
print hold_ns
print edge_max_ns
print idd_ua
print dummy_high_max_v
print rail_v
print rail_dip_mv
.endc
.end
