* common testbench fixture: the bench sources and loads around the analog top level

.include benches/sources.spi
.include spice/tatsu.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* hold tied low by the kit's tie cell, as the logic would leave it
xtie 0 0 vdd vdd tie_high hold sky130_fd_sc_hd__conb_1
xdut vdd 0 clk hold ibias inp inn outp outn tatsu_analog
