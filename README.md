# Kolbri

Kolbri is a chopper-stabilized three-op-amp instrumentation amplifier for SKY130 (sky130A, 1.8 V devices). It
is the hard macro that reads the thermistor bridge of a laser temperature loop: 1.2 V excitation, 10 kOhm arms,
0.6 V common mode, +-20 mV to +-0.9 V differential into 5 pF. The loop enables it, waits for READY and takes one
reading, so the amplifier wakes and settles within 150 us. A 5-bit code trims the gain from 36 to 60 against
thermistor spread. It works from 1.62 to 1.98 V and from -40 to 95 C.

Each input amplifier is a chopper-stabilized multipath amplifier. A three-stage nested-Miller path with a PMOS
input and a Monticelli class-AB output carries the signal at high frequency. A chopped current-mode path (Gm4
into a Gm5-C3 integrator, then Gm6) takes over below about 20 kHz and removes offset and 1/f noise, and an
AC-coupled ripple-reduction loop cancels Gm4's offset current ahead of the output chopper. A sample-and-hold
between the loop's integrator and Gm8 keeps the integrator's chopper-rate triangle out of the correction.

## Block diagram

```
  INP ---> A1A (mpamp) ---------+-------- outa --------+
            ^ inn               |                      |
            +------- tapa <-- gainstring R1            +--> stage2 --> OUTP
                              240 kOhm, 64 tap gates   |    gain 3,    OUTN
            +------- tapb <-- CODE[4:0] picks taps     |    CMFB to VDD/2
            v inn               |                      |
  INN ---> A1B (mpamp) ---------+-------- outb --------+

  mpamp     hfp: Gm1 -> Gm2 -> class-AB Gm3, nested Miller C1, C2
            lfp: CH1 -> Gm4 -> CH2 -> Gm5 with C3 -> Gm6 into the hfp's x1
            rrl: Cc -> CH3 -> Gm7 with C5 -> sample-and-hold -> Gm8 into the Gm4 outputs
  bias      5 uA references to every block, bias_ok
  clkgen    CLK -> non-overlapping ph1, ph2 for CH1, CH2, CH3, clk_ok
  sequencer EN, bias_ok, clk_ok, CLK -> lfp_rst, rrl_rst, READY
```

## Results

Figures from `signoff run signoff/kolbri.toml` of this design in a clean-clone `.ci/run`, stopped before its
end (see the quick start), except the phase margins, which come from `signoff sim signoff/kolbri.toml stability`
after the stability deck's last change (its operating-point setting). Two clean-clone runs of the transient
benches gave the same figures to every printed digit. The multipath amplifiers are the
drawn `mpamp`, extracted from its layout (capacitance only), so every row that involves the first stage runs on
the extracted core. The bias, clock generator, gain string and second stage are schematics with estimated wire
loads. Noise is a .noise estimate with the choppers held in one phase and the Gm4 pairs' 1/f terms removed.
Rows that are not met, and parts not built yet, stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Settled output at +20 mV, code 14 (`wakeup.vout_v`) | 0.88 to 0.92 V | 0.9088 | 0.9088 | 0.9033 | met |
| Settling from EN within 0.9 mV (`wakeup.settle_us`) | at most 150 us | 26.6 | 30.3 | 25.3 | met |
| READY after settling (`wakeup.ready_margin_us`, own row) | at least 0 us | 92.4 | 88.7 | 93.7 | met |
| Input noise 0.5 to 50 Hz, code 0 (`noise.vn_lowgain_nv`) | at most 60 nV/rtHz | 50.5 | 46.7 | 58.2 | met |
| Input noise 0.5 to 50 Hz, code 31 (stretch) | at most 35 nV/rtHz | 47.6 | 43.8 | 55.4 | missed (stretch) |
| Offset, worst of 10 samples (`mismatch.offset_uv`) | at most 300 uV | 116 | 117 | 134 | met |
| Ripple, worst of 10 samples (`mismatch.ripple_uvpp`) | at most 30 uVpp | 10.2 | 19.5 | 7.2 | met |
| INL over +-20 mV (stretch) | at most 0.1 % | 0.0005 | 0.0010 | 0.0122 | met |
| Active supply current | at most 800 uA (tt) | 456.0 |  | 666.7 | met |
| Power-down current | at most 2 uA (ff_hot) | 0.165 |  | 0.388 | met, sequencer leakage not yet included |
| Phase margin, first stage (worse of DM and CM) | at least 45 deg | 52.6 | 55.7 | 50.1 | met |
| Phase margin, second stage | at least 45 deg | 85.8 | 92.1 | 75.9 | met |
| Phase margin, second-stage CMFB | at least 45 deg | 91.0 | 92.0 | 89.1 | met |
| Bias start-up, worse of EN and supply ramp | at most 20 us | 6.6 | 7.7 | 5.7 | met |
| Gain after trim, model agreement, sequencer logic and flow | | | | | not built yet |

