* kit devices two levels down
.subckt core d g s b t
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XC1 t s sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XR1 d t b sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
.ends core

.subckt wrap d g s b t
xcore d g s b t core
.ends wrap
