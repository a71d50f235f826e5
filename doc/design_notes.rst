Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix that stands in the
design. Every figure is from the schematic at the corner named, unless the entry says that it comes from the
extracted layout of the multipath amplifier. Figures of single blocks come from block
testbenches run while the block was drawn, which are not kept in the project. Figures of the assembled macro
(noise, phase margins, offset, ripple, linearity) come from the project's own benches through ``signoff sim`` or
``signoff run signoff/kolbri.toml``.

High-frequency path (hfp)
-------------------------

x1 sign convention
   With Miller compensation from the output back to the node that drives the second stage, the path from that
   node to the output must invert, so a current into a high-impedance Gm1 output could not raise the output.
   The LFP's injection node x1 was moved to the diode side of the Gm1 mirror, where the injected current is
   mirrored onto the high-impedance node with the right sign.

Feed-forward around C1
   Using x1 as the reference of the Gm2 pair let x1, which follows about half the input swing, bypass C1. The
   open-loop gain flattened near 0 dB and the gain margin collapsed. Gm2 now takes its reference from a separate
   replica diode (``ref2``).

Gm1 headroom at ff_hot
   A long narrow mirror load put x1 at 0.79 V and left the input pair 0.18 V, costing 24 dB of gain. The load
   was widened to W/L = 3 at L = 4.

Class-AB stack at ss_cold
   Two standard-VT NMOS drops with body effect needed 1.54 V at ss, -40 C, so the PMOS feeding them went into
   triode and the output quiescent current halved. The NMOS side of the output stage is nfet_01v8_lvt.

Header leakage
   A standard-VT PMOS header at L = 0.15 leaks about 12 nA per um at ff_hot, so the header is L = 1.

Low-frequency path and ripple loop (lfp, rrl)
---------------------------------------------

Passive C5 behind CH3
   With C5 from the CH3 output to VSS, the buffer's output capacitance was swapped between the two C5 nodes at
   every edge and bled the stored correction, so the ripple fell only about four times. CH3 now drives the
   virtual grounds of a Miller integrator (Gm7 around C5).

Load sink in triode
   A separate degenerated sink under a cascode had only 0.13 V across it. Each Gm4 load is now one NMOS cascode
   over a res_high_po resistor, with the common-mode loop on its gate.

Gm8 flicker noise
   With small devices and 80 kOhm of degeneration, Gm8 gave about 205 nV/rtHz per device in the held-chopper
   .noise run. Gm8 went to 8/8 devices over 250 kOhm with a 1 uA tail (now W = 16 over about 280 kOhm), and C5 went
   from 5 pF to 1 pF to keep the loop's time constant.

Gm4 outputs high at ss_cold
   Narrow common-mode sense devices took the tail's headroom, so o4 sat at 1.06 to 1.31 V, Gm5 starved and the
   integrator ran to a rail. The sense devices were widened, the load resistors cut from 30 to 24 kOhm and the
   cascode widened.

Ripple loop bias at ss_cold
   The common-gate bias of 1.45 V left no room for standard-VT PMOS sources at 1.62 V. The diodes were widened
   (1.33 V) and the PMOS devices that stack with an NMOS gate-source drop are pfet_01v8_lvt.

C3 reset at ss_cold
   NMOS-only reset switches at 0.8 to 1.0 V were nearly off and left 50 mV across the virtual grounds during
   reset. The reset switches are lvt transmission gates.

CH1 on-resistance at ss_cold
   The NMOS half at W = 2 was 2.1 kOhm against the 2 kOhm budget. W = 3 gives 1.4 kOhm.

Integrator common mode at ff_hot
   The Gm5 load diodes put the integrator's common mode at 0.635 V. Wider loads (16/16) brought it to 0.51 V.

No room for a Gm4 cascode pair
   At ff_hot the Gm4 tail node is about 1.10 V while o4 needs about 0.6 V, so a PMOS cascode over the pair does
   not fit. The pair took L = 4 for output resistance instead, later cut to L = 2 for common-mode stability.

Path crossover too high
   With 330 kOhm of Gm6 degeneration the crossover was about 41 kHz and the phase margin 68 deg. With 750 kOhm it
   is about 20 kHz and 78 deg.

First-stage common-mode stability
   Each amplifier is a unity-gain follower for the common mode, but its inverting input is reached through the
   gain string, about 60 kOhm from the tap to the outputs, into the gate capacitance of the Gm1 and Gm4 pairs.
   That pole sat near the HFP's 1.8 MHz unity-gain frequency, and the common-mode phase margin in the assembled
   first stage was 33 deg at tt (the follower alone, driven directly, had shown 78 deg). C1 went from 11 to 25 pF,
   which puts the unity-gain frequency at 0.5 to 0.7 MHz, and the Gm4 pair went from L = 4 to L = 2, which halves
   its gate area. The margin is now 54 to 60 deg over the three corners.

Held-chopper noise from the Gm4 load cascodes
   The load cascodes' 1/f noise is divided only by gm4 times the degeneration resistance, so the cascodes gave
   about 37 nV/rtHz each and the noise bench read 88 nV/rtHz at tt. The cascodes are now wide nfet_01v8_lvt
   devices (W = 320, L = 8), the Gm4 pair has more gm at L = 2, and Gm8 is wider over more degeneration. The bench
   reads 47 to 58 nV/rtHz over the corners.

Weak-inversion Gm4 at short L
   Gm4 at W/L = 120 and L = 0.5 lost so much output resistance that the LFP's DC gain fell and the Gm5 loads and
   the HFP mirror showed up in the noise. L = 1 mended tt but ff_hot read 276 nV/rtHz, so the pair stays at L = 2.

Gm4 output reference against headroom
   The o4 common-mode reference was an I R drop, which rises with temperature (about 0.87 V at ff_hot with the
   real bias) while the pair's headroom falls, so M4 went into triode at ff_hot. The reference is now a
   resistive tap (0.56) of the Gm4 tail node, so it tracks the pair.

Gm4 common-mode loop out of range
   Raising the degeneration to 36 kOhm needed a cascode gate beyond the loop's reach, and o4 floated to 0.82 V at
   tt and 0.91 V at ff_hot. The lvt cascode allows the lower resistance.

Ideal bias in block benches
   Block benches fed by an ideal 5 uA source at every corner hid the ff_hot headroom failure above, because the
   real bias delivers 6.95 uA there. Corner checks are run with the bias cell.

Ripple-loop triangle at the Gm8 gates
   The mismatch bench read up to 742 uV and 140 uVpp with the first ripple loop. In the review of the first
   circuit, seed 7 at tt was rerun with the loops held in reset one at a time and read 425 uV and 8 uVpp with
   only the HFP, 2.3 uV and 70 uVpp with the LFP and the ripple loop held, and 680 uV and 111 uVpp as built, so
   the ripple loop put the offset back. The current
   buffer's branches differed by about 217 nA (W = 2, L = 2 PMOS loads against the sinks). CH3 chopped that
   into C5, whose output carried a triangle of 390 to 535 mVpp at 250 kHz, and Gm8 injected it into the Gm4
   outputs ahead of CH2 as about 1.6 uApp. A triangle that is not centred on the CH2 edges rectifies into DC,
   which the LFP takes for an input offset. A larger C5 or a smaller Gm8 alone would only have traded speed for
   triangle. Gm8 now sees the C5 output through a two-stage sample-and-hold: 2 pF sample capacitors track the
   C5 output in ph1 and pass the value to 1 pF hold capacitors on the Gm8 gates in ph2. Gm8 sees the C5 output
   at the same instant of every period, and the loop still integrates the error away because the held value is
   inside it. The buffer branches were degenerated (0.1 V under the PMOS loads, 0.2 V under the sinks, which
   have a degenerated diode of their own) and made larger, which cut the triangle to 77 to 111 mVpp with a
   smaller C5. The hold nodes follow C5 through transmission gates while ``rrl_rst`` is high, so the
   held-chopper benches keep a DC path to the Gm8 gates. Figures from scratch copies of the mismatch deck, seed 7
   of each design, amplifier A1A, in the 20 us after READY. The two designs draw their mismatch in a different
   order, so the samples are not the same part.

   .. list-table::
      :header-rows: 1

      * - Node (differential, peak to peak)
        - tt before
        - tt after
        - ss_cold before
        - ss_cold after
        - ff_hot before
        - ff_hot after
      * - C5 output (c7p - c7n)
        - 449 mV
        - 91 mV
        - 390 mV
        - 77 mV
        - 535 mV
        - 111 mV
      * - Gm8 gates
        - 449 mV
        - 0.16 mV
        - 390 mV
        - 0.20 mV
        - 535 mV
        - 0.18 mV
      * - Gm4 outputs (o4p - o4n)
        - 82 mV
        - 1.7 mV
        - 164 mV
        - 5.1 mV
        - 55 mV
        - 1.9 mV
      * - Gm5 virtual grounds (vgp - vgn)
        - 25 mV
        - 0.9 mV
        - 27 mV
        - 0.4 mV
        - 27 mV
        - 1.2 mV

   The figures after are from attempt 2 of ``doc/attempts/offset_ripple.rst``, which has the ripple loop and
   Gm5 of the final design and the first integrator reference.

Slow ripple loop
   With the hold in place and the first Gm5, ss_cold seed 7 read 36 uVpp because the held value was still moving
   at READY. The loop settled about four times slower than C3 C5 / (Cc Gm8) predicts (time constant about 17 us
   at tt and 38 us at ss_cold). The integrator output is the triangle of the chopped Gm4 current plus the square
   step of the Gm5 virtual grounds, which CH2 swaps at every edge. CH3 demodulates each step with the phase that
   follows it, against the ramp of that phase. At ss_cold the ramps were about 15 mV and the steps about 8 mV, so
   the sensed charge was about half the triangle's. A Gm5 with 2.4 times the transconductance (88 against 37 uS
   at ss_cold) shrinks the steps, and Cc went from 1 to 4 pF and C5 from 1 to 1.5 pF. With the first Gm5 and the
   new ripple loop ss_cold seed 7 still read 36 uVpp, and with the new Gm5 11 uVpp. The larger held Gm8 drive now
   settles within 1% 33 to 41 us after release, with an overshoot of 5 to 27% (ripple-loop budget, below).

Gm5 gain at ff_hot
   With the wider Gm5 the noise bench read 63.9 nV/rtHz at ff_hot for W = 120, L = 2 and 60.0 nV/rtHz for W =
   240, L = 4, against 58.4 in the first cut. The HFP's Gm1 loads showed through the LFP, because Gm5 had a DC
   gain of only 52 at ff_hot (W = 240, L = 4). Its drains sat 0.24 V from its source and its output conductance
   rose. The integrator's common-mode reference ``vrefi`` rises with the bias current, and it is now 0.44 V at tt
   instead of 0.52 V (0.56 V instead of 0.66 V at ff_hot), which leaves the pair 0.34 V at ff_hot. With W = 240,
   L = 4 the DC gain there is 108 against 71 in the first cut, and the noise bench reads 55.1 nV/rtHz at ff_hot.

Gm5 tail headroom and virtual ground
   The Gm5 tail kept only 0.13 V at ss_cold, and the virtual grounds swung 12 to 25 mVpp with the ripple loop
   running. At W/L = 60 the pair needs less gate drive, and the tail keeps 0.19 V at ss_cold with 9 uA (13 uA
   at tt). With the ripple loop running the virtual grounds now move 0.3 to 0.7 mVpp after READY (tt seed 4,
   ss_cold seed 7). With the ripple loop held, so that the whole Gm4 offset current is chopped into them, they
   move 8.2 mVpp at tt and 7.1 mVpp at ss_cold in seed 4, where A1A cancels about 0.4 uA. That is about
   20 kOhm for the chopped current, and it lasts only until the ripple loop has settled.

