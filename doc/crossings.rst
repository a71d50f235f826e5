Crossings
=========

The CI corners put slow transistors with high passives at -40 C and 1.62 V (``ss_cold``), and fast
transistors with low passives at 95 C and 1.98 V (``ff_hot``). The specification's ranges allow other
combinations, so ``make crossings`` runs the shortest bench of each block once at four more of them. It then
runs the wake-up with CLK at the two ends of its duty range and with the clock stopped after READY. The target
is outside CI. On the current design it took 12.3 minutes and 56.5 CPU-minutes with ``JOBS=6`` on an 8-core
machine, beside ``make plots`` for most of that time.

Every figure on this page comes from one ``make crossings`` run through ``sweeps/crossings.toml`` on the
schematic of the current design (commit a48a44b: the one-speed ripple loop with its sample-and-hold, the
NMOS-only CH1 with its dummies, SETTLE_CYCLES 20, estimated wire loads, no extraction), except the hand reruns
that are named as such where they appear, which were made on earlier designs. Its limits are the
specification's, except for the clock-stop rows, whose bounds are given below.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ``ss_cold_typical_passives``
     - ss
     - -40 C
     - 1.62 V
     - typical
   * - ``ff_hot_low_supply``
     - ff
     - 95 C
     - 1.62 V
     - low
   * - ``ss_cold_low_passives``
     - ss
     - -40 C
     - 1.62 V
     - low
   * - ``ff_hot_high_passives``
     - ff
     - 95 C
     - 1.62 V
     - high

The first crossing separates slow and cold transistors from the passives, which ``ss_cold`` runs high. The
second is ``ff_hot`` at the low supply, where the fast devices have the least headroom. The last two set the
passives against the transistors, both at the low supply. A low res_high_po raises the beta multiplier's
current and a low MIM capacitance raises every loop's unity-gain frequency, so the slow transistors get more
current and faster loops than they are sized for. The fast transistors get high passives, which lower the bias
current and slow the loops.

Benches
-------

.. list-table::
   :header-rows: 1

   * - Block
     - Bench
     - Figures
   * - Bias
     - ``startup``
     - ``start_us``
   * - First stage (both multipath amplifiers and the R1 string) and second stage
     - ``stability``
     - ``pm_a1_deg``, ``pm_a2_deg``, ``pm_cmfb_deg``
   * - First and second stage, held-chopper noise
     - ``noise``
     - ``vn_lowgain_nv``
   * - Whole chain with the clock generator and the sequencer
     - ``wakeup``
     - ``vout_v``, ``settle_us``, ``ready_margin_us``

The noise bench takes about a minute and a half at tt, so it is included. The offset and ripple benches need ten
mismatch samples a corner and are left to CI.

Results at the crossings
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ``ss_cold_typical_passives``
     - ``ff_hot_low_supply``
     - ``ss_cold_low_passives``
     - ``ff_hot_high_passives``
   * - Bias start-up (``start_us``)
     - at most 20 us
     - 7.72
     - 6.80
     - 7.76
     - 6.66
   * - Phase margin, first stage (``pm_a1_deg``)
     - at least 45 deg
     - 56.9
     - 53.6
     - 55.2
     - 56.8
   * - Phase margin, second stage (``pm_a2_deg``)
     - at least 45 deg
     - 87.3
     - 76.7
     - 81.7
     - 88.2
   * - Phase margin, CMFB (``pm_cmfb_deg``)
     - at least 45 deg
     - 90.8
     - 89.0
     - 89.4
     - 92.0
   * - Input noise, code 0 (``vn_lowgain_nv``)
     - at most 60 nV/rtHz
     - 47.2
     - 56.6
     - 47.7
     - 55.4
   * - Input noise, code 31 (``vn_highgain_nv``, stretch)
     - at most 35 nV/rtHz
     - 44.5
     - 53.8
     - 45.2
     - 52.2
   * - Settled output (``vout_v``)
     - 0.88 to 0.92 V
     - 0.9088
     - 0.9067
     - 0.9088
     - 0.9066
   * - Settling from EN (``settle_us``)
     - at most 150 us
     - 25.8
     - 29.7
     - 20.4
     - 31.6
   * - READY after settling (``ready_margin_us``)
     - at least 0 us
     - 77.2
     - 73.3
     - 82.6
     - 71.4

