* two cells in the kit's port order
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrbp_1 CLK D RESET_B VGND VNB VPB
+ VPWR Q Q_N
.ends
