v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l1 sig_type=std_logic lab=in_delay1}
C {lab_pin.sym} 280 0 0 1 {name=l2 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {delay, kick follows the pull-down release} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 -30 0 0 {name=l5 sig_type=std_logic lab=in_delay1}
C {lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=INB}
C {lab_pin.sym} 680 30 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {delay, kick follows the pull-down release} 700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 30 0 0 {name=l9 sig_type=std_logic lab=in_delay2}
C {lab_pin.sym} 1000 0 0 1 {name=l10 sig_type=std_logic lab=in_delay1}
C {lab_pin.sym} 1040 -30 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 0 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {delay, kick follows the pull-down release} 1060 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 sig_type=std_logic lab=in_delay2}
C {lab_pin.sym} 1360 0 0 1 {name=l14 sig_type=std_logic lab=in_delay1}
C {lab_pin.sym} 1400 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {delay, kick follows the pull-down release} 1420 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=M5 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 30 0 0 {name=l17 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 1720 0 0 1 {name=l18 sig_type=std_logic lab=in_delay2}
C {lab_pin.sym} 1760 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {drives two gates} 1780 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=in_delay2}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {drives two gates} 2140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M7 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 250 0 0 {name=l25 sig_type=std_logic lab=release_mid}
C {lab_pin.sym} 280 220 0 1 {name=l26 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 190 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 220 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {nor, drives mtop and mpull} 340 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 660 220 0 0 {name=M8 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l29 sig_type=std_logic lab=release}
C {lab_pin.sym} 640 220 0 1 {name=l30 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 680 190 0 0 {name=l31 sig_type=std_logic lab=release_mid}
C {lab_pin.sym} 680 220 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {nor, drives mtop and mpull} 700 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 220 0 0 {name=M9 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 190 0 0 {name=l33 sig_type=std_logic lab=release}
C {lab_pin.sym} 1000 220 0 1 {name=l34 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1040 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 220 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {nor pull-down} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 220 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 190 0 0 {name=l37 sig_type=std_logic lab=release}
C {lab_pin.sym} 1360 220 0 1 {name=l38 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 1400 250 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 220 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {nor pull-down} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 220 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 250 0 0 {name=l41 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 1720 220 0 1 {name=l42 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1760 190 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 220 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {weak, mreset takes the plate before mkick lets go} 1780 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 220 0 0 {name=M12 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 250 0 0 {name=l45 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 2080 220 0 1 {name=l46 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 2120 190 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 220 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {weak, mreset takes the plate before mkick lets go} 2140 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M13 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l49 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 280 440 0 1 {name=l50 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 470 0 0 {name=l51 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 320 440 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {nand, drives mkick} 340 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 440 0 0 {name=M14 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 410 0 0 {name=l53 sig_type=std_logic lab=kick_mid}
C {lab_pin.sym} 640 440 0 1 {name=l54 sig_type=std_logic lab=in_late}
C {lab_pin.sym} 680 470 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 440 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {nand, drives mkick} 700 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=M15 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 470 0 0 {name=l57 sig_type=std_logic lab=rc_drive}
C {lab_pin.sym} 1000 440 0 1 {name=l58 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1040 410 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 440 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {drives the delay resistor} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 440 0 0 {name=M16 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 410 0 0 {name=l61 sig_type=std_logic lab=rc_drive}
C {lab_pin.sym} 1360 440 0 1 {name=l62 sig_type=std_logic lab=INB}
C {lab_pin.sym} 1400 470 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 440 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {drives the delay resistor} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1740 440 0 0 {name=RDELAY W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1740 410 0 0 {name=l65 sig_type=std_logic lab=rc_drive}
C {lab_pin.sym} 1740 470 0 0 {name=l66 sig_type=std_logic lab=rc_node}
C {lab_pin.sym} 1720 440 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {reset pulse width, 160 k} 1780 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 440 0 0 {name=CDELAY model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 410 0 0 {name=l68 sig_type=std_logic lab=rc_node}
C {lab_pin.sym} 2100 470 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {reset pulse width, 0.2 pf} 2140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=M17 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 690 0 0 {name=l70 sig_type=std_logic lab=in_slow_n}
C {lab_pin.sym} 280 660 0 1 {name=l71 sig_type=std_logic lab=rc_node}
C {lab_pin.sym} 320 630 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 660 0 0 {name=l73 sig_type=std_logic lab=VDD}
T {restores the delayed edge} 340 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 660 0 0 {name=M18 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 630 0 0 {name=l74 sig_type=std_logic lab=in_slow_n}
C {lab_pin.sym} 640 660 0 1 {name=l75 sig_type=std_logic lab=rc_node}
C {lab_pin.sym} 680 690 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 660 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {restores the delayed edge} 700 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 660 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l78 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 1000 660 0 1 {name=l79 sig_type=std_logic lab=in_slow_n}
C {lab_pin.sym} 1040 630 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 660 0 0 {name=l81 sig_type=std_logic lab=VDD}
T {ends the top plate charge} 1060 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 660 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 630 0 0 {name=l82 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 1360 660 0 1 {name=l83 sig_type=std_logic lab=in_slow_n}
C {lab_pin.sym} 1400 690 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 660 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {ends the top plate charge} 1420 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 660 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 690 0 0 {name=l86 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 1720 660 0 1 {name=l87 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 1760 630 0 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 660 0 0 {name=l89 sig_type=std_logic lab=VDD}
T {mreset lets go three gates after mcharge} 1780 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 630 0 0 {name=l90 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 2080 660 0 1 {name=l91 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 2120 690 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 660 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {mreset lets go three gates after mcharge} 2140 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 880 0 0 {name=M23 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 910 0 0 {name=l94 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 280 880 0 1 {name=l95 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 320 850 0 0 {name=l96 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 880 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {mreset lets go three gates after mcharge} 340 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 880 0 0 {name=M24 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 850 0 0 {name=l98 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 640 880 0 1 {name=l99 sig_type=std_logic lab=hold1}
C {lab_pin.sym} 680 910 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 880 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {mreset lets go three gates after mcharge} 700 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 880 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 910 0 0 {name=l102 sig_type=std_logic lab=reset_end_n}
C {lab_pin.sym} 1000 880 0 1 {name=l103 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1040 850 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 880 0 0 {name=l105 sig_type=std_logic lab=VDD}
T {mreset lets go three gates after mcharge} 1060 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 880 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 850 0 0 {name=l106 sig_type=std_logic lab=reset_end_n}
C {lab_pin.sym} 1360 880 0 1 {name=l107 sig_type=std_logic lab=hold2}
C {lab_pin.sym} 1400 910 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 880 0 0 {name=l109 sig_type=std_logic lab=VSS}
T {mreset lets go three gates after mcharge} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 880 0 0 {name=M27 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 910 0 0 {name=l110 sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 1720 880 0 1 {name=l111 sig_type=std_logic lab=IN}
C {lab_pin.sym} 1760 850 0 0 {name=l112 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1760 880 0 0 {name=l113 sig_type=std_logic lab=VDD}
T {nor, bottom plate reset pulse} 1780 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 880 0 0 {name=M28 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l114 sig_type=std_logic lab=reset}
C {lab_pin.sym} 2080 880 0 1 {name=l115 sig_type=std_logic lab=reset_end_n}
C {lab_pin.sym} 2120 850 0 0 {name=l116 sig_type=std_logic lab=reset_mid}
C {lab_pin.sym} 2120 880 0 0 {name=l117 sig_type=std_logic lab=VDD}
T {nor, bottom plate reset pulse} 2140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M29 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l118 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 1100 0 1 {name=l119 sig_type=std_logic lab=IN}
C {lab_pin.sym} 320 1130 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1100 0 0 {name=l121 sig_type=std_logic lab=VSS}
T {nor pull-down} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1100 0 0 {name=M30 W=0.42 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1070 0 0 {name=l122 sig_type=std_logic lab=reset}
C {lab_pin.sym} 640 1100 0 1 {name=l123 sig_type=std_logic lab=reset_end_n}
C {lab_pin.sym} 680 1130 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1100 0 0 {name=l125 sig_type=std_logic lab=VSS}
T {nor pull-down} 700 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1100 0 0 {name=M31 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1130 0 0 {name=l126 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 1000 1100 0 1 {name=l127 sig_type=std_logic lab=release}
C {lab_pin.sym} 1040 1070 0 0 {name=l128 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1100 0 0 {name=l129 sig_type=std_logic lab=VDD}
T {nand, top plate charge once out is low} 1060 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1100 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1130 0 0 {name=l130 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 1360 1100 0 1 {name=l131 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 1400 1070 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1100 0 0 {name=l133 sig_type=std_logic lab=VDD}
T {nand, top plate charge once out is low} 1420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1100 0 0 {name=M33 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1070 0 0 {name=l134 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 1720 1100 0 1 {name=l135 sig_type=std_logic lab=release}
C {lab_pin.sym} 1760 1130 0 0 {name=l136 sig_type=std_logic lab=charge_mid}
C {lab_pin.sym} 1760 1100 0 0 {name=l137 sig_type=std_logic lab=VSS}
T {nand, drives mcharge} 1780 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=M34 W=1.68 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l138 sig_type=std_logic lab=charge_mid}
C {lab_pin.sym} 2080 1100 0 1 {name=l139 sig_type=std_logic lab=in_slow}
C {lab_pin.sym} 2120 1130 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l141 sig_type=std_logic lab=VSS}
T {nand, drives mcharge} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=MKICK W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1350 0 0 {name=l142 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 280 1320 0 1 {name=l143 sig_type=std_logic lab=kick_n}
C {lab_pin.sym} 320 1290 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1320 0 0 {name=l145 sig_type=std_logic lab=VDD}
T {kicks the bottom plate, edge under 5 ns at ss} 340 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1320 0 0 {name=MRESET W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1290 0 0 {name=l146 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 640 1320 0 1 {name=l147 sig_type=std_logic lab=reset}
C {lab_pin.sym} 680 1350 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1320 0 0 {name=l149 sig_type=std_logic lab=VSS}
T {bottom plate reset, pulse only} 700 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1320 0 0 {name=MLIFT W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 0 {name=l150 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1000 1320 0 1 {name=l151 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 1040 1290 0 0 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1040 1320 0 0 {name=l153 sig_type=std_logic lab=VDD}
T {lifts the bottom plate to one pfet drop below vdd} 1060 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1380 1320 0 0 {name=CBOOST model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1380 1290 0 0 {name=l154 sig_type=std_logic lab=top}
C {lab_pin.sym} 1380 1350 0 0 {name=l155 sig_type=std_logic lab=bottom}
T {1 pf boost capacitor} 1420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 1320 0 0 {name=CPAD model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1740 1290 0 0 {name=l156 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1740 1350 0 0 {name=l157 sig_type=std_logic lab=VSS}
T {sets the share ratio, gate high level inside 1.56 to 1.90 v} 1780 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1320 0 0 {name=MTOP W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 0 {name=l158 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 1320 0 1 {name=l159 sig_type=std_logic lab=release}
C {lab_pin.sym} 2120 1290 0 0 {name=l160 sig_type=std_logic lab=top}
C {lab_pin.sym} 2120 1320 0 0 {name=l161 sig_type=std_logic lab=top}
T {top plate to gate, well on the top plate} 2140 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=MCASC W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l162 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 280 1540 0 1 {name=l163 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 1570 0 0 {name=l164 sig_type=std_logic lab=out_cascode}
C {lab_pin.sym} 320 1540 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {cascode, keeps the pull-down under 1.9 v} 340 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 1540 0 0 {name=MPULL W=2 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1510 0 0 {name=l166 sig_type=std_logic lab=out_cascode}
C {lab_pin.sym} 640 1540 0 1 {name=l167 sig_type=std_logic lab=release}
C {lab_pin.sym} 680 1570 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 1540 0 0 {name=l169 sig_type=std_logic lab=VSS}
T {gate pull-down} 700 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1540 0 0 {name=MGUARD W=8 L=0.35 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1570 0 0 {name=l170 sig_type=std_logic lab=clamp_node}
C {lab_pin.sym} 1000 1540 0 1 {name=l171 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1040 1510 0 0 {name=l172 sig_type=std_logic lab=top}
C {lab_pin.sym} 1040 1540 0 0 {name=l173 sig_type=std_logic lab=top}
T {off while out is high, long for low leakage} 1060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1380 1540 0 0 {name=MCHARGE W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1400 1570 0 0 {name=l174 sig_type=std_logic lab=clamp_node}
C {lab_pin.sym} 1360 1540 0 1 {name=l175 sig_type=std_logic lab=charge_n}
C {lab_pin.sym} 1400 1510 0 0 {name=l176 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1400 1540 0 0 {name=l177 sig_type=std_logic lab=VDD}
T {top plate charge from vdd, pulse only} 1420 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1540 0 0 {name=MCLAMP W=0.84 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1760 1570 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1540 0 1 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1760 1510 0 0 {name=l180 sig_type=std_logic lab=clamp_node}
C {lab_pin.sym} 1760 1540 0 0 {name=l181 sig_type=std_logic lab=clamp_node}
T {one pfet drop, top plate level} 1780 1480 0 0 0.2 0.2 {}
C {ipin.sym} 0 0 0 0 {name=p1 lab=IN}
C {ipin.sym} 0 40 0 0 {name=p2 lab=INB}
C {opin.sym} 0 80 0 0 {name=p3 lab=OUT}
C {iopin.sym} 0 120 0 0 {name=p4 lab=VDD}
C {iopin.sym} 0 160 0 0 {name=p5 lab=VSS}
