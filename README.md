# Kolbri

Kolbri is a chopper-stabilized three-op-amp instrumentation amplifier for SKY130 (sky130A, 1.8 V devices). It
is the hard macro that reads the thermistor bridge of a laser temperature loop: 1.2 V excitation, 10 kOhm arms,
0.6 V common mode, +-20 mV to +-0.9 V differential into 5 pF. The loop enables it, waits for READY and takes one
reading, so the amplifier wakes and settles within 150 us. A 5-bit code trims the gain from 36 to 60 against
thermistor spread. It works from 1.62 to 1.98 V and from -40 to 95 C.

Each input amplifier is a chopper-stabilized multipath amplifier. A three-stage nested-Miller path with a PMOS
input and a Monticelli class-AB output carries the signal at high frequency. A chopped current-mode path (Gm4
into a Gm5-C3 integrator, then Gm6) takes over below about 20 kHz and removes offset and 1/f noise, and an
AC-coupled ripple-reduction loop cancels Gm4's offset current ahead of the output chopper.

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
            rrl: Cc -> CH3 -> Gm7 with C5 -> Gm8 into the Gm4 outputs
  bias      5 uA references to every block, bias_ok
  clkgen    CLK -> non-overlapping ph1, ph2 for CH1, CH2, CH3, clk_ok
  sequencer EN, bias_ok, clk_ok, CLK -> lfp_rst, rrl_rst, READY
