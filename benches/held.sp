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
.save v(outp) v(outn) v(xdut.vocm) v(xdut.xota.x1) v(xdut.xota.x2)
.save @m.xdut.xota.xm16.msky130_fd_pr__nfet_01v8_lvt[vds]
.save @m.xdut.xota.xm16.msky130_fd_pr__nfet_01v8_lvt[vdsat]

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

* saturation of the first stage's common-mode tail in hold
let m16_vds = @m.xdut.xota.xm16.msky130_fd_pr__nfet_01v8_lvt[vds]
let m16_vdsat = @m.xdut.xota.xm16.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m16_headroom = m16_vds - m16_vdsat
let x_level = (v(xdut.xota.x1) + v(xdut.xota.x2))/2
let m16_headroom_v = 1e3
let x_v = 1e3
meas tran m16_headroom_v find m16_headroom at=$&tread
meas tran x_v find x_level at=$&tread
let m16_margin_mv = m16_headroom_v*1000
print m16_margin_mv x_v
.endc
.end
