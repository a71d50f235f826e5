* kolbri clock stopped after READY and restarted, bridge at +20 mV, code 14
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice

vdd vdd 0 {vdd}

* bridge: 10 kOhm arms from 1.2 V, one arm raised for +20 mV at INP
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10.6897k
rbt2 exc inn 10k
rbb2 inn 0 10k

* 250 kHz clock that stops low after 28 cycles (111 us, READY is up at about 105 us) and runs again from 127 us.
* The two pulse sources are in series, so each one adds nothing while the other one runs.
vclk clk_first 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u 28)
vclk_again clk_src clk_first pulse(0 {vdd} 127u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 14 = 01110
vhi code_hi 0 {vdd}
xdut vdd 0 inp inn outp outn clk en 0 code_hi code_hi code_hi 0 ready kolbri

* 5 pF differential load
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(en) v(clk)
tran 20n 250u 0 50n
wrdata clock_stop.txt v(outp) v(outn) v(ready) v(en) v(clk)
.endc
.end