```

## Results

Figures from `signoff run signoff/kolbri.toml` on the schematic (no layout is drawn yet). Noise is a .noise
estimate with the choppers held in one phase and the Gm4 pairs' 1/f terms removed. Rows that are not met stand
in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Settled output at +20 mV, code 14 (`wakeup.vout_v`) | 0.88 to 0.92 V | 0.9088 | 0.9088 | 0.9033 | met |
| Settling from EN within 0.9 mV (`wakeup.settle_us`) | at most 150 us | 25.8 | 29.7 | 24.2 | met |
| READY after settling (`wakeup.ready_margin_us`, own row) | at least 0 us | 93.2 | 89.3 | 94.8 | met |
| Input noise 0.5 to 50 Hz, code 0 (`noise.vn_lowgain_nv`) | at most 60 nV/rtHz | 50.4 | 47.1 | 58.4 | met |
| Input noise 0.5 to 50 Hz, code 31 (stretch) | at most 35 nV/rtHz | 47.5 | 44.2 | 55.6 | missed |
| Offset, worst of 10 samples (`mismatch.offset_uv`) | at most 300 uV | 680 | 700 | 742 | missed, pending |
| Ripple, worst of 10 samples (`mismatch.ripple_uvpp`) | at most 30 uVpp | 111 | 140 | 134 | missed, pending |
| INL over +-20 mV (stretch) | at most 0.1 % | 0.012 | 0.0007 | 0.0004 | met |
| Active supply current | at most 800 uA (tt) | 438.5 | | 642.2 | met |
| Power-down current | at most 2 uA (ff_hot) | 0.164 | | 0.385 | met, sequencer leakage not yet included |
| Phase margin, first stage (worse of DM and CM) | at least 45 deg | 56.8 | 59.6 | 54.3 | met |
| Phase margin, second stage | at least 45 deg | 85.8 | 92.1 | 75.9 | met |
| Phase margin, second-stage CMFB | at least 45 deg | 91.0 | 92.0 | 89.1 | met |
| Bias start-up, worse of EN and supply ramp | at most 20 us | 6.6 | 7.7 | 5.7 | met |
| Gain after trim, model agreement, sequencer logic and flow | | | | | not built yet |

Every figure is from the schematic (first-cut transistors, estimated wire loads, no extraction), from one
`signoff run signoff/kolbri.toml` of this design, and can be read again in `build/signoff/kolbri/spec/table.md`
after `make check`. The mismatch rows are the worst of seeds 1 to 10 at each corner. Active current at ff_hot is
printed by the supply bench but judged only at tt.

![Wake-up at tt](doc/plots/wakeup_tt.png)

The plot shows the typical-corner wake-up from the same run (schematic), drawn by `doc/plots/wakeup.py` from the
bench's `wakeup.txt`. READY rises 119 us after EN, 24 chopper cycles after the integrators are released.

## Layout

One multipath amplifier is drawn by the Magic Tcl scripts in `layout/`, and `make layout` writes
`build/layout/mpamp.gds` (the GDS is never committed). Each block (`hfp`, `lfp`, `rrl`) is a subcell of `mpamp`,
built from the kit's device generators in rows: the Gm1 and Gm4 pairs as single ABBA rows of finger pairs with a
tied dummy finger at each end, the Gm4 loads as ABBA units between dummies, the res_high_po resistors as series
segments (the Gm4 and Gm8 degeneration pairs between dummy segments), and the MIM capacitors as unit arrays.
C3A and C3B are 12 units of 28.87 um each (10,000 um^2, as in the schematic). Wires are drawn explicitly, layer
by layer: metal2 straps across the fingers, metal1 gate bars, a metal3 drop from every pin to a metal4 track in
the band under its row, metal3 trunks at the left of each block, and the metal4 bus along the top that carries
the ports. The two kit inverters are `sky130_fd_sc_hd__inv_1` with a `sky130_fd_sc_hd__tapvpwrvgnd_1` beside each.

`signoff run signoff/mpamp.toml` on this layout gives SIGNOFF PASS:

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | 0 errors |
| LVS against `build/spice/lvs/mpamp.spice` | match (dummies dropped as shorted devices) |
| Phase margin of the extracted amplifier (`mpamp_loop.pm_deg`), at least 45 deg | 54.1 deg at tt, 55.9 at ss_cold, 51.8 at ff_hot |
| Planted layout fault (`tests/faults/dummy_gate_on_input.patch`) | caught by LVS |
| Area, bounding box | 257,610 um^2 |

The phase margins are from the extracted netlist (capacitance only). At ss_cold its operating point converges
only through ngspice's transient fallback, which the run reports in a note (`doc/design_notes.rst`). The macro's
own configuration, `signoff/kolbri.toml`, still simulates the three leaf schematics, so the offset and ripple
rows are not yet judged on the extracted core (`signoff/pending`).

![Layout of one multipath amplifier](doc/plots/mpamp_layout.png)

The picture is drawn by `doc/plots/layout.py` from the GDS that `make layout` builds: `hfp` on the left with C1
below its rows, `lfp` in the middle with C3A and C3B at the bottom, `rrl` on the right, and the bus across the
top.

## Quick start

On a fresh machine with the tools below:

```
make wakeup        # typical-corner wake-up reading: vout_v, settle_us, ready_us
make check         # build, signoff run (16 to 30 minutes on 8 cores), open items, tests
```

`.ci/run` installs what the checks use and then runs `make check`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off command (required). It runs every bench at the three corners and holds each figure to `signoff/kolbri.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means every miss is listed in `signoff/pending`. |
| ngspice 45 with XSPICE d_cosim | Every bench. The sequencer runs in Icarus through d_cosim. |
| xschem | Netlists the leaf cells (`make netlists`). |
| Icarus Verilog 13 | Builds `build/sequencer.vvp`. |
| Magic 8.3 | Draws the multipath amplifier from `layout/` (`make layout`) with the kit's device generators. |
| KLayout (Python module in `$PYTHON_EXE`) | Draws the README picture of the layout (`doc/plots/layout.py`). |
| sky130A at `$PDK_ROOT` | Device models and the kit's standard-cell netlists. |
| Python 3 with NumPy and pytest | The benches' measurements (`measure/`) and their tests. |

## Repository

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: `bias`, `clkgen`, `hfp`, `lfp`, `rrl`, `gainstring`, `stage2` |
| `spice/` | The levels above: `mpamp.spice` (one multipath amplifier) and `kolbri.spice` (the macro) |
| `rtl/sequencer.sv` | Wake-up sequencer |
| `layout/` | Magic Tcl scripts of the drawn multipath amplifier: `mpamp.tcl` (top and bus), `hfp.tcl`, `lfp.tcl`, `rrl.tcl`, and the drawing helpers in `draw.tcl` |
| `benches/` | ngspice decks: `wakeup`, `noise`, `mismatch`, `supply`, `stability`, `startup`, `linearity` |
| `measure/` | Figures computed from what the decks write |
| `signoff/` | `kolbri.toml` (benches and cells), `kolbri.limits.toml` (the locked limits), `mpamp.toml` and `mpamp.limits.toml` (the drawn amplifier), `pending` (open items) |
| `doc/` | `design_review.rst` (review findings and their coverage), `design_notes.rst` (failures met and fixed) |
| `tests/` | Tests of the measurements, with their inputs in `tests/cases/`; planted faults in `tests/faults/` |
