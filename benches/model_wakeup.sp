* kolbri model: transistor wake-up from EN, bridge at +20 mV, code 14
.include conditions.spice

.param code=14

vdd vdd 0 {vdd}

* bridge: 10 kOhm arms from 1.2 V, one arm raised for +20 mV at INP
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10.6897k
rbt2 exc inn 10k
rbb2 inn 0 10k

* 250 kHz clock and EN with few-ns edges through kit buffers
vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 14
xdut vdd 0 inp inn outp outn clk en 0 vdd vdd vdd 0 ready kolbri

* 5 pF differential load
cload outp outn 5p

* KLU: a third less run time on the extracted core. Not for .noise, which it breaks.
.options klu

* model/bench.py fills in the stop time, well after the output has settled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(en) v(xdut.lfp_rst)
tran 20n @stop@ 0 200n
wrdata wakeup.txt v(outp) v(outn) v(ready) v(en) v(xdut.lfp_rst)
.endc
.end
