# Kolbri

Kolbri is a chopper-stabilized three-op-amp instrumentation amplifier for SKY130 (sky130A, 1.8 V devices). It
is the hard macro that reads the thermistor bridge of a laser temperature loop: 1.2 V excitation, 10 kOhm arms,
0.6 V common mode, +-20 mV to +-0.9 V differential into 5 pF. The loop enables it, waits for READY and takes one
reading. READY rises 103 us after EN, after the output has settled, and a reading costs about 84.3 nJ at 1.8 V.
A 5-bit code trims the gain from 36 to 60 against thermistor spread. It works from 1.62 to 1.98 V and from -40 to
95 C.

Each input amplifier is a chopper-stabilized multipath amplifier. A three-stage nested-Miller path with a PMOS
input and a Monticelli class-AB output carries the signal at high frequency. A chopped current-mode path (Gm4
into a Gm5-C3 integrator, then Gm6) takes over below about 20 kHz and removes offset and 1/f noise, and an
AC-coupled ripple-reduction loop cancels Gm4's offset current ahead of the output chopper. A sample-and-hold
between the loop's integrator and Gm8 keeps the integrator's chopper-rate triangle out of the correction. The
input chopper is NMOS only, with a shorted dummy on the amplifier side of each switch that takes back the
switch's charge at the clock edges.

## Block diagram

```
  INP ---> A1A (mpamp) ---------+-------- outa --------+
            ^ inn               |                      |
            +------- tapa <-- gainstring R1            +--> stage2 --> OUTP
                              240 kOhm, 64 tap gates   |    gain 3,    OUTN
            +------- tapb <-- sel, selb pick taps      |    CMFB to VDD/2
            v inn               |                      |
  INN ---> A1B (mpamp) ---------+-------- outb --------+

  mpamp     hfp: Gm1 -> Gm2 -> class-AB Gm3, nested Miller C1, C2
            lfp: CH1 (NMOS, with dummies) -> Gm4 -> CH2 -> Gm5 with C3 -> Gm6 into the hfp's x1
            rrl: Cc (4 pF) -> CH3 -> Gm7 with C5 -> sample-and-hold -> Gm8 into the Gm4 outputs
  bias      5 uA references to every block, bias_ok
  clkgen    CLK -> non-overlapping ph1, ph2 for CH1, CH2, CH3, clk_ok
  sequencer EN, bias_ok, clk_ok, CLK -> lfp_rst, rrl_rst, READY; CODE[4:0], EN -> sel, selb (tap decoder)
```

## Results

The table is written by `doc/results.py` from the `spec/values.csv` files of the clean-clone CI run named above the
table (`.ci/run` with an empty HOME). Every row shows the worst value at each corner, the worst of the ten fixed
seeds for the mismatch rows. Transistor rows run with both multipath amplifiers as the drawn `mpamp`, extracted
from its layout (capacitance only), and the bias, clock generator, gain string and second stage as schematics with
estimated wire loads. The gain string's tap decoder is part of the synthesized logic, so the benches that run the
analog core without the logic set its select lines through a behavioural stand-in of the same function
(`spice/code_decoder.py`). Noise is a .noise estimate with the choppers held in one phase and the Gm4 pairs' 1/f
terms removed. The noise rows give the root of the mean input-referred power density over 0.5 to 50 Hz (the band's
rms noise divided by the root of its width), and the density is higher at the low end of the band, because the
estimate counts the 1/f noise of every device but the Gm4 pairs, the unchopped second stage among them: the model's
fit to the tt estimate puts its 1/f corner at 25 Hz (model bench, `make plots` run of commit a48a44b, drawn in
`doc/datasheet.md`). The model rows come from the Python model (`model/kolbri.py`), whose parameters are transistor
runs of the same corner. `doc/datasheet.md` gives the same table with the ports, the wake-up and the trim
procedure. Open items stand in `signoff/pending`. Every row of the specification is met, and both
`signoff run signoff/kolbri.toml` and `signoff run signoff/mpamp.toml` end SIGNOFF PASS. The stretch row
`noise_highest_gain` is missed, the wake-up targets beyond the specification (READY in 60 us, 50 nJ a reading) are
not met, and the CI time is within its aim (below). The mismatch bench also reads the ripple at the macro's output,
referred through the total gain, where the second stage has taken out what the two amplifiers share: at most 7.2
uVpp on the 30 samples of ci17.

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

The drawn amplifier has its own configuration, `signoff/mpamp.toml`. The second table above is its bench; the
checks below are from the same `signoff run signoff/mpamp.toml` in ci17 (SIGNOFF PASS):

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's rules (antenna rules not run) | 0 errors |
| LVS against `build/spice/lvs/mpamp.spice` (Netgen) | match: 173 devices and 16 ports after Netgen's reductions |
| Planted layout fault (`tests/faults/dummy_gate_on_input.patch`) | caught |
| Area, bounding box | 306,935 um^2 |

