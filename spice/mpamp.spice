* multipath amplifier

.subckt mpamp VDD VSS inp inn out ib_hfp ib_lfp ib_rrl en enb ph1 ph1b ph2 ph2b lfp_rst rrl_rst
xhfp VDD VSS inp inn out x1 ib_hfp en enb hfp
xlfp VDD VSS inp inn x1 o4p o4n intp intn ib_lfp en enb ph1 ph1b ph2 ph2b lfp_rst lfp
xrrl VDD VSS intp intn o4p o4n ib_rrl en enb ph1 ph1b ph2 ph2b rrl_rst rrl
.ends
