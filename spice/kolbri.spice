* kolbri analog macro

* Analog part: bias, clocks, first stage (two multipath amplifiers and the R1 string), second stage.
* The held-chopper benches drive lfp_rst and rrl_rst themselves through this level.
.subckt kolbri_core VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 lfp_rst rrl_rst bias_ok clk_ok
xbias VDD VSS EN enb bias_ok ib_hfpa ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb ib_st2 ib_clk bias
xclk VDD VSS CLK EN enb ib_clk ph1 ph1b ph2 ph2b clk_ok clkgen

* first stage
xa1a VDD VSS INP tapa outa ib_hfpa ib_lfpa ib_rrla EN enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst mpamp
xa1b VDD VSS INN tapb outb ib_hfpb ib_lfpb ib_rrlb EN enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst mpamp
xr1 VDD VSS outa outb tapa tapb CODE4 CODE3 CODE2 CODE1 CODE0 EN enb gainstring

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
xcore VDD VSS INP INN OUTP OUTN CLK EN CODE4 CODE3 CODE2 CODE1 CODE0 lfp_rst rrl_rst bias_ok clk_ok kolbri_core

* sequencer inputs through a kit buffer and bridges
xbclk CLK VSS VSS VDD VDD clk_seq sky130_fd_sc_hd__buf_2
aseqin [clk_seq EN bias_ok clk_ok] [d_clk d_en d_bias_ok d_clk_ok] kolbri_seq_in
aseq [d_clk d_en d_bias_ok d_clk_ok] [d_lfp_rst d_rrl_rst d_ready] kolbri_sequencer
aseqout [d_lfp_rst d_rrl_rst d_ready] [seq_lfp_rst seq_rrl_rst seq_ready] kolbri_seq_out

* sequencer outputs behind kit buffers
xblfp seq_lfp_rst VSS VSS VDD VDD lfp_rst sky130_fd_sc_hd__buf_2
xbrrl seq_rrl_rst VSS VSS VDD VDD rrl_rst sky130_fd_sc_hd__buf_2
xbrdy seq_ready VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

cw_lfp_rst lfp_rst VSS 60f
cw_rrl_rst rrl_rst VSS 60f
.ends kolbri

* The sequencer runs in Icarus. Its thresholds follow the supply of the corner.
.model kolbri_seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model kolbri_seq_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
.model kolbri_sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])