![Wake-up at tt](doc/plots/wakeup_tt.png)

The plot shows the typical-corner wake-up (extracted core), drawn by `doc/plots/wakeup.py` from the wakeup
bench's `wakeup.txt` in the run that `make plots` makes, whose commit is in its title. The middle panel holds the
one-period mean of the output against the 0.9 mV band around its final value, and the lower panel EN and READY.
READY rises 103 us after EN, 20 chopper cycles after the integrators are released, and the wakeup bench ends two
cycles later. From EN to READY the macro takes 84.3 nJ from VDD at tt (`wakeup.energy_nj`, clean-clone CI run
ci17). In that bench the sequencer runs in Icarus, so its own
current is not in the figure. `doc/datasheet.md` has the model's curves: the gain of every code, the trim Monte Carlo and the noise
spectrum.

## Layout

One multipath amplifier is drawn by the Magic Tcl scripts in `layout/`, and `make layout` writes
`build/layout/mpamp.gds` (the GDS is never committed). Each block (`hfp`, `lfp`, `rrl`) is a subcell of `mpamp`,
built from the kit's device generators in rows. The Gm1, Gm4 and Gm5 pairs are single ABBA rows of finger pairs
with a tied dummy finger at each end, the Gm4 loads are ABBA units between dummies, the res_high_po resistors
are series segments (the matched pairs between dummy segments), and the MIM capacitors are unit arrays, with
C3, C5, Cc and the sample-and-hold capacitors in matched pairs. Wires are drawn explicitly, layer by layer:
metal2 straps across the fingers, metal1 gate bars, a metal3 drop from every pin to a metal4 track in the band
under its row, metal3 trunks at the left of each block, and the metal4 bus along the top that carries the ports.
The chopper clocks and the logic nets have their own tracks and trunks, with VSS shields between them and the
analog nets, because a clock track beside the Gm4 outputs once put 7.8 mVpp of edge glitches on the first-stage
outputs (`doc/design_notes.rst`). The two kit inverters are `sky130_fd_sc_hd__inv_1` with a tap cell beside each.

![Layout of one multipath amplifier](doc/plots/mpamp_layout.png)

The picture is drawn by `doc/plots/layout.py` from the GDS that `make layout` builds: `hfp` on the left with C1
below its rows, `lfp` in the middle with C3A and C3B at the bottom, `rrl` on the right, and the bus across the
top.

## Quick start

On a fresh machine with the tools below:

```
make wakeup        # typical-corner wake-up reading: vout_v, settle_us, ready_us, energy_nj
make check         # build, layout, both signoff runs, open items, tests
make plots         # every picture of doc/plots/, from new runs in build/plots
```

