tatsu held: dc differential input, error of the fifth held sample
.include benches/fixture.spi

vdd vdd 0 {vdd}
vinp inps 0 {vicm + vid/2}
vinn inns 0 {vicm - vid/2}

* the cmfb capacitors have no dc operating point, so four holds at the same vid
* settle the common mode and the first-stage history before the fifth is read
.csparam period={1/fclk}
.csparam vid_v={vid}
* held samples converge to a few microvolts at reltol 1e-4, with the step
* left to the error control
.option reltol=1e-4
.tran 1n {5.05/fclk} 0 10n
.save v(outp) v(outn) v(xdut.vocm)

.control
run
let vout = v(outp) - v(outn)
let tread = 5*period - 10e-9
let vheld = 1e3
meas tran vheld find vout at=$&tread
let error_mv = abs(vheld - vid_v)*1000
let signed_error_mv = (vheld - vid_v)*1000
print error_mv signed_error_mv

* held output common mode against its reference
let vcm = (v(outp) + v(outn))/2
let outcm_v = 1e3
let vocm_v = 1e3
meas tran outcm_v find vcm at=$&tread
meas tran vocm_v find v(xdut.vocm) at=$&tread
let cm_error_mv = 1e3*abs(outcm_v - vocm_v)
print outcm_v vocm_v cm_error_mv
.endc
.end
