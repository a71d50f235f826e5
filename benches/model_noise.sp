* kolbri model: input noise spectrum at the lowest-gain code, choppers held
.include conditions.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* Noiseless bridge. CLK is held high, so the choppers stay in phase 1. The integrators run, and only C5 is
* held in reset, because C5 has no DC path with the choppers stopped.
vexc exc 0 1.2
rbt1 exc inp 10k noisy=0
rbb1 inp 0 10k noisy=0
rbt2 exc inn 10k noisy=0
rbb2 inn 0 10k noisy=0
vin inp inp_dut dc 0 ac 1
xlow vdd 0 inp_dut inn outp outn hi hi 0 0 0 0 0 0 hi bias_ok clk_ok kolbri_core_code
cload outp outn 5p

.control
set num_threads=1
set filetype=ascii
* Stepping fails on the extracted core with the choppers held, so a 200 us transient settles the operating point.
optran 0 0 0 1u 200u 0
noise v(outp,outn) vin dec 10 0.1 100k 1
setplot noise1
write noise.raw
.endc
.end