Offset and ripple of the final design
-------------------------------------

Worst of seeds 1 to 10 on the schematic, from ``signoff sim signoff/kolbri.toml mismatch --corner
tt,ss_cold,ff_hot``. The sample is named in parentheses. The rows are judged on the extracted core, where
``signoff run signoff/kolbri.toml`` in a clean-clone ``.ci/run`` read 116, 117 and 134 uV (tt seed 4,
ss_cold seed 2, ff_hot seed 2) and 10.2, 19.5 and 7.2 uVpp (tt seed 8, ss_cold seed 8, ff_hot seed 3) once
the clock wiring was shielded (see the layout entries).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - First cut (worst corner)
   * - ``mismatch.offset_uv``
     - at most 300 uV
     - 139.0 (seed 4)
     - 135.6 (seed 4)
     - 156.9 (seed 4)
     - 742 (ff_hot, seed 7)
   * - ``mismatch.ripple_uvpp``
     - at most 30 uVpp
     - 10.8 (seed 7)
     - 13.3 (seed 3)
     - 9.7 (seed 5)
     - 140 (ss_cold, seed 7)

The other rows, run on the same schematic with ``signoff sim`` at the three corners, stay met:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``noise.vn_lowgain_nv`` (.noise estimate)
     - at most 60 nV/rtHz
     - 50.2
     - 47.0
     - 55.1
   * - ``stability.pm_a1_deg``
     - at least 45 deg
     - 55.6
     - 58.4
     - 52.8
   * - ``wakeup.settle_us``
     - at most 150 us
     - 25.8
     - 29.6
     - 24.2
   * - ``wakeup.ready_margin_us``
     - at least 0 us
     - 93.2
     - 89.4
     - 94.8
   * - ``wakeup.vout_v``
     - 0.88 to 0.92 V
     - 0.9088
     - 0.9088
     - 0.9033
   * - ``supply.iactive_ua`` (judged at tt)
     - at most 800 uA
     - 454.2
     -
     - 664.0
   * - ``supply.ipd_ua`` (judged at ff_hot)
     - at most 2 uA
     - 0.164
     -
     - 0.390

Ripple-loop budget
------------------

The loop is budgeted per amplifier with gm4 and Gm8 from the operating point of each corner (nominal devices,
choppers held, C5 in reset). Gm8 here is the transconductance of one degenerated side, 1/(R8 + 1/gm8), and a
differential drive v at the hold capacitors moves the difference of the two Gm8 currents by Gm8 v.

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Quantity
     - Budget
     - tt
     - ss_cold
     - ff_hot
   * - gm4, one side of the pair
     -
     - 167 uS
     - 152 uS
     - 184 uS
   * - Gm8, one side (R8 in series with 1/gm8)
     -
     - 2.83 uS
     - 2.63 uS
     - 3.08 uS
   * - Triangle current from Gm8
     - at most gm4 times 10 uVpp
     - 0.47 nApp, seed 4 (budget 1.67 nApp)
     - 0.40 nApp, seed 7 (budget 1.52 nApp)
     - 0.22 nApp, seed 7 (budget 1.84 nApp)
   * - DC error of the loop, input-referred
     - at most 20 uV
     - 0.2 uV, seed 4
     - none, the loop lowers it by 40 uV, seed 4
     - 0.8 uV, seed 4
   * - Offset current to cancel, 1.3 times (mean plus 3 sigma)
     - below the Gm8 range
     - 0.87 uA
     - 0.79 uA
     - 0.96 uA
   * - Gm8 tail current
     -
     - 1.78 uA
     - 1.32 uA
     - 2.33 uA
   * - Gm8 drain headroom (o4 less the Gm8 source)
     -
     - 0.17 V
     - 0.19 V
     - 0.18 V
   * - Settling of the held drive, release to 1%
     - about 20 us time constant at ss_cold
     - 63% in 10.8 us, 1% in 39 us, seed 7
     - 63% in 13.4 us, 1% in 41 us, seed 7
     - 63% in 9.9 us, 1% in 36 us, seed 7

The triangle current is Gm8 times the peak to peak of the held drive in the 20 us after READY, away from the
150 ns that follow each clock edge, where the gates carry spikes of about 0.5 mV for some 20 ns. The settling
row follows the larger of the two held drives from the release of ``rrl_rst`` (25 us after EN at every corner)
as a one-period mean, so the 63% time includes about 2 us of averaging lag. The overshoot is 5 to 27%. The
smaller drive (22 to 27 mV in seed 7) starts with a kick from the release of the C5 reset and reaches 1% of its
final value in 45 to 54 us. Both come from scratch copies of the mismatch deck (seeds 4 and 7). The DC error
row is the change of the first-stage offset between the decomposition's runs with the loop held and as built.

The offset current to cancel comes from the held-chopper operating point of seeds 1 to 10 at tt (20
amplifiers, C5 in reset, scratch operating-point deck). The input offsets that the LFP leaves there have a
mean of 0.60 mV and a sigma of 1.13 mV. They are the Gm4 offset current, Gm8's own mismatch and Gm5's offset,
divided by gm4. The largest of the 20 is 2.46 mV (0.41 uA at tt). Scaled by gm4, 1.3 times the mean plus three
sigma is 0.79 to 0.96 uA, inside the tail current at every corner. The differential drive for it is about 0.3
V, or 0.15 V on each hold capacitor. The C5 output sits at 1.30 V at ss_cold and has about 0.2 V to the Gm7
load's saturation, so the swing fits with the triangle on top of it. The rising side of Gm8 loses its drain
headroom first, because its source follows the gate. By estimate M8 leaves saturation after about 0.12 V of
rise per side, which is 0.63 uA at ss_cold and 0.74 uA at ff_hot, short of the 0.79 and 0.96 uA above. Past
that point M8 enters triode and the loop gain falls. None of the 20 amplifiers needs more than 0.41 uA, but a
part near three sigma at ss_cold would settle more slowly. At ff_hot the Gm8 tail keeps 0.11 V against a
saturation voltage of 0.06 V.

Without the hold, the triangle current reaching Gm8 would be dI_b (T/2) (C3/Cc) / tau for a branch mismatch
dI_b. With the final Cc of 4 pF (C3/Cc = 5), a time constant near 10 us and the 66 nA of branch mismatch seen
in tt seed 7, that is about 66 nApp, forty times the budget, even though degeneration and larger devices took
the branch mismatch down from 217 nA. The hold removes that dependence. What reaches Gm8 is the step of the
held value at each transfer, the charge-injection difference of the two transfer gates, and the last of the
settling. The branch mismatch still sets the triangle on C5 (dI_b (T/2) / C5, 91 mVpp in that sample), which
must fit the Gm7 output swing, and any difference between the durations of ph1 and ph2 turns part of it into a
DC error of the loop.

Worst-sample decomposition
--------------------------

The worst offset sample of each corner of the final design was rerun three ways from a scratch copy of
signoff's mismatch deck for that corner and seed, with the final leaf netlists and signoff's ``.spiceinit``:
with ``lfp_rst`` and ``rrl_rst`` of ``kolbri_core`` tied high (HFP alone), with ``rrl_rst`` tied high (LFP
without the ripple loop), and as built. The first-stage column is the first stage's differential output over the
same window, divided by G1 = 12. The rest of the offset is the second stage's, which reaches the output
through the total gain.

.. list-table::
   :header-rows: 1

   * - Corner and sample
     - Configuration
     - Offset (uV)
     - Ripple (uVpp)
     - First stage (uV)
   * - tt, seed 4
     - HFP alone
     - 351.0
     - 5.8
     - 468.4
   * -
     - LFP, ripple loop held
     - 138.7
     - 200.9
     - -19.6
   * -
     - as built
     - 139.0
     - 4.7
     - -19.8
   * - ss_cold, seed 4
     - HFP alone
     - 367.3
     - 7.5
     - 482.2
   * -
     - LFP, ripple loop held
     - 176.0
     - 117.4
     - -59.2
   * -
     - as built
     - 135.6
     - 5.4
     - -18.9
   * - ff_hot, seed 4
     - HFP alone
     - 291.6
     - 8.1
     - 417.0
   * -
     - LFP, ripple loop held
     - 157.7
     - 305.3
     - -32.8
   * -
     - as built
     - 156.9
     - 3.9
     - -32.0

