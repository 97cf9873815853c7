* testbench fixture of the whole ip with its self-test logic on the kit's
* standard cells: the bench sources and loads, and the tester's logic pins.
* the deck defines vdd and the ideal sources inps, inns, resetns, tests, hlen1s and hlen0s

.include benches/sources.spi
.include spice/tatsu.spice
.include build/selftest/tatsu_selftest.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tester drivers
rresetn resetns resetn 50
rtest tests test 50
rhlen1 hlen1s hlen1 50
rhlen0 hlen0s hlen0 50

* record drives the tester through a pad buffer
xrecord record 0 0 vdd vdd record_pad sky130_fd_sc_hd__buf_4

xdut vdd 0 clk ibias inp inn outp outn resetn test hlen1 hlen0 record tatsu
