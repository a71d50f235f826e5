# Kolbri datasheet

Kolbri is a chopper-stabilized three-op-amp instrumentation amplifier, delivered as an analog hard macro for
SKY130 (sky130A, 1.8 V devices). It reads a thermistor bridge with 1.2 V excitation and 10 kOhm arms and drives
+-0.9 V differential into 5 pF. It is meant for a temperature loop that enables it, waits for READY and takes one
reading. READY rises 103 us after EN, after the output has settled. A 5-bit code sets the gain from 36 to 60 so that a production
trim takes out the spread of the thermistor's sensitivity.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Analog and logic supply |
| INP, INN | input | 0.6 V common mode, +-20 mV differential | Bridge outputs |
| OUTP, OUTN | output | VDD/2 common mode, +-0.9 V differential | Output, for a 5 pF differential load |
| CLK | input | CMOS, 250 kHz, duty 48 to 52 % | Chopper clock |
| EN | input | CMOS, asynchronous | High enables; low powers the macro down |
| CODE[4:0] | input | CMOS, static while EN is high | Gain code, 0 is the lowest gain |
| READY | output | CMOS | High once the output has settled |

In power-down every bias branch is cut, the clocks stop, the integrators are shorted and the outputs are pulled
to VSS. CODE must not change while EN is high; a new code is taken by a new wake-up.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 95 C |
| Bridge | 1.2 V excitation, 10 kOhm arms, 0.6 V common mode |
| Load | 5 pF differential |
| Clock | 250 kHz, duty cycle 48 to 52 % |

## Gain

The first stage gain is G1 = 12 (5/3)^(code/31), in 32 steps of 1.66 %, set by the tap pair that CODE selects
on one 240 kOhm res_high_po string. The second stage adds a gain slightly above 3, so the total gain spans about
36 to 60 and the nominal code 14 gives about 45.3 (+20 mV in, +0.907 V out).

## Wake-up sequence

| Step | Typical time from EN |
|---|---|
| EN rises; the bias and the clock generator start | 0 |
| Bias currents within 10 % of their final value | 6.6 us at tt (start-up row) |
| `bias_ok`, then a two-cycle synchronizer and four cycles with both integrators held in reset | |
| Integrators and ripple loop released | about 23 us |
| Output within 0.9 mV of its final value | 26.6 us at tt (settling row) |
| READY rises, 20 cycles after the release | 103 us |

One reading takes 84.3 nJ from VDD between the EN rise and the READY rise at tt (`wakeup.energy_nj`, clean-clone CI run ci17,
extracted core). The bench runs the sequencer in Icarus, so the sequencer's own current is not in the figure.
After READY the macro draws its active current until EN falls.

The sequencer restarts from reset whenever EN, `bias_ok` or `clk_ok` falls, so a supply ramp with EN high, a
failed bias start-up or a stopped clock holds READY low. A reading should be taken only while READY is high.
The count of 20 settling cycles comes from two sweeps at ss_cold on the design as built. A part with a 3-sigma
Gm4 offset settles up to 87.0 us after EN (`make wakeup_tail`, code 31, 52 % clock duty, schematic), and the
slowest of ten mismatch samples up to 87.6 us (`make wakeup_mismatch`, code 31, extracted core), 16.0 and 15.4
us before READY. At the nominal code the mismatch samples settle by 77.6 us at every corner
(`doc/attempts/wakeup.rst`).

## Trim procedure

The gain is trimmed once, in production, at 27 C and 1.8 V:

1. Wake the macro with CODE = 14 and wait for READY.
2. Move one 10 kOhm arm of the bridge (or of a single-element bridge model on the tester) to give -12 mV and
   then +12 mV at the input, and read the output at each.
3. The two readings give the gain at code 14 and the input offset.
4. Scale that gain by the nominal code table, G1 proportional to (5/3)^(code/31), and pick the code whose
   predicted gain is nearest the gain that maps the sensor's span onto +-0.9 V. Report the offset.

The tester knows only its own two readings and the table, not the true gain of every code. A sensor whose span
needs a gain outside 36 to 60 cannot be trimmed fully, and the shortfall counts as gain error.

