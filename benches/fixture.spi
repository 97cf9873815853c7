* common testbench fixture: the bench sources and loads around the whole top level

.include benches/sources.spi
.include spice/tatsu.spice

xdut vdd 0 clk ibias inp inn outp outn tatsu
