* kolbri bias start-up from EN and from a supply ramp with EN high
vdd_en vdd_en 0 {vdd}
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vdd_en vdd_en en_en sky130_fd_sc_hd__buf_2

* 10 us supply ramp from zero; EN is tied to the ramped supply
vdd_ramp vdd_ramp 0 pwl(0 0 2u 0 12u {vdd})

* Each output feeds a block's reference input, a PMOS diode from VDD. Two outputs are measured.
.subckt bias_loads VDD VSS en meas1 meas2
xbias VDD VSS en enb bias_ok ib_hfpa ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb meas1 meas2 bias
xd1 ib_hfpa ib_hfpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib_hfpb ib_hfpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ib_lfpa ib_lfpa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ib_lfpb ib_lfpb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd5 ib_rrla ib_rrla VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 ib_rrlb ib_rrlb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

xen vdd_en 0 en_en m_en1 m_en2 bias_loads
vam_en1 ld_en1 m_en1 0
vam_en2 ld_en2 m_en2 0
xl_en1 ld_en1 ld_en1 vdd_en vdd_en sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_en2 ld_en2 ld_en2 vdd_en vdd_en sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

xramp vdd_ramp 0 vdd_ramp m_ramp1 m_ramp2 bias_loads
vam_ramp1 ld_ramp1 m_ramp1 0
vam_ramp2 ld_ramp2 m_ramp2 0
xl_ramp1 ld_ramp1 ld_ramp1 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl_ramp2 ld_ramp2 ld_ramp2 vdd_ramp vdd_ramp sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd_en) v(en_en) v(vdd_ramp) i(vam_en1) i(vam_en2) i(vam_ramp1) i(vam_ramp2)
tran 10n 60u 0 20n
wrdata startup.txt v(vdd_en) v(en_en) v(vdd_ramp) i(vam_en1) i(vam_en2) i(vam_ramp1) i(vam_ramp2)
.endc
.end