The LFP removes the HFP's offset and the ripple loop removes the ripple of Gm4's offset current. At tt and
ff_hot the ripple loop moves the first-stage offset by 0.2 and 0.8 uV, which is its DC error. At ss_cold it
moves it from -59 to -19 uV, towards zero, because without the loop part of the uncancelled ripple is
rectified into DC. The first stage keeps 19 to 32 uV with the loop held as well, so that part belongs to the
LFP (Gm5's offset divided by gm4 Rout, charge injection of CH1 and CH2) and sits inside the first stage's 40
uV budget line. The as-built figures are the same as signoff's own samples of that seed. The worst ripple
samples are seed 7 at tt (10.8 uVpp), seed 3 at ss_cold (13.3 uVpp) and seed 5 at ff_hot (9.7 uVpp).

Edge spikes in the ripple figure
--------------------------------

With the ripple loop's speed switch in place, ss_cold sample 9 read 32.3 uVpp against the 30 uVpp row, and
4.6 uVpp once the 150 ns after each clock edge was left out. The sample was rerun from its own run deck (the
mismatch bench of that corner and seed in ``signoff sim``) as scratch copies read with signoff's
``.spiceinit``, with the amplifier inputs, the taps, the clock phases and the HFP's inner nodes saved. The
copies change only device widths, or add devices after every other instance, so every other device keeps its
mismatch draw. The dummies of the table sit at the deck's top level on the four amplifier inputs.

.. list-table:: ss_cold sample 9 of commit a84abff, first-stage ripple input-referred (scratch copies of the run deck)
   :header-rows: 1

   * - Copy
     - Ripple (uVpp)
     - Without 150 ns after each edge
   * - as built
     - 32.3
     - 4.6
   * - ripple loop held in reset
     - 36.3
     - 14.8
   * - both loops held in reset (HFP alone)
     - 43.2
     - 8.7
   * - CH1 PMOS halves at W = 0.42 um
     - 38.6
     - 4.6
   * - CH1 NMOS halves at W = 1.5 um
     - 12.3
     - 4.5
   * - NMOS dummies of W = 1.5 um
     - 7.6
     -
   * - PMOS halves at W = 0.42 um, NMOS dummies of W = 1.5 um
     - 12.8
     -
   * - PMOS halves at W = 0.42 um, NMOS dummies of W = 2 um
     - 8.4
     -
   * - PMOS halves at W = 0.42 um, NMOS dummies of W = 2.5 um
     - 14.1
     -
   * - PMOS halves at W = 0.42 um, NMOS dummies of W = 3 um
     - 22.9
     -

The spikes stay with either loop held in reset, so they are the HFP's answer to its inputs. At each clock edge
the NMOS switch of CH1 that turns off pushes its channel charge into both inputs of each amplifier. Within 4
ns the bridge inputs fall 2.5 mV and the taps 2.2 mV, at the rising and at the falling CLK edge alike. The
bridge side comes back within 10% in 11 ns through its 5 kOhm, the tap side in 30 to 35 ns through the string
and the Gm1 gate, which is longer than the 26 to 30 ns between the phases. Halving the NMOS width halves the
dip. The PMOS halves hardly conduct at 0.6 V, but their overlap charge cancels part of the NMOS charge, so
shrinking them made the spikes worse.

The two amplifiers see the same dip to within 1%, and their outputs first move alike (-365 and -387 uV at 3
ns). After that A1B swings further, +415 uV at 50 ns against +297 uV in A1A. The difference starts at y1, the
high-impedance output of the Gm1 stage (+206 against +319 uV), while x1, the diode side of its mirror, agrees
within 1%. So the mismatch of the two Gm1 stages turns the common input dip into different output pulses, and
the second stage rejects only their common part.

The first fix kept the PMOS halves and added NMOS dummies of W = 1.5 um. It brought the worst of the 30
samples to 8.5 uVpp (ss_cold sample 6), but the dummies' capacitance on the taps took the first-stage phase
margin at ff_hot from 50.1 to 49.9 deg. Without the dummies, and with the speed switch removed, the margin was
50.1 deg. CH1 is now NMOS only, because the PMOS halves only loaded the inputs, and each amplifier-side node
of each switch carries a shorted NMOS dummy of W = 2 um, L = 0.15 um, clocked by the complementary phase, so
it takes back the charge at the edge where the switch releases it. The width is the minimum of the sweep above.
The dummies carry no signal current and add no noise. Halving the switches instead would have cost switch noise
at ff_hot, where the noise row has the least margin.

With the dummies and the one-speed ripple loop, the worst of the 30 samples read 7.6 uVpp (ss_cold sample 4) and
106 uV (tt sample 9) on the extracted core, against 32.3 uVpp and 154 uV before (``doc/attempts/offset_ripple.rst``,
attempt 6). At the macro's output, referred through the total gain, the same samples read at most 7.3 uVpp.

Noise by device group
---------------------

The noise bench prints the held-chopper .noise estimate split by device group (``vn_lowgain_*_nv``, input
referred, lowest-gain code, band mean over 0.5 to 50 Hz, Gm4 pairs without their 1/f). The groups add in power
to ``vn_lowgain_nv``. The figures are from ``signoff sim signoff/kolbri.toml noise --corner tt,ss_cold,ff_hot``
on the final schematic, and the budget column is the architecture's noise budget (95 C, lowest gain).

.. list-table::
   :header-rows: 1

   * - Group
     - Budget (nV/rtHz)
     - tt
     - ss_cold
     - ff_hot
   * - Gm4 pairs, thermal (both amplifiers)
     - 24
     - 18.9
     - 16.8
     - 20.4
   * - R1 string
     - 21
     - 17.4
     - 16.1
     - 18.2
   * - Switches (CH1, CH2, tap gates)
     - 13
     - 7.1
     - 9.4
     - 6.9
   * - Second stage
     - 22
     - 16.4
     - 16.0
     - 17.1
   * - Gm4 loads (cascodes and resistors)
     - 10 together with the three rows below
     - 34.4
     - 31.3
     - 38.3
   * - Gm8 (pair, degeneration, tail)
     -
     - 14.7
     - 15.1
     - 15.0
   * - Rest (HFP, Gm5, Gm6, ripple loop, bias)
     -
     - 11.4
     - 10.5
     - 16.0
   * - Total
     - 42
     - 50.2
     - 47.0
     - 55.1

The pairs, the string, the switches and the second stage sit inside their budget lines. The difference is the
Gm4 load cascodes (finding B3), three to four times the budget line they share, and Gm8 at about 15 nV/rtHz.
Both are 1/f noise of devices ahead of CH2. M8 gives 7.3 nV/rtHz per device, almost all 1/f, and its
degeneration resistors 1.2 nV/rtHz. In operation CH2 chops these terms to 250 kHz, so the estimate counts them
although the amplifier does not see them at the input, but the row judges the estimate. At ff_hot the rest was
25 nV/rtHz in the first cut and 37 nV/rtHz with the first wider Gm5 (scratch copies of the noise deck), mainly
the HFP's Gm1 loads seen through a Gm5 of low gain. The lower integrator reference brought it to 16 nV/rtHz
(Gm5 gain at ff_hot, above).

Second stage (stage2)
---------------------

Single-stage folded cascode
   R3 and R4 (120 kOhm) and the common-mode sense resistors load the output, so a single folded-cascode stage
   would have a loop gain of only 10 to 20 by hand estimate and a gain error of several percent. A class-A NMOS
   output stage with Miller compensation follows the folded cascode.

Gain below 3.000 at ff_hot
   The loop gain was only 315 with an L = 1 cascode and an L = 0.5 output stage, and the closed-loop gain fell to
   2.998. A longer cascode, an L = 1 output stage and more input-pair gm raised the loop gain above 1350.

Cascode flicker noise
   With resistor folding sinks the cascode's gate noise is divided only by gm1 times the sink resistance, about
   2, and the stage read 407 nV/rtHz. The pair now runs at 15 uA per side with the fold node at 0.4 V and a 5 uA
   cascode branch of four times the area, for 197 nV/rtHz.

Phase margin after the larger cascode
   The ff_hot margin fell to 54 deg. Cc went from 2 to 4 pF, Rz from 5 to 9.5 kOhm and the lead capacitor across
   each R4 from 0.5 to 1 pF.

Gain string and clock generator
-------------------------------

Tap gate resistance at ss_cold
   The NMOS half at W = 2 was 2.18 kOhm. W = 3 gives 1.40 kOhm.

clk_ok high with a stopped clock
   The missing-edge timer was reset from the non-overlap gap, which also fires when EN moves the phases. It is now
   reset by the XOR of CLK and a delayed copy.

Clock generator current in power-down
   The timer's pull-up fought the reset pulses while EN was low and drew 3 uA. The pulses are gated by EN.

clk_ok timer too short at ff_hot
   The timer tripped 3.1 us after the last edge, close to the 2.08 us half period at 52% duty. The timing
   capacitor went from 1.4 to 1.9 pF and the timer trips at 4.3 us.

Bias
----

Resistor multiplier ignored
   The kit's res_high_po models pass ``mult`` to an inner device that ignores it, and ``m`` is ignored as well, so
   a ``mult=8`` resistor simulated as one unit and gave an eighth of the bias current. Parallel resistors are
   drawn as separate instances everywhere. The MIM capacitor's ``m`` does work.

Strong-inversion beta multiplier
   A strong-inversion core was tried for a flatter current over corners. Its spread was worse, so the core stays
   in weak inversion (5.00 uA at tt, 3.47 uA at ss_cold, 6.95 uA at ff_hot).

Layout (mpamp)
--------------

The entries below come from the layout checks of ``signoff run`` on a configuration that lists one block (hfp,
lfp or rrl) with its LVS netlist, run while that block was drawn, and from ``signoff run signoff/mpamp.toml``.

The drawing as it stands gives SIGNOFF PASS in ``signoff run signoff/mpamp.toml`` (extracted layout,
capacitance only):

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic's full rules
     - 0 errors
   * - LVS against ``build/spice/lvs/mpamp.spice``
     - 173 devices and 16 ports match
   * - ``stability_drawn_amplifier`` (``mpamp_loop.pm_deg``, at least 45 deg)
     - 52.8 deg at tt, 56.9 at ss_cold, 50.4 at ff_hot
   * - Planted fault ``dummy_gate_on_input``
     - caught by LVS
   * - Area, bounding box
     - 309,654 um^2 (850 x 364 um)

Notches at the strap vias
   Source and drain straps 0.3 um wide between a 0.32 um via1 pad and a 0.4 um via2 pad left notches under
   0.14 um, which both rule decks report as metal2 spacing (24 in hfp). The straps are now as wide as the via2
   pads.

Diffusion moved by one-sided gate contacts
   With gate contacts on top only, Magic's generator moves the diffusion 0.155 um (NMOS) or 0.18 um (PMOS)
   down, so gate stubs placed from W alone stopped 0.065 um short of the pads (66 metal1 spacing errors in
   hfp). The script now reads the strips and pads back from each generated cell.

Dummy tie against the next pad
   The metal1 that ties a dummy's gate to its strip reached within 0.01 um of the pad of the finger on the other
   side of that strip. It now starts at the strip's centre line, 0.145 um from that pad.

Single MIM units left open
   A 1 x 1 array from the generator has no plate stubs at its edge, so C2A and C2B were first extracted
   unconnected. The script's stubs now reach 1.2 um into the array.

Ripple loop and integrator redrawn
   The ripple loop gained a sample-and-hold between C5 and Gm8 and degenerated current-buffer branches, and
   Gm5 became six times wider, so lfp and rrl were redrawn. The Gm5 pair is now one row of 20 um finger pairs
   in ABBA order with a tied dummy at each end, like the Gm4 pair, and its loads are two fingers of 16 um.
   Each Cc side is four units of 22.5 um and each sample capacitor four units of 16 um, both placed as ABBA
   groups of two units. C5 (27 um) and the hold capacitors (22 um) are single units side by side. The buffer
   load resistors (four 25 um segments each) and the sink resistors (ten 21.5 um segments each) form two
   groups with the replica resistor between the A and B sides and a dummy segment at each end. RR2 went to
   ten 21 um segments and left the cell of R6. The rrl margin grew to 44 trunk columns because the new nets
   span several rows. Both blocks were DRC clean and matched on their own at the first attempt.

Clock coupling into the signal path
   Once the macro was simulated with the extracted amplifier, the mismatch bench at ss_cold
   (``signoff sim signoff/kolbri.toml mismatch --corner ss_cold --samples 2``) read 65.3 and 68.8 uVpp of
   ripple on samples 1 and 2, against 4.6 and 6.6 uVpp on the schematic and a limit of 30 uVpp. Each
   amplifier output (outa, outb) carried a 7.8 mVpp step at every clock edge that decayed in about 1 us,
   where the schematic shows about 1 mVpp, and about a tenth of it remained in outa - outb.

   The cause was the wiring. Clock tracks shared the bands under the rows with analog tracks at 0.8 um pitch,
   and the trunks were in alphabetical order, so o4p ran beside ph1 and intp beside lfp_rst over the whole
   block height. The extracted netlist had up to 24.5 fF from a clock to a high-impedance node ahead of CH2
   (o4p to ph1), and the p and n sides of a pair differed by up to 24 fF (o4p against o4n), so each clock
   edge put a differential charge into CH2 and the integrator.

   The clock nets (ph1, ph1b, ph2, ph2b) and the logic nets (en, enb, lfp_rst, rrl_rst, rstb) now keep to
   their own wires. In every band their tracks lie below the analog tracks, between two VSS tracks as wide as
   the row. Their trunks are the leftmost of each block, with the VSS trunk between them and the analog
   trunks, and on the bus they lie nearest the blocks with VSS between them and the analog tracks. A device
   gated by one of them has a VSS column from its gate bar down to the band between its gate column and its
   other pins. The devices and their placement did not change.

   In the extracted netlist (``signoff extract signoff/mpamp.toml mpamp``) every clock is now within 0.57 fF
   of any analog net (ph2b to o4n is the largest), and for every clock the p and n sides of a pair differ by
   at most 0.18 fF (vp and vn in rrl). The logic nets still reach 2.8 fF (enb to vdd_gated, inside XMPH) and
   differ by up to 0.58 fF between vp and vn (rrl_rst) and 0.54 fF between vgp and vgn (lfp_rst), but they
   do not move after READY. Between 121 and 139 us outa and outb now span 0.85 mVpp at most, and the same
   mismatch run on the extracted amplifier reads:

   .. list-table::
      :header-rows: 1

      * - Sample (ss_cold)
        - Ripple, extracted before
        - Ripple, extracted now
        - Ripple, schematic
        - Offset, extracted now
      * - 1
        - 65.3 uVpp
        - 3.6 uVpp
        - 4.6 uVpp
        - 6.0 uV
      * - 2
        - 68.8 uVpp
        - 9.2 uVpp
        - 6.6 uVpp
        - 116.8 uV

   ``signoff run signoff/mpamp.toml`` gives SIGNOFF PASS on the new wiring with the figures of the table
   above. The bounding box grew by 4 um in height for the shield tracks.

Extracted operating point at ss_cold
   The mpamp_loop bench on the extracted amplifier converged at ss_cold only through ngspice's
   transient fallback, after gmin and source stepping fail. The schematic converges by true gmin stepping at
   the same corner. We looked first for a floating node. Every internal net of the extracted netlist has at
   least two source, drain or resistor terminals, so none floats at DC.

   The trouble is the integrator and its capacitors. We compared the fallback's operating point of the
   signoff run's ss_cold deck with that of the same deck on the LVS netlist (hand reruns of copies, read with
   signoff's .spiceinit). The large differences are all on C3 and in the loops that set its plates:

   .. list-table::
      :header-rows: 1

      * - Node
        - Extracted, fallback (V)
        - Schematic, gmin stepping (V)
      * - intn
        - 1.255
        - 0.338
      * - intp
        - 0.220
        - 0.334
      * - o4p
        - 1.114
        - 0.757
      * - vgp
        - 1.105
        - 0.757
      * - vgn
        - 0.966
        - 0.757
      * - s6b
        - 1.596
        - 1.135

   The Gm5 integrator sits at its rails and the B side of Gm6 is nearly off, so the LFP no longer trims the
   follower, whose output sits 18.5 mV low (0.582 V against 0.600 V). vgp is 8 mV below o4p, so current
   still flows through CH2 into C3, and that point is a moment of a transient, not a DC solution. With
   ``lfp_rst`` held high in a further copy, the extracted deck still needs the fallback and the common mode
   of C3 is left far off (intp and intn at 0.10 V against 0.336 V, vgp and vgn at 1.00 V against 0.757 V).
   So the unsettled nodes are the two plates of C3, whose DC levels are set only by the high-impedance Gm4
   and Gm5 common-mode loops, and the nearly off Gm6 side follows from the railed integrator. A copy with
   the schematic's voltages as a nodeset on every amplifier node still failed dynamic gmin stepping. That
   rerun was stopped before it ended, so we do not know yet whether true gmin stepping would then succeed.

   The phase margin at ss_cold was therefore taken about that unsettled point (56.9 deg extracted with
   the shielded clock wiring, 56.6 deg before it, against 59.0 deg on the LVS netlist with the same deck). The
   noise bench met the same failure on the extracted core in the first clean-clone run, where it read
   3293 nV/rtHz at ss_cold against 47.0 on the schematic. ngspice's fallback is a transient of only 10 us. The
   held-chopper benches (noise, stability, mpamp_loop) now fall back to a 200 us transient operating point
   (``optran 0 0 0 1u 200u 0`` in the noise deck, which skips gmin and source stepping), which settles C3. On the ss_cold noise deck of the
   extracted core the Gm4 outputs then sit 26 uV apart and the integrator outputs at 0.348 and 0.352 V, and
   the bench reads 46.7 nV/rtHz. The 200 us transient costs about 50 s a deck on the extracted core.

Transient operating point at tt
   With gmin and source stepping skipped, the stability deck's transient operating point at tt was still
   running after 16 minutes in a clean-clone run (the same setting finished in about a minute at ss_cold and
   ff_hot, and in the noise deck at all three corners). At tt gmin stepping finds the point directly. The
   stability and mpamp_loop decks therefore keep gmin and source stepping and use the 200 us transient only
   when both fail (``optran 0 1 1 1u 200u 0``). The noise deck keeps the setting that ran at every corner.

Noise measure on the extracted core
   The noise measure takes the 1/f terms of the Gm4 pairs out of the .noise result by device name. Magic numbers
   the devices of the extracted netlist (X0, X1 and so on), so the first clean-clone run found none and the
   bench gave no figure. The measure now reads the run's netlist and, where the multipath amplifier is
   extracted, finds the Gm4 pair fingers (24 in each amplifier) by the nets on their gates, and the other groups
   by their terminals. Drawn resistors are chains of segments with unnamed inner nets, so their noise is
   counted under "rest" on the extracted core.

Run time of the extracted core
   The extracted multipath amplifier has 278 transistors against 141 in the schematic (every finger of the
   common-centroid pairs and of the wide devices is a device of its own), 176 resistor segments against 15,
   and 1,347 wiring capacitors. One mismatch sample took 1.8 times as long as on the schematic with ngspice's
   default solver (117 s against 67 s for the first 30 us, hand reruns of one ss_cold sample). KLU cuts that to
   80 s with the same waveforms to 20 nV, and the transient and .ac benches use it. It is not used in .noise,
   where it breaks.

Wake-up sequence
----------------

The sequencer raises READY a fixed count after the integrators are released (HOLD_CYCLES 4, SETTLE_CYCLES 20),
so READY is at 103 us from EN on every sample and corner. ``make wakeup_mismatch`` checks that count. It runs
the wakeup deck on the ten fixed-seed mismatch samples through ``sweeps/wakeup_mismatch.toml``, with the drawn
amplifier extracted: at the nominal code 14 at every corner, and at code 31 at ss_cold (ss, -40 C, 1.62 V,
passives high). At code 31 the +20 mV bridge drives the output to about 1.2 V, past the 0.9 V full scale, which
the second stage still follows. The entries below up to "Wake-up in 60 us" describe the earlier counts (4 and
24, READY at 119 us) and the schematic, and the entry "One-speed ripple loop and the counts" gives the counts of
the design as built.

READY before settling on a mismatch sample
   With the first ripple loop, ``make wakeup_mismatch`` (48 minutes with ``JOBS=2``) found READY early on one
   sample at both codes:

   .. list-table::
      :header-rows: 1

      * - Code
        - Worst settling from EN
        - Worst READY margin
        - Samples with READY early
      * - 14
        - 140.3 us (sample 4)
        - -21.3 us (sample 4)
        - 1 of 10
      * - 31
        - 148.9 us (sample 4)
        - -29.9 us (sample 4)
        - 1 of 10

   The cause was the ripple-reduction loop. Sample 4 at code 14 was rerun from the run's own deck, once with
   ``rrl_rst`` held high and once as built to 400 us, as edited copies read with signoff's own .spiceinit. With
   the ripple loop held in reset the output was within 0.9 mV of its final value 72 us after EN. As built, the
   C5 integrator of A1B had to move from -115 mV to +390 mV to cancel the Gm4 offset current of that sample, and
   it got there with a time constant of about 50 us, where the plan budgets about 20 us at ss_cold. The output
   followed it by 4.5 mV. The wakeup deck stops at 180 us, before that tail had died out, so its final value was
   taken early. Run to 400 us, the sample settled 183.7 us after EN, over the specification's 150 us, so more
   settle cycles could not have mended it.

   The fix is the ripple loop with its sample-and-hold and the stronger Gm5 ("Slow ripple loop" and "Gm5 tail
   headroom and virtual ground" above). The held Gm8 drive now settles within 1% 33 to 41 us after its release
   (seed 7 in the ripple-loop budget above). ``make wakeup_mismatch`` on the new circuit took 30.0 minutes with
   ``JOBS=4`` on an 8-core machine shared with other runs:

   .. list-table::
      :header-rows: 1

      * - Code
        - Settling from EN, ten samples
        - Worst READY margin
        - Samples with READY early
      * - 14
        - 56.2 to 72.9 us (worst sample 6)
        - 46.1 us (sample 6)
        - 0 of 10
      * - 31
        - 56.3 to 81.5 us (worst sample 10)
        - 37.5 us (sample 10)
        - 0 of 10

   The two designs draw their mismatch in a different order, so sample 4 of the first run and the worst samples
   of the second are not the same parts. READY follows settling by 37.5 us or more on every sample at both
   codes, so SETTLE_CYCLES = 24 is confirmed.

   The 180 us record hid the first loop's tail, so the slowest sample of the new run (code 31, sample 10) was
   rerun to 400 us from its run deck, as an edited copy with only the stop time changed, read with signoff's
   .spiceinit and not kept in the project. It settles 81.5 us after EN with a final reading of 1.2099 V, as on
   the 180 us record. From 120 us to 400 us the one-period mean of the output stays within 0.01 mV of that
   value, so the 180 us record hides no tail there, and READY comes 37.5 us after settling.

Wake-up in 60 us
   READY came 119 us after EN, and a duty-cycled reading cost about 99 nJ, although the nominal output settles
   25 to 30 us after EN. The count was set by the slowest mismatch samples, so the mechanism was looked for on a
   3-sigma part. The runs below are scratch copies of the wakeup deck on the schematic at ss_cold, with a
   floating current source of 0.35 uA between the Gm4 outputs of A1A. That is a differential offset current of
   0.7 uA, the 3-sigma Gm4 offset of the plan. They were read with the wakeup bench's measure and are not kept in
   the project.

   With the ripple loop held in reset the output settled 48.9 us after EN, and with it running 57.4 us. So the
   ripple loop's own transient is what READY waited for. A coupling capacitor two to four times larger in the
   first cycles after the release (the speed switch of the plan) did not help: 56.8 to 69.9 us against 58.9
   us. The loop is a sampled one. The hold capacitors take the C5 voltage once a period, so the loop has a
   delay of about one period, and with a gain of about a third per period it was already near the fastest
   setting that settles without ringing. Above that it rings, and the larger capacitor only made the ringing
   longer. The held drive also moved only two thirds of the way at each transfer, because the 1 pF hold
   capacitors share their charge with the 2 pF sample capacitors, which added lag.

   The output's error during the wake-up comes from the LFP integrator. Each change of the held drive is
   applied in the same chopper phase, so the half period that follows it integrates an unbalanced current
   into C3, and so does the first half period after the release. Together they move the integrator's DC level,
   which the LFP must then take out with its own slow time constant, the doublet at the crossover of the two
   paths. With the first Gm6 that was about 10 us at ss_cold, and the output dipped 18 to 34 mV and recovered
   over 30 us. Two experiments that moved the phase of these steps made it worse: sampling in ph2 and holding
   in ph1 (65 us), and a release of C3 a quarter period after the edge through an RC delay (68 us).

   Hold capacitors of 0.3 pF take 87% of each transfer, so the loop settles without ringing (1% of its
   correction 22 us after the release at ss_cold, from 42 us). They were dropped again after a clean-clone CI
   run (commit 7023bdc, stopped after its spec check) read 32.3 uVpp of ripple on ss_cold sample 9 against
   the 30 uVpp row, all of it in spikes at the clock edges, about 36 ns wide, on the guess that the transfer
   switches' edges reached the Gm8 gates. The guess was wrong: with 1 pF again (commit 6948d1f) the same sample
   still reads 32.3 uVpp. Its offset also changed, from 96 uV before the ripple loop's switch was added to 143
   uV, because the two switch transistors shift the order in which ngspice draws the mismatch of every device
   after them, so sample 9 is now another part. The cause of that part's edge spikes was not found, and the row
   stands in ``signoff/pending``. A Gm6 of twice the
   transconductance (R6 of 300 um in place of 750 um) took the LFP's share out faster and brought the 3-sigma
   case to 44.9 and 53.4 us (release at 19 us), but it was dropped. The LFP then overshoots after the release:
   on the extracted core the nominal output at ss_cold went 1.2 mV past its final value 10 to 15 us after the
   release and settled 40.2 us after EN, where the model, which has no such overshoot, reads 30.6 us
   (``model_agreement`` 23.9% against its 20% row). It also took first-stage phase margin (48.9 deg at ff_hot
   against 50.1 deg), and the mismatch samples still settled up to 66.6 us after EN at ss_cold and the 3-sigma
   case up to 77.1 us at code 31 (``doc/attempts/wakeup.rst``). A reset hold of 3 cycles, tried with it, leaves
   the HFP unsettled at the release and was dropped for the same reason.

   The ripple loop has two speeds in the integration rate into C5, as planned. Part of each coupling capacitor
   is switched out of the loop by ``rrl_fast`` 6 cycles after the release. The switched plates then float, so
   neither C5 nor Gm8 sees the switch except through the switches' charge. With three quarters switched out,
   settling was the same as without the switch (46.8 against 46.7 us for one sign, R6 250 um), but the ripple
   after READY was not. The loop settles where the current sensed through Cc equals the current buffer's branch
   mismatch, so the triangle that stays at the integrator output has a slope of that mismatch over Cc, and a
   quarter of Cc leaves four times the ripple. In a clean-clone CI run of that design (commit f6aa78b, stopped
   after its spec check) ss_cold sample 9 read 33.1 uVpp against the 30 uVpp row, steady from 45 us to the end
   of the run, where the other 29 samples read 19.0 uVpp or less. The narrow band now keeps three quarters of
   Cc (3 pF, a quarter switched out). The run with three quarters read the same 32.3 uVpp on that sample, in
   spikes at the clock edges, so the narrow band did not make that ripple and the reasoning stands untested, but
   the smaller cut costs nothing in settling. The wake-up sweeps below were run with the quarter and the 0.3 pF hold capacitors and were not
   run again on the design as built.

   .. list-table:: 3-sigma Gm4 offset at ss_cold, code 14, settling from EN (scratch runs, schematic)
      :header-rows: 1

      * - Design
        - Release
        - +0.35 uA
        - -0.35 uA
        - Held drive within 1%
      * - First design (R6 750 um, 1 pF hold, one speed)
        - 19 us
        - 57.4 us
        - 57.4 us
        - 61 us
      * - 0.3 pF hold, R6 750 um, one speed
        - 23 us
        - 61.3 us
        - 61.3 us
        - 49 us
      * - 0.3 pF hold, R6 300 um, two speeds (dropped)
        - 19 us
        - 44.9 us
        - 53.4 us
        - 63 us (the narrow loop's last 1%)

   With R6 of 300 um and HOLD_CYCLES 3, FAST_CYCLES 6 and SETTLE_CYCLES 10 READY would have come 59 us after
   EN. The counts set are in ``doc/attempts/wakeup.rst``, from ``make wakeup_mismatch`` and ``make wakeup_tail``
   on the design as built. ``make wakeup_mismatch JOBS=6`` on the extracted core (commit ca6dede with the count
   at 20 for the first 30 runs and at 19 for the last ten, which changes only READY) read:

   .. list-table::
      :header-rows: 1

      * - Code and corner
        - Settling from EN, ten samples
        - READY margin at 99 us
      * - 14, tt
        - 42.2 to 64.6 us
        - 34.4 us
      * - 14, ss_cold
        - 53.3 to 68.6 us (sample 6)
        - 30.4 us
      * - 14, ff_hot
        - 44.3 to 61.4 us
        - 37.6 us
      * - 31, ss_cold
        - 45.2 to 89.5 us (sample 6)
        - 9.5 us

   READY therefore comes after settling on every sample, but the slowest code-31 sample leaves less than the
   plan's 12 us. A 6-sigma current
   (0.7 uA floating) steers the Gm8 pair fully at ss_cold: the source of the off side sits on the tail node, and
   the held drive creeps to its final value over 70 us. The plan's Gm8 range line (1.3 times the 3-sigma
   current) is therefore met with little to spare at ss_cold.

READY before settling on a 3-sigma Gm4 offset at code 31
   The slowest part is the one whose ripple loop has the largest Gm4 offset current to cancel, and ten
   fixed-seed samples do not reach 3 sigma. ``make wakeup_tail`` therefore runs the wakeup deck with a 3-sigma
   offset in series with the gate of XM4A in A1A. A1A alone gets it, because the same offset in both amplifiers
   is common to the first stage and cancels at the output. The target patches a copy of ``benches/wakeup.sp``
   with the test-only ``tests/cases/wakeup_tail.patch`` and copies the lfp netlist with a 0 V source ``vos``
   in series with that gate, which the deck sets in A1A to the parameter vos before the transient.
   ``sweeps/wakeup_tail.toml`` runs it at ss_cold, codes 14 and 31, CLK duty 48% and 52%, and both signs of the
   offset, on the schematic cells with lfp taken from the copy.

   The drawn pair (``pair XM4 pfet_01v8_lvt 5 2`` in ``layout/lfp.tcl``) has twelve fingers of W = 5 um and
   L = 2 um a side, which Magic extracts as twelve devices, each with its own draw. They take bin 11 of the kit's
   sky130_fd_pr__pfet_01v8_lvt (L 2 to 4 um, W 5 to 7 um), and the schematic's single device (W = 60 um, nf = 6)
   takes bin 3. Both bins divide the same slopes by sqrt(l w mult), with l and w in um, so twelve fingers of
   10 um^2 and one device of 120 um^2 give the same sigma. A thicker oxide raises the threshold through the body
   term K1 sqrt(phi_s) toxe/toxm, which is 0.625 V per unit of relative change at -40 C (K1 = 0.648, phi_s =
   0.87 V). It also lowers beta, which adds Id/gm = 0.062 V at the 9 uA a side that gives the 146 uS of gm4 in
   the run. The toxe term therefore acts as 0.687 V times the relative change.

   .. list-table::
      :header-rows: 1

      * - Term, one side of the pair
        - Sigma
      * - vth0, 13.89 mV um / sqrt(2 um x 60 um)
        - 1.268 mV
      * - toxe, 3.689e-3 um / sqrt(120 um^2), relative
        - 3.37e-4
      * - toxe as gate voltage, 0.687 V x 3.37e-4
        - 0.231 mV
      * - Both, sqrt(1.268^2 + 0.231^2)
        - 1.289 mV
      * - Pair offset, sqrt(2) x 1.289 mV
        - 1.82 mV (3 sigma 5.47 mV)

   As a check, 500 pairs were biased at 9 uA a side with the kit's classic models (``libs.tech/ngspice``, which
   read the model files above) at ss and -40 C, seed 1, in a scratch operating-point deck. They spread by
   1.56 mV for the schematic device and 1.43 mV for 200 pairs of drawn fingers. At that bias the model's gate
   voltage moves 0.90 V per volt of vth0, because its mobility term (ua < 0) gives part of a threshold shift
   back, so the computed sigma is 17% above the spread of the schematic device and errs on the slow side. Note
   that the models signoff simulates (``libs.tech/combined``, as in ``make wakeup_mismatch``) draw vth0 at
   10.89 mV um and have no toxe term. They spread the same pairs by 1.25 mV, so the case lies at about 4.4 sigma
   of what the mismatch samples see.

   The deck also writes A1A's held drive v(hp) - v(hn), its two Gm8 drain currents and ``rrl_fast``.
   ``measure/wakeup_tail.py`` takes Gm8 as the settled current difference over the settled held drive, and the
   switch step as Gm8 times the change of the held drive's one-period mean from the period before the fall of
   ``rrl_fast`` to the second period after it. The settled correction is 806 nA for either sign at a drive of
   0.367 V (Gm8 2.20 uS), close to gm4 of XM4A (146 and 156 uS) times the offset, so the source acts as
   intended. ``make wakeup_tail JOBS=3`` at commit 4608f04 (schematic, ss_cold, no mismatch draw) took about
   4 minutes a run and 12 minutes in all. READY rose 59.0 us after EN in every case:

   .. list-table::
      :header-rows: 1

      * - Code
        - CLK duty
        - Offset
        - Settling from EN
        - READY margin
        - Switch step
      * - 14
        - 48%
        - +5.47 mV
        - 43.5 us
        - 15.5 us
        - 22.7 nA
      * - 14
        - 48%
        - -5.47 mV
        - 44.2 us
        - 14.8 us
        - -20.2 nA
      * - 14
        - 52%
        - +5.47 mV
        - 55.6 us
        - 3.4 us
        - 26.8 nA
      * - 14
        - 52%
        - -5.47 mV
        - 55.0 us
        - 4.0 us
        - -23.4 nA
      * - 31
        - 48%
        - +5.47 mV
        - 71.2 us
        - -12.2 us
        - 23.9 nA
      * - 31
        - 48%
        - -5.47 mV
        - 43.1 us
        - 15.9 us
        - -20.2 nA
      * - 31
        - 52%
        - +5.47 mV
        - 72.3 us
        - -13.3 us
        - 28.4 nA
      * - 31
        - 52%
        - -5.47 mV
        - 60.8 us
        - -1.8 us
        - -24.0 nA

   READY comes before settling in three of the four cases at code 31. There the output crosses its final value
   near the fall of ``rrl_fast`` (43.0 us after EN) and swings up to 8 mV past it about 6 us later. With the
   positive offset it is within 0.9 mV only at 71 to 72 us. Code 31 has little room even without the offset.
   The same deck with the offset at zero (a scratch copy of the configuration, not kept) settled at 57.4 us, a
   margin of 1.5 us at 48% and 1.6 us at 52%. Covering the worst case needs READY 13.3 us later, four more
   chopper periods, and SETTLE_CYCLES stays at 10 until either the count or the loop is changed.

   On the design as built (R6 of 750 um, HOLD_CYCLES 4), ``make wakeup_tail`` (commit ca6dede with the count at
   20, schematic) settled 61.4 to 62.8 us after EN at code 14 and 61.4 to 84.7 us at code 31, the slowest again
   at 52% duty and +3 sigma. With SETTLE_CYCLES 19 READY comes 99 us after EN, 14.3 us after that case. The
   switch step reads 33 to 41 nA, against about 7 nA budgeted. The held drive is still moving when
   ``rrl_fast`` falls, and the run does not separate the switches' charge from the loop's own motion; the item
   stands in ``signoff/pending``.

   Every switch step is three to four times the 7 nA budget line (1% of the 3-sigma correction). The held drive
   is within 3.6 mV of its final value in the period before the fall, then moves 9.3 to 11.1 mV past it in the
   two periods that follow and returns with the narrow band's time constant of about 20 us. This run does not
   tell the charge of the switch itself from the fast band's own overshoot, which the narrow band then takes
   out slowly. The same case with ``rrl_fast`` held high would.

One-speed ripple loop and the counts
   ``make wakeup_tail`` on the two-speed design (commit a84abff) and on a scratch copy whose sequencer held
   ``rrl_fast`` high settled the slowest 3-sigma case in 87.9 and 87.0 us, so the switch did not shorten
   READY, and its step at the switch read 42.6 to 47.2 nA against the 7 nA line. The switch, its switched
   quarters of Cc and the sequencer's ``rrl_fast`` output were removed, and Cc is 4 pF a side again, drawn in
   ABBA order. The tail deck now writes only the held drive and the Gm8 and Gm4 device figures, and its
   measure gives Gm8 and the settled correction. On the design as built (with the NMOS-only CH1) the slowest
   case is code 31 sample 2 of ``make wakeup_mismatch`` at ss_cold, 87.6 us after EN, and the slowest
   3-sigma case settles at 87.0 us. SETTLE_CYCLES is therefore 20, which puts READY 103 us after EN, 15.4 us
   after that sample (``doc/attempts/wakeup.rst``, counts on the design as built).

Short mismatch bench
   The mismatch bench simulated the whole macro for 145 us from EN, about 5.5 CPU-minutes a run, 30 runs in CI.
   The short bench drives ``kolbri_core`` directly: EN rises at 0.1 us from an operating point with EN low, the
   deck's own sources release ``lfp_rst`` and ``rrl_rst`` on the fifth rising CLK edge (17 us) and drop ``rrl_fast``
   FAST_CYCLES later, as the sequencer would, and the measure reads the five periods from SETTLE_CYCLES after
   the release, which the deck prints. ngspice's transient fallback is switched off (``optran``), and a log
   that shows a transient operating point fails the measure (a copy forced onto the fallback ran to its end
   and the measure exited with status 1). With EN high at the operating point, gmin and source stepping failed
   on 4 to 6 of the 10 ss_cold samples, a different set for every solver setting tried, so the operating point
   is taken in power-down, as in the long deck, where all 60 runs converged. The kit cells draw their mismatch
   in the order of the deck, so the reset buffers follow the core as in the macro, and the core draws the same
   sample (with the buffers ahead of it, tt sample 1 read -82 uV instead of 4.3 uV). The two samples whose
   ripple differs by more than 10% owe their peak to peak to glitches in the 50 ns after a clock edge: the long
   deck alone, with its step limit at 99 ns instead of 100 ns, reads 5.14 and 4.93 uVpp on them.

   Before it replaced the long deck, both decks ran on all 30 samples of the design of that time (counts 4 and
   24, ``signoff sim signoff/kolbri.toml mismatch`` at each corner, extracted core). The offset agrees within
   0.1 uV on every sample. The ripple agrees within 10% on 28 of 30, with the worst offset and worst ripple
   samples of each corner within 2.2%. tt sample 2 (-12.0%) and ff_hot sample 5 (+13.5%) differ more, both at
   ripples of 4 to 6 uVpp.

   .. list-table:: Offset (uV) and ripple (uVpp), long deck from EN and short deck
      :header-rows: 1

      * - Corner
        - Sample
        - Offset, long
        - Offset, short
        - Ripple, long
        - Ripple, short
      * - tt
        - 1
        - 4.33
        - 4.27
        - 2.52
        - 2.68
      * - tt
        - 2
        - 113.23
        - 113.21
        - 5.68
        - 5.00
      * - tt
        - 3
        - 69.18
        - 69.20
        - 9.70
        - 9.37
      * - tt
        - 4
        - 116.51
        - 116.45
        - 6.80
        - 6.76
      * - tt
        - 5
        - 86.39
        - 86.38
        - 6.47
        - 6.29
      * - tt
        - 6
        - 70.85
        - 70.83
        - 8.70
        - 7.94
      * - tt
        - 7
        - 37.85
        - 37.89
        - 4.04
        - 3.95
      * - tt
        - 8
        - 12.16
        - 12.23
        - 10.29
        - 10.16
      * - tt
        - 9
        - 98.42
        - 98.41
        - 8.80
        - 8.44
      * - tt
        - 10
        - 19.98
        - 19.96
        - 5.00
        - 5.00
      * - ss_cold
        - 1
        - 5.93
        - 5.95
        - 3.65
        - 3.56
      * - ss_cold
        - 2
        - 116.79
        - 116.77
        - 9.17
        - 9.19
      * - ss_cold
        - 3
        - 65.81
        - 65.79
        - 14.53
        - 14.87
      * - ss_cold
        - 4
        - 111.19
        - 111.19
        - 12.51
        - 12.49
      * - ss_cold
        - 5
        - 92.35
        - 92.35
        - 15.36
        - 15.54
      * - ss_cold
        - 6
        - 74.49
        - 74.51
        - 13.70
        - 13.63
      * - ss_cold
        - 7
        - 38.22
        - 38.25
        - 8.76
        - 8.66
      * - ss_cold
        - 8
        - 20.70
        - 20.73
        - 19.48
        - 19.05
      * - ss_cold
        - 9
        - 96.29
        - 96.26
        - 14.81
        - 14.14
      * - ss_cold
        - 10
        - 14.25
        - 14.22
        - 11.47
        - 11.39
      * - ff_hot
        - 1
        - 17.78
        - 17.80
        - 2.22
        - 2.19
      * - ff_hot
        - 2
        - 134.18
        - 134.21
        - 3.96
        - 3.96
      * - ff_hot
        - 3
        - 50.01
        - 49.99
        - 7.11
        - 7.17
      * - ff_hot
        - 4
        - 133.63
        - 133.59
        - 6.66
        - 6.44
      * - ff_hot
        - 5
        - 74.39
        - 74.38
        - 4.23
        - 4.80
      * - ff_hot
        - 6
        - 47.54
        - 47.56
        - 7.10
        - 7.04
      * - ff_hot
        - 7
        - 55.21
        - 55.12
        - 3.55
        - 3.30
      * - ff_hot
        - 8
        - 8.64
        - 8.65
        - 6.84
        - 7.01
      * - ff_hot
        - 9
        - 70.86
        - 70.85
        - 5.81
        - 5.99
      * - ff_hot
        - 10
        - 15.38
        - 15.40
        - 3.67
        - 3.70

   The short deck saves the bias start-up and the synchronizer, about 17 us of the run. Its length is set by
   the count: with READY 19 cycles after the release a run is about 113 us.

Sequencer logic
---------------

The sequencer has two command benches of its own. ``sequencer_rtl`` (``tb/sequencer_rtl.sh``) runs a
self-checking testbench in Icarus, which compares the RTL with a reference model on every CLK edge, in
mid-cycle and after every input change, and a reset test that counts unknown outputs once any enable is low.
The model (``tb/sequencer_model.sv``) is written apart from the RTL: it counts CLK edges since EN, bias_ok and
clk_ok were last all high, saturating at 2 + HOLD_CYCLES + SETTLE_CYCLES, and derives every output from that
count. The testbench drops each enable at every count value, toggles the enables at random with a fixed seed,
and gives EN one-cycle pulses. It runs at the RTL defaults, which ``tb/sequencer_rtl.sh`` reads from the
elaborated RTL, and at four fixed pairs of HOLD_CYCLES and SETTLE_CYCLES: (4, 24), where the release and READY
lie far apart, (2, 9), (3, 12), whose count saturates at all ones, and (1, 1). ``sequencer_flow``
(``flow/run.sh``) takes the RTL through the stock OpenROAD flow on sky130hd at the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) Liberty corners with a
5% derate, and reads the figures from the flow's own reports (``measure/sequencer_flow.py``).

