tatsu kick: a held sample that follows four holds of the opposite sign
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 pwl(0 {vicm - 0.2} {4.05/fclk} {vicm - 0.2} {4.05/fclk + 10n} {vicm + 0.2})
vinn inns 0 pwl(0 {vicm + 0.2} {4.05/fclk} {vicm + 0.2} {4.05/fclk + 10n} {vicm - 0.2})

* the input flips in the track phase before hold 5, so any first-stage history
* left by the -0.4 V holds lands on the +0.4 V sample
.csparam period={1/fclk}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {5.05/fclk} 0 10n
.save v(outp) v(outn)

.control
run
let vout = v(outp) - v(outn)
let tbefore = 4*period - 10e-9
let tread = 5*period - 10e-9
let vbefore = 1e3
let vheld = 1e3
meas tran vbefore find vout at=$&tbefore
meas tran vheld find vout at=$&tread
let before_mv = abs(vbefore + 0.4)*1000
let error_mv = abs(vheld - 0.4)*1000
print before_mv error_mv
.endc
.end
