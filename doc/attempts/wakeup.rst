Wake-up attempts
================

The target is READY at most 60 us after EN at every corner, still after the output has settled on every
mismatch sample and on a 3-sigma part, with 12 us of margin at ss_cold. The first design raised READY 119 us
after EN. The runs of attempts 1 to 3 are scratch copies of the wakeup deck on the schematic at ss_cold, code
14, with a floating current source of 0.35 uA between the Gm4 outputs of A1A (a differential offset current of
0.7 uA, the plan's 3 sigma). Settling is from EN, as the wakeup bench reads it. The mechanism behind each result
is in ``doc/design_notes.rst`` (wake-up in 60 us).

Attempt 1: a wider ripple loop for the first cycles
---------------------------------------------------

The plan's two-speed loop: a coupling capacitor two to four times larger while ``rrl_fast`` is high, with the
rest of the first design as it was (release 19 us after EN).

.. list-table::
   :header-rows: 1

   * - Coupling capacitance in the fast cycles
     - Settling
   * - 4 pF (one speed)
     - 58.9 us
   * - 8 pF
     - 56.8 us
   * - 12 pF
     - 58.6 us
   * - 17 pF
     - 69.9 us

No gain. The loop is sampled once a period through the sample-and-hold, and was already near its fastest
setting without ringing.

Attempt 2: a damped sampled loop and a faster LFP
-------------------------------------------------

Hold capacitors of 0.3 pF in place of 1 pF, R6 of 200 to 400 um in place of 750 um, and three quarters of the
coupling capacitance switched out 6 cycles after the release (a quarter in the design as built, for the ripple
after READY). Settling for the two signs of the offset:

.. list-table::
   :header-rows: 1

   * - Design
     - Release
     - +0.35 uA
     - -0.35 uA
     - First-stage phase margin at tt
   * - R6 200 um
     - 23 us
     - 44.7 us
     - 50.3 us
     - 45.3 deg
   * - R6 300 um
     - 23 us
     - 48.6 us
     - 56.6 us
     - 51.9 deg
   * - R6 400 um
     - 23 us
     - 51.8 us
     - 60.6 us
     - 55.0 deg
   * - R6 300 um, hold of 3 cycles
     - 19 us
     - 44.9 us
     - 53.4 us
     - 51.9 deg

With R6 of 300 um, a hold of 3 cycles and SETTLE_CYCLES 10, READY came 59 us after EN. On the extracted core
the mismatch samples then settled up to 52.8 us after EN at tt (code 14) and up to 65.4 us at ss_cold (code
31), so READY came before settling on 9 of the 10 samples at code 31. The 3-sigma case of ``make wakeup_tail``
(a 5.47 mV offset at one Gm4 gate, schematic) settled up to 55.6 us at code 14 and 72.3 us at code 31, at 52%
clock duty. With a hold of 3 cycles the HFP has not settled at the release, and the model's settling time
disagreed with the extracted core's by 24% at ss_cold, so the hold went back to 4 cycles (SETTLE_CYCLES 16,
READY 87 us). The extracted core then still overshot by 1.2 mV at ss_cold 10 to 15 us after the release and
settled 40.2 us after EN, against 30.6 us in the model (23.9%, against the 20% of ``model_agreement``), the
3-sigma case settled up to 77.1 us at code 31, and the first five mismatch samples at ss_cold up to 66.6 us.
R6 of 300 um was dropped for the model's row, and the hold capacitors and the two speeds were kept.

Attempt 3: the phase of the ripple loop's steps
-----------------------------------------------

The output's error during the wake-up is the LFP integrator's DC level, which the first half period after the
release and each step of the held drive move. Two changes of that phase, with R6 of 250 to 750 um:

.. list-table::
   :header-rows: 1

   * - Change
     - Settling
   * - Sample in ph2 and hold in ph1 (R6 300 and 400 um)
     - 64.7 to 66.6 us
   * - C3 released a quarter period after the clock edge through an RC delay (R6 250 um)
     - 67.8 us

Both were worse and were dropped.

Result
------

With R6 750 um, 0.3 pF hold capacitors, two speeds and HOLD_CYCLES 4, ``make wakeup_tail`` on the schematic
settles up to 62.8 us after EN at code 14 and up to 84.7 us at code 31 (52% duty, +3 sigma), and ``make
wakeup_mismatch`` on the extracted core settles up to 68.6 us at code 14 (ss_cold, sample 6, the worst of the
three corners) and up to 89.5 us at code 31 (ss_cold, sample 6). SETTLE_CYCLES is 19, so READY comes 99 us after
EN, 14.3 us after the slowest 3-sigma case and 9.5 us after the slowest mismatch sample, which is less than the
plan's 12 us. The 0.3 pF hold capacitors then went back to 1 pF, on a wrong guess about 32 uVpp of ripple on
one ss_cold sample that stayed when they did (``doc/design_notes.rst``), and the narrow band keeps three
quarters of Cc. The
sweeps were not run again on that design, whose ripple loop is the first design's apart from the switched
quarter of Cc. The wake-up is 20 us shorter than the first design's 119 us, and the 60 us target stays open in
``signoff/pending`` with these figures.

