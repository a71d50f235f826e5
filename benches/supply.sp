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

* EN is high from 2 us to 30.5 us. The run ends long before READY.
vclk clk_src 0 pulse(0 {vdd} 1u 3n 3n 1.997u 4u)
xbclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 2u 0 2.003u {vdd} 30.5u {vdd} 30.503u 0)
xben en_src 0 0 vbench vbench en sky130_fd_sc_hd__buf_2

* The sequencer is the synthesized netlist on the kit's transistors, so its leakage is in the power-down current.
xdut vdd 0 inp inn outp outn clk en 0 vbench vbench vbench 0 ready kolbri_gates
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu
* With the default reltol, Gear steps of 0.3 to 0.6 ns across a CLK edge let data race through the kit
* flip-flops, whose internal delays are tens of picoseconds. 1e-4 resolves them.
.options reltol=1e-4

* The integrators are released at 25 us, and the active current is read over the CLK period from 26 us.
* The power-down current is read over two periods from 8 us after EN falls. It is not taken with EN low from
* the start, because nodes of A2 and the ripple loop that power-down leaves floating keep their charge after
* EN falls, and at ff_hot the macro then draws 9 % more than at its operating point with EN low.
.control
set num_threads=1
save i(vdd) v(ready) v(xdut.lfp_rst) v(xdut.rrl_rst) v(xdut.bias_ok) v(xdut.clk_ok) v(xdut.clk_seq)
tran 20n 46.5u 0 50n
meas tran active avg i(vdd) from=26u to=30u
meas tran shutdown avg i(vdd) from=38.5u to=46.5u
let iactive_ua = -active * 1e6
let ipd_ua = -shutdown * 1e6

* A flip-flop that races shows as a release on another CLK edge than 2 + HOLD_CYCLES after the sequencer is
* armed (two synchronizer stages, then the hold), as READY before the end, or as the two resets apart.
* Then the figures are left out, so the rows fail.
let hold_cycles = 4
meas tran bias_ok_at when v(xdut.bias_ok)=0.8 rise=1
meas tran clk_ok_at when v(xdut.clk_ok)=0.8 rise=1
let armed_at = bias_ok_at
if clk_ok_at > bias_ok_at
  let armed_at = clk_ok_at
end
meas tran first_edge when v(xdut.clk_seq)=0.8 rise=1 td=$&armed_at
meas tran release_at when v(xdut.lfp_rst)=0.8 fall=1
meas tran rrl_release_at when v(xdut.rrl_rst)=0.8 fall=1
meas tran ready_highest max v(ready) from=0 to=46.5u
let hold_periods = (release_at - first_edge) / 4u
if abs(hold_periods - (hold_cycles + 1)) > 0.01
  echo "sequencer count wrong: lfp_rst released $&hold_periods CLK periods after the first edge, not $&hold_cycles + 1"
else
  if abs(rrl_release_at - release_at) > 10n
    echo "sequencer outputs apart: rrl_rst released at $&rrl_release_at s, lfp_rst at $&release_at s"
  else
    if ready_highest > 0.8
      echo "sequencer count wrong: READY rose within the run"
    else
      if release_at > 26u
        echo "lfp_rst released at $&release_at s, after the active window starts"
      else
        print iactive_ua ipd_ua
      end
    end
  end
end
.endc
.end