An earlier design had a third output, ``rrl_fast``, which held the ripple loop in a wide-band setting for
FAST_CYCLES after the release. It was removed with the loop's speed switch (wake-up sequence, above), and the
testbench case that dropped each enable around its edge went with it.

The figures below come from ``signoff sim signoff/kolbri.toml sequencer_rtl`` and ``signoff sim
signoff/kolbri.toml sequencer_flow``, and the fault's from the RTL bench on a patched copy of the project:

.. list-table::
   :header-rows: 1

   * - Figure
     - Result
   * - ``sequencer_rtl.failures``
     - 0 (resets released on edge 6 and READY on edge 26 at the defaults, 22,457 comparisons)
   * - ``sequencer_rtl.unknown_outputs``
     - 0
   * - ``sequencer_flow.route_violations``
     - 0
   * - ``sequencer_flow.setup_slack_ns``
     - 3196.51 ns (slow corner)
   * - ``sequencer_flow.hold_slack_ns``
     - 0.161 ns (fast corner)
   * - Planted fault ``ready_one_count_early``
     - 1,249 failures, caught by ``logic_bench``

Two runs of the flow took 74 and 70 s of CPU time (78 and 70 s wall, one thread) and gave the same figures. The
routed block has 94 instances, 10 of them flip-flops.

