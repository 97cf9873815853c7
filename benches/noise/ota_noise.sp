* ota in its hold configuration, biased at its hold operating point
.param av=1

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
xcmfb outp outn cmc vocm vcmb p1 p1b p2 p2b vddb vss tatsu_cmfb

xadcp outp vss sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xadcn outn vss sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1

* probes at the ota inputs, also the input source of .noise
vvp jp topp dc 0 ac {av}
vvn jn topn dc 0 ac {-av}
vmxp jp inn_g 0
vmxn jn inp_g 0

* the inductors stand for the charge held on the top plates and on cmc
edcp dcp 0 vol='v(vx) + v(vocm) - vicm + (v(outp) - v(outn))/2'
edcn dcn 0 vol='v(vx) + v(vocm) - vicm - (v(outp) - v(outn))/2'
ldcp dcp topp 1e9
ldcn dcn topn 1e9
ecm cmd 0 vol='v(vcmb) + (v(outp) + v(outn))/2 - v(vocm)'
lcm cmd cmc 1e9
