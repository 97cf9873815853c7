* ota bench of the model's characterisation: the ota in its hold
* configuration, with the core's hold capacitors and top-plate wiring, the
* bias, the cmfb in its hold-phase connection and the adc loads

.param stepv=0 av=1 ai=0

vddo vddo 0 {vdd}
vddb vddb 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vdd}
iib vsrc ibias {ibias}

xbias ibias pbias nbias vx vocm vcmb vddb vss tatsu_bias
xota inp_g inn_g outp outn cmc pbias nbias p1 p1b vrail vddo vss tatsu_ota

vp1 p1 0 0
vp1b p1b 0 {vdd}
* the reset driver idles in hold, so a plain source stands in for its rail
vrail vrail 0 0.95
vp2 p2 0 {vdd}
vp2b p2b 0 0
xcmfb outp outn cmc_fb vocm vcmb p1 p1b p2 p2b vddb vss tatsu_cmfb

* hold capacitors from the output through a step source to the top plates
vstp outp botp pwl(0 0 1u 0 1.001u {stepv})
vstn outn botn pwl(0 0 1u 0 1.001u {-stepv})
@HOLDCAPS@
xadcp outp vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1
xadcn outn vss sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* loop break at the ota inputs
vvp jp topp dc 0 ac {av}
vvn jn topn dc 0 ac {-av}
vmxp jp inn_g 0
vmxn jn inp_g 0
iip 0 jp dc 0 ac {ai}
iin 0 jn dc 0 ac {-ai}

* dc paths for the charge held on the top plates and on cmc, open above 10 Hz,
* with a differential output offset vod for the gain along the swing
vvod vod 0 0
edcp dcp 0 vol='v(vx) + v(vocm) - vicm + (v(outp) - v(outn))/2 - v(vod)/2'
edcn dcn 0 vol='v(vx) + v(vocm) - vicm - (v(outp) - v(outn))/2 + v(vod)/2'
ldcp dcp topp 1e9
ldcn dcn topn 1e9
ecm cmd 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vocm)'
lcm cmd cmc 1e9
vcmfb cmc_fb cmc 0

.control
op

* loop gain by double injection at the break
ac dec 20 10 1g
let tv = -(v(topp) - v(topn))/(v(jp) - v(jn))
let ota = (v(outp) - v(outn))/(v(inp_g) - v(inn_g))
let plate_f = mag(tv)/mag(ota)
let cin = imag((i(vmxp) - i(vmxn))/(v(inn_g) - v(inp_g)))/(2*pi*frequency)
meas ac plate_ratio find plate_f at=1e3
meas ac cin_f find cin at=1e6
print plate_ratio cin_f
set vplot = $curplot
alterparam av=0
alterparam ai=1
reset
ac dec 20 10 1g
let ti = (i(vvp) - i(vvn))/(i(vmxp) - i(vmxn))
let tv = {$vplot}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = vdb(t)
meas ac f_loop_hz when tdb=0
print f_loop_hz

* open-loop gain along the output swing
alterparam ai=0
alterparam av=1
reset
shell rm -f gain.txt
foreach vod -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  alter vvod dc=$vod
  ac lin 1 100 100
  let gain = mag((v(outp) - v(outn))/(v(inp_g) - v(inn_g)))
  echo "$vod $&gain" >> gain.txt
end

* slew on a 0.4 V differential step across the hold capacitors, from 20 to
* 80 % of the output's move, because deriv() fails on the uneven steps of a
* slewing output
alter vvod dc=0
alterparam stepv=0.2
reset
* at the default gmin the first steps stalled below 1e-20 s at ss with the
* split first-stage loads
option gmin=1e-15
tran 0.5n 1.5u 0.9u 1n
let vout = v(outp) - v(outn)
meas tran vstart find vout at=0.999u
meas tran vend find vout at=1.4u
let v20 = vstart + 0.2*(vend - vstart)
let v80 = vstart + 0.8*(vend - vstart)
meas tran t20 when vout=$&v20 cross=1 from=1u
meas tran t80 when vout=$&v80 cross=1 from=1u
let slew_v_per_s = abs(0.6*(vend - vstart)/(t80 - t20))
print slew_v_per_s
.endc
.end
