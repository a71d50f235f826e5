* kolbri analog macro with its sequencer on the kit's standard cells

* The macro of kolbri.spice, with the synthesized sequencer (build/spice/sequencer_gates.spice) in place of
* the d_cosim one, so that its leakage and switching current reach the supply. Only the supply bench uses it.
.subckt kolbri_gates VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 READY
xcore VDD VSS INP INN OUTP OUTN CLK EN
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb31 selb30 selb29 selb28 selb27 selb26 selb25 selb24
+ selb23 selb22 selb21 selb20 selb19 selb18 selb17 selb16
+ selb15 selb14 selb13 selb12 selb11 selb10 selb9 selb8
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ lfp_rst rrl_rst bias_ok clk_ok kolbri_core

* sequencer and decoder, clock through a kit buffer
xbclk CLK VSS VSS VDD VDD clk_seq sky130_fd_sc_hd__buf_2
xseq clk_seq EN bias_ok clk_ok CODE4 CODE3 CODE2 CODE1 CODE0 seq_lfp_rst seq_rrl_rst seq_ready
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb31 selb30 selb29 selb28 selb27 selb26 selb25 selb24
+ selb23 selb22 selb21 selb20 selb19 selb18 selb17 selb16
+ selb15 selb14 selb13 selb12 selb11 selb10 selb9 selb8
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ VDD VSS sequencer_gates

* sequencer outputs behind kit buffers
xblfp seq_lfp_rst VSS VSS VDD VDD lfp_rst sky130_fd_sc_hd__buf_2
xbrrl seq_rrl_rst VSS VSS VDD VDD rrl_rst sky130_fd_sc_hd__buf_2
xbrdy seq_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

cw_lfp_rst lfp_rst VSS 60f
cw_rrl_rst rrl_rst VSS 60f
.ends kolbri_gates