Noise is a .noise estimate with the choppers held in one phase and the Gm4 pairs' 1/f terms removed. Every
other figure is from a transient or an .ac run on transistors.

Clock duty
----------

The wakeup deck takes the clock's high time as the parameter ``duty`` (0.5 by default), and the target runs it at
0.48 and 0.52 at the three CI corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Duty
     - ``vout_v`` (V)
     - ``settle_us``
     - ``ready_margin_us``
   * - ``tt``
     - 48 %
     - 0.9088
     - 25.8
     - 77.2
   * - ``tt``
     - 52 %
     - 0.9088
     - 25.7
     - 77.3
   * - ``ss_cold``
     - 48 %
     - 0.9088
     - 29.7
     - 73.3
   * - ``ss_cold``
     - 52 %
     - 0.9088
     - 29.7
     - 73.3
   * - ``ff_hot``
     - 48 %
     - 0.9033
     - 24.1
     - 78.9
   * - ``ff_hot``
     - 52 %
     - 0.9033
     - 24.1
     - 78.9

At each corner the two duties give the same reading to 0.01 mV and the same settling to 0.06 us. This is expected on the nominal
circuit, which has no mismatch. A duty error leaves a share of Gm4's offset in the baseband until the ripple
loop has cancelled it, and the nominal Gm4 has no offset to leave, so these cases only show that the clock
generator, ``clk_ok`` and the sequencer work at both ends of the range.

