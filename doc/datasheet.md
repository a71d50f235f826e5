# Kolbri datasheet

Kolbri is a chopper-stabilized three-op-amp instrumentation amplifier, delivered as an analog hard macro for
SKY130 (sky130A, 1.8 V devices). It reads a thermistor bridge with 1.2 V excitation and 10 kOhm arms and drives
+-0.9 V differential into 5 pF. It is meant for a temperature loop that enables it, waits for READY and takes one
reading, so it wakes and settles within 150 us. A 5-bit code sets the gain from 36 to 60 so that a production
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
| Integrators released; the low-frequency path removes the offsets | about 25 us |
| Output within 0.9 mV of its final value | 26.6 us at tt (settling row) |
| READY rises, 24 cycles after the release | 119 us at tt |

The sequencer restarts from reset whenever EN, `bias_ok` or `clk_ok` falls, so a supply ramp with EN high, a
failed bias start-up or a stopped clock holds READY low. A reading should be taken only while READY is high.
The count of 24 settling cycles comes from the wake-up on ten mismatch samples at ss_cold, codes 14 and 31
(`make wakeup_mismatch`, schematic): the slowest sample settled 81.5 us after EN, at least 37.5 us before READY.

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
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 95 C,
low resistors and capacitors). Mismatch rows give the worst of the ten fixed seeds. "Extracted core" means that
both multipath amplifiers are the drawn amplifier as extracted from its layout (capacitance only), while the
bias, clock generator, gain string and second stage are schematics with estimated wire loads. Stretch rows are
goals beyond the specification.

<!-- figures begin: written by doc/results.py -->
<!-- figures end -->

## Curves

![Wake-up at tt](plots/wakeup_tt.png)

## Layout

![Layout of one multipath amplifier](plots/mpamp_layout.png)

One multipath amplifier is drawn (`layout/`, Magic Tcl with the kit's device generators) and both first-stage
amplifiers simulate its extracted netlist. Its own sign-off (`signoff/mpamp.toml`) holds zero DRC errors, an
LVS match and the phase margin of the extracted block.
