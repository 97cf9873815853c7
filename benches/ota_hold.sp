tatsu ota in its hold configuration

.param stepv=0 av=1 ai=0 cv=0 ci=0

* supplies and bias current
vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vdd}
iib vsrc ibias {ibias}

xbias ibias pbias nbias vx vocm vcmb vddb vss tatsu_bias
xota inp_g inn_g outp outn cmc_ota pbias nbias p1 p1b vrail vddo vss tatsu_ota

* cmfb held in its hold-phase connection
vp1 p1 0 0
vp1b p1b 0 {vdd}
* the reset driver idles in hold, so a plain source stands in for its rail
vrail vrail 0 0.95
vp2 p2 0 {vdd}
vp2b p2b 0 0
xcmfb outp outn cmc vocm vcmb p1 p1b p2 p2b vddb vss tatsu_cmfb

* hold capacitors, top-plate parasitics and adc loads
vstp outp botp pwl(0 0 1u 0 1.001u {stepv})
vstn outn botn pwl(0 0 1u 0 1.001u {-stepv})
xcsp botp topp sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcsn botn topn sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
cpp topp vss 80f
cpn topn vss 80f
xadcp outp vss sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xadcn outn vss sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1

* loop break at the ota inputs, voltage and current injection
vvp jp topp dc 0 ac {av}
vvn jn topn dc 0 ac {-av}
vmxp jp inn_g 0
vmxn jn inp_g 0
iip 0 jp dc 0 ac {ai}
iin 0 jn dc 0 ac {-ai}

* loop break between the cmfb output and the ota cmc input
vcv cmc jc dc 0 ac {cv}
vmc jc cmc_ota 0
icc 0 jc dc 0 ac {ci}

* differential output offset for the gain at the ends of the swing
vvod vod 0 0

* dc paths that stand for the charge held on the top plates and on cmc
* The input common mode is taken from vocm, not from the outputs, because the
* outputs would close a common-mode loop that latches in .op. 1e12 H stalled
* the transient at ss, so 1e9 H is used, which is still open above 10 Hz.
edcp dcp 0 vol='v(vx) + v(vocm) - vicm + (v(outp) - v(outn))/2 - v(vod)/2'
edcn dcn 0 vol='v(vx) + v(vocm) - vicm - (v(outp) - v(outn))/2 + v(vod)/2'
ldcp dcp topp 1e9
ldcn dcn topn 1e9
ecm cmd 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vocm)'
lcm cmd cmc 1e9

.control
save all
op
let iota_ua = -i(vddo)*1e6
let ibias_ua = -i(vddb)*1e6
let vx_v = v(vx)
let vocm_v = v(vocm)
let vcmb_v = v(vcmb)
let cm_error_mv = 1e3*((v(outp) + v(outn))/2 - v(vocm))
print iota_ua ibias_ua vx_v vocm_v vcmb_v cm_error_mv

* voltage injection at the break
ac dec 20 10 1g
let vx_d = v(jp) - v(jn)
let vy_d = v(topp) - v(topn)
let tv = -vy_d/vx_d
let ota = (v(outp) - v(outn))/(v(inp_g) - v(inn_g))
let cin = imag((i(vmxp) - i(vmxn))/(v(inn_g) - v(inp_g)))/(2*pi*frequency)
meas ac gain_mid_db find vdb(ota) at=100
meas ac cin_f find cin at=1e6
let cin_pf = cin_f*1e12
print cin_pf
set vplot = $curplot

* current injection at the break
alterparam av=0
alterparam ai=1
reset
ac dec 20 10 1g
let ti = (i(vvp) - i(vvn))/(i(vmxp) - i(vmxn))
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
meas ac loop_gain_db find tdb at=100
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_ugf
print loop_gain_db ugf_mhz pm_deg

* common-mode loop, voltage then current injection at cmc
* Below about 100 kHz this T is negative, because the top plates follow the
* output common mode and close a positive loop through the tail, so only the
* crossing is read.
alterparam ai=0
alterparam cv=1
reset
ac dec 20 10 1g
let tv = -v(cmc)/v(jc)
set cvplot = $curplot
alterparam cv=0
alterparam ci=1
reset
ac dec 20 10 1g
let ti = -i(vcv)/i(vmc)
let tv = {$cvplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = vdb(t)
let tph = 180*cph(t)/pi
meas ac cm_ugf_hz when tdb=0 fall=last
meas ac cm_phase_ugf find tph when tdb=0 fall=last
let cm_ugf_mhz = cm_ugf_hz/1e6
let cm_pm_deg = 180 + cm_phase_ugf
if cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
print cm_ugf_mhz cm_pm_deg
alterparam ci=0

* open-loop gain at the ends of the output swing
alterparam av=1
reset
alter vvod dc=-0.5
ac lin 1 100 100
let gain_low = db((v(outp) - v(outn))/(v(inp_g) - v(inn_g)))
set gain_low_text = "$&gain_low"
alter vvod dc=0.5
ac lin 1 100 100
let gain_high_db = db((v(outp) - v(outn))/(v(inp_g) - v(inn_g)))
let gain_low_db = $gain_low_text
let gain_db = {$vplot}.gain_mid_db
if gain_low_db < gain_db
  let gain_db = gain_low_db
end
if gain_high_db < gain_db
  let gain_db = gain_high_db
end
print gain_low_db gain_high_db gain_db

* slew on a 0.4 V differential step across the hold capacitors
alter vvod dc=0
alterparam stepv=0.2
reset
option method=gear
* the default truncation tolerance stalled the first steps below 1 fs at tt
* and at ff with low resistors
option trtol=1
tran 0.5n 1.5u 0.9u 1n
let vout = v(outp) - v(outn)
let slope = abs(deriv(vout))
meas tran slew_max max slope from=1.003u to=1.2u
meas tran vfinal find vout at=1.4u
let slew_vus = slew_max/1e6
print slew_vus vfinal
.endc
.end
