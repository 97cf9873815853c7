v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_INP lab=INP}
C {ipin.sym} -400 40 0 0 {name=p_INN lab=INN}
C {iopin.sym} -400 80 0 0 {name=p_TOPP lab=TOPP}
C {iopin.sym} -400 120 0 0 {name=p_TOPN lab=TOPN}
C {iopin.sym} -400 160 0 0 {name=p_OUTP lab=OUTP}
C {iopin.sym} -400 200 0 0 {name=p_OUTN lab=OUTN}
C {iopin.sym} -400 240 0 0 {name=p_VX lab=VX}
C {ipin.sym} -400 280 0 0 {name=p_P1 lab=P1}
C {ipin.sym} -400 320 0 0 {name=p_P1B lab=P1B}
C {ipin.sym} -400 360 0 0 {name=p_P1E lab=P1E}
C {ipin.sym} -400 400 0 0 {name=p_P1EB lab=P1EB}
C {ipin.sym} -400 440 0 0 {name=p_P2 lab=P2}
C {ipin.sym} -400 480 0 0 {name=p_P2B lab=P2B}
C {iopin.sym} -400 520 0 0 {name=p_RAIL lab=RAIL}
C {iopin.sym} -400 560 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -400 600 0 0 {name=p_VSS lab=VSS}
C {tatsu_bootdrv.sym} 200 0 0 0 {name=XG1}
C {lab_pin.sym} 110.0 -20.0 0 0 {name=l1 sig_type=std_logic lab=P1}
C {lab_pin.sym} 110.0 20.0 0 0 {name=l2 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 290 -20 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} 290 20 0 0 {name=l3b sig_type=std_logic lab=G1_dummy}
C {lab_pin.sym} 160 -70 0 0 {name=l3r sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 200.0 -70.0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200.0 70.0 0 0 {name=l5 sig_type=std_logic lab=VSS}
T {g1 drives s1 and s4} 320 -10 0 0 0.2 0.2 {}
C {tatsu_bootdrv.sym} 200 300 0 0 {name=XG1E}
C {lab_pin.sym} 110.0 280.0 0 0 {name=l6 sig_type=std_logic lab=P1E}
C {lab_pin.sym} 110.0 320.0 0 0 {name=l7 sig_type=std_logic lab=P1EB}
C {lab_pin.sym} 290 280 0 0 {name=l8 sig_type=std_logic lab=G1E}
C {lab_pin.sym} 290 320 0 0 {name=l8b sig_type=std_logic lab=G1E_dummy}
C {lab_pin.sym} 160 230 0 0 {name=l8r sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 200.0 230.0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200.0 370.0 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {g1e drives s2, which opens first} 320 290 0 0 0.2 0.2 {}
C {tatsu_bootdrv.sym} 200 600 0 0 {name=XG2}
C {lab_pin.sym} 110.0 580.0 0 0 {name=l11 sig_type=std_logic lab=P2}
C {lab_pin.sym} 110.0 620.0 0 0 {name=l12 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 290 580 0 0 {name=l13 sig_type=std_logic lab=G2}
C {lab_pin.sym} 290 620 0 0 {name=l13b sig_type=std_logic lab=G2_dummy}
C {lab_pin.sym} 160 530 0 0 {name=l13r sig_type=std_logic lab=RAIL}
C {lab_pin.sym} 200.0 530.0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200.0 670.0 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {g2 drives s3} 320 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MS1P W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l16 sig_type=std_logic lab=INP}
C {lab_pin.sym} 920 30 0 0 {name=l17 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 880 0 0 0 {name=l18 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {ron about 200 ohm at 0.2 v overdrive, twice the source} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 150 0 0 {name=MS1N W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 120 0 0 {name=l20 sig_type=std_logic lab=INN}
C {lab_pin.sym} 920 180 0 0 {name=l21 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 880 150 0 0 {name=l22 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 150 0 0 {name=l23 sig_type=std_logic lab=VSS}
T {same as s1p} 960 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 300 0 0 {name=MS2P W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l24 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 920 330 0 0 {name=l25 sig_type=std_logic lab=VX}
C {lab_pin.sym} 880 300 0 0 {name=l26 sig_type=std_logic lab=G1E}
C {lab_pin.sym} 920 300 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {passes vx only; small to keep its charge small} 960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 450 0 0 {name=MS2N W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 420 0 0 {name=l28 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 920 480 0 0 {name=l29 sig_type=std_logic lab=VX}
C {lab_pin.sym} 880 450 0 0 {name=l30 sig_type=std_logic lab=G1E}
C {lab_pin.sym} 920 450 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {same as s2p} 960 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 600 0 0 {name=MS3P W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l32 sig_type=std_logic lab=BOTP}
C {lab_pin.sym} 920 630 0 0 {name=l33 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 880 600 0 0 {name=l34 sig_type=std_logic lab=G2}
C {lab_pin.sym} 920 600 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {in the hold loop, well below the ota output resistance} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 750 0 0 {name=MS3N W=8 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l36 sig_type=std_logic lab=BOTN}
C {lab_pin.sym} 920 780 0 0 {name=l37 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 750 0 0 {name=l38 sig_type=std_logic lab=G2}
C {lab_pin.sym} 920 750 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {same as s3p} 960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 900 0 0 {name=MS4 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l40 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 920 930 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 880 900 0 0 {name=l42 sig_type=std_logic lab=G1}
C {lab_pin.sym} 920 900 0 0 {name=l43 sig_type=std_logic lab=VSS}
T {resets the outputs in track} 960 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CP1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l44 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1600 30 0 0 {name=l45 sig_type=std_logic lab=BOTP}
T {250 ff unit of the 2 x 4 common-centroid array} 1630 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 120 0 0 {name=CP2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=l46 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1600 150 0 0 {name=l47 sig_type=std_logic lab=BOTP}
T {250 ff unit of the 2 x 4 common-centroid array} 1630 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 240 0 0 {name=CP3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 210 0 0 {name=l48 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1600 270 0 0 {name=l49 sig_type=std_logic lab=BOTP}
T {250 ff unit of the 2 x 4 common-centroid array} 1630 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 360 0 0 {name=CP4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 330 0 0 {name=l50 sig_type=std_logic lab=TOPP}
C {lab_pin.sym} 1600 390 0 0 {name=l51 sig_type=std_logic lab=BOTP}
T {250 ff unit of the 2 x 4 common-centroid array} 1630 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 0 0 0 {name=CN1 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 0 {name=l52 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1900 30 0 0 {name=l53 sig_type=std_logic lab=BOTN}
T {250 ff unit of the 2 x 4 common-centroid array} 1930 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 120 0 0 {name=CN2 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 90 0 0 {name=l54 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1900 150 0 0 {name=l55 sig_type=std_logic lab=BOTN}
T {250 ff unit of the 2 x 4 common-centroid array} 1930 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 240 0 0 {name=CN3 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 210 0 0 {name=l56 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1900 270 0 0 {name=l57 sig_type=std_logic lab=BOTN}
T {250 ff unit of the 2 x 4 common-centroid array} 1930 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 360 0 0 {name=CN4 model=cap_mim_m3_1 W=11.03 L=11.03 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 330 0 0 {name=l58 sig_type=std_logic lab=TOPN}
C {lab_pin.sym} 1900 390 0 0 {name=l59 sig_type=std_logic lab=BOTN}
T {250 ff unit of the 2 x 4 common-centroid array} 1930 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=MDUMG1 W=36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 0 0 1 {name=l202 sig_type=std_logic lab=G1_dummy}
C {lab_pin.sym} 2320 30 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 0 0 0 {name=l204 sig_type=std_logic lab=VSS}
T {dummy load of g1b, s1p, s1n, s4 and the gate line} 2340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 150 0 0 {name=MDUMG1E W=36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 120 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 150 0 1 {name=l206 sig_type=std_logic lab=G1E_dummy}
C {lab_pin.sym} 2320 180 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 150 0 0 {name=l208 sig_type=std_logic lab=VSS}
T {dummy load of g1eb, as on g1} 2340 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 300 0 0 {name=MDUMG2 W=36 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 270 0 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 300 0 1 {name=l210 sig_type=std_logic lab=G2_dummy}
C {lab_pin.sym} 2320 330 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 300 0 0 {name=l212 sig_type=std_logic lab=VSS}
T {dummy load of g2b, as on g1} 2340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 450 0 0 {name=MPADG1E W=12 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 420 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 450 0 1 {name=l214 sig_type=std_logic lab=G1E}
C {lab_pin.sym} 2320 480 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 450 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {pads g1e to the g1 load, equal boosted levels} 2340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 600 0 0 {name=MPADG2 W=4 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 570 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 600 0 1 {name=l218 sig_type=std_logic lab=G2}
C {lab_pin.sym} 2320 630 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 600 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {pads g2 to the g1 load, equal boosted levels} 2340 540 0 0 0.2 0.2 {}