The `gain_after_trim` row is the model's Monte Carlo of this procedure: 100,000 sensors with a sensitivity
spread of +-25 % (fixed seed, with both ends added) are trimmed on the transistor readings of the corner's
process at 27 C and 1.8 V, and each is judged with the transistor gain of its code at 27 C and 1.8 V and at the
corner's own temperature and supply. In these runs the codes are read with the choppers held and both
integrators in reset, as in the linearity bench. In operation the running integrator adds 211 to 839 ppm of
gain at code 14 (model bench, tt to ff_hot), which the figure does not include.

The largest gain step between codes is 1.84 %, so the trim's quantisation alone leaves up to 0.92 %. The rest
at ff_hot is the second stage, whose closed-loop gain falls from 3.008 at 27 C and 1.8 V to 2.991 at 95 C and
1.98 V, so the total gain drifts by -0.64 % from the trim conditions to that corner. The row is met there with
0.025 % to spare (model bench of the runs below).

## Figures

Every row of the specification, with its limit, its worst value at each corner and its source. The corners are
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 95 C, low
resistors and capacitors). Mismatch rows give the worst of the ten fixed seeds. "Extracted core" means that both
multipath amplifiers are the drawn amplifier as extracted from its layout (capacitance only), while the bias, clock
generator, gain string and second stage are schematics with estimated wire loads. The noise rows, a .noise estimate
with the choppers held, give the root of the mean input-referred power density over 0.5 to 50 Hz (the band's rms
noise divided by the root of its width), and the density is higher at the low end of the band, because the estimate
counts the 1/f noise of every device but the Gm4 pairs, the unchopped second stage among them: the model's fit to
the tt estimate under Curves puts its 1/f corner at 25 Hz (model bench, `make plots` run of commit a48a44b).
Stretch rows are goals beyond the specification. The one stretch row missed is the noise at the highest-gain code:
the held-chopper .noise estimate counts the 1/f noise of the Gm4 load cascodes, 31 to 38 nV/rtHz by itself on the
schematic, which CH2 moves to the chopper frequency in operation (`doc/design_notes.rst`, noise by device group).

<!-- figures begin: written by doc/results.py -->
Figures of ci17 (commit 1d94cf1, 8 cores, 2026-12-23).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Settled differential output at +20 mV input, nominal code, typical corner (transistors) (`function_typical`) | 0.88 to 0.92 V | 0.9088 |  |  | transistors, extracted core | met |
| Settled differential output at +20 mV input, nominal code, every corner (transistors) (`function_corners`) | 0.88 to 0.92 V | 0.9088 | 0.9088 | 0.9033 | transistors, extracted core | met |
| Enable to output, averaged over one chopper period, within 0.9 mV of final (transistors) (`settling`) | at most 150 us | 26.54 | 30.3 | 25.24 | transistors, extracted core | met |
| Active supply current (transistors) (`active_current`) | at most 800 uA | 456.1 |  |  | transistors, extracted core, gate-level sequencer | met |
| Power-down supply current at 95 C and 1.98 V (transistors) (`powerdown_current`) | at most 2 uA |  |  | 0.4535 | transistors, extracted core, gate-level sequencer | met |
| Gain error after trim over +-25% sensor spread (model, codes set by transistor gains) (`gain_after_trim`) | at most 1.5 % | 0.9944 | 0.983 | 1.475 | model, from transistor runs at the corner | met |
| Model settling time against the transistor wake-up at the same corner (`model_agreement`) | at most 20 % | 2.136 | 1.865 | 0.1076 | model, from transistor runs at the corner | met |
| Input offset before trim, lowest-gain code, worst mismatch sample (transistors, extracted core) (`offset`) | at most 300 uV | 99.46 | 95.51 | 104.3 | transistors, extracted core, 10 samples | met |
| Chopper ripple, input-referred, worst mismatch sample (transistors, extracted core) (`ripple`) | at most 30 uVpp | 6.47 | 7.442 | 6.737 | transistors, extracted core, 10 samples | met |
| Input noise over 0.5 to 50 Hz at the lowest-gain code, bridge excluded (.noise estimate, transistors) (`noise_lowest_gain`) | at most 60 nV/rtHz | 50.5 | 46.67 | 58.18 | .noise estimate, transistors, extracted core | met |
| Input noise over 0.5 to 50 Hz at the highest-gain code, bridge excluded (.noise estimate, transistors) (`noise_highest_gain`) | at most 35 nV/rtHz | 47.58 | 43.78 | 55.42 | .noise estimate, transistors, extracted core | missed (stretch) |
| Integral nonlinearity over +-20 mV, share of full scale (transistors) (`linearity`) | at most 0.1 % | 0.0004566 | 0.0009754 | 0.01221 | transistors, extracted core | met |
| Phase margin of each multipath amplifier in the first stage, worst of common and differential mode (transistors) (`stability_input_amplifier`) | at least 45 deg | 52.95 | 55.94 | 50.55 | transistors, extracted core | met |
| Phase margin of the second stage, differential loop (transistors) (`stability_second_stage`) | at least 45 deg | 85.82 | 92.14 | 75.88 | transistors, extracted core | met |
| Phase margin of the second stage's common-mode loop (transistors) (`stability_cmfb`) | at least 45 deg | 91.02 | 92.04 | 89.09 | transistors, extracted core | met |
| Bias current within 10% of final after enable or a supply ramp, worst case (transistors) (`bias_startup`) | at most 20 us | 6.562 | 7.679 | 5.74 | transistors | met |
| Self-checking RTL bench around the reference model: failed checks (`logic_bench`) | at most 0 | 0 |  |  | RTL in Icarus | met |
| Reset test in Icarus: outputs unknown after reset (`logic_reset`) | at most 0 | 0 |  |  | RTL in Icarus | met |
| Stock OpenROAD flow, detailed-route violations (`logic_routing`) | at most 0 | 0 |  |  | stock OpenROAD flow, sky130hd | met |
| Worst setup slack at the slow and fast corners with a 5% derate (`logic_setup`) | at least 0 ns | 6.713 |  |  | stock OpenROAD flow, sky130hd | met |
| Worst hold slack at the slow and fast corners with a 5% derate (`logic_hold`) | at least 0 ns | 0.1655 |  |  | stock OpenROAD flow, sky130hd | met |
| READY time less settling time, from EN (transistors) (`ready_after_settling`) | at least 0 us | 76.46 | 72.7 | 77.76 | transistors, extracted core | met |

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Phase margin of one extracted multipath amplifier as a unity-gain follower for the common mode, with its first-stage load, choppers held and C5 in reset (`stability_drawn_amplifier`) | at least 45 deg | 53.21 | 56.2 | 50.8 | extracted layout | met |
<!-- figures end -->

