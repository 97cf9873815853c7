v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MREF W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {mirror of the ibias diode, 10 ua} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 660 0 0 0 {name=MFEEDREF W=128 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {low threshold for headroom at 1.1 v} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 0 0 0 {name=MFEED W=128 L=1 nf=1 mult=6 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=feed_gate}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {6 x the reference, close to saturation at 1.1 v. 60 ua so the rail recovers from an edge within the hold phase} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1380 0 0 0 {name=MSHUNTT W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=shunt_mid}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {one long diode with the lower device, flat over corners} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 0 0 0 {name=MSHUNTB W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l17 sig_type=std_logic lab=shunt_mid}
C {lab_pin.sym} 1720 0 0 1 {name=l18 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1760 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {one long diode with the lower device, flat over corners} 1780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=CRAIL model=cap_mim_m3_1 W=32 L=32 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l21 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 2100 30 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {rail decoupling} 2140 -60 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IBIAS}
C {iopin.sym} 0 40 0 0 {name=p2 lab=RAIL}
C {iopin.sym} 0 80 0 0 {name=p3 lab=VDD}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VSS}
