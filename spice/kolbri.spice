* kolbri analog macro

* Analog part: bias, clocks, first stage (two multipath amplifiers and the R1 string), second stage.
* The held-chopper benches drive lfp_rst and rrl_rst themselves through this level.
.subckt kolbri_core VDD VSS INP INN OUTP OUTN CLK EN
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb31 selb30 selb29 selb28 selb27 selb26 selb25 selb24
+ selb23 selb22 selb21 selb20 selb19 selb18 selb17 selb16
+ selb15 selb14 selb13 selb12 selb11 selb10 selb9 selb8
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ lfp_rst rrl_rst bias_ok clk_ok
xbias VDD VSS EN enb bias_ok ib_hfpa ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb ib_st2 ib_clk bias
xclk VDD VSS CLK EN enb ib_clk ph1 ph1b ph2 ph2b clk_ok clkgen

* first stage
xa1a VDD VSS INP tapa outa ib_hfpa ib_lfpa ib_rrla EN enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst mpamp
xa1b VDD VSS INN tapb outb ib_hfpb ib_lfpb ib_rrlb EN enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst mpamp
xr1 VDD VSS outa outb tapa tapb
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb31 selb30 selb29 selb28 selb27 selb26 selb25 selb24
+ selb23 selb22 selb21 selb20 selb19 selb18 selb17 selb16
+ selb15 selb14 selb13 selb12 selb11 selb10 selb9 selb8
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ gainstring

* second stage
xa2 VDD VSS outa outb OUTP OUTN OUTP OUTN ib_st2 EN enb stage2

* estimated wire loads between blocks
cw_outa outa VSS 40f
cw_outb outb VSS 40f
cw_tapa tapa VSS 30f
cw_tapb tapb VSS 30f
cw_ph1 ph1 VSS 120f
cw_ph1b ph1b VSS 120f
cw_ph2 ph2 VSS 120f
cw_ph2b ph2b VSS 120f
.ends kolbri_core

.subckt kolbri VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 READY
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

* sequencer and gain-code decoder inputs through a kit buffer and bridges
xbclk CLK VSS VSS VDD VDD clk_seq sky130_fd_sc_hd__buf_2
aseqin [clk_seq EN bias_ok clk_ok CODE4 CODE3 CODE2 CODE1 CODE0]
+ [d_clk d_en d_bias_ok d_clk_ok d_code4 d_code3 d_code2 d_code1 d_code0] kolbri_seq_in
aseq [d_clk d_en d_bias_ok d_clk_ok d_code4 d_code3 d_code2 d_code1 d_code0]
+ [d_lfp_rst d_rrl_rst d_ready
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24
+ d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_selb31 d_selb30 d_selb29 d_selb28 d_selb27 d_selb26 d_selb25 d_selb24
+ d_selb23 d_selb22 d_selb21 d_selb20 d_selb19 d_selb18 d_selb17 d_selb16
+ d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+ ] kolbri_sequencer
aseqout [d_lfp_rst d_rrl_rst d_ready] [seq_lfp_rst seq_rrl_rst seq_ready] kolbri_seq_out

* The select lines drive the tap gates straight from their bridge. They are static while a code is held.
aselout [
+ d_sel31 d_sel30 d_sel29 d_sel28 d_sel27 d_sel26 d_sel25 d_sel24
+ d_sel23 d_sel22 d_sel21 d_sel20 d_sel19 d_sel18 d_sel17 d_sel16
+ d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
+ d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0
+ d_selb31 d_selb30 d_selb29 d_selb28 d_selb27 d_selb26 d_selb25 d_selb24
+ d_selb23 d_selb22 d_selb21 d_selb20 d_selb19 d_selb18 d_selb17 d_selb16
+ d_selb15 d_selb14 d_selb13 d_selb12 d_selb11 d_selb10 d_selb9 d_selb8
+ d_selb7 d_selb6 d_selb5 d_selb4 d_selb3 d_selb2 d_selb1 d_selb0
+ ] [
+ sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24
+ sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16
+ sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ selb31 selb30 selb29 selb28 selb27 selb26 selb25 selb24
+ selb23 selb22 selb21 selb20 selb19 selb18 selb17 selb16
+ selb15 selb14 selb13 selb12 selb11 selb10 selb9 selb8
+ selb7 selb6 selb5 selb4 selb3 selb2 selb1 selb0
+ ] kolbri_seq_out

* sequencer outputs behind kit buffers
xblfp seq_lfp_rst VSS VSS VDD VDD lfp_rst sky130_fd_sc_hd__buf_2
xbrrl seq_rrl_rst VSS VSS VDD VDD rrl_rst sky130_fd_sc_hd__buf_2
xbrdy seq_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

cw_lfp_rst lfp_rst VSS 60f
cw_rrl_rst rrl_rst VSS 60f
.ends kolbri

* The sequencer and the decoder run in Icarus. Its thresholds follow the supply of the corner.
.model kolbri_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model kolbri_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model kolbri_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])
