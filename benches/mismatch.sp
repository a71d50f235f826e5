* kolbri offset and ripple of one mismatch sample, loops released without the sequencer, lowest gain code
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice
.include $ROOT/build/spice/code_decoder.spice
.param mc_mm_switch=1

* release and reading window
* The resets fall on a rising CLK edge, 2.7 ns after the edge of the CLK source, as the sequencer's bridge
* drives them. The reading starts settle_cycles periods after the release, where READY rises, and lasts five
* periods. settle_cycles must equal SETTLE_CYCLES of rtl/sequencer.sv. The release on the second edge, 8.9 us
* after EN, comes after the bias has settled at every corner. Against a release on the fourth edge, samples 1, 4
* and 5 at each corner read the same offset within 0.011 uV and the same ripple within 0.2 %.
.param period=4u first_edge=1u release_edge=2 settle_cycles=20
.param release={first_edge + release_edge*period + 2.7n}
.param window_start={release + settle_cycles*period}
.csparam window_start={window_start}
.csparam stop={window_start + 5*period + 0.1u}

vdd vdd 0 {vdd}

* balanced bridge, 10 kOhm arms from 1.2 V
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10k
rbt2 exc inn 10k
rbb2 inn 0 10k

* The operating point is taken in power-down and EN rises at once. With EN high at the operating point, gmin
* and source stepping failed on several samples at ss_cold (doc/design_notes.rst, short mismatch bench).
vclk clk_src 0 pulse(0 {vdd} {first_edge} 3n 3n 1.997u {period})
xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 0.1u 0 0.103u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

* code 0
xdut vdd 0 inp inn outp outn clk en 0 0 0 0 0 lfp_rst rrl_rst bias_ok clk_ok kolbri_core_code
cload outp outn 5p

* The kit cells draw mismatch too, in the order of the deck. The reset buffers follow xdut, as the
* sequencer's buffers follow the core in the macro, so the core draws the same sample as inside the macro.
vlfp lfp_src 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
xblfp lfp_src 0 0 vdd vdd lfp_rst sky130_fd_sc_hd__buf_2
vrrl rrl_src 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
xbrrl rrl_src 0 0 vdd vdd rrl_rst sky130_fd_sc_hd__buf_2
cw_lfp_rst lfp_rst 0 60f
cw_rrl_rst rrl_rst 0 60f

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

* A 200 ns step limit takes about 14% off the run time against 100 ns, since most time points fall within
* 300 ns of a clock edge anyway. On ss_cold sample 4, tt sample 9 and ff_hot sample 4 of the extracted core
* the offset moved by at most 0.07 uV and the ripple by at most 0.5%.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The run must start from a true DC point, so ngspice's transient fallback is switched off and a failed
* operating point stops the run.
optran 1 1 1 0 1u 0

save v(outp) v(outn) v(xdut.xcore.outa) v(xdut.xcore.outb)
tran 20n $&stop 0 200n
wrdata mismatch.txt v(outp) v(outn) v(xdut.xcore.outa) v(xdut.xcore.outb)
let window_us = window_start*1e6
echo "window_start_us = $&window_us"
.endc
.end