## Curves

The plots are drawn by the scripts beside them in `doc/plots/`. `make plots` installs Matplotlib, runs the
wakeup bench at tt and the model bench at tt and ff_hot into `build/plots`, draws every plot from those runs and
the layout picture from `make layout`, and names the commit, bench and corner in each picture's title. The
pictures here were drawn from a clean clone of commit a48a44b with an empty HOME, which took 8.7 minutes and
19.0 CPU-minutes on an 8-core machine shared with other simulations.

![Wake-up at tt](plots/wakeup_tt.png)

Wake-up at tt from the wakeup bench (transistors, extracted core, code 14, +20 mV): the differential output
with its settled value, its one-period mean against the 0.9 mV band, EN and READY (`wakeup.py`).

![Input noise at tt](plots/model_noise_tt.png)

Input noise at code 0, tt: the .noise estimate of the model bench (choppers held, the Gm4 pairs' 1/f terms
removed) with the model's white level and 1/f corner fitted to it (`model_noise.py`).

![Gain of every code at ff_hot](plots/model_gain_ff_hot.png)

Closed-loop gain of every code at ff_hot, the corner with the largest gain error after trim, at the corner's
conditions and at 27 C and 1.8 V: transistor readings of the model bench (choppers held, C3 and C5 in reset)
against the nominal table (`model_gain.py`).

![Trim Monte Carlo at ff_hot](plots/model_trim_ff_hot.png)

The model's trim Monte Carlo at ff_hot: the gain error of each trimmed sensor against its sensitivity spread
over +-25 %, judged at the corner's conditions and at the trim's 27 C and 1.8 V, with the +-1.5 % limit
(`model_trim.py`). The sawtooth is the code step; the offset between the two bands is the second stage's gain
drift to 95 C and 1.98 V.

## Layout

![Layout of one multipath amplifier](plots/mpamp_layout.png)

One multipath amplifier is drawn (`layout/`, Magic Tcl with the kit's device generators) and both first-stage
amplifiers simulate its extracted netlist. Its own sign-off (`signoff/mpamp.toml`) holds zero DRC errors, an
LVS match and the phase margin of the extracted block.
