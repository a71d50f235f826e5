* kolbri supply current, enabled and then powered down
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice

vdd vdd 0 {vdd}

* The bench's own buffers and code levels run from their own supply, so i(vdd) is the macro's alone.
vbench vbench 0 {vdd}
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10.6897k
rbt2 exc inn 10k
rbb2 inn 0 10k

vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd} 150u {vdd} 150.003u 0)
xben en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

xdut vdd 0 inp inn outp outn clk en 0 vbench vbench vbench 0 ready kolbri
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
save i(vdd) v(ready)
tran 20n 200u 0 50n
meas tran active avg i(vdd) from=110u to=150u
meas tran shutdown avg i(vdd) from=180u to=200u
let iactive_ua = -active * 1e6
let ipd_ua = -shutdown * 1e6
print iactive_ua ipd_ua
.endc
.end
