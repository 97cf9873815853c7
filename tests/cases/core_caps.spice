* hold capacitors and top-plate wire loads in the form tatsu_core takes
.subckt tatsu_other TOPP BOTP
XC1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1 m=1
.ends
.subckt tatsu_core INP INN TOPP TOPN OUTP OUTN VX VDD VSS
XC1 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
XC2 BOTP TOPP sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=1 m=1
XC3 TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=11.18
+ L=11.18 MF=2 m=2
XC5 TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=11.18 L=11.18 MF=4 m=4
XC9 TOPP TOPN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
* estimated wire loads
CWP TOPP VSS 60f
CWP2 TOPP VSS 20f
CWN TOPN VSS 0.08p
CCOUP TOPP BOTP 5f
.ends
