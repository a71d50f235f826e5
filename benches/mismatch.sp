* kolbri offset and ripple of one mismatch sample, balanced bridge, lowest gain code
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice
.param mc_mm_switch=1

vdd vdd 0 {vdd}

* balanced bridge, 10 kOhm arms from 1.2 V
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10k
rbt2 exc inn 10k
rbb2 inn 0 10k

vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 0
xdut vdd 0 inp inn outp outn clk en 0 0 0 0 0 ready kolbri
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

* A 100 ns step limit instead of 50 ns takes 6 to 7% off the run time. The offset moved from 37.91 to 37.85 uV
* and the ripple from 3.98 to 4.04 uVpp on tt sample 7, and 20.71 to 20.70 uV and 19.486 to 19.483 uVpp on
* ss_cold sample 8, the worst ripple sample.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(xdut.xcore.outa) v(xdut.xcore.outb)
tran 20n 145u 0 100n
wrdata mismatch.txt v(outp) v(outn) v(ready) v(xdut.xcore.outa) v(xdut.xcore.outb)
.endc
.end
