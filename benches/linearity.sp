* kolbri transfer over +-20 mV at code 14, choppers held, stepped input
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice
.include $ROOT/build/spice/code_decoder.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* CLK held high keeps the choppers in phase 1, and C5 is held in reset. C3 is held in reset as well, because
* the integrator only adds loop gain, so the transfer without it reads the nonlinearity high, not low.
* The input steps by 4 mV every 40 us, about ten time constants of the first stage with C3 in reset.
* A DC sweep needed gmin stepping at every point and took half an hour.
vexc exc 0 1.2
rbt1 exc inp 10k
rbb1 inp 0 10k
rbt2 exc inn 10k
rbb2 inn 0 10k
vin inp_dut inp pwl(0 -20m 60u -20m 60.05u -16m 100u -16m 100.05u -12m 140u -12m 140.05u -8m 180u -8m 180.05u -4m 220u -4m 220.05u 0m 260u 0m 260.05u 4m 300u 4m 300.05u 8m 340u 8m 340.05u 12m 380u 12m 380.05u 16m 420u 16m 420.05u 20m)
ven en_src 0 pwl(0 0 1u 0 1.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xdut vdd 0 inp_dut inn outp outn hi en 0 hi hi hi 0 hi hi bias_ok clk_ok kolbri_core_code
cload outp outn 5p

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(inp_dut) v(inp) v(outp) v(outn)
tran 50n 460u 0 200n
wrdata linearity.txt v(inp_dut) v(inp) v(outp) v(outn)
.endc
.end