The speed switch on the design as built
---------------------------------------

``make wakeup_tail`` was run on the design of commit a84abff (1 pF hold capacitors, a quarter of Cc switched out
6 cycles after the release, SETTLE_CYCLES 19), once as it is and once from a scratch copy whose sequencer keeps
``rrl_fast`` high through the whole run, so the loop stays in its wide band with all of Cc. The copy's measure
left out the step at the switch, which it has no fall to read. Settling from EN, 3-sigma Gm4 offset in A1A,
ss_cold, schematic:

.. list-table::
   :header-rows: 1

   * - Code, CLK duty, sign
     - Switch working
     - ``rrl_fast`` held high
   * - 14, 48%, +
     - 63.8 us
     - 63.3 us
   * - 14, 48%, -
     - 63.4 us
     - 62.9 us
   * - 14, 52%, +
     - 79.7 us
     - 78.7 us
   * - 14, 52%, -
     - 79.8 us
     - 78.7 us
   * - 31, 48%, +
     - 81.5 us
     - 83.7 us
   * - 31, 48%, -
     - 62.9 us
     - 79.7 us
   * - 31, 52%, +
     - 87.9 us
     - 87.0 us
   * - 31, 52%, -
     - 87.1 us
     - 86.1 us

The slowest case settles 0.9 us sooner without the switch, so the switch does not shorten READY. Its step in
Gm8's correction current at the fall of ``rrl_fast`` read 42.6 to 47.2 nA in the same run, against the 7 nA
line. The switch, its switched quarters of Cc and the sequencer's ``rrl_fast`` output were removed, and Cc went
back to 4 pF a side in ABBA order.

Counts on the design as built
-----------------------------

With the one-speed ripple loop and the NMOS-only CH1 with its dummies (commit b7608c6, SETTLE_CYCLES 19, READY
99 us after EN), ``make wakeup_tail JOBS=2`` on the schematic and ``make wakeup_mismatch`` on the extracted core
read the settling times below. The wakeup_mismatch runs were made as ``signoff sim sweeps/wakeup_mismatch.toml
wakeup``, for tt by the make target and for ss_cold and ff_hot by one call each with ``--corner``, so that more
of them ran side by side. The ff_hot call also started code-31 runs at ff_hot, which the target does not hold,
and they were stopped before they ended.

.. list-table::
   :header-rows: 1

   * - Case
     - Settling from EN
     - READY margin at 99 us
   * - ``wakeup_mismatch``, code 14, tt
     - 46.5 to 70.4 us (sample 2)
     - 28.6 us
   * - ``wakeup_mismatch``, code 14, ss_cold
     - 40.6 to 77.6 us (sample 10)
     - 21.4 us
   * - ``wakeup_mismatch``, code 14, ff_hot
     - 45.5 to 63.8 us (sample 2)
     - 35.2 us
   * - ``wakeup_mismatch``, code 31, ss_cold
     - 63.1 to 87.6 us (sample 2)
     - 11.4 us
   * - ``wakeup_tail``, ss_cold, both codes, duties and signs
     - 62.9 to 87.0 us (code 31, 52%, +3 sigma)
     - 12.0 us

The slowest case, code 31 sample 2 at ss_cold, left 11.4 us where the plan asks 12, so SETTLE_CYCLES went from
19 to 20 (HOLD_CYCLES stays 4). READY now rises 103 us after EN, 15.4 us after that sample and 16.0 us after the
slowest 3-sigma case. The count moves only READY, not the settling, so those margins are the runs' plus 4 us.
The 60 us target stays open, and a reading takes more energy than before, because READY is 4 us later.

After the tap decoder moved into the logic
-------------------------------------------

The second stage draws other mismatch samples since the decoder's kit cells left the deck ahead of it, so
``signoff sim sweeps/wakeup_mismatch.toml wakeup --corner ss_cold`` was run again on commit bd1d032 (extracted
core, the ten samples at codes 14 and 31). The slowest case is still code 31, sample 2, settling 87.4 us after EN
(87.6 before), and READY at 103 us comes 15.6 us after it. At code 14 the slowest sample settles at 77.5 us.
SETTLE_CYCLES stays 20. ``make wakeup_tail`` was not run again: its part has no mismatch, and its analog
netlist did not change.
