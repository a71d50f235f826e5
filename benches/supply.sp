* kolbri supply current, enabled and then powered down
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice
.include $ROOT/build/spice/sequencer_gates.spice
.include $ROOT/spice/kolbri_gates.spice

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
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd} 132u {vdd} 132.003u 0)
xben en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* The sequencer is the synthesized netlist on the kit's transistors, so its leakage is in the power-down current.
xdut vdd 0 inp inn outp outn clk en 0 vbench vbench vbench 0 ready kolbri_gates
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu
* With the default reltol, Gear steps of 0.3 to 0.6 ns across a CLK edge let data race through the kit
* flip-flops, whose internal delays are tens of picoseconds. 1e-4 resolves them.
.options reltol=1e-4

* EN falls 11 us after READY (121 us). The current is within 1 % of its power-down level 4 us after EN
* falls, and both averages span four whole CLK periods. A run of 200 us, with EN falling at 150 us and the
* power-down current read from 180 to 200 us, read the same figures to 0.15 % and took 19 % more CPU time.
.control
set num_threads=1
save i(vdd) v(ready) v(xdut.lfp_rst)
tran 20n 156u 0 50n
meas tran active avg i(vdd) from=112u to=128u
meas tran shutdown avg i(vdd) from=140u to=156u
meas tran release_at when v(xdut.lfp_rst)=0.8 fall=1
meas tran ready_at when v(ready)=0.8 rise=1
let iactive_ua = -active * 1e6
let ipd_ua = -shutdown * 1e6
* EN rises at 2 us
let ready_us = (ready_at - 2u) * 1e6

* A flip-flop that races shows as a count other than SETTLE_CYCLES from release to READY, and then the
* figures are left out, so the rows fail.
let settle_periods = (ready_at - release_at) / 4u
if abs(settle_periods - 24) < 0.01
  print iactive_ua ipd_ua ready_us
else
  echo "sequencer count wrong: READY $&settle_periods CLK periods after lfp_rst released, not 24"
end
.endc
.end
