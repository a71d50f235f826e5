* kolbri input noise, choppers held, lowest and highest gain code
.include $ROOT/spice/mpamp.spice
.include $ROOT/spice/kolbri.spice
.include $ROOT/build/spice/code_decoder.spice

vdd vdd 0 {vdd}
vhi hi 0 {vdd}

* Noiseless bridge, one copy for each code. CLK is held high, so the choppers stay in phase 1.
* The integrators run, and only C5 is held in reset, because C5 has no DC path with the choppers stopped.
vexc exc 0 1.2
rbt_l exc inp_l 10k noisy=0
rbb_l inp_l 0 10k noisy=0
rbt_l2 exc inn_l 10k noisy=0
rbb_l2 inn_l 0 10k noisy=0
vin_l inp_l inp_l2 dc 0 ac 1
xlow vdd 0 inp_l2 inn_l outp_l outn_l hi hi 0 0 0 0 0 0 hi bias_ok_l clk_ok_l kolbri_core_code
cload_l outp_l outn_l 5p

rbt_h exc inp_h 10k noisy=0
rbb_h inp_h 0 10k noisy=0
rbt_h2 exc inn_h 10k noisy=0
rbb_h2 inn_h 0 10k noisy=0
vin_h inp_h inp_h2 dc 0 ac 1
xhigh vdd 0 inp_h2 inn_h outp_h outn_h hi hi hi hi hi hi hi 0 hi bias_ok_h clk_ok_h kolbri_core_code
cload_h outp_h outn_h 5p

.control
set num_threads=1
set filetype=ascii
* With the choppers held, gmin and source stepping fail on the extracted core at ss_cold, and ngspice's
* default 10 us transient fallback stops while C3 still charges. Stepping is skipped here and a 200 us
* transient settles it.
optran 0 0 0 1u 200u 0
noise v(outp_l,outn_l) vin_l dec 20 0.5 50 1
setplot noise1
write noise_low.raw
noise v(outp_h,outn_h) vin_h dec 20 0.5 50 1
setplot noise3
write noise_high.raw
.endc
.end
