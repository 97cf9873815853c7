* hold capacitors and their plate-to-plate wiring as the extraction writes them
.subckt tatsu_core INP INN TOPP TOPN OUTP OUTN VX VSS
X0 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X25 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X32 TOPN botn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X36 TOPN botn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X67 TOPN botn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X79 TOPN botn sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X83 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X90 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X11 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw152 TOPN TOPP 9.11607e-15
Cw153 TOPN VSS 1.77134e-14
Cw155 TOPN botn 4.67753e-14
Cw159 TOPP VSS 1.77067e-14
Cw161 TOPP botn 1.0933e-15
Cw162 TOPP botp 4.67823e-14
Cw252 botn botp 1.50307e-14
.ends
