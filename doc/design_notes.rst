Design notes
============

Each entry is a failure met while the design was brought up, with its cause and the fix that stands in the
design. Every figure is from the schematic at the corner named. Figures of single blocks come from block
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

Residual offset of the first stage (open)
   The mismatch bench reads up to 742 uV of input offset, almost all from the first stage. In tt sample 7 the
   virtual grounds of Gm5 sit 2.3 mV apart, and o4 carries that difference chopped (+1.6 mV in phase 1, -3.6 mV
   in phase 2), which returns through CH2 as a DC current that the Gm4 signal current must cancel. The
   amplifier behaves as if the differential resistance at o4 were only about 60 kOhm. A Gm5 with twice the tail
   current, a wider pair and cascoded loads raised its DC gain from about 158 to 270 but did not lower the
   offset over three seeds, so it was not kept. The cause of the low resistance at o4 is the next item to find.

Gm5 tail headroom at ss_cold (open)
   The Gm5 tail device keeps only 0.13 V at ss, -40 C, 1.62 V, under the 150 mV that every tail must keep, and
   its current falls from 6 to 4.4 uA there.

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

Extracted operating point at ss_cold (open)
   The mpamp_loop bench on the extracted amplifier converges at ss_cold only through ngspice's transient
   fallback after gmin and source stepping fail, which signoff reports in a note. The schematic converges by
   gmin stepping at the same corner. The phase margin is met either way (55.9 deg extracted, 60.2 deg
   schematic).

Wake-up sequence
----------------

READY before settling on a mismatch sample (open)
   The sequencer raises READY a fixed count after the integrators are released (HOLD_CYCLES 4, SETTLE_CYCLES 24),
   so READY is at 119.0 us from EN on every sample and corner. We check that count with ``make wakeup_mismatch``,
   which runs the wakeup deck on the ten fixed-seed mismatch samples at ss_cold (ss, -40 C, 1.62 V, passives
   high) through ``sweeps/wakeup_mismatch.toml``, at the nominal code 14 and at code 31. The figures below are
   from one such run on the schematic, which took 48 minutes with ``JOBS=2``. At code 31 the +20 mV bridge drives
   the output to about 1.2 V, past the 0.9 V full scale, which the second stage still follows.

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

   On every other sample settling ends by 83.8 us at code 14 and by 101.7 us at code 31 (sample 10), so READY
   follows it by 35.2 us and 17.3 us or more. Sample 4 is the exception at both codes, and SETTLE_CYCLES does
   not hold there.

   The cause is the ripple-reduction loop. Sample 4 at code 14 was rerun from the run's own deck, once with
   ``rrl_rst`` held high and once as built to 400 us, both with the nodes between the blocks saved. These two
   reruns were edited copies of the run's deck, read with signoff's own .spiceinit, and are not kept in the
   project. With the ripple loop
   held in reset the output is within 0.9 mV of its final value 72 us after EN. As built, the C5 integrator of
   A1B has to move from -115 mV to +390 mV to cancel the Gm4 offset current of that sample, and it gets there
   with a time constant of about 50 us, where the plan budgets about 20 us at ss_cold. The first-stage output
   follows it by 1.5 mV (4.5 mV at the output) as it goes. The wakeup deck stops at 180 us, before this tail
   has died out, so its final value is taken early. Run to 400 us, the same sample settles 183.7 us after EN,
   over the specification's 150 us, and READY comes 64.7 us early.

   More settle cycles cannot mend this within 150 us, so SETTLE_CYCLES stays at 24 and the ripple loop's time
   constant at ss_cold must come down in its rework. The case stands in ``signoff/pending`` until
   ``make wakeup_mismatch`` shows READY after settling on every sample at both codes. Once it does, the 180 us
   record must be checked against a longer run of the worst sample.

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