`.ci/run` checks for the tools below, installs the Python packages and then runs `make check`. Clean-clone runs
with an empty HOME were timed with `/usr/bin/time`. ci6 to ci8, ci14 and ci16 to ci18 ended in SIGNOFF PASS for
`signoff/kolbri.toml` and `signoff/mpamp.toml`, with 140 tests passed in ci6 to ci8, 174 in ci14 and 193 in ci16 to
ci18. ci12, ci13 and ci15 ended SIGNOFF FAIL for `signoff/kolbri.toml` (ci12 on the `ripple` row, ci13 on the
planted fault `stage2_miller_crossed`, which gave no figure at ss_cold, ci15 on the model's gain deck at ff_hot,
which stopped at EN's edge), and `make check` stops at the first failed sign-off, so none of them reached the
`mpamp` sign-off or the tests.

| Run | Commit | Cores | Wall time | CPU time (user + system) |
|---|---|---|---|---|
| ci6 | 4c38397 | 8 | 51.1 min | 235.6 min |
| ci7 | c0e468e (supply bench 16 % shorter) | 2 (`taskset -c 0,1`, so signoff runs two simulations at a time) | 116.6 min | 223.3 min |
| ci8 | 5666e73 (same benches as ci7) | 8, alone | 49.4 min | 252.0 min |
| ci12 | 6948d1f (short supply and mismatch decks, READY at 99 us) | 8, beside `make plots` for its first 18 minutes | 31.3 min to the failed kolbri sign-off | 150.2 min to the same point |
| ci13 | ee96300 (one-speed ripple loop, READY at 103 us) | 8, alone | 38.7 min to the failed kolbri sign-off | 216.6 min to the same point |
| ci14 | 8a27525 (ci13 with the stability bench's supply ramp) | 8, alone | 45.6 min | 240.7 min |
| ci15 | b5d6ad3 (tap decoder in the logic, 200 ns step limits, shorter model wake-up deck) | 8, alone | 27.4 min to the failed kolbri sign-off | 167.6 min to the same point |
| ci16 | e50518f (ci15 with the stand-in decoder's enable delayed) | 8, alone | 24.5 min | 145.4 min |
| ci17 | 1d94cf1 (ci16 with the mismatch deck's release on the second CLK edge) | 8, alone | 22.3 min | 141.3 min |
| ci18 | cc8d33b (ci17 with the stand-in decoder's generator and the model bench refactored, the pending list and documents) | 8, alone | 22.3 min | 123.8 min |

ci17 is within the specification's aim of 30 minutes and the 145 CPU-minutes budgeted on 8 cores. Its kolbri
spec check took 17.0 minutes and its faults 3.9. The gain string's decoder now runs in the synthesized logic
instead of as 81 kit cells in every transient, the mismatch and wakeup decks run with a 200 ns step limit, and
the model's wake-up deck stops at 74 us. On 2 cores a run uses less CPU time than on 8 (ci7 and ci8), so ci17
should take about 141.3 x 223.3 / 252.0 / 2, about 63 minutes, on a 2-core machine. That figure is an estimate,
not a 2-core run. The record is in `doc/attempts/ci_time.rst`. ci18, the latest clean-clone run, took
22.3 minutes and 123.8 CPU-minutes (kolbri spec check 14.2 minutes, faults 6.1); its figures tables were not
written into this README, which keeps those of ci17.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command (required). It runs every bench at the three corners and holds each figure to `signoff/kolbri.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is listed in `signoff/pending`. |
| ngspice 45 with XSPICE d_cosim | Every transistor bench. The sequencer and the tap decoder run in Icarus through d_cosim, except in the supply bench, which runs their gate-level netlist. |
| xschem | Netlists the leaf cells (`make netlists`). |
| Icarus Verilog 13 | Builds `build/sequencer.vvp` and runs the sequencer's testbench and reset test. |
| Yosys | Synthesizes the sequencer onto sky130_fd_sc_hd for the supply bench (`make sequencer_gates`). |
| OpenROAD, OpenSTA and OpenROAD-flow-scripts (`$FLOW_HOME`) | The sequencer's stock flow on sky130hd (`flow/run.sh`). |
| Magic 8.3 | Draws the multipath amplifier from `layout/` (`make layout`) with the kit's device generators; signoff extracts it. |
| Netgen and KLayout | LVS and DRC of the drawn amplifier, run by signoff. |
| GNU patch | Applies the test-only patch of the 3-sigma wake-up case (`make wakeup_tail`) to a copy of the wakeup deck; a test checks that it applies. |
| KLayout's Python module (`$PYTHON_EXE`) | Draws the picture of the layout (`doc/plots/layout.py`, run by `make plots`). |
| sky130A at `$PDK_ROOT` | Device models, the standard cells' Liberty and transistor netlists. |
| Python 3 with NumPy and pytest | The benches' measurements (`measure/`), the model (`model/`) and their tests. Matplotlib draws the plots; `make plots` installs it. |

## Repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `bias`, `clkgen`, `hfp`, `lfp`, `rrl`, `gainstring`, `stage2` |
| `spice/` | The levels above: `mpamp.spice` (one multipath amplifier), `kolbri.spice` (the macro) and `kolbri_gates.spice` (the macro with the gate-level sequencer, for the supply bench) |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `tb/` | The sequencer's self-checking testbench, its reference model and the reset test |
| `synth/` | Synthesis script of the sequencer and the writer of its SPICE netlist (`gates_to_spice.py`) |
| `flow/` | The sequencer's OpenROAD flow: `config.mk`, `constraint.sdc`, `run.sh` |
| `layout/` | Magic Tcl scripts of the drawn multipath amplifier: `mpamp.tcl` (top and bus), `hfp.tcl`, `lfp.tcl`, `rrl.tcl`, and the drawing helpers in `draw.tcl` |
| `benches/` | ngspice decks: `wakeup`, `noise`, `mismatch`, `supply`, `stability`, `startup`, `linearity`, `mpamp_loop`, the model's `model_*` decks, and `clock_stop` for the crossings |
| `model/` | The error and noise model (`kolbri.py`), the model bench (`bench.py`) and its long records (`records.py`) |
| `sweeps/` | Configurations of the longer make targets `wakeup_mismatch`, `wakeup_tail` (a 3-sigma Gm4 offset) and `crossings`, outside CI |
| `measure/` | Figures computed from what the decks and the flow write |
| `signoff/` | `kolbri.toml` (benches and cells), `kolbri.limits.toml` (the locked limits), `mpamp.toml` and `mpamp.limits.toml` (the drawn amplifier), `pending` (open items) |
| `doc/` | `datasheet.md`, `design_review.rst` (review findings and their coverage), `design_notes.rst` (failures met and fixed, and the model), `crossings.rst` (the crossings run), `attempts/` (recorded design attempts), `results.py` (writes the figures tables), `plots/` (the plot scripts and the PNGs that `make plots` draws) |
| `tests/` | Tests of the measurements, the model and the flow reader, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
