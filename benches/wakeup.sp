* kolbri wake-up from EN, bridge at +20 mV, code 14
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice

.param code=14 duty=0.5

vdd vdd 0 {vdd}

* The bench's own buffers run from their own supply, so i(vdd) is the macro's alone. The sequencer runs in
* Icarus, so its own current is not in it.
vbench vbench 0 {vdd}

* bridge: 10 kOhm arms from 1.2 V, one arm raised for +20 mV at INP
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10.6897k
rbt2 exc inn 10k
rbb2 inn 0 10k

* 250 kHz clock and EN with few-ns edges through kit buffers
* The high time is counted at mid-swing, so the pulse width is short by one edge.
vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n {duty*4e-6-3e-9} 4u)
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd})
xben en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* gain code bits
vcode4 code4 0 {vdd*floor(code/16)}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
xdut vdd 0 inp inn outp outn clk en code4 code3 code2 code1 code0 ready kolbri

* 5 pF differential load
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

* READY rises 103 us after EN (the CLK edge at 105 us). The run ends two CLK periods later, so the
* final value is read after READY even if READY comes one edge late. The stop time follows the sequencer's
* counts. A 200 ns step limit against 50 ns takes about a fifth off the run and moves the settling time at tt
* by 0.02 us, one step of the output grid.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(ready) v(en) i(vdd) v(vdd)
tran 20n 113u 0 200n
wrdata wakeup.txt v(outp) v(outn) v(ready) v(en) i(vdd) v(vdd)
.endc
.end