On a mismatch sample the duty can matter, so the worst wake-up of an earlier ``make wakeup_mismatch`` run (ss_cold,
code 14, sample 6, on the design before the ripple loop's speed switch) was rerun from its run deck with only the
duty changed. The 3-sigma case of ``make wakeup_tail`` runs at 48 % and 52 % on every design. These two reruns are edited copies
of that deck, read with signoff's own .spiceinit, on the schematic, and are not part of either target.

.. list-table::
   :header-rows: 1

   * - Duty
     - ``vout_v`` (V)
     - ``settle_us``
     - ``ready_margin_us``
   * - 48 %
     - 0.9089
     - 69.1
     - 49.9
   * - 50 % (the target's own run)
     - 0.9082
     - 72.9
     - 46.1
   * - 52 %
     - 0.9083
     - 73.9
     - 45.1

At 48 % the reading rises by 0.69 mV at the output, about 15 uV at the input, and at 52 % by 0.17 mV, about
4 uV at the input. READY follows settling by 45 us or more at both ends. With the first ripple loop, the same
kind of hand rerun of sample 4 of the earlier ``make wakeup_mismatch`` run moved the reading by -16.0 mV at the
output (about 350 uV at the input) at 48 % and by -0.2 mV at 52 %. That asymmetry was never explained. The
ripple-loop budget in ``doc/design_notes.rst`` names one path, a difference between the durations of ph1 and
ph2 acting on the triangle at C5, which then reached the Gm8 gates and now stops at the hold. These reruns do
not separate the causes. The offset and ripple rows are judged at 50 % only, and a row over ten samples at both
duties would cost about sixty wake-up runs in CI, so the duty stays a hand check, whose worst effect is now
about 5 % of the 300 uV offset limit.

Stopped clock
-------------

``benches/clock_stop.sp`` is the wake-up with code 14 and the bridge at +20 mV, whose clock stops low after its
edge at 111 us, about 6 us after READY, and runs again from 127 us. ``measure/clock_stop.py`` finds the stop as
the longest pause between clock edges and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Bound
   * - ``ready_fall_us``
     - READY falling edge after the last clock edge
     - at most 8 us (two chopper periods)
   * - ``ready_again_us``
     - READY rising edge after the first clock edge of the restart
     - printed
   * - ``settle_again_us``
     - Output within 0.9 mV of its final value (one-period mean) after the restart
     - printed
   * - ``ready_again_margin_us``
     - ``ready_again_us`` less ``settle_again_us``
     - at least 0
   * - ``reading_shift_mv``
     - Final reading less the reading over the period before the stop
     - within 0.9 mV

A ``settle_again_us`` of 4 us is the first whole chopper period after the restart, so the output did not leave
the 0.9 mV band at all.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``ready_fall_us``
     - ``ready_again_us``
     - ``settle_again_us``
     - ``ready_again_margin_us``
     - ``reading_shift_mv``
   * - ``tt``
     - 4.80
     - 104.0
     - 4.0
     - 100.0
     - -0.0001
   * - ``ss_cold``
     - 6.13
     - 104.0
     - 4.0
     - 100.0
     - -0.0005
   * - ``ff_hot``
     - 3.36
     - 104.0
     - 4.0
     - 100.0
     - -0.0005

READY falls 3.4 to 6.1 us after the last clock edge, once the ``clk_ok`` timer has tripped and reset the
sequencer. When the clock returns, the sequencer runs its whole count again, so READY rises 26 cycles
(104 us) after the first new edge, as at wake-up. With the clock stopped the integrators are held in reset, and
the reading after the restart equals the one before the stop to within 0.6 uV.

Findings
--------

Every block works at every crossing, and every row is met. The noise row at the two slow, cold crossings was
first missed through a false operating point of the bench, which the bench now avoids, and in this run the
bench read 47.2 and 47.7 nV/rtHz there directly.

Noise bench at the two ss, -40 C crossings
   The noise bench prints 8782 nV/rtHz at code 0 at ``ss_cold_typical_passives``, of which the switch group
   (CH1, CH2 and the tap gates) gives 8156, and 186 nV/rtHz at ``ss_cold_low_passives``, of which the switches
   give 180. ``ss_cold`` itself, with high passives, reads 47.0 nV/rtHz (``signoff sim`` on the same schematic,
   ``doc/design_notes.rst``). The two figures come from false operating points, not from the amplifier's noise.
   With the choppers held in phase 1 and the ripple loop in reset, ngspice finds no DC point at either crossing
   by gmin or source stepping, except for the code 31 analysis at low passives, which converges by true gmin
   stepping and reads 45.2. It then falls back to a transient of 10 us in steps of 100 ns, its default
   ``optran`` setting, and takes the last point as the operating point whether or not the circuit has settled.

   The operating points below were read from edited copies of the crossings' run decks, read with signoff's
   .spiceinit, with an ``op`` and a listing of every MOS device's bias in place of the noise analyses. They
   are not kept in the project. The ``ss_cold`` copy differs from them only in its passives. The columns are A1A
   of the code 0 amplifier. A1B is the same, since the bench has no mismatch and equal inputs.

   .. list-table::
      :header-rows: 1

      * - Node (V)
        - ``ss_cold``, gmin stepping
        - typical passives, fallback
        - low passives, fallback
        - typical passives, 2 ms transient
      * - CH1 inputs and outputs (inp and tap, the Gm4 gates)
        - 0.600, 0.600
        - 0.600, 0.581
        - 0.600, 0.599
        - 0.600, 0.600
      * - o4p, o4n
        - 0.757, 0.757
        - 1.193, 0.719
        - 0.783, 0.768
        - 0.762, 0.762
      * - vgp, vgn (Gm5 gates)
        - 0.757, 0.757
        - 1.183, 0.964
        - 1.019, 1.014
        - 0.762, 0.762
      * - intp, intn
        - 0.334, 0.338
        - 0.246, 1.186
        - 0.151, 0.186
        - 0.336, 0.340
      * - Gm5 tail (VDD 1.62)
        - 1.426
        - 1.607
        - 1.612
        - 1.438
      * - Gm6 tails, A and B
        - 1.132, 1.134
        - 1.092, 1.596
        - 0.985, 1.012
        - 1.146, 1.149
      * - Gm4 load cascode gate, common-mode reference
        - 0.736, 0.763
        - 0.754, 0.764
        - 0.773, 0.774
        - 0.743, 0.768
      * - Hold nodes (hp, hn, equal to the C5 outputs)
        - 1.300
        - 1.307
        - 1.321
        - 1.310

   At typical passives the fallback leaves o4p and o4n 0.47 V apart. Gm5 is fully steered (M5A carries 13 nA,
   M5B 2.7 uA) and its tail transistor has 13 mV across it, the integrator outputs sit near their rails, the B
   side of Gm6 is off (0.6 nA), and the common-mode sense device on o4p is off. The LFP no longer trims the
   follower, whose output sits 19 mV below its input. At low passives o4p and o4n are only 15 mV apart, but
   both Gm5 gates sit 0.24 V above them, the Gm5 tail transistor has 8 mV across it, and both integrator
   outputs are low, where the Gm5 loads carry 22 nA against the 1 uA of the pair. The ripple loop is in
   reset in this bench and its hold nodes are equal, so it takes no part. CH1 is on with no voltage across it.

   Neither point is a DC solution. In phase 1 the CH2 switches connect o4p to vgp and o4n to vgn, yet at
   typical passives they carry 0.6 uA and 1.4 uA with up to 0.25 V across them, and at low passives 0.8 to
   0.9 uA each. The Gm5 gates take no current, so that current charges C3: the plates of C3 are still moving
   when the 10 us fallback stops. The small-signal model about such a point has CH2 switches with up to 0.25 V
   across them and one half off, and an LFP without gain, which is why the switch group dominates the estimate.
   An edited copy of the typical-passives deck with ``optran 1 1 1 1u 2m 0`` in its control section lets the
   fallback run for 2 ms. It then ends at a settled point like the one that gmin stepping finds at ``ss_cold``
   (last column), with no current through CH2, and the bench reads 47.2 nV/rtHz at code 0, with the switches at
   9.4, and 44.5 at code 31. The same change at low passives ends with o4p and o4n equal at 0.768 V and the
   integrator outputs at 0.340 and 0.344 V, and the bench reads 47.7 nV/rtHz at code 0, with the switches at
   9.4, and 45.2 at code 31. Both figures meet the 60 nV/rtHz row, and they sit with the 47.0 at ``ss_cold``.

   So the railed states are where ngspice's transient fallback stops, not a second DC solution of the
   held-chopper circuit. They carry current into C3, and the same transient, run on from the same start,
   reaches the settled point. The circuit is not at fault. C3's plates are set at DC only through the
   high-impedance Gm4 and Gm5 common-mode loops, the same nodes that leave the extracted amplifier unsettled at
   ``ss_cold`` (``doc/design_notes.rst``). Why gmin and source stepping fail at these two crossings and not at
   ``ss_cold`` was not traced.

   The held-chopper benches (noise, stability and mpamp_loop) now skip gmin and source stepping and take a
   200 us transient operating point (``optran 0 0 0 1u 200u 0``), because the extracted amplifier met the same
   failure at ``ss_cold`` itself (``doc/design_notes.rst``). With that deck, ``signoff sim sweeps/crossings.toml
   noise --corner ss_cold_typical_passives,ss_cold_low_passives`` reads 47.2 and 47.7 nV/rtHz at code 0 (switch
   group 9.4 at both) and 44.5 and 45.2 at code 31, on the schematic. The run of this page gives the same
   figures.

Margins at the crossings
   The first-stage phase margin is lowest at ``ff_hot_low_supply`` (53.6 deg), against 50.5 deg at ``ff_hot``
   in ``signoff sim`` on the extracted core, so the low supply costs nothing there. The noise at
   ``ff_hot_low_supply`` is 56.6 nV/rtHz against 58.2 at ``ff_hot`` on the extracted core, and the margin to 60
   stays small. At ff, 95 C and 1.62 V the second-stage margin is 76.7 deg and settling takes 29.8 us (24.2 at
   ``ff_hot``). Every figure there keeps a margin, so no row of ``signoff/kolbri.toml`` needs an
   ``at = {vdd = 1.62}`` at ``ff_hot``.

After the tap decoder moved into the logic
-------------------------------------------

``make crossings JOBS=4`` was run again on commit bd1d032, with the tap decoder in the synthesized logic and the
benches' stand-in decoder, beside another sweep. Every row was met at every crossing. The worst figures were a
bias start-up of 7.76 us (``ss_cold_low_passives``), phase margins of 53.59, 76.75 and 89.03 deg for the first
stage, the second stage and its CMFB (all at ``ff_hot_low_supply``), 56.60 nV/rtHz of noise at the lowest gain
(``ff_hot_low_supply``), settling 31.62 us after EN with READY 71.38 us later (``ff_hot_high_passives``), READY
low 6.13 us after the clock's last edge (``ss_cold``), and a reading after the clock's restart within 0.00054 mV of
the one before.