Both gate netlists were also run through the checker at the RTL defaults in Icarus on the kit's functional cell
models (``sky130_fd_sc_hd.v`` with FUNCTIONAL defined), the Yosys netlist of ``make sequencer_gates`` (35 cells
then) and the flow's routed netlist, and neither failed a check. Alone in ngspice at tt with reltol=1e-4, the
SPICE netlist raised READY 24.00 periods after the release (counts of 4 and 24 at the time, with the
``rrl_fast`` output of then). Neither run is kept in the project. Without ``rrl_fast`` the Yosys netlist has 29
cells, and it passed the checker on the functional models at the defaults of that time (4 and 19).

The supply bench runs the sequencer as a gate-level netlist on the kit's transistor netlists (``make
sequencer_gates``: Yosys onto sky130_fd_sc_hd at the typical Liberty, then ``synth/gates_to_spice.py``), so
its current is in the power-down figure. Every other bench keeps the d_cosim sequencer. The supply deck now
runs with reltol=1e-4 (see the last entry below), which by itself moves the d_cosim power-down current at
ff_hot from 0.388 to 0.413 uA. The figures below come from ``signoff sim signoff/kolbri.toml supply`` on the
extracted core, the d_cosim column at reltol=1e-4 from an edited copy of the deck with the d_cosim macro in
place, and the figures at the default reltol from the macro's earlier runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Gate-level sequencer
     - d_cosim, reltol=1e-4
     - d_cosim, default reltol
   * - ``ipd_ua`` at ff_hot
     - 0.4536
     - 0.4131
     - 0.3879
   * - ``iactive_ua`` at ff_hot
     - 666.81
     - 666.77
     - 666.75
   * - ``iactive_ua`` at tt
     - 456.04
     - not run
     - 456.0
   * - ``ipd_ua`` at tt
     - 0.2043
     - not run
     - 0.165
   * - READY after EN (``ready_us``), tt and ff_hot
     - 119.0 us
     - 119.0 us (ff_hot)
     - 119.0 us

