* mpamp common-mode loop gain: one multipath amplifier as a follower with its first-stage load
* The two amplifiers of the first stage are the drawn cell. The blocks around them are not drawn, so their
* netlists are read here; the choppers are held in phase 1 and C5 is in reset.
.include $ROOT/build/spice/lvs/bias.spice
.include $ROOT/build/spice/lvs/clkgen.spice
.include $ROOT/build/spice/lvs/gainstring.spice
.include $ROOT/build/spice/lvs/stage2.spice
.include $ROOT/build/spice/code_decoder.spice
.include $ROOT/benches/first_stage_probe.inc

vdd vdd 0 {vdd}
vexc exc 0 1.2

* voltage injection in series with each inverting input, equal signs
xcv vdd 0 exc dp_a1cv lp_a1cv dn_a1cv ln_a1cv first_stage_probe
vz_a1cv_p lp_a1cv dp_a1cv dc 0 ac 0.5
vz_a1cv_n ln_a1cv dn_a1cv dc 0 ac 0.5

* current injection at the same breaks, equal signs
xci vdd 0 exc dp_a1ci lp_a1ci dn_a1ci ln_a1ci first_stage_probe
vmd_a1ci_p j_a1ci_p dp_a1ci 0
vml_a1ci_p j_a1ci_p lp_a1ci 0
iz_a1ci_p 0 j_a1ci_p dc 0 ac 0.5
vmd_a1ci_n j_a1ci_n dn_a1ci 0
vml_a1ci_n j_a1ci_n ln_a1ci 0
iz_a1ci_n 0 j_a1ci_n dc 0 ac 0.5

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set filetype=ascii
* With the choppers held, gmin and source stepping fail on the extracted core at ss_cold, and ngspice's
* default 10 us transient fallback stops while C3 still charges. A 200 us transient settles it.
optran 0 1 1 1u 200u 0
ac dec 20 10 1g
write mpamp_loop.raw v(dp_a1cv) v(dn_a1cv) v(lp_a1cv) v(ln_a1cv) i(vmd_a1ci_p) i(vmd_a1ci_n) i(vml_a1ci_p) i(vml_a1ci_n)
.endc
.end
