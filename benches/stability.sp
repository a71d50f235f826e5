* kolbri loop gains: first-stage amplifiers (differential and common mode), second stage and its CMFB
.include $ROOT/spice/mpamp.spice

vdd vdd 0 {vdd}
vexc exc 0 1.2

.include $ROOT/build/spice/code_decoder.spice
.include $ROOT/benches/first_stage_probe.inc

* Second stage driven at the first stage's output common mode, broken between each output (driver side)
* and its feedback and sense network (load side).
vcm a2in 0 0.6
.subckt second_stage_probe VDD VSS a2in dp lp dn ln
xbias VDD VSS VDD enb bias_ok ib_hfpa ib_hfpb ib_lfpa ib_lfpb ib_rrla ib_rrlb ib_st2 ib_clk bias
xa2 VDD VSS a2in a2in dp dn lp ln ib_st2 VDD enb stage2
cload dp dn 5p
.ends

* Each loop gets a voltage-injection copy (v) and a current-injection copy (i), driven with opposite signs
* on the two halves for the differential loop (d) and equal signs for the common-mode loop (c).
xa1dv vdd 0 exc dp_a1dv lp_a1dv dn_a1dv ln_a1dv first_stage_probe
vz_a1dv_p lp_a1dv dp_a1dv dc 0 ac 0.5
vz_a1dv_n ln_a1dv dn_a1dv dc 0 ac 0.5 180
xa1di vdd 0 exc dp_a1di lp_a1di dn_a1di ln_a1di first_stage_probe
vmd_a1di_p j_a1di_p dp_a1di 0
vml_a1di_p j_a1di_p lp_a1di 0
iz_a1di_p 0 j_a1di_p dc 0 ac 0.5
vmd_a1di_n j_a1di_n dn_a1di 0
vml_a1di_n j_a1di_n ln_a1di 0
iz_a1di_n 0 j_a1di_n dc 0 ac 0.5 180
xa1cv vdd 0 exc dp_a1cv lp_a1cv dn_a1cv ln_a1cv first_stage_probe
vz_a1cv_p lp_a1cv dp_a1cv dc 0 ac 0.5
vz_a1cv_n ln_a1cv dn_a1cv dc 0 ac 0.5
xa1ci vdd 0 exc dp_a1ci lp_a1ci dn_a1ci ln_a1ci first_stage_probe
vmd_a1ci_p j_a1ci_p dp_a1ci 0
vml_a1ci_p j_a1ci_p lp_a1ci 0
iz_a1ci_p 0 j_a1ci_p dc 0 ac 0.5
vmd_a1ci_n j_a1ci_n dn_a1ci 0
vml_a1ci_n j_a1ci_n ln_a1ci 0
iz_a1ci_n 0 j_a1ci_n dc 0 ac 0.5

xa2dv vdd 0 a2in dp_a2dv lp_a2dv dn_a2dv ln_a2dv second_stage_probe
vz_a2dv_p lp_a2dv dp_a2dv dc 0 ac 0.5
vz_a2dv_n ln_a2dv dn_a2dv dc 0 ac 0.5 180
xa2di vdd 0 a2in dp_a2di lp_a2di dn_a2di ln_a2di second_stage_probe
vmd_a2di_p j_a2di_p dp_a2di 0
vml_a2di_p j_a2di_p lp_a2di 0
iz_a2di_p 0 j_a2di_p dc 0 ac 0.5
vmd_a2di_n j_a2di_n dn_a2di 0
vml_a2di_n j_a2di_n ln_a2di 0
iz_a2di_n 0 j_a2di_n dc 0 ac 0.5 180
xa2cv vdd 0 a2in dp_a2cv lp_a2cv dn_a2cv ln_a2cv second_stage_probe
vz_a2cv_p lp_a2cv dp_a2cv dc 0 ac 0.5
vz_a2cv_n ln_a2cv dn_a2cv dc 0 ac 0.5
xa2ci vdd 0 a2in dp_a2ci lp_a2ci dn_a2ci ln_a2ci second_stage_probe
vmd_a2ci_p j_a2ci_p dp_a2ci 0
vml_a2ci_p j_a2ci_p lp_a2ci 0
iz_a2ci_p 0 j_a2ci_p dc 0 ac 0.5
vmd_a2ci_n j_a2ci_n dn_a2ci 0
vml_a2ci_n j_a2ci_n ln_a2ci 0
iz_a2ci_n 0 j_a2ci_n dc 0 ac 0.5

* KLU: a third less run time on the extracted core, same waveforms to 20 nV. Not for .noise, which it breaks.
.options klu

.control
set num_threads=1
set filetype=ascii
* With the choppers held, gmin and source stepping fail on the extracted core at ss_cold, and ngspice's
* default 10 us transient fallback stops while C3 still charges. A 200 us transient settles it. The supplies
* ramp over its first 20 us, because from a step a second stage with its Miller capacitor on the wrong output
* stopped the transient at ss_cold with too small a time step, and no figure came out.
optran 0 1 1 1u 200u 20u
ac dec 20 10 1g
write stability.raw v(dp_a1dv) v(dn_a1dv) v(lp_a1dv) v(ln_a1dv) i(vmd_a1di_p) i(vmd_a1di_n) i(vml_a1di_p) i(vml_a1di_n) v(dp_a1cv) v(dn_a1cv) v(lp_a1cv) v(ln_a1cv) i(vmd_a1ci_p) i(vmd_a1ci_n) i(vml_a1ci_p) i(vml_a1ci_n) v(dp_a2dv) v(dn_a2dv) v(lp_a2dv) v(ln_a2dv) i(vmd_a2di_p) i(vmd_a2di_n) i(vml_a2di_p) i(vml_a2di_n) v(dp_a2cv) v(dn_a2cv) v(lp_a2cv) v(ln_a2cv) i(vmd_a2ci_p) i(vmd_a2ci_n) i(vml_a2ci_p) i(vml_a2ci_n)
.endc
.end
