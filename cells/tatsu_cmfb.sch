v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -200 80 0 0 {name=p3 lab=CMC}
C {ipin.sym} -200 120 0 0 {name=p4 lab=VOCM}
C {ipin.sym} -200 160 0 0 {name=p5 lab=VCMB}
C {ipin.sym} -200 200 0 0 {name=p6 lab=P1}
C {ipin.sym} -200 240 0 0 {name=p7 lab=P1B}
C {ipin.sym} -200 280 0 0 {name=p8 lab=P2}
C {ipin.sym} -200 320 0 0 {name=p9 lab=P2B}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 200 30 0 0 {name=l2 lab=CMC}
T {sense, 0.3 pF, the largest the output load allows, for cm loop gain} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=C2 model=cap_mim_m3_1 W=12.25 L=12.25 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 460 30 0 0 {name=l4 lab=CMC}
T {sense, 0.3 pF, the largest the output load allows, for cm loop gain} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C3 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=TP}
C {lab_pin.sym} 720 30 0 0 {name=l6 lab=BP}
T {refresh, twice the sense for a one-third step ratio} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 0 0 0 {name=C4 model=cap_mim_m3_1 W=17.3 L=17.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 -30 0 0 {name=l7 lab=TN}
C {lab_pin.sym} 980 30 0 0 {name=l8 lab=BN}
T {refresh, twice the sense for a one-third step ratio} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l9 lab=TP}
C {lab_pin.sym} 1260 30 0 0 {name=l10 lab=VOCM}
C {lab_pin.sym} 1220 0 0 0 {name=l11 lab=P1}
C {lab_pin.sym} 1260 0 0 0 {name=l12 lab=VSS}
T {charged in track, slow is enough} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M2 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l13 lab=TP}
C {lab_pin.sym} 1520 -30 0 0 {name=l14 lab=VOCM}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=P1B}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VDD}
T {charged in track, slow is enough} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l17 lab=BP}
C {lab_pin.sym} 220 230 0 0 {name=l18 lab=VCMB}
C {lab_pin.sym} 180 200 0 0 {name=l19 lab=P1}
C {lab_pin.sym} 220 200 0 0 {name=l20 lab=VSS}
T {charged in track, slow is enough} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 200 0 0 {name=M4 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 230 0 0 {name=l21 lab=BP}
C {lab_pin.sym} 480 170 0 0 {name=l22 lab=VCMB}
C {lab_pin.sym} 440 200 0 0 {name=l23 lab=P1B}
C {lab_pin.sym} 480 200 0 0 {name=l24 lab=VDD}
T {charged in track, slow is enough} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l25 lab=TP}
C {lab_pin.sym} 740 230 0 0 {name=l26 lab=OUTP}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=P2}
C {lab_pin.sym} 740 200 0 0 {name=l28 lab=VSS}
T {refresh in hold, slow is enough} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 200 0 0 {name=M6 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 230 0 0 {name=l29 lab=TP}
C {lab_pin.sym} 1000 170 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} 960 200 0 0 {name=l31 lab=P2B}
C {lab_pin.sym} 1000 200 0 0 {name=l32 lab=VDD}
T {refresh in hold, slow is enough} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l33 lab=BP}
C {lab_pin.sym} 1260 230 0 0 {name=l34 lab=CMC}
C {lab_pin.sym} 1220 200 0 0 {name=l35 lab=P2}
C {lab_pin.sym} 1260 200 0 0 {name=l36 lab=VSS}
T {refresh in hold, slow is enough} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=M8 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 230 0 0 {name=l37 lab=BP}
C {lab_pin.sym} 1520 170 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 1480 200 0 0 {name=l39 lab=P2B}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=VDD}
T {refresh in hold, slow is enough} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l41 lab=TN}
C {lab_pin.sym} 220 430 0 0 {name=l42 lab=VOCM}
C {lab_pin.sym} 180 400 0 0 {name=l43 lab=P1}
C {lab_pin.sym} 220 400 0 0 {name=l44 lab=VSS}
T {charged in track, slow is enough} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 400 0 0 {name=M10 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 430 0 0 {name=l45 lab=TN}
C {lab_pin.sym} 480 370 0 0 {name=l46 lab=VOCM}
C {lab_pin.sym} 440 400 0 0 {name=l47 lab=P1B}
C {lab_pin.sym} 480 400 0 0 {name=l48 lab=VDD}
T {charged in track, slow is enough} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M11 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l49 lab=BN}
C {lab_pin.sym} 740 430 0 0 {name=l50 lab=VCMB}
C {lab_pin.sym} 700 400 0 0 {name=l51 lab=P1}
C {lab_pin.sym} 740 400 0 0 {name=l52 lab=VSS}
T {charged in track, slow is enough} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=M12 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 430 0 0 {name=l53 lab=BN}
C {lab_pin.sym} 1000 370 0 0 {name=l54 lab=VCMB}
C {lab_pin.sym} 960 400 0 0 {name=l55 lab=P1B}
C {lab_pin.sym} 1000 400 0 0 {name=l56 lab=VDD}
T {charged in track, slow is enough} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 400 0 0 {name=M13 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 370 0 0 {name=l57 lab=TN}
C {lab_pin.sym} 1260 430 0 0 {name=l58 lab=OUTN}
C {lab_pin.sym} 1220 400 0 0 {name=l59 lab=P2}
C {lab_pin.sym} 1260 400 0 0 {name=l60 lab=VSS}
T {refresh in hold, slow is enough} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=M14 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l61 lab=TN}
C {lab_pin.sym} 1520 370 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1480 400 0 0 {name=l63 lab=P2B}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=VDD}
T {refresh in hold, slow is enough} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l65 lab=BN}
C {lab_pin.sym} 220 630 0 0 {name=l66 lab=CMC}
C {lab_pin.sym} 180 600 0 0 {name=l67 lab=P2}
C {lab_pin.sym} 220 600 0 0 {name=l68 lab=VSS}
T {refresh in hold, slow is enough} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 600 0 0 {name=M16 W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 630 0 0 {name=l69 lab=BN}
C {lab_pin.sym} 480 570 0 0 {name=l70 lab=CMC}
C {lab_pin.sym} 440 600 0 0 {name=l71 lab=P2B}
C {lab_pin.sym} 480 600 0 0 {name=l72 lab=VDD}
T {refresh in hold, slow is enough} 500 640 0 0 0.2 0.2 {}