The mismatch rows are the worst of seeds 1 to 10 at each corner. Active current at ff_hot is printed by the supply
bench but judged only at tt. The same run's figures can be read again in `build/signoff/kolbri/spec/table.md`
after `make check`.

The drawn amplifier has its own configuration, `signoff/mpamp.toml`. DRC, LVS and the planted fault are from
`signoff run signoff/mpamp.toml` on this layout, and the phase margins from `signoff sim signoff/mpamp.toml
mpamp_loop` after the bench's last change:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS against `build/spice/lvs/mpamp.spice` | match, 173 devices and 16 ports (dummies dropped as shorted devices) |
| Phase margin of the extracted amplifier (`mpamp_loop.pm_deg`), at least 45 deg | 52.8 deg at tt, 55.9 at ss_cold, 50.4 at ff_hot |
| Planted layout fault (`tests/faults/dummy_gate_on_input.patch`) | caught by LVS |
| Area, bounding box | 309,654 um^2 (850 x 364 um) |

![Wake-up at tt](doc/plots/wakeup_tt.png)

The plot shows the typical-corner wake-up of the same run (extracted core), drawn by `doc/plots/wakeup.py` from
the bench's `wakeup.txt`. READY rises 119 us after EN, 24 chopper cycles after the integrators are released.

Longer sweeps are make targets outside CI, with their results recorded on the schematic:
`make wakeup_mismatch` (the wake-up on ten mismatch samples at ss_cold, codes 14 and 31; worst settling 81.5 us,
READY at least 37.5 us after it, `doc/design_notes.rst`) and `make crossings` (`doc/crossings.rst`).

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
make wakeup        # typical-corner wake-up reading: vout_v, settle_us, ready_us
make check         # build, layout, both signoff runs, open items, tests
```

`.ci/run` checks for the tools below, installs the Python packages and then runs `make check`. On a clean clone
with an empty HOME, the build and the macro's benches but one took about 24 minutes on 8 cores, with other
simulations running beside them. That run was stopped when its last bench hung in an operating-point setting
that has since been changed, and no whole run has been timed since, so neither the wall time nor the CPU time
of a whole run is known yet. A later clean-clone run had used 154.5 CPU-minutes after 19 minutes, with most of
the macro's benches done, so a whole run is likely over the about 200 CPU-minutes that a 2-core machine allows
(`signoff/pending`).

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command (required). It runs every bench at the three corners and holds each figure to `signoff/kolbri.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is listed in `signoff/pending`. |
| ngspice 45 with XSPICE d_cosim | Every bench. The sequencer runs in Icarus through d_cosim. |
| xschem | Netlists the leaf cells (`make netlists`). |
| Icarus Verilog 13 | Builds `build/sequencer.vvp`. |
| Magic 8.3 | Draws the multipath amplifier from `layout/` (`make layout`) with the kit's device generators; signoff extracts it. |
| Netgen and KLayout | LVS and DRC of the drawn amplifier, run by signoff. |
| KLayout's Python module (`$PYTHON_EXE`) | Draws the README picture of the layout (`doc/plots/layout.py`). |
| sky130A at `$PDK_ROOT` | Device models and the kit's standard-cell netlists. |
| Python 3 with NumPy and pytest | The benches' measurements (`measure/`) and their tests. |

## Repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `bias`, `clkgen`, `hfp`, `lfp`, `rrl`, `gainstring`, `stage2` |
| `spice/` | The levels above: `mpamp.spice` (one multipath amplifier) and `kolbri.spice` (the macro) |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `layout/` | Magic Tcl scripts of the drawn multipath amplifier: `mpamp.tcl` (top and bus), `hfp.tcl`, `lfp.tcl`, `rrl.tcl`, and the drawing helpers in `draw.tcl` |
| `benches/` | ngspice decks: `wakeup`, `noise`, `mismatch`, `supply`, `stability`, `startup`, `linearity`, `mpamp_loop`, and `clock_stop` for the crossings |
| `sweeps/` | Configurations of the longer make targets `wakeup_mismatch` and `crossings`, outside CI |
| `measure/` | Figures computed from what the decks write |
| `signoff/` | `kolbri.toml` (benches and cells), `kolbri.limits.toml` (the locked limits), `mpamp.toml` and `mpamp.limits.toml` (the drawn amplifier), `pending` (open items) |
| `doc/` | `design_review.rst` (review findings and their coverage), `design_notes.rst` (failures met and fixed), `crossings.rst` (the crossings run), `attempts/` (recorded design attempts) |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
