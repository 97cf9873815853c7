v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MI1P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {input nand} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=MI1N W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=clock_stack}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {input nand, twice the inverter's width in series} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MI2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l9 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {input buffer} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=MI2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {input buffer} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=MAPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 30 0 0 {name=l17 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 1720 0 0 1 {name=l18 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 1760 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {track nor, waits for hold to end} 1780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MAPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l21 sig_type=std_logic lab=track}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=hold_done}
C {lab_pin.sym} 2120 -30 0 0 {name=l23 sig_type=std_logic lab=track_mid}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {track nor, waits for hold to end} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MANA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l25 sig_type=std_logic lab=track}
C {lab_pin.sym} 280 220 0 1 {name=l26 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 320 250 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {track nor, waits for hold to end} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 220 0 0 {name=MANB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 190 0 0 {name=l29 sig_type=std_logic lab=track}
C {lab_pin.sym} 640 220 0 1 {name=l30 sig_type=std_logic lab=hold_done}
C {lab_pin.sym} 680 250 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 220 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {track nor, waits for hold to end} 700 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 220 0 0 {name=ME1P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 250 0 0 {name=l33 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1000 220 0 1 {name=l34 sig_type=std_logic lab=track}
C {lab_pin.sym} 1040 190 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 220 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 220 0 0 {name=ME1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l37 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1360 220 0 1 {name=l38 sig_type=std_logic lab=track}
C {lab_pin.sym} 1400 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 220 0 0 {name=ME2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 250 0 0 {name=l41 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 1720 220 0 1 {name=l42 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 1760 190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 1780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=ME2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l45 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 2080 220 0 1 {name=l46 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 2120 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=MDAP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 470 0 0 {name=l49 sig_type=std_logic lab=p1_delay_drive}
C {lab_pin.sym} 280 440 0 1 {name=l50 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 320 410 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 440 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {drives the delay resistor} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=MDAN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l53 sig_type=std_logic lab=p1_delay_drive}
C {lab_pin.sym} 640 440 0 1 {name=l54 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 680 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {drives the delay resistor} 700 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 440 0 0 {name=MDR W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 410 0 0 {name=l57 sig_type=std_logic lab=p1_delay_drive}
C {lab_pin.sym} 1020 470 0 0 {name=l58 sig_type=std_logic lab=p1_delay_rc}
C {lab_pin.sym} 1000 440 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, p1 falls 2 ns or more after p1e} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 440 0 0 {name=MDC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 410 0 0 {name=l60 sig_type=std_logic lab=p1_delay_rc}
C {lab_pin.sym} 1380 470 0 0 {name=l61 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, p1 falls 2 ns or more after p1e} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 440 0 0 {name=MDBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 470 0 0 {name=l62 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1720 440 0 1 {name=l63 sig_type=std_logic lab=p1_delay_rc}
C {lab_pin.sym} 1760 410 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 440 0 0 {name=l65 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MDBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 410 0 0 {name=l66 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 2080 440 0 1 {name=l67 sig_type=std_logic lab=p1_delay_rc}
C {lab_pin.sym} 2120 470 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 440 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {restores the delayed edge} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MT1P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l70 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 280 660 0 1 {name=l71 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 320 630 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 660 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 660 0 0 {name=MT1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l74 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 640 660 0 1 {name=l75 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 680 690 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 660 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 700 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 660 0 0 {name=MT2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l78 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1000 660 0 1 {name=l79 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1040 630 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 660 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 1060 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 660 0 0 {name=MT2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 630 0 0 {name=l82 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1360 660 0 1 {name=l83 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 1400 690 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 660 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 1420 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 660 0 0 {name=MFAP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l86 sig_type=std_logic lab=track_gap_drive}
C {lab_pin.sym} 1720 660 0 1 {name=l87 sig_type=std_logic lab=P1}
C {lab_pin.sym} 1760 630 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 660 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {drives the delay resistor} 1780 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=MFAN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l90 sig_type=std_logic lab=track_gap_drive}
C {lab_pin.sym} 2080 660 0 1 {name=l91 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2120 690 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {drives the delay resistor} 2140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 880 0 0 {name=MFR W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 850 0 0 {name=l94 sig_type=std_logic lab=track_gap_drive}
C {lab_pin.sym} 300 910 0 0 {name=l95 sig_type=std_logic lab=track_gap_rc}
C {lab_pin.sym} 280 880 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, gap before hold} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 880 0 0 {name=MFC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 850 0 0 {name=l97 sig_type=std_logic lab=track_gap_rc}
C {lab_pin.sym} 660 910 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, gap before hold} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 880 0 0 {name=MFBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 910 0 0 {name=l99 sig_type=std_logic lab=track_done}
C {lab_pin.sym} 1000 880 0 1 {name=l100 sig_type=std_logic lab=track_gap_rc}
C {lab_pin.sym} 1040 850 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 880 0 0 {name=l102 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 880 0 0 {name=MFBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 850 0 0 {name=l103 sig_type=std_logic lab=track_done}
C {lab_pin.sym} 1360 880 0 1 {name=l104 sig_type=std_logic lab=track_gap_rc}
C {lab_pin.sym} 1400 910 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l106 sig_type=std_logic lab=VSS}
T {restores the delayed edge} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 880 0 0 {name=MBPA W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 910 0 0 {name=l107 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 1720 880 0 1 {name=l108 sig_type=std_logic lab=clock}
C {lab_pin.sym} 1760 850 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 880 0 0 {name=l110 sig_type=std_logic lab=VDD}
T {hold nor, waits for track to end} 1780 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=MBPB W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l111 sig_type=std_logic lab=hold_phase}
C {lab_pin.sym} 2080 880 0 1 {name=l112 sig_type=std_logic lab=track_done}
C {lab_pin.sym} 2120 850 0 0 {name=l113 sig_type=std_logic lab=hold_mid}
C {lab_pin.sym} 2120 880 0 0 {name=l114 sig_type=std_logic lab=VDD}
T {hold nor, waits for track to end} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MBNA W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l115 sig_type=std_logic lab=hold_phase}
C {lab_pin.sym} 280 1100 0 1 {name=l116 sig_type=std_logic lab=clock}
C {lab_pin.sym} 320 1130 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l118 sig_type=std_logic lab=VSS}
T {hold nor, waits for track to end} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=MBNB W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1070 0 0 {name=l119 sig_type=std_logic lab=hold_phase}
C {lab_pin.sym} 640 1100 0 1 {name=l120 sig_type=std_logic lab=track_done}
C {lab_pin.sym} 680 1130 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1100 0 0 {name=l122 sig_type=std_logic lab=VSS}
T {hold nor, waits for track to end} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1100 0 0 {name=MH1P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l123 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1000 1100 0 1 {name=l124 sig_type=std_logic lab=hold_phase}
C {lab_pin.sym} 1040 1070 0 0 {name=l125 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1100 0 0 {name=l126 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1100 0 0 {name=MH1N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l127 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1360 1100 0 1 {name=l128 sig_type=std_logic lab=hold_phase}
C {lab_pin.sym} 1400 1130 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1100 0 0 {name=l130 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 1420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1100 0 0 {name=MH2P W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1130 0 0 {name=l131 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1720 1100 0 1 {name=l132 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1760 1070 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1100 0 0 {name=l134 sig_type=std_logic lab=VDD}
T {drives a bootdrv input} 1780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=MH2N W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l135 sig_type=std_logic lab=P2}
C {lab_pin.sym} 2080 1100 0 1 {name=l136 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 2120 1130 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l138 sig_type=std_logic lab=VSS}
T {drives a bootdrv input} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MGAP W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l139 sig_type=std_logic lab=hold_gap_drive}
C {lab_pin.sym} 280 1320 0 1 {name=l140 sig_type=std_logic lab=P2}
C {lab_pin.sym} 320 1290 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1320 0 0 {name=l142 sig_type=std_logic lab=VDD}
T {drives the delay resistor} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1320 0 0 {name=MGAN W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1290 0 0 {name=l143 sig_type=std_logic lab=hold_gap_drive}
C {lab_pin.sym} 640 1320 0 1 {name=l144 sig_type=std_logic lab=P2}
C {lab_pin.sym} 680 1350 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1320 0 0 {name=l146 sig_type=std_logic lab=VSS}
T {drives the delay resistor} 700 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1020 1320 0 0 {name=MGR W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1020 1290 0 0 {name=l147 sig_type=std_logic lab=hold_gap_drive}
C {lab_pin.sym} 1020 1350 0 0 {name=l148 sig_type=std_logic lab=hold_gap_rc}
C {lab_pin.sym} 1000 1320 0 1 {name=l149 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, gap before track} 1060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1320 0 0 {name=MGC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 1290 0 0 {name=l150 sig_type=std_logic lab=hold_gap_rc}
C {lab_pin.sym} 1380 1350 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {65 k and 55 ff, gap before track} 1420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1320 0 0 {name=MGBP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1350 0 0 {name=l152 sig_type=std_logic lab=hold_done}
C {lab_pin.sym} 1720 1320 0 1 {name=l153 sig_type=std_logic lab=hold_gap_rc}
C {lab_pin.sym} 1760 1290 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 1320 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 1780 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1320 0 0 {name=MGBN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1290 0 0 {name=l156 sig_type=std_logic lab=hold_done}
C {lab_pin.sym} 2080 1320 0 1 {name=l157 sig_type=std_logic lab=hold_gap_rc}
C {lab_pin.sym} 2120 1350 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1320 0 0 {name=l159 sig_type=std_logic lab=VSS}
T {restores the delayed edge} 2140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1540 0 0 {name=MI1H W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1570 0 0 {name=l160 sig_type=std_logic lab=clock_n}
C {lab_pin.sym} 280 1540 0 1 {name=l161 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 320 1510 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1540 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {input nand, holds the clock low while HOLD is high} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1540 0 0 {name=MI1S W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1510 0 0 {name=l164 sig_type=std_logic lab=clock_stack}
C {lab_pin.sym} 640 1540 0 1 {name=l165 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 680 1570 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1540 0 0 {name=l167 sig_type=std_logic lab=VSS}
T {input nand, holds the clock low while HOLD is high} 700 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1540 0 0 {name=MHP W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l168 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1000 1540 0 1 {name=l169 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1040 1510 0 0 {name=l170 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1540 0 0 {name=l171 sig_type=std_logic lab=VDD}
T {hold inverter} 1060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 1540 0 0 {name=MHN W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1510 0 0 {name=l172 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 1360 1540 0 1 {name=l173 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 1400 1570 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1540 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {hold inverter} 1420 1480 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {ipin.sym} 0 20 0 0 {name=p10 lab=HOLD}
C {opin.sym} 0 40 0 0 {name=p2 lab=P1}
C {opin.sym} 0 80 0 0 {name=p3 lab=P1B}
C {opin.sym} 0 120 0 0 {name=p4 lab=P1E}
C {opin.sym} 0 160 0 0 {name=p5 lab=P1EB}
C {opin.sym} 0 200 0 0 {name=p6 lab=P2}
C {opin.sym} 0 240 0 0 {name=p7 lab=P2B}
C {iopin.sym} 0 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} 0 320 0 0 {name=p9 lab=VSS}
