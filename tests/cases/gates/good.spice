* pair, gate level on sky130_fd_sc_hd, from good.v
.subckt pair_gates clk a reset_n q VDD VSS
x_1_ a state_1 VSS VSS VDD VDD stage_0 sky130_fd_sc_hd__nand2_1
x_2_ clk stage_0 reset_n VSS VSS VDD VDD q _2__Q_N_open sky130_fd_sc_hd__dfrbp_1
xstate_reg_1 clk q reset_n VSS VSS VDD VDD state_1 state_reg_1__Q_N_open sky130_fd_sc_hd__dfrbp_1
.ends pair_gates
