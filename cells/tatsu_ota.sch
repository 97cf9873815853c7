v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {opin.sym} -200 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -200 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -200 160 0 0 {name=p5 lab=CMC}
C {ipin.sym} -200 200 0 0 {name=p6 lab=PBIAS}
C {ipin.sym} -200 240 0 0 {name=p7 lab=NBIAS}
C {ipin.sym} -200 360 0 0 {name=p10 lab=P1}
C {ipin.sym} -200 400 0 0 {name=p11 lab=P1B}
C {iopin.sym} -200 440 0 0 {name=p12 lab=RAIL}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=180 L=0.67 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=X1}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {input pair, 120 um2 for offset, wide and short for low cin} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=M2 W=180 L=0.67 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=X2}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {input pair, 120 um2 for offset, wide and short for low cin} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=M0 W=336 L=2 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=NBIAS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VSS}
T {tail, about 75 uA from nbias for slew into the 10 pF miller capacitors} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M3 W=240 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=PL}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
T {fixed load on its own bias, 1920 um2 and 3/4 of the current, so its mismatch stays small} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 0 0 0 {name=M4 W=240 L=8 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=X2}
C {lab_pin.sym} 1260 -30 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=PL}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VDD}
T {fixed load on its own bias, 1920 um2 and 3/4 of the current, so its mismatch stays small} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M12 W=2.6 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=VCTL}
C {lab_pin.sym} 1520 -30 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VCTL}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
T {cm amplifier diode, small so that vctl moves the controlled loads by 6 times its current} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M19 W=25 L=2.25 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l25 lab=CMD}
C {lab_pin.sym} 220 170 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l27 lab=CMD}
C {lab_pin.sym} 220 200 0 0 {name=l28 lab=VDD}
T {balances the drain voltage of m13 and m14} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 200 0 0 {name=M13 W=80 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 170 0 0 {name=l29 lab=CMD}
C {lab_pin.sym} 480 230 0 0 {name=l30 lab=CMT}
C {lab_pin.sym} 440 200 0 0 {name=l31 lab=X1}
C {lab_pin.sym} 480 200 0 0 {name=l32 lab=VSS}
T {senses x1, wide for tail headroom} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=M14 W=80 L=0.5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 170 0 0 {name=l33 lab=CMD}
C {lab_pin.sym} 740 230 0 0 {name=l34 lab=CMT}
C {lab_pin.sym} 700 200 0 0 {name=l35 lab=X2}
C {lab_pin.sym} 740 200 0 0 {name=l36 lab=VSS}
T {senses x2, wide for tail headroom} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=M15 W=88 L=0.5 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l37 lab=VCTL}
C {lab_pin.sym} 1000 230 0 0 {name=l38 lab=CMT}
C {lab_pin.sym} 960 200 0 0 {name=l39 lab=CMC}
C {lab_pin.sym} 1000 200 0 0 {name=l40 lab=VSS}
T {cmfb input, at the current density of m13 and m14, so that cmc sits at the level of x1 and x2} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 200 0 0 {name=M16 W=160 L=2 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 170 0 0 {name=l41 lab=CMT}
C {lab_pin.sym} 1260 230 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 1260 200 0 0 {name=l44 lab=VSS}
T {cm amplifier tail, about 40 uA, saturated with x1 and x2 near 0.64 v at ss} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 400 0 0 {name=M5 W=45.6 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 370 0 0 {name=l53 lab=OUTP}
C {lab_pin.sym} 480 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 440 400 0 0 {name=l55 lab=X1}
C {lab_pin.sym} 480 400 0 0 {name=l56 lab=VSS}
T {second stage, long and narrow so that x1 sits near 0.64 v at ss for the m16 headroom} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=M6 W=45.6 L=2 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 370 0 0 {name=l57 lab=OUTN}
C {lab_pin.sym} 740 430 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 700 400 0 0 {name=l59 lab=X2}
C {lab_pin.sym} 740 400 0 0 {name=l60 lab=VSS}
T {second stage, long and narrow so that x1 sits near 0.64 v at ss for the m16 headroom} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 400 0 0 {name=M7 W=522 L=5 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 430 0 0 {name=l61 lab=OUTP}
C {lab_pin.sym} 1000 370 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 960 400 0 0 {name=l63 lab=PBIAS}
C {lab_pin.sym} 1000 400 0 0 {name=l64 lab=VDD}
T {output source, about 80 uA for the second-stage gm} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 400 0 0 {name=M8 W=522 L=5 nf=46 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 430 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 1260 370 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l67 lab=PBIAS}
C {lab_pin.sym} 1260 400 0 0 {name=l68 lab=VDD}
T {output source, about 80 uA for the second-stage gm} 1280 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 600 0 0 {name=R3 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 570 0 0 {name=l77 lab=X1}
C {lab_pin.sym} 460 630 0 0 {name=l78 lab=Z1}
C {lab_pin.sym} 440 600 0 0 {name=l79 lab=VSS}
T {nulling resistor, about 1.2 kohm, above 1/gm5 for phase margin} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 720 600 0 0 {name=R4 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 720 570 0 0 {name=l80 lab=X2}
C {lab_pin.sym} 720 630 0 0 {name=l81 lab=Z2}
C {lab_pin.sym} 700 600 0 0 {name=l82 lab=VSS}
T {nulling resistor, about 1.2 kohm, above 1/gm5 for phase margin} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 600 0 0 {name=C1 model=cap_mim_m3_1 W=69.6 L=69.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 570 0 0 {name=l83 lab=Z1}
C {lab_pin.sym} 980 630 0 0 {name=l84 lab=OUTP}
T {miller, 10 pF for first-stage noise} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 600 0 0 {name=C2 model=cap_mim_m3_1 W=69.6 L=69.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 570 0 0 {name=l85 lab=Z2}
C {lab_pin.sym} 1240 630 0 0 {name=l86 lab=OUTN}
T {miller, 10 pF for first-stage noise} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C5 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l87 lab=OUTP}
C {lab_pin.sym} 1500 630 0 0 {name=l88 lab=VSS}
T {7 pF, lowers the output-node noise} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 800 0 0 {name=C6 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l89 lab=OUTN}
C {lab_pin.sym} 200 830 0 0 {name=l90 lab=VSS}
T {7 pF, lowers the output-node noise} 240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 800 0 0 {name=C7 model=cap_mim_m3_1 W=4.33 L=4.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l91 lab=INP}
C {lab_pin.sym} 460 830 0 0 {name=l92 lab=X2}
T {cancels the gate-drain charge of m1} 500 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C8 model=cap_mim_m3_1 W=4.33 L=4.33 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 770 0 0 {name=l93 lab=INN}
C {lab_pin.sym} 720 830 0 0 {name=l94 lab=X1}
T {cancels the gate-drain charge of m2} 760 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=M9 W=16 L=1.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 220 1030 0 0 {name=l102 lab=X1}
C {lab_pin.sym} 180 1000 0 0 {name=l103 lab=VCTL}
C {lab_pin.sym} 220 1000 0 0 {name=l104 lab=VDD}
T {controlled load, a quarter of the current, short for the vctl pole} 240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 460 1000 0 0 {name=M10 W=16 L=1.8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 970 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 480 1030 0 0 {name=l106 lab=X2}
C {lab_pin.sym} 440 1000 0 0 {name=l107 lab=VCTL}
C {lab_pin.sym} 480 1000 0 0 {name=l108 lab=VDD}
T {controlled load, a quarter of the current, short for the vctl pole} 500 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1000 0 0 {name=M11 W=24.4 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 970 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 740 1030 0 0 {name=l110 lab=VCTL}
C {lab_pin.sym} 700 1000 0 0 {name=l111 lab=PBIAS}
C {lab_pin.sym} 740 1000 0 0 {name=l112 lab=VDD}
T {carries most of m15's current past m12, for cm loop gain} 760 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1000 0 0 {name=M17 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l113 lab=X1}
C {lab_pin.sym} 1000 1030 0 0 {name=l114 lab=X2}
C {lab_pin.sym} 960 1000 0 0 {name=l115 lab=GR}
C {lab_pin.sym} 1000 1000 0 0 {name=l116 lab=VSS}
T {s5, resets the first stage in track} 1020 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 1000 0 0 {name=M18 W=32 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 970 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1260 1030 0 0 {name=l118 lab=VSS}
C {lab_pin.sym} 1220 1000 0 0 {name=l119 lab=GR}
C {lab_pin.sym} 1260 1000 0 0 {name=l120 lab=VSS}
T {pads gr to the load of the core's g1, equal boosted levels} 1280 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1000 0 0 {name=M20 W=36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l121 lab=VSS}
C {lab_pin.sym} 1520 1030 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1480 1000 0 0 {name=l123 lab=GR_dummy}
C {lab_pin.sym} 1520 1000 0 0 {name=l124 lab=VSS}
T {dummy load of grb, as on gr} 1540 1040 0 0 0.2 0.2 {}
C {tatsu_bootdrv.sym} 400 1300 0 0 {name=XGR}
C {lab_pin.sym} 310 1280 0 0 {name=l125 lab=P1}
C {lab_pin.sym} 310 1320 0 0 {name=l126 lab=P1B}
C {lab_pin.sym} 490 1280 0 0 {name=l127 lab=GR}
C {lab_pin.sym} 490 1320 0 0 {name=l128 lab=GR_dummy}
C {lab_pin.sym} 360 1230 0 0 {name=l129 lab=RAIL}
C {lab_pin.sym} 400 1230 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 400 1370 0 0 {name=l131 lab=VSS}
T {gr, boosted p1 from the rail; s5 would lower the level of g1} 520 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1600 0 0 {name=M23 W=39.5 L=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1570 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 220 1630 0 0 {name=l202 lab=PL}
C {lab_pin.sym} 180 1600 0 0 {name=l203 lab=PL}
C {lab_pin.sym} 220 1600 0 0 {name=l204 lab=VDD}
T {bias of the fixed loads, a sixth of m3 at its current density} 240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 1600 0 0 {name=M22 W=20 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 1570 0 0 {name=l205 lab=PL}
C {lab_pin.sym} 480 1630 0 0 {name=l206 lab=VSS}
C {lab_pin.sym} 440 1600 0 0 {name=l207 lab=NBIAS}
C {lab_pin.sym} 480 1600 0 0 {name=l208 lab=VSS}
T {about 5 uA for the fixed-load bias} 500 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1600 0 0 {name=M24 W=0.65 L=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 1570 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 740 1630 0 0 {name=l302 lab=LATCH_N}
C {lab_pin.sym} 700 1600 0 0 {name=l303 lab=VCTL}
C {lab_pin.sym} 740 1600 0 0 {name=l304 lab=VDD}
T {a quarter of m12, holds latch_n high while vctl is in its range} 760 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 1600 0 0 {name=M25 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 1570 0 0 {name=l305 lab=LATCH_N}
C {lab_pin.sym} 1000 1630 0 0 {name=l306 lab=VSS}
C {lab_pin.sym} 960 1600 0 0 {name=l307 lab=NBIAS}
C {lab_pin.sym} 1000 1600 0 0 {name=l308 lab=VSS}
T {about 0.1 uA, pulls latch_n low once m15 stops} 1020 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 1600 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 1570 0 0 {name=l309 lab=VDD}
C {lab_pin.sym} 1260 1630 0 0 {name=l310 lab=PL}
C {lab_pin.sym} 1220 1600 0 0 {name=l311 lab=LATCH_N}
C {lab_pin.sym} 1260 1600 0 0 {name=l312 lab=VDD}
T {turns the fixed loads off when vctl reaches the supply, so a low output common mode at power-up cannot latch the first stage} 1280 1640 0 0 0.2 0.2 {}
