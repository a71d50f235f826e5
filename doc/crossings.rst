Crossings
=========

The CI corners put slow transistors with high passives at -40 C and 1.62 V (``ss_cold``), and fast
transistors with low passives at 95 C and 1.98 V (``ff_hot``). The specification's ranges allow other
combinations, so ``make crossings`` runs the shortest bench of each block once at four more of them. It then
runs the wake-up with CLK at the two ends of its duty range and with the clock stopped after READY. The target
is outside CI. It took 37 minutes with ``JOBS=3`` on an 8-core machine shared with other runs.

Every figure on this page comes from one ``make crossings`` run on the schematic (first-cut transistors,
estimated wire loads, no extraction), through ``sweeps/crossings.toml``, except the hand reruns that are named
as such where they appear. Its limits are the specification's,
except for the clock-stop rows, whose bounds are given below. The ripple loop and the integrator are being
reworked, so the target must be run again on the final design.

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
     - 55.8
     - 55.2
     - 53.6
     - 58.1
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
     - 58.4
     - 377320 (false operating point)
     - 57.4
   * - Input noise, code 31 (``vn_highgain_nv``, stretch)
     - at most 35 nV/rtHz
     - 44.5
     - 55.7
     - 45.3
     - 54.3
   * - Settled output (``vout_v``)
     - 0.88 to 0.92 V
     - 0.9088
     - 0.9067
     - 0.9088
     - 0.9066
   * - Settling from EN (``settle_us``)
     - at most 150 us
     - 25.5
     - 30.1
     - 20.2
     - 31.8
   * - READY after settling (``ready_margin_us``)
     - at least 0 us
     - 93.5
     - 88.9
     - 98.8
     - 87.2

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
     - 93.2
   * - ``tt``
     - 52 %
     - 0.9088
     - 25.8
     - 93.2
   * - ``ss_cold``
     - 48 %
     - 0.9088
     - 29.7
     - 89.3
   * - ``ss_cold``
     - 52 %
     - 0.9088
     - 29.7
     - 89.3
   * - ``ff_hot``
     - 48 %
     - 0.9033
     - 24.2
     - 94.8
   * - ``ff_hot``
     - 52 %
     - 0.9033
     - 24.2
     - 94.8

Every figure equals the one at 50 % to the printed digits (``signoff run signoff/kolbri.toml`` reads 0.9088 V
and 25.8 us at tt, for example). This is expected on the nominal circuit, which has no mismatch. A duty error
leaves a share of Gm4's offset in the baseband until the ripple loop has cancelled it, and the nominal Gm4 has
no offset to leave, so these cases only show that the clock generator, ``clk_ok`` and the sequencer work at
both ends of the range.

On a mismatch sample the duty does matter. Sample 4 of the ``make wakeup_mismatch`` run (ss_cold, code 14, the
worst wake-up of the ten) was rerun from its run deck with only the duty changed. These two reruns are edited
copies of that deck, read with signoff's own .spiceinit, and are not part of either target.

.. list-table::
   :header-rows: 1

   * - Duty
     - ``vout_v`` (V)
     - ``settle_us``
     - ``ready_margin_us``
   * - 48 %
     - 0.8994
     - 123.2
     - -4.2
   * - 50 %
     - 0.9154
     - 140.3
     - -21.3
   * - 52 %
     - 0.9152
     - 140.6
     - -21.6

At 48 % the reading falls by 16.0 mV at the output, about 350 uV at the input, which is more than the whole
offset budget. At 52 % it moves by only 0.2 mV. A plain baseband leak of Gm4's offset would move the reading
by about the same amount in opposite directions at the two ends, so the asymmetry points at something else
in the chopper timing. We have not found it. The settling figures carry the slow ripple-loop tail described in
``doc/design_notes.rst`` and are from 180 us records. The offset and ripple rows are judged at 50 % only, so
this case is listed in ``signoff/pending`` under ``crossings``. A row over ten samples at both duties would cost
about sixty wake-up runs in CI.

Stopped clock
-------------

``benches/clock_stop.sp`` is the wake-up with code 14 and the bridge at +20 mV, whose clock stops low after its
edge at 127 us, about 6 us after READY, and runs again from 143 us. ``measure/clock_stop.py`` finds the stop as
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
     - 120.0
     - 4.0
     - 116.0
     - -0.0003
   * - ``ss_cold``
     - 6.13
     - 120.0
     - 4.0
     - 116.0
     - 0.0002
   * - ``ff_hot``
     - 3.36
     - 120.0
     - 4.0
     - 116.0
     - 0.00001

READY falls 3.4 to 6.1 us after the last clock edge, once the ``clk_ok`` timer has tripped and reset the
sequencer. When the clock returns, the sequencer runs its whole count again, so READY rises 30 cycles
(120 us) after the first new edge, as at wake-up. With the clock stopped the integrators are held in reset and
the output moves by about 0.2 mV at tt, which stays inside the 0.9 mV band, and the reading after the restart
equals the one before the stop to within 0.3 uV.

Findings
--------

Every block works at every crossing in the chopped wake-up, and every row is met except one.

Noise bench at ``ss_cold_low_passives`` (open)
   The noise bench prints 377320 nV/rtHz at code 0 and 45.3 nV/rtHz at code 31. The figure at code 0 comes from
   a false operating point, not from the amplifier's noise. With the choppers held in phase 1, ngspice finds no
   DC solution at this crossing by gmin or source stepping, and its transient fallback ends in a state where the
   Gm5 integrator of every amplifier sits at its rails (0.09 and 1.40 V) and the Gm4 outputs are 0.54 V apart
   around 1.0 V. At ``ss_cold`` the same deck converges by gmin stepping with the integrator at 0.39 V and the
   Gm4 outputs equal at 0.76 V. A ``.nodeset`` that starts the integrator and the Gm4 outputs at mid-range does
   not change the result. The code 31 analysis, which follows in the same run, finds its own DC point by gmin
   stepping, and its figure is in line with the other crossings. These operating points were read from edited copies of the
   run's deck (an ``op`` in place of the two noise analyses), which are not kept in the project.

   The Gm4 outputs high and the integrator at a rail are the signature of an earlier failure at ``ss_cold``
   (see "Gm4 outputs high at ss_cold" in ``doc/design_notes.rst``). Low resistors raise the beta multiplier's
   current, and the Gm5 tail keeps only 0.13 V at ``ss_cold`` already. We have not shown which device leaves
   saturation first, nor whether the railed state is a second DC solution of the held-chopper circuit or only
   where the transient fallback ends. The chopped wake-up at the same crossing settles normally (20.2 us,
   0.9088 V). The crossing needs the slow process with low passives, which no ``at`` on a row of the
   configuration can reach, so the case is listed in ``signoff/pending`` under ``crossings``, for the rework
   of the integrator and ripple loop.

Margins at the crossings
   The first-stage phase margin is lowest at ``ss_cold_low_passives`` (53.6 deg), where the low MIM
   capacitance raises its unity-gain frequency. The noise at ``ff_hot_low_supply`` is 58.4 nV/rtHz, the same
   as at ``ff_hot`` (58.4 at 1.98 V in ``signoff run signoff/kolbri.toml``), so the low supply adds nothing
   there, and the margin to 60 stays small. At ff, 95 C and 1.62 V the second-stage margin is 76.7 deg (75.9 at
   ``ff_hot``) and settling takes 30.1 us (24.2 at ``ff_hot``). Every figure there keeps a wide margin, so no
   row of ``signoff/kolbri.toml`` needs an ``at = {vdd = 1.62}`` at ``ff_hot``.
