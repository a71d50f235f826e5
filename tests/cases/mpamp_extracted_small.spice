* a cut-down extracted mpamp: numbered devices, nets named as Magic flattens them
.subckt mpamp VDD VSS inp inn out ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst
X0 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=21
X1 xlfp_vrefi ib_lfp VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X2 o4n xlfp_g4p xlfp_s4 xlfp_s4 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X3 xlfp_s4 xlfp_g4n o4p xlfp_s4 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X4 o4n xlfp_g4p xlfp_s4 xlfp_s4 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
X5 xlfp_rb xlfp_vcm4 o4p VSS sky130_fd_pr__nfet_01v8_lvt ad=11.6 pd=80.58 as=5.8 ps=40.29 w=40 l=8
X6 o4n xrrl_hn xrrl_s8b VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.29 as=2.32 ps=16.58 w=8 l=8
X7 o4p ph2b xlfp_vgn VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X8 xrrl_bp ph1 xrrl_vp VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X9 xlfp_s4 xlfp_s4 xlfp_s4 xlfp_s4 sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=2
C0 o4p VSS 2.1f
.ends mpamp
