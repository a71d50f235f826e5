* kolbri analog macro with its sequencer on the kit's standard cells

* The macro of kolbri.spice, with the synthesized sequencer (build/spice/sequencer_gates.spice) in place of
* the d_cosim one, so that its leakage and switching current reach the supply. Only the supply bench uses it.
.subckt kolbri_gates VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 READY
xcore VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 lfp_rst rrl_rst bias_ok clk_ok kolbri_core

* sequencer, clock through a kit buffer
xbclk CLK VSS VSS VDD VDD clk_seq sky130_fd_sc_hd__buf_2
xseq clk_seq EN bias_ok clk_ok seq_lfp_rst seq_rrl_rst seq_ready VDD VSS sequencer_gates

* sequencer outputs behind kit buffers
xblfp seq_lfp_rst VSS VSS VDD VDD lfp_rst sky130_fd_sc_hd__buf_2
xbrrl seq_rrl_rst VSS VSS VDD VDD rrl_rst sky130_fd_sc_hd__buf_2
xbrdy seq_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

cw_lfp_rst lfp_rst VSS 60f
cw_rrl_rst rrl_rst VSS 60f
.ends kolbri_gates