The deck later ended at 156 us in place of 200 us, with EN falling 11 us after READY, and then at 46.5 us,
without the rest of the wake-up. EN now falls at 30.5 us, 5.5 us after the integrators are released. The active
current is read over the CLK period from 26 us and the power-down current over the two periods from 8 us after
EN falls. By ``signoff sim signoff/kolbri.toml supply --corner C``, the 46.5 us deck read ``iactive_ua`` 456.075
and ``ipd_ua`` 0.20525 at tt, and 666.865 and 0.45629 at ff_hot, against 456.048, 0.20479, 666.827 and 0.45417
from the 156 us deck, in 223 and 253 CPU-seconds against 694 and 677 (``doc/attempts/ci_time.rst``, attempt 5).

At ff_hot the gate-level sequencer adds 0.040 uA to the power-down current. A copy of the deck with 0 V
sources in the sequencer's supply and in that of its clock buffer (not kept in the project) read 35.2 nA and
10.3 nA there, with bias_ok and clk_ok at 0 V. Most of it is the clock, which keeps running while EN is low.
The sequencer alone with the run deck's models at ff, 95 C and 1.98 V, with EN low and CLK stopped, drew 8.7 nA.
The kit's SPICE netlists have no junction areas. With the classic ngspice models and CLK stopped, netlists
extracted from the kit's layouts with Magic (junction areas, no capacitance) drew 37.2 nA against 37.1 nA,
so the missing areas hardly count. For comparison, the Liberty's cell leakage of the same 31 cells at
ff_100C_1v95 sums to 226 nA at 1.95 V.

