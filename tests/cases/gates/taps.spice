* taps, gate level on sky130_fd_sc_hd, from taps.v
.subckt taps_gates en code_1 code_0 sel_2 sel_3 VDD VSS
x_1_ en code_1 VSS VSS VDD VDD sel_3 sky130_fd_sc_hd__nand2_1
x_2_ code_0 code_0 VSS VSS VDD VDD inner_0 sky130_fd_sc_hd__nand2_1
x_3_ inner_0 en VSS VSS VDD VDD sel_2 sky130_fd_sc_hd__nand2_1
.ends taps_gates
