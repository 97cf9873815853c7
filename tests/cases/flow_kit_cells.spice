* made-up cells in the form of the kit's cell file

.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 mid B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 A VGND VNB VPB VPWR inner sky130_fd_sc_hd__inv_1
X1 inner VGND VNB VPB VPWR X sky130_fd_sc_hd__inv_1
.ends

.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2
+ l=0.15
X2 Q D RESET_B VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt sky130_fd_sc_hd__nor2_1 A B VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
