tatsu supply: mean vdd current over eight cycles with a full-scale tone
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 sin({vicm} 0.2 {31*fclk/64} 0 0 0)
vinn inns 0 sin({vicm} -0.2 {31*fclk/64} 0 0 0)

* four cycles to settle, eight to average
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {12/fclk} 0 10n
.save i(vdd)

.control
run
let idd = -i(vdd)
let tstart = 4*period
let tstop = 12*period
let charge = -1
meas tran charge integ idd from=$&tstart to=$&tstop
let idd_ua = charge/(8*period)*1e6
print idd_ua
.endc
.end