Enables low from time zero
   The first testbench run counted two failures at each parameter pair: with EN, bias_ok and clk_ok
   initialised low, every output stayed unknown until the first CLK edge. In Icarus an asynchronous reset
   written as ``negedge arm_n`` acts on an edge, and a variable initialised at its declaration makes none. In
   silicon the reset is a level, so the RTL is unchanged. The testbench now starts the enables unknown and
   drives them low, as the analog blocks do at power-up, and the reset test keeps the time-zero case and
   requires known outputs from the first CLK edge.

Hold buffers from the clock uncertainty
   The first flow run applied the 1 ns clock uncertainty to hold as well as to setup, and the flow inserted 22
   delay cells to repair hold against it (final hold slack 0.093 ns). Jitter of the bench's clock does not
   act within one edge, so hold now has 0.05 ns of uncertainty. The flow inserts no hold buffers, and the
   worst hold slack is 0.158 ns at the fast corner.

Flip-flops racing in the supply bench
   In the first supply runs with the gate-level sequencer, READY rose 57.0 us after EN at ff_hot and 143.0 us
   at tt, against 119.0 us with d_cosim. The sequencer alone, rerun with the run deck's models and signoff's
   .spiceinit, showed the synchronizer's second stage rising on the same CLK edge as its first and the count
   moving on both CLK edges. Alone with the kit's classic ngspice models and no .spiceinit, it failed the same
   way with Gear integration and counted correctly with trapezoidal integration. With Gear and the default
   reltol of 1e-3, the time steps through a CLK edge were 0.3 to 0.6 ns, and within one step the first
   stage's output had already risen while the second stage's master latch was still open, so the data raced
   through. With the run deck's models and .spiceinit, the sequencer counted correctly with reltol=1e-4 at tt
   and at ff_hot, and still failed with 3e-4 at ff_hot (and with trapezoidal integration at the default
   reltol). The supply deck sets reltol=1e-4, and it prints its figures only when lfp_rst is released exactly
   2 + HOLD_CYCLES CLK edges after the sequencer is armed, rrl_rst falls with it and READY stays low, so a race
   fails the supply rows. (Until the deck stopped before READY it counted 24 periods from the release to
   READY.) The tighter tolerance raises the
   supply bench from about 6 to about 17 CPU-minutes a corner (tt and ff_hot, on a shared machine); the
   d_cosim deck took 14 CPU-minutes at the same tolerance.

Power-down current after EN falls
   The short supply deck first read the power-down current with EN low from the start, over two CLK periods
   before EN rose at 10 us. At ff_hot it read 0.4164 uA against 0.4542 uA from the old deck, which reads it
   after EN falls (0.2035 against 0.2048 uA at tt). A copy of the deck with 0 V sources in the supplies of the
   sequencer and of its clock buffer (not kept in the project) read 35.3 and 10.3 nA on them both before EN
   rose and after it fell, so the difference is in the analog blocks. Power-down leaves some nodes of A2 and of
   the ripple loop floating, and after EN falls they keep the charge of the active state: 9.5 us after the fall
   ``xa2.z1`` sat at -0.17 V, the ripple loop's hold nodes at 0.84 V and ``xa2.vocm`` at 1.02 V, against 1.98,
   1.98 and 0.03 V at the operating point with EN low. The current then falls by only about 0.2 % in 20 us. A
   duty-cycled part spends its idle time in that state, and it draws more, so the deck reads the current after
   EN falls, as before.

Model
-----

The error and noise model is ``model/kolbri.py``. Its parameters come from the ``model`` bench
(``python3 -m model.bench``), which writes its own decks around the header and netlist that signoff gives it for
the corner, so the multipath amplifiers are the extracted core and the other blocks are schematics. It runs these
decks, one ngspice process at a time:

.. list-table::
   :header-rows: 1

   * - Deck
     - What the model takes from it
   * - ``benches/model_gain.sp`` at the corner
     - Total and first-stage gain of every code with the choppers held and C3 and C5 in reset, the input and
       output offsets, the time constant of the step from code 13 to code 14, code 31 stepped from +15 to -15 mV,
       and the output change and equivalent time constant once C3 is released (C5 stays in reset)
   * - ``benches/model_gain.sp`` at 27 C and 1.8 V on the corner's process
     - The tester's two readings at code 14 and the gain of every code at the trim conditions (not run at tt,
       where the corner's own run serves)
   * - ``benches/model_noise.sp``
     - Input noise at code 0 from 0.1 Hz to 100 kHz, a .noise estimate with the choppers held and the Gm4 pairs'
       1/f terms taken out, as in the noise bench
   * - ``benches/model_bias.sp``
     - Dead time of the bias after EN, the time at which bias_ok and clk_ok are both high, and the clock edges
   * - ``benches/model_wakeup.sp``
     - The transistor wake-up that the model is compared with: the wakeup deck with the first-stage output and
       ``lfp_rst`` saved, stopped where the wakeup bench stops (``model/bench.py`` reads the stop time from
       ``benches/wakeup.sp``)

