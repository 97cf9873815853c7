v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MD1PA W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {slow rise, the kick waits for the other plate to drop. 0.84 um so the drawn wiring keeps the wait near 4 ns at ss} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MD1NA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {fast fall, the plate drops early} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MD2PA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 1040 30 0 0 {name=l11 sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MD2NA W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=late_a_n}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {restores the delayed edge, 0.84 um for the drawn wiring of the kick gate} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1740 0 0 0 {name=MK1A W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1760 -30 0 0 {name=l17 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 1720 0 0 1 {name=l18 sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1760 30 0 0 {name=l19 sig_type=std_logic lab=bottom_a}
C {lab_pin.sym} 1760 0 0 0 {name=l20 sig_type=std_logic lab=RAIL}
T {kick from the rail, after the output switch is on} 1780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MK2A W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=bottom_a}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=INB}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {drops the plate on the input edge, before the pull-down} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 220 0 0 {name=CBA model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 190 0 0 {name=l25 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 300 250 0 0 {name=l26 sig_type=std_logic lab=bottom_a}
T {boost capacitor, about 0.7 pf for k of 0.9} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 220 0 0 {name=MO1A W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l27 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 640 220 0 1 {name=l28 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 250 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 220 0 0 {name=l30 sig_type=std_logic lab=top_a}
T {output switch, on with the input edge} 700 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 220 0 0 {name=MO2A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l31 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 1000 220 0 1 {name=l32 sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1040 250 0 0 {name=l33 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 220 0 0 {name=l34 sig_type=std_logic lab=top_a}
T {keeps the plate on the gate until the plate drops} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 220 0 0 {name=MCA W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l35 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1360 220 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 250 0 0 {name=l37 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 1400 220 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {cascode, keeps the pull-down under 1.9 v} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 220 0 0 {name=MN1A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 190 0 0 {name=l39 sig_type=std_logic lab=pull_a}
C {lab_pin.sym} 1720 220 0 1 {name=l40 sig_type=std_logic lab=late_a}
C {lab_pin.sym} 1760 250 0 0 {name=l41 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 1760 220 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {pull-down, on after the plate has dropped} 1780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=MN2A W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l43 sig_type=std_logic lab=tail_a}
C {lab_pin.sym} 2080 220 0 1 {name=l44 sig_type=std_logic lab=INB}
C {lab_pin.sym} 2120 250 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {pull-down, off on the first edge} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 440 0 0 {name=MPA W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l47 sig_type=std_logic lab=top_a}
C {lab_pin.sym} 280 440 0 1 {name=l48 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 320 470 0 0 {name=l49 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 320 440 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {precharge from the rail while the other half is high, 4 um so it still closes on the rail at ss with its source near 0.9 V} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 440 0 0 {name=MD1PB W=0.84 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 640 440 0 1 {name=l52 sig_type=std_logic lab=IN}
C {lab_pin.sym} 680 470 0 0 {name=l53 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 680 440 0 0 {name=l54 sig_type=std_logic lab=VDD}
T {slow rise, the kick waits for the other plate to drop. 0.84 um so the drawn wiring keeps the wait near 4 ns at ss} 700 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 440 0 0 {name=MD1NB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 410 0 0 {name=l55 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 1000 440 0 1 {name=l56 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 470 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 440 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {fast fall, the plate drops early} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 440 0 0 {name=MD2PB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1360 440 0 1 {name=l60 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 1400 470 0 0 {name=l61 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1400 440 0 0 {name=l62 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 440 0 0 {name=MD2NB W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 410 0 0 {name=l63 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1720 440 0 1 {name=l64 sig_type=std_logic lab=late_b_n}
C {lab_pin.sym} 1760 470 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 440 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {restores the delayed edge, 0.84 um for the drawn wiring of the kick gate} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 440 0 0 {name=MK1B W=2 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 410 0 0 {name=l67 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 2080 440 0 1 {name=l68 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2120 470 0 0 {name=l69 sig_type=std_logic lab=bottom_b}
C {lab_pin.sym} 2120 440 0 0 {name=l70 sig_type=std_logic lab=RAIL}
T {kick from the rail, after the output switch is on} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 660 0 0 {name=MK2B W=1 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l71 sig_type=std_logic lab=bottom_b}
C {lab_pin.sym} 280 660 0 1 {name=l72 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 690 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 660 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {drops the plate on the input edge, before the pull-down} 340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 660 0 0 {name=CBB model=cap_mim_m3_1 W=18.8 L=18.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 630 0 0 {name=l75 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 660 690 0 0 {name=l76 sig_type=std_logic lab=bottom_b}
T {boost capacitor, about 0.7 pf for k of 0.9} 700 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 660 0 0 {name=MO1B W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 630 0 0 {name=l77 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1000 660 0 1 {name=l78 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 690 0 0 {name=l79 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1040 660 0 0 {name=l80 sig_type=std_logic lab=top_b}
T {output switch, on with the input edge} 1060 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 660 0 0 {name=MO2B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 630 0 0 {name=l81 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 1360 660 0 1 {name=l82 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 1400 690 0 0 {name=l83 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1400 660 0 0 {name=l84 sig_type=std_logic lab=top_b}
T {keeps the plate on the gate until the plate drops} 1420 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 660 0 0 {name=MCB W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 630 0 0 {name=l85 sig_type=std_logic lab=OUTB}
C {lab_pin.sym} 1720 660 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 690 0 0 {name=l87 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 1760 660 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {cascode, keeps the pull-down under 1.9 v} 1780 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MN1B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l89 sig_type=std_logic lab=pull_b}
C {lab_pin.sym} 2080 660 0 1 {name=l90 sig_type=std_logic lab=late_b}
C {lab_pin.sym} 2120 690 0 0 {name=l91 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 2120 660 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {pull-down, on after the plate has dropped} 2140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MN2B W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l93 sig_type=std_logic lab=tail_b}
C {lab_pin.sym} 280 880 0 1 {name=l94 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 910 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {pull-down, off on the first edge} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 880 0 0 {name=MPB W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 680 850 0 0 {name=l97 sig_type=std_logic lab=top_b}
C {lab_pin.sym} 640 880 0 1 {name=l98 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 680 910 0 0 {name=l99 sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 680 880 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {precharge from the rail while the other half is high, 4 um so it still closes on the rail at ss with its source near 0.9 V} 700 820 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INB}
C {opin.sym} 0 80 0 0 {name=p3 lab=OUT}
C {opin.sym} 0 120 0 0 {name=p4 lab=OUTB}
C {iopin.sym} 0 160 0 0 {name=p5 lab=RAIL}
C {iopin.sym} 0 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} 0 240 0 0 {name=p7 lab=VSS}
