* tatsu_core, extracted by Magic
.subckt tatsu_core TOPP TOPN BOTP VSS
X0 TOPP botp sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Cw0 TOPP VSS 1.5e-15
Cw1 VSS TOPP 2.5e-15
Cw2 TOPP botp 4.0e-15
Cw3 topn TOPP 1.0e-15
Cw4 TOPP botp 0.5e-15
.ends
