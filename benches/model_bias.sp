* kolbri model: bias and clock generator start-up from EN
.include conditions.spice

vdd vdd 0 {vdd}

* 250 kHz clock and EN as in the wake-up deck
vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* Each measured output feeds a block's reference input, a PMOS diode from VDD, through an ammeter.
xbias vdd 0 en enb bias_ok meas1 ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb meas2 ib_clk bias
xclk vdd 0 clk en enb ib_clk ph1 ph1b ph2 ph2b clk_ok clkgen
xd2 ib_hfpb ib_hfpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ib_lfpa ib_lfpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ib_lfpb ib_lfpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 ib_rrla ib_rrla vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 ib_rrlb ib_rrlb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vam1 ld1 meas1 0
vam2 ld2 meas2 0
xl1 ld1 ld1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ld2 ld2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(en) v(clk) v(bias_ok) v(clk_ok) i(vam1) i(vam2)
tran 10n 40u 0 20n
wrdata bias.txt v(vdd) v(en) v(clk) v(bias_ok) v(clk_ok) i(vam1) i(vam2)
.endc
.end
