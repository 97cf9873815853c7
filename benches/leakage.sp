tatsu leakage: drift of every floating node over a 1.024 ms stretched hold
.include spice/tatsu.spice

* klu solves the extracted netlist's matrix faster than the default sparse solver
.option klu

vdd vdd 0 {vdd}
vinp inps 0 {vicm + 0.2}
vinn inns 0 {vicm - 0.2}

* five normal cycles, then the clock stops low. hold is raised after the fifth
* falling edge, as the logic raises it. a stopped clock leaves the analog nodes
* as a running one would, because the clock generator gates the clock at its
* input while hold is high, and it lets the integrator take long steps
vclk clks 0 pwl(0 {vdd} {0.5/fclk} {vdd} {0.5/fclk + 1n} 0 {1/fclk} 0 {1/fclk + 1n} {vdd}
+ {1.5/fclk} {vdd} {1.5/fclk + 1n} 0 {2/fclk} 0 {2/fclk + 1n} {vdd}
+ {2.5/fclk} {vdd} {2.5/fclk + 1n} 0 {3/fclk} 0 {3/fclk + 1n} {vdd}
+ {3.5/fclk} {vdd} {3.5/fclk + 1n} 0 {4/fclk} 0 {4/fclk + 1n} {vdd}
+ {4.5/fclk} {vdd} {4.5/fclk + 1n} 0)
vhold holds 0 pwl(0 0 {4.5/fclk + 5n} 0 {4.5/fclk + 6n} {vdd})

* source impedances, bias and the adc load, as in sources.spi
rclk clks clk 50
rhold holds hold 50
rinp inps inp 100
rinn inns inn 100
ibias 0 ibias {ibias}
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1

xdut vdd 0 clk hold ibias inp inn outp outn tatsu_analog

* the default gmin of 1e-12 S across every junction would leak about 0.6 pA per
* junction at these levels, more than the devices' own leakage at 70 C
.option gmin=1e-15

* drifts of tens of microvolts need reltol 1e-4
.option reltol=1e-4

.csparam period={1/fclk}
.csparam vdd_v={vdd}

* the step bound is set far above the print step so that the integrator runs
* long steps through the stretched hold
.tran 1n {5/fclk + 1.03m} 0 0.5u
.save v(outp) v(outn) v(xdut.cmc) v(xdut.topp) v(xdut.topn) v(xdut.rail)
+ v(xdut.xcore.g2) v(xdut.xcore.g1_dummy) v(xdut.xcore.g1e_dummy)
+ v(xdut.xcore.xg1_top_a) v(xdut.xcore.xg1e_top_a) v(xdut.xcore.xg2_top_b)

.control
run

* from the first sample the adc converts in the stretched hold, over 1024 cycles
let start = 5*period - 10e-9
let stop = start + 1.024e-3
let vout = v(outp) - v(outn)
meas tran out_start find vout at=$&start
meas tran out_stop find vout at=$&stop
meas tran g2_start find v(xdut.xcore.g2) at=$&start
meas tran g2_stop find v(xdut.xcore.g2) at=$&stop
meas tran g1_dummy_start find v(xdut.xcore.g1_dummy) at=$&start
meas tran g1_dummy_stop find v(xdut.xcore.g1_dummy) at=$&stop
meas tran g1e_dummy_start find v(xdut.xcore.g1e_dummy) at=$&start
meas tran g1e_dummy_stop find v(xdut.xcore.g1e_dummy) at=$&stop
meas tran cmc_start find v(xdut.cmc) at=$&start
meas tran cmc_stop find v(xdut.cmc) at=$&stop
meas tran topp_start find v(xdut.topp) at=$&start
meas tran topp_stop find v(xdut.topp) at=$&stop
meas tran topn_start find v(xdut.topn) at=$&start
meas tran topn_stop find v(xdut.topn) at=$&stop
let g1_plate = v(xdut.xcore.xg1_top_a) - v(xdut.rail)
let g1e_plate = v(xdut.xcore.xg1e_top_a) - v(xdut.rail)
let g2_plate = v(xdut.xcore.xg2_top_b) - v(xdut.rail)
meas tran g1_plate_start find g1_plate at=$&start
meas tran g1_plate_stop find g1_plate at=$&stop
meas tran g1e_plate_start find g1e_plate at=$&start
meas tran g1e_plate_stop find g1e_plate at=$&stop
meas tran g2_plate_start find g2_plate at=$&start
meas tran g2_plate_stop find g2_plate at=$&stop

let g2_drift_v = abs(g2_stop - g2_start)
let dummy_drift_v = max(abs(g1_dummy_stop - g1_dummy_start), abs(g1e_dummy_stop - g1e_dummy_start))
let cmc_drift_mv = 1e3*abs(cmc_stop - cmc_start)
let top_drift_mv = 1e3*max(abs(topp_stop - topp_start), abs(topn_stop - topn_start))
let plate_drift_mv = 1e3*max(max(abs(g1_plate_stop - g1_plate_start), abs(g1e_plate_stop - g1e_plate_start)), abs(g2_plate_stop - g2_plate_start))
let out_drift_mv = 1e3*abs(out_stop - out_start)
let g2_v = g2_stop
let dummy_v = min(g1_dummy_stop, g1e_dummy_stop)
print g2_drift_v dummy_drift_v cmc_drift_mv top_drift_mv plate_drift_mv out_drift_mv g2_v dummy_v
.endc
.end
