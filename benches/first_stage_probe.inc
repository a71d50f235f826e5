* first-stage loop probe, shared by the stability and mpamp_loop benches

* First stage at code 0, the largest feedback factor, choppers held in phase 1 and C5 in reset.
* Each amplifier's inverting input (load side, l) is brought out apart from its string tap (driver side, d).
.subckt first_stage_probe VDD VSS exc dp lp dn ln
xbias VDD VSS VDD enb bias_ok ib_hfpa ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb ib_st2 ib_clk bias
xclk VDD VSS VDD VDD enb ib_clk ph1 ph1b ph2 ph2b clk_ok clkgen
rbt1 exc inp 10k
rbb1 inp VSS 10k
rbt2 exc inn 10k
rbb2 inn VSS 10k
xa1a VDD VSS inp lp outa ib_hfpa ib_lfpa ib_rrla VDD enb ph1 ph1b ph2 ph2b VSS VDD mpamp
xa1b VDD VSS inn ln outb ib_hfpb ib_lfpb ib_rrlb VDD enb ph1 ph1b ph2 ph2b VSS VDD mpamp
xr1 VDD VSS outa outb dp dn VSS VSS VSS VSS VSS VDD gainstring_code
xa2 VDD VSS outa outb outp outn outp outn ib_st2 VDD enb stage2
cload outp outn 5p
cw_outa outa VSS 40f
cw_outb outb VSS 40f
cw_tapa dp VSS 30f
cw_tapb dn VSS 30f
.ends
