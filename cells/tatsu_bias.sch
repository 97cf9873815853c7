v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 40 0 0 {name=p2 lab=PBIAS}
C {opin.sym} -200 80 0 0 {name=p3 lab=NBIAS}
C {opin.sym} -200 120 0 0 {name=p4 lab=VX}
C {opin.sym} -200 160 0 0 {name=p5 lab=VOCM}
C {opin.sym} -200 200 0 0 {name=p6 lab=VCMB}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -200 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
T {input diode, 10 uA} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 460 0 0 0 {name=M2 W=5 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=PBIAS}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=VSS}
T {half of ibias for the pmos diode} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=M3 W=28.5 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 0 0 {name=l9 lab=PBIAS}
C {lab_pin.sym} 740 -30 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=PBIAS}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=VDD}
T {pmos diode at the density of the ota sources} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 0 0 0 {name=M4 W=14.25 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=VX}
C {lab_pin.sym} 1000 -30 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=PBIAS}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=VDD}
T {2.5 uA for vx} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 0 0 0 {name=M5 W=10.7 L=0.67 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=VX}
C {lab_pin.sym} 1260 30 0 0 {name=l18 lab=VXR}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=VX}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=VSS}
T {replica of the input pair at its density} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=R1 W=0.5 L=112 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=VXR}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=VSS}
T {tail headroom below the replica} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=M6 W=57 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l24 lab=VZTC}
C {lab_pin.sym} 220 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 180 200 0 0 {name=l26 lab=PBIAS}
C {lab_pin.sym} 220 200 0 0 {name=l27 lab=VDD}
T {10 uA for the vocm reference} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 460 200 0 0 {name=R2 W=0.5 L=275 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 460 170 0 0 {name=l28 lab=VOCM}
C {lab_pin.sym} 460 230 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 440 200 0 0 {name=l30 lab=VSS}
T {lower leg of the vocm divider} 500 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 200 0 0 {name=M7 W=65.25 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 230 0 0 {name=l31 lab=VCMB}
C {lab_pin.sym} 740 170 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 700 200 0 0 {name=l33 lab=PBIAS}
C {lab_pin.sym} 740 200 0 0 {name=l34 lab=VDD}
T {an eighth of the ota output source, one finger of m5} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 200 0 0 {name=M8 W=5.7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l35 lab=VCMB}
C {lab_pin.sym} 1000 230 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 960 200 0 0 {name=l37 lab=VCMB}
C {lab_pin.sym} 1000 200 0 0 {name=l38 lab=VSS}
T {vcmb, one finger of m5 at its current density} 1020 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 200 0 0 {name=M9 W=34.2 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l39 lab=NBIAS}
C {lab_pin.sym} 1260 170 0 0 {name=l40 lab=VDD}
C {lab_pin.sym} 1220 200 0 0 {name=l41 lab=PBIAS}
C {lab_pin.sym} 1260 200 0 0 {name=l42 lab=VDD}
T {6 uA for the nbias diode} 1280 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=M10 W=24 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l43 lab=NBIAS}
C {lab_pin.sym} 1520 230 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l45 lab=NBIAS}
C {lab_pin.sym} 1520 200 0 0 {name=l46 lab=VSS}
T {nbias diode at the ota tail density} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 0 {name=l47 lab=VX}
C {lab_pin.sym} 200 430 0 0 {name=l48 lab=VSS}
T {decoupling for the top-plate reset} 240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 400 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l49 lab=VOCM}
C {lab_pin.sym} 460 430 0 0 {name=l50 lab=VSS}
T {decoupling for the refresh charge} 500 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l51 lab=VCMB}
C {lab_pin.sym} 720 430 0 0 {name=l52 lab=VSS}
T {decoupling for the refresh charge} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 400 0 0 {name=M11 W=2 L=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1000 370 0 0 {name=l53 lab=VZTC}
C {lab_pin.sym} 1000 430 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 960 400 0 0 {name=l55 lab=VZTC}
C {lab_pin.sym} 1000 400 0 0 {name=l56 lab=VSS}
T {diode near its zero-tc current, so vocm follows neither temperature nor resistor corner} 1020 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1240 400 0 0 {name=R3 W=0.5 L=131 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1240 370 0 0 {name=l57 lab=VZTC}
C {lab_pin.sym} 1240 430 0 0 {name=l58 lab=VOCM}
C {lab_pin.sym} 1220 400 0 0 {name=l59 lab=VSS}
T {upper leg of the vocm divider} 1280 440 0 0 0.2 0.2 {}