The gain run steps the code and the bridge arm in one transient, because an operating point of the whole macro
needs about 17 s of gmin stepping and a DC sweep needed it at every point. The arm is the lower resistor at INP,
moved between fractions of 10 kOhm that give -12 and +12 mV in the single-element bridge. Every code is read at
+12 mV after 20 us, codes 0, 14 and 31 at -12 mV as well, and the offsets come from the zero-input outputs of those
three codes (a code's offset is its gain times the input offset, plus an output offset).

The trim reads like a production tester. It takes the outputs at code 14 at the two imbalances, computes gain and
offset from the bridge model, and picks the code whose table gain, scaled from that reading, is nearest the gain
that maps the sensor's span onto +-0.9 V. The span of a sensor off by s is that of the bridge with the arm moved
(1 + s) times as far as for +-20 mV. A fixed-seed draw of 100,000 sensors over +-25 %, with both ends added, is
judged with the transistor gain of the picked code at 27 C and 1.8 V and at the corner's temperature and supply,
and ``gain_error_pct`` is the worst of both. The ends of the spread need gains of 36.0 and 60.0, and where the
part's codes do not reach them the shortfall counts as error.

The settling model holds the output at zero for the bias dead time and then moves it toward the first stage's own
closed-loop value (C3 in reset) with the time constant of the code step. The sequencer releases C3 and C5 on the
sixth clock edge after it is armed (two synchronizer stages and ``HOLD_CYCLES``, read from the RTL), and from then
on the integrator adds its small gain change with its own equivalent time constant. The model's settling time is
taken from the one-period mean of that waveform with the 0.9 mV tolerance of the wakeup bench.

The long records are model figures. The noise record is a 200 s time series at 200 Hz, from a fixed seed, whose
spectrum is the simulated one between 0.5 and 50 Hz and zero outside. The model's integral nonlinearity is taken
over the inputs that give -0.9 to +0.9 V at code 31, from a cubic fit to the seven steps. Because the trimmed output
range is the same at every code, that figure stands for all codes.

Results
   From ``signoff sim signoff/kolbri.toml model --corner C`` of this design, one run per corner (extracted
   multipath amplifiers, other blocks schematic, no mismatch). Figures marked transistors are ngspice readings
   of that run; the others are the model's.

   .. list-table::
      :header-rows: 1

      * - Figure
        - Source
        - tt
        - ss_cold
        - ff_hot
      * - Gain error after trim, worst (``gain_error_pct``, at most 1.5 %)
        - model
        - 0.994 %
        - 0.983 %
        - 1.475 %
      * - Worst error at 27 C and 1.8 V, and at the corner's conditions
        - model
        - 0.994, 0.994 %
        - 0.983, 0.981 %
        - 0.996, -1.475 %
      * - Gain at code 14 read by the tester (27 C, 1.8 V)
        - transistors
        - 45.43
        - 45.43
        - 45.42
      * - Total gain at codes 0, 14 and 31 at the corner
        - transistors
        - 36.08, 45.43, 60.15
        - 36.08, 45.43, 60.13
        - 35.85, 45.14, 59.75
      * - Second-stage gain at the corner
        - transistors
        - 3.0085
        - 3.0086
        - 2.9910
      * - Largest and smallest code step
        - transistors
        - 1.84, 1.50 %
        - 1.84, 1.50 %
        - 1.84, 1.50 %
      * - Settling from EN, model and transistors
        - both
        - 25.97, 26.62 us
        - 30.77, 30.28 us
        - 25.19, 25.34 us
      * - ``settle_agreement_pct`` (at most 20 %)
        - both
        - 2.43 %
        - 1.63 %
        - 0.58 %
      * - Release of C3 and C5 from EN, model and transistors
        - both
        - 23.0, 23.0 us
        - 23.0, 23.0 us
        - 23.0, 23.0 us
      * - First-stage time constant, integrator time constant
        - transistors
        - 3.30, 7.51 us
        - 4.02, 7.33 us
        - 2.71, 6.53 us
      * - Gain added by the integrator
        - transistors
        - 211 ppm
        - 247 ppm
        - 839 ppm
      * - Final output at +20 mV, model and transistors
        - both
        - 0.9088, 0.9088 V
        - 0.9088, 0.9088 V
        - 0.9035, 0.9033 V
      * - Offset from the trim reading, input-referred
        - model
        - 0.03 uV
        - 0.003 uV
        - 0.05 uV
      * - Ripple after the release, input-referred at code 14
        - transistors
        - 7.8 uVpp
        - 9.3 uVpp
        - 5.2 uVpp
      * - Noise over 0.5 to 50 Hz, code 0 (.noise estimate)
        - transistors
        - 50.6 nV/rtHz
        - 46.8 nV/rtHz
        - 58.3 nV/rtHz
      * - White level and 1/f corner fitted from 0.5 to 500 Hz
        - model
        - 28.1 nV/rtHz, 25 Hz
        - 26.7 nV/rtHz, 23 Hz
        - 29.8 nV/rtHz, 31 Hz
      * - RMS of the 200 s record, and of the spectrum over the band
        - model
        - 351, 356 nV
        - 324, 329 nV
        - 404, 410 nV
      * - Integral nonlinearity over +-0.9 V
        - model
        - 0.0003 %
        - 0.00005 %
        - 0.0120 %

   The gains of every code are read with C3 in reset. Running, the integrator adds 211 to 839 ppm of gain at code
   14 at the corner's own conditions. It was not measured at the trim conditions, so the model does not credit
   the ff_hot figure with the part of it that would offset the second stage's drift.

   The settling times and final values of the transistor wake-up are those of the wakeup bench at every corner
   (26.6, 30.3 and 25.3 us in the README). The offsets are those of the nominal circuit, since the model bench
   draws no mismatch. ``python3 -m model.records`` on the same three run folders, which is what ``make
   model_records`` runs after the bench, gives a worst gain error of 0.995, 0.983 and 1.475 % over a million
   sensors and a one-hour record RMS of 354, 327 and 407 nV against 356, 329 and 410 nV from the spectrum.

   .. image:: plots/model_trim_ff_hot.png

   The plot is drawn by ``doc/plots/model_trim.py`` from the ff_hot run of ``make plots``, whose commit is in
   its title. Each slanted band is one code, and the corner's conditions shift every band down by the drift of
   the second stage's gain.

   .. image:: plots/model_gain_ff_hot.png

   ``doc/plots/model_gain.py`` draws the gain of every code from the same folder, at both conditions, with each
   code's distance from the table scaled at code 14. The table holds within 0.17 % at every code, so the trim's
   own error stays near half the largest step (0.92 %).

   .. image:: plots/model_noise_tt.png

   ``doc/plots/model_noise.py`` draws the spectrum of the tt run of ``make plots`` with the model's white level and
   1/f corner. The band of the specification is shaded. Above about 500 Hz the estimate rises as the first stage's
   loop gain falls, so the fit stops there.

Second-stage gain below 3.000 at ff_hot
   The gain after trim is met at ff_hot with 0.025 % to spare. The model bench shows why: at code 14 the total gain
   falls 0.63 % from the trim conditions to ff_hot, where the plan budgets 0.2 %, and almost all of it is the
   second stage, whose closed-loop gain is 3.0083 at 27 C and 1.8 V and 2.9910 at 95 C and 1.98 V on the ff
   process. Two short gain runs at code 14 on the ff process, read by hand from copies of the gain deck, put it
   mostly on temperature: 3.0083 at 27 C and 1.98 V, 2.9975 at 95 C and 1.8 V. R3 and R4 are built from the same
   unit, so their ratio does not move, and the loss is the second stage's loop gain when hot. The architecture
   asks for at least 3.000 at every corner, so the second stage needs more loop gain at ff_hot; the second stage
   is not changed here.

Readings that sampled the arm's edge
   The first gain run moved the arm by an expression of time alone, which gives the transient no breakpoint, so
   a reading window could take in part of the next level. Code 31 read 56.7 instead of about 60 and the model
   printed a gain error of 7.4 % at tt. A PWL source that only marks the edges now gives the transient its
   breakpoints.

Arm set from a node voltage
   A resistor set from the voltage of a PWL source would have placed the breakpoints by itself, but with it the
   power-down operating point at t = 0 failed gmin and source stepping on the extracted core at tt, and the
   transient operating point stopped on a singular matrix. The arm follows time instead.

Time constant shortened by long steps
   With the 2 us time step that the gain run uses, Gear integration damped the step from code 13 to code 14 and
   the fitted time constant at tt was 2.73 us, against 3.17 us with 1 us steps and about 3.3 us in the wake-up.
   Breakpoints every 0.5 us over the first 10 us of that step give 3.30 us.

Model settling short at ff_hot
   The first model let the output settle to the first stage's value with C3 in reset. At ff_hot it predicted
   21.2 us against 25.3 us on transistors (16.5 %), because the integrator, once released at 23 us, adds 839 ppm
   of gain (0.76 mV at the output) and the transistors settle to that. The model now takes the release time from
   the sequencer and the integrator's gain change and time constant from a release of C3 in the gain run, and
   predicts 25.2 us.

Nonlinearity of lagging steps
   With 40 us steps at code 31, the readings at ss_cold still lagged by about 20 uV, and by different amounts
   where a step came from another level, so the model read 0.0108 % there, and 0.0048 % with the sweep's own
   +-12 mV readings left out of the fit. Steps of 60 us, with only the seven stepped levels in the fit, read
   0.00005 %.

CPU time
   ngspice used 341, 390 and 367 CPU-seconds at tt, ss_cold and ff_hot in the runs above (5.7, 6.5 and 6.1
   minutes), on a machine shared with other simulations. By the wall time of each ngspice run, the wake-up deck
   took 220 to 245 s, each gain run 60 to 75 s, the noise run about 20 s and the start-up run about 5 s. tt has
   one gain run, because its conditions are the trim's. The planted fault below reruns the bench at every corner,
   which adds about the same again to a whole sign-off run.

Sequencer image not found from a clone under /tmp
   A clean-clone CI run in a folder made by mktemp (``/tmp/ci5.8ukR/...``) failed the model rows: the wake-up
   deck's log read "Unable to open input file" for ``/tmp/ci5.8ukr/.../sequencer.vvp``. ngspice lower-cases
   the d_cosim ``sim_args`` path, so the sequencer never ran; at tt the run hung until signoff's time-out, and
   at ss_cold and ff_hot the integrators were never released. The bench now copies the image into each run
   folder and names it ``../sequencer.vvp``, relative to the deck folders, and it counts "Unable to open" in a
   log as a failed run. From a clone in ``/tmp/MxTest.52fQ``, ``signoff sim signoff/kolbri.toml model --corner
   tt`` then read 0.99446 % and 2.43006 %, as before.

Planted fault ``gain_taps_exchanged``
   ``tests/faults/gain_taps_exchanged.patch`` exchanges taps 14 and 15 of the string's A side in the bus list of
   the tap gates. On a patched copy, ``signoff sim signoff/kolbri.toml model --corner tt`` read a gain error of
   2.44 % (the tester reads 45.84 at code 14, and codes 14 and 15 differ by 0.00005 %), so the
   ``gain_after_trim`` row fails. Settling still agreed within 2.3 %.

Simulation
----------

False operating point with device bypass
   ``bypass=1`` cut the wake-up run time by a third, but it let ngspice accept a DC point that is no solution:
   ``enb`` sat at 0.72 V with EN at VDD and the noise bench printed 5e12 nV/rtHz. The option is not used.

XSPICE time-step control
   ngspice cuts trtol to 1 whenever XSPICE devices are present, which doubled the wake-up run. ``xtrtol=7``
   restores the usual truncation-error control.

DC sweep of the whole macro
   A .dc sweep of the input with the choppers held needed gmin stepping at every point and took about half an
   hour per corner. The linearity bench steps the input in a transient instead, with C3 and C5 held in reset.

Linearity steps too short
   Once C1 was enlarged, the first stage with C3 in reset settles with a time constant of 3 to 4 us, and steps
   of 10 us left part of each step unsettled: the bench read 0.51% at ss_cold. Steps of 4 mV held for 40 us read
   0.0007% there.

False bias overshoot from trapezoidal integration
   The startup bench showed the bias output 14% above its final value for 10 us after EN, with every node
   voltage already settled, and the error vanished at the next breakpoint of an unrelated source. It was a
   standing error of the trapezoidal rule, not a circuit effect. Every run uses Gear integration
   (``method=gear`` in ``signoff/kolbri.toml``), and the start-up time at tt fell from 10.0 to 6.6 us.

Stability bench's operating point with a faulty second stage
   In the clean-clone run ci13 the planted fault ``stage2_miller_crossed`` was not caught: at ss_cold the
   stability bench on the faulty copy gave no figure, because its 200 us transient operating point stopped
   with too small a time step, while tt and ff_hot read 24.3 and 18.7 deg. A scratch copy of that run deck
   with the supplies ramped over the transient's first 20 us (``optran 0 1 1 1u 200u 20u``) read 33.1 deg
   there, and so did one with 1e12 Ohm shunts on every node, while a finer step (0.1 and 0.2 us), a longer
   transient (400 us), a shorter one (50 us), gmin stepping first and trapezoidal integration all stopped the
   same way. The bench now ramps the supplies. On the design it reads 52.95, 55.94 and 50.55 deg for the first
   stage and 85.82, 92.14 and 75.88 deg for the second, the same to every printed digit as before, and the
   faulty copy reads 24.3, 33.1 and 18.7 deg (``signoff sim signoff/kolbri.toml stability`` on each).

Run time of the macro's transients
   A scratch copy of the tt sample 1 mismatch deck of ci14, run for 40 us, spent 68 of its 90 s loading the
   devices, with about five Newton iterations a time point. With the gain string's 81 decoder cells replaced by
   fixed sources the same copy took 65 s instead of 95 s, although the decoder holds only about a sixth of the
   transistors, and its inputs are static in every bench. The decoder was therefore moved into the synthesized
   logic (``rtl/sequencer.sv``), combinational on CODE and EN, with sel and selb as 64 ports of the string. The
   macro runs it in Icarus with the sequencer, the supply bench in its gate-level netlist (112 cells, against 29
   without it), and the benches that run the analog core alone take ``build/spice/code_decoder.spice``, a
   behavioural stand-in of the same function written by ``spice/code_decoder.py``. With it, and a 200 ns step
   limit, two tt mismatch samples took 146 CPU-seconds each against about 265 before (``signoff sim
   signoff/kolbri.toml mismatch --corner tt --samples 2``). The wakeup deck also runs with a 200 ns step limit,
   162 against 207 CPU-seconds at tt, with the settling time 26.54 against 26.56 us and the energy unchanged.
   In the supply deck the same change saved only 3 % (253 against 262 CPU-seconds at tt), so it keeps 50 ns.
   On the new netlists at tt the noise read 50.50 and 47.58 nV/rtHz and the phase margins 52.95, 85.82 and
   91.02 deg, as in ci14 to every printed digit, and the model's gain error after trim 0.9944 % against
   0.9945 %. The mismatch samples of A1A and A1B are the same as before (the first-stage ripple of tt samples
   1 and 2 read 2.92 and 2.96 uVpp against 2.93 and 2.94), but the kit cells draw their mismatch in the order
   of the deck, and the decoder's cells came before the second stage, so A2 now draws other samples and the
   offsets moved (tt sample 1 from 20.4 to 54.7 uV, sample 2 from 64.6 to 15.6 uV).

Trapezoidal integration in the mismatch deck
   Trapezoidal integration took about 40 % off a mismatch run, but it read the ripple of tt sample 9 at 2.80
   uVpp, where Gear with the default tolerance read 3.24 and Gear with ``reltol=1e-4``, the reference, 3.40
   (trapezoidal with ``reltol=1e-4`` 3.43). The offsets agreed within 0.7 uV. The deck keeps Gear.

Bus ports of the gain string
   The string's select lines were first drawn as two bus pins, ``sel[31:0]`` and ``selb[31:0]``. xschem writes a
   bus pin's bits with commas between them, and ngspice connected only the first three entries of such a list
   (checked on a small deck of 32 resistors), so the other tap gates floated and the operating point failed.
   The string has one pin a bit.

Clamped select sources
   The first stand-in decoder clamped each input to a fraction of the supply with ``min`` and ``max``. EN sits at
   a rail in every bench, exactly where the clamp has its kinks, and the Newton iterations chattered there: the
   model's gain deck lost its operating point and a tt mismatch sample stopped at the release with too small a
   time step. Each select line is now a plain product of the node voltages scaled by ``vdd``. The operating
   points of the decks with EN low now need dynamic gmin stepping, which completes (they needed none with the
   decoder cells), and the mismatch deck still refuses the transient fallback.

Model wake-up deck
   The model's transistor wake-up used to run as long as the wakeup bench, to 113 us, only to read the first
   stage's ripple after the loops had settled. That ripple is read by the mismatch bench on every sample, so
   the model no longer reads it, and its deck stops at 74 us. On the runs of ci14 the settling time read at 70
   us agreed with the one read at 113 us within 0.02 us at every corner, while a stop at 60 us moved it by
   0.22 us at ss_cold. The model's measure refuses a run that ends less than 36 us after settling.

Enable edge in the stand-in decoder
   In the clean-clone run ci15 (commit b5d6ad3) the model's gain deck at ff_hot stopped at EN's edge (1.0018 us)
   with too small a time step, and a scratch copy of that deck did the same. The stand-in passed EN's edge to
   every select line at once. It now passes EN through a 1 ns low-pass, about one gate delay, and the same
   copy ran to its end; its operating point no longer needed gmin stepping either.

Earlier release in the mismatch deck
   The mismatch deck released the integrators on the fourth CLK edge, 16.9 us after EN. Scratch copies of the
   ci16 run decks of samples 1, 4 and 5 at each corner (the worst offset and the worst ripple of each corner among
   them) released on the second edge, 8.9 us after EN, where the bias has settled at every corner (7.7 us at
   ss_cold at most), and read the same offset within 0.011 uV and the same ripple within 0.2 %. The deck now
   releases on the second edge, which shortens every run by 8 of its 117 us.
