* bench sources and loads around the device under test
* the deck defines the supply source vdd and the ideal input nodes inps and inns

* klu solves the extracted netlist's matrix faster than the default sparse solver
.option klu

* clock high for track, first hold from 0.5/fclk
vclk clks 0 pulse({vdd} 0 {0.5/fclk} 1n 1n {0.5/fclk-1n} {1/fclk})

* source impedances
rclk clks clk 50
rinp inps inp 100
rinn inns inn 100

* bias current into the ibias diode
ibias 0 ibias {ibias}

* adc sampling capacitors, 1 pF each, bottom plate to ground
xcadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
xcadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=1
