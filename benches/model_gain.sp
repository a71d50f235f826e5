* kolbri model: closed-loop gain of every code, choppers held, C3 and C5 in reset
.include conditions.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* Single-element bridge. The stimulus holds the lower arm at INP (rarm), moved between the levels of the sweep.
* CLK is held high, so the choppers stay in phase 1, and both integrators are held in reset as in the linearity
* bench. A DC sweep needed gmin stepping at every point, so the codes and levels are stepped in a transient.
* At the corner's own conditions the stimulus releases C3 for the last plateau, and C5 stays in reset because it
* has no DC path with the choppers stopped.
vexc exc 0 1.2
rbt1 exc inp 10k
rbt2 exc inn 10k
rbb2 inn 0 10k
ven en_src 0 pwl(0 0 1u 0 1.003u {vdd})
xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xblfp lfp_src 0 0 vdd vdd lfp_rst sky130_fd_sc_hd__buf_2
xdut vdd 0 inp inn outp outn hi en code4 code3 code2 code1 code0 lfp_rst hi bias_ok clk_ok kolbri_core_code
cload outp outn 5p

* KLU: a third less run time on the extracted core. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.outa) v(xdut.xcore.outb)
tran 200n @stop@ 0 2u
wrdata gain.txt v(outp) v(outn) v(inp) v(inn) v(xdut.xcore.outa) v(xdut.xcore.outb)
.endc
.end
