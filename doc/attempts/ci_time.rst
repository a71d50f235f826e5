CI time attempts
================

The specification aims CI at 30 minutes. A whole clean-clone ``.ci/run`` should stay near 30 minutes on 8 cores
and under about 200 CPU-minutes, so that a 2-core machine finishes within 120 minutes. This is the record of what
was measured and tried. CPU times are user plus system time of the whole ``.ci/run`` (``/usr/bin/time -v``), or of
single ngspice runs (``/usr/bin/time``), on an 8-core machine. The CPU time of one run depends on what else runs
beside it: the same 40 us mismatch deck took 87 s alone and 92 to 101 s beside three or four other simulations,
so runs that are compared here ran side by side.

Where the time goes
-------------------

A clean-clone ``.ci/run`` of the design before the model, the gate-level supply bench and the sequencer's flow
took 44.6 minutes and 213.9 CPU-minutes, with two other workers' simulations on the same machine. The mismatch
bench (30 extracted runs of 145 us) took about 80 % of the benches' time.

One mismatch run (tt, sample 7) spends 70 % of its time loading device equations, 11 % factoring and 4 %
solving, over 10,761 time points with 4 Newton iterations each. Profiling copies of its first 40 us, run side by
side, show where the load comes from:

.. list-table::
   :header-rows: 1

   * - Copy (profiling only, not a design)
     - CPU time
   * - As built
     - 96 s
   * - Multipath amplifiers as the schematic instead of the extracted netlist
     - 51 s
   * - Gain string replaced by three ideal resistors
     - 45 s
   * - Gain string's 724 kit resistor units as ideal resistors, tap gates and decoder kept
     - 89 s (against 101 s beside it)
   * - Second stage left out
     - 95 s

So the extracted amplifiers (278 transistors each against 141 in the schematic, and 176 resistor segments) and
the gain string's 298 transistors (64 tap gates and the 5-to-32 decoder) each take about half of the load, and
the second stage about 1 %. Taking A2 out of the transient, as the architecture allows, would save about 1 %.

Attempt 1: KLU
--------------

``.options klu`` in every transient and .ac deck took the extracted core from 1.8 to about 1.2 times the run time
of the schematic (recorded with the layout work in ``doc/design_notes.rst``). Kept.

Attempt 2: mismatch deck tolerances
-----------------------------------

A 100 ns step limit in place of 50 ns took 6 to 7 % off a whole mismatch run (255 to 237 s on tt sample 7, 251 to
237 s on ss_cold sample 8), and moved the offset and ripple by 0.05 % or less. Kept. Device bypass
(``bypass=1``) took 26 % off the first 40 us but only 6 % off the whole run, and moved the ripple of tt sample 7
from 3.98 to 7.73 uVpp, so it was dropped.

Attempt 3: supply deck tolerance
--------------------------------

The gate-level sequencer needs ``reltol=1e-4`` in the supply deck, which makes a run about 17 CPU-minutes
instead of about 6 (``doc/design_notes.rst``, sequencer logic). Two other settings were run at ff_hot beside it:
``trtol=1`` took 18.4 CPU-minutes and still miscounted (READY not 24 periods after the release), and
``chgtol`` of 1e-16 and 1e-17 were slower than ``reltol=1e-4`` and were stopped after 19 minutes. ``reltol=1e-4``
stays.

Attempt 4: supply deck length
-----------------------------

The supply deck ran 200 us, with EN falling at 150 us and the power-down current read from 180 to 200 us. The
current is within 1 % of its power-down level 4 us after EN falls, so EN now falls at 132 us, 11 us after READY,
and the run ends at 156 us. The figures moved by 0.15 % or less and a run took 839 to 841 CPU-seconds instead of
1001 (``doc/design_notes.rst``, sequencer logic). Kept; it saves about 5 CPU-minutes of a whole run.

Result
------

Three clean-clone ``.ci/run`` runs with an empty HOME, each ending in SIGNOFF PASS for both configurations with
140 tests passed:

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - Wall time
     - CPU time (user + system)
   * - ci6
     - 4c38397 (before attempt 4)
     - 8, with one or two hand simulations beside it for most of the run
     - 51.1 min
     - 235.6 min
   * - ci7
     - c0e468e
     - 2 (``taskset -c 0,1``; signoff then runs two simulations at a time)
     - 116.6 min
     - 223.3 min
   * - ci8
     - 5666e73 (same benches as ci7)
     - 8, alone
     - 49.4 min
     - 252.0 min

In ci7 signoff reported 5927 s for the kolbri spec check and 944 s for its faults, and the mpamp sign-off's
checks took about 3 minutes. By the wall times of its single-threaded runs, the CPU time went to the mismatch
bench (123 minutes, 52 %), the supply bench (27, 11 %), the ``gain_taps_exchanged`` fault, which reruns the
model bench at the three corners (26, 11 %), the model bench (16.5, 7 %), the wakeup bench (15, 6 %), the
``stage2_miller_crossed`` fault (12.6, 5 %) and the rest (16, 7 %). In ci6 on 8 cores the spec check took 39
minutes: signoff starts the benches in the order of the locked limits' rows, so the two supply runs began 22.6
minutes in and set the end of the check, and the faults then took 10 minutes. ci8 gave the same figures as ci7
to the last digit, in 2112 s for the spec check and 718 s for the faults; its CPU time is 13 % above ci7's
because eight simulations side by side each run slower than two.

So a 2-core machine finishes within 120 minutes, with 3.4 minutes to spare, but the CPU time is 12 % (2 cores)
to 26 % (8 cores) over the about 200 minutes that the aim allows, and the 8-core wall time is 49 to 51 minutes
against an aim of 30. The mismatch bench's length is set by its locked definition (ten samples a corner, read
over the five chopper periods after READY, which rises about 121 us after the run starts), and attempts 1 and 2
are what its solver settings gave. One further cut was estimated and not made: ending the model's wake-up deck
at 92 us instead of 112 us, where its ripple reading is already settled at every corner of ci6, would save
about 4.5 CPU-minutes. The item stays in ``signoff/pending`` with these figures.

Attempt 5: supply deck without a whole wake-up
----------------------------------------------

The supply deck no longer runs to READY. EN rises at 2 us as before, the active current is read over the CLK
period from 26 us (the integrators are released at 25 us) and EN falls at 30.5 us. The power-down current is
read over two periods from 8 us after EN falls, and the run ends at 46.5 us instead of 156 us. The sequencer
stays the gate-level netlist at reltol=1e-4. READY no longer comes within the run, so the check for a racing
flip-flop now counts the CLK edges from the moment the sequencer is armed (the later of bias_ok and clk_ok) to
the release of lfp_rst, which must be 2 + HOLD_CYCLES, and it also requires rrl_rst to fall with lfp_rst and
READY to stay low. A test holds the deck's count to HOLD_CYCLES in ``rtl/sequencer.sv``.

Both decks were run with ``signoff sim signoff/kolbri.toml supply --corner C`` under ``/usr/bin/time``. The old
deck ran from a clone of commit aeb3370 beside two other simulations, and the new one beside seven or eight
others on the 8 cores, so its times are if anything high:

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - ``iactive_ua``
     - ``ipd_ua``
     - CPU time
   * - tt
     - 156 us, EN falls after READY
     - 456.048
     - 0.20479
     - 694 s
   * - tt
     - 46.5 us
     - 456.075
     - 0.20525
     - 223 s
   * - ff_hot
     - 156 us, EN falls after READY
     - 666.827
     - 0.45417
     - 677 s
   * - ff_hot
     - 46.5 us
     - 666.865
     - 0.45629
     - 253 s

The active current moved by 0.006 % and the power-down current by 0.23 % (tt) and 0.47 % (ff_hot), and the two
runs take 7.9 CPU-minutes instead of 22.9. A first version that read the power-down current with EN low from
the start read 8.3 % less at ff_hot and was dropped (``doc/design_notes.rst``, sequencer logic). Kept.

Attempt 6: wake-up decks that end after READY
---------------------------------------------

The wakeup deck ran to 180 us, 59 us after READY. It now ends at 129 us, two CLK periods after READY at 121 us,
so the final value is still read after READY if READY comes one edge late, and the measure fails if less than
one period follows READY. It saves only the nodes that its measure reads (the outputs, EN, READY, and the supply
current and voltage for ``energy_nj``). The model's wake-up deck takes the same stop time from the wakeup deck,
so both follow the sequencer's counts from one line. By ``signoff sim signoff/kolbri.toml wakeup --corner tt``
and ``signoff sim signoff/kolbri.toml model --corner tt``, old deck from the clone of aeb3370:

.. list-table::
   :header-rows: 1

   * - Run at tt
     - Old deck
     - New deck
   * - ``wakeup``: ``vout_v``, ``settle_us``, ``ready_us``, ``ready_margin_us``
     - 0.90881, 26.617, 119, 92.383
     - 0.90881, 26.617, 119, 92.383
   * - ``wakeup`` CPU time
     - 308 s
     - 162 s
   * - ``model``: ``transistor_ripple_uvpp``, ``transistor_vout_v``
     - 7.8185, 0.908811
     - 7.8269, 0.908812
   * - ``model``: every other figure
     - as before to the last digit
     - as before to the last digit
   * - ``model`` CPU time (of it ngspice)
     - 287 s (277 s)
     - 322 s (311 s)

The wakeup run takes half its CPU time. The model's wake-up deck ran to 112 us, before READY, and now runs to
129 us, so the model bench costs about 35 CPU-seconds more a corner until READY moves. Once READY comes about
55 us after EN, both decks end near 65 us.

Attempt 7: short mismatch deck
------------------------------

The mismatch deck now simulates ``kolbri_core`` without the sequencer, from a power-down operating point, with
the resets released on the fifth CLK edge, and it ends five periods after the point where READY would rise
(``doc/design_notes.rst``, short mismatch bench). One run of each deck, run side by side with ``/usr/bin/time``
on the same run folders that ``signoff sim`` wrote, with signoff's ``.spiceinit``, at the counts of that time
(READY 24 periods after the release):

.. list-table::
   :header-rows: 1

   * - Sample
     - Long deck (145 us from EN)
     - Short deck (133 us)
     - Short deck with 10 settling cycles (77 us)
   * - tt, sample 1
     - 261 s
     - 260 s
     - 152 s
   * - ss_cold, sample 8
     - 257 s
     - 219 s
     -

About four fifths of the time points lie within 300 ns after a clock edge, so the CPU time follows the number
of chopper periods simulated, and the short deck saves only what it saves in simulated time. The 30 runs of
``signoff sim signoff/kolbri.toml mismatch`` took 116 CPU-minutes for the long deck (``-j 2``) and 143 for the
short one (``-j 3``), with other work on the machine, so those totals do not compare. The deck's cost follows
SETTLE_CYCLES: at 10 it would be about 2.5 CPU-minutes a run, 76 for the 30 runs, against the 60 of the plan.
With SETTLE_CYCLES at 19 a run is about 113 us long.

Result of attempts 5 to 7
-------------------------

A clean-clone ``.ci/run`` with an empty HOME, timed with ``/usr/bin/time -v`` on 8 cores (ci12, commit 6948d1f), took 31.3
minutes and 150.2 CPU-minutes up to the end of the kolbri sign-off, which failed on the ``ripple`` row, so
``make check`` stopped before the ``mpamp`` sign-off and the tests (about 3 minutes in ci8). It ran beside ``make plots`` (three simulations) for its first 18 minutes. The
budget of the plan, bench by bench, against what single timed runs of this design and the attempts above give:

.. list-table::
   :header-rows: 1

   * - Runs
     - Budget (CPU-min)
     - Estimate from timed runs (CPU-min)
   * - ``mismatch``, 30 samples of 113 us
     - 60
     - about 110 (3.6 CPU-minutes a run at tt beside other work)
   * - ``supply``, 2
     - 8
     - 7.9 (attempt 5)
   * - ``wakeup``, 3, ending 8 us after READY at 99 us
     - 12
     - about 9
   * - ``model``, 3 corners
     - 15
     - about 17 (its wake-up deck follows the wakeup deck)
   * - ``stability``, ``noise``, ``linearity``, ``startup``
     - 20
     - about 20
   * - faults, the ``mpamp`` configuration, logic, builds and tests
     - 30
     - about 30
   * - Total
     - 145
     - 150.2 measured, without the ``mpamp`` sign-off and the tests

The mismatch line is the one over its budget. Its length follows READY: the short deck saves only the bias
start-up and the synchronizer, and the reading window starts 19 periods after the release. With READY at 60 us,
as the plan assumed, it would cost about 76 CPU-minutes (attempt 7). The item stays in ``signoff/pending``.

The one-speed design
--------------------

The design with the one-speed ripple loop, the NMOS-only CH1 and READY 103 us after EN was run twice from a
clean clone with an empty HOME on 8 cores, alone on the machine, with ``/usr/bin/time -v``:

.. list-table::
   :header-rows: 1

   * - Run
     - Result
     - Wall time
     - CPU time
   * - ci13, commit ee96300
     - kolbri SIGNOFF FAIL on the fault ``stage2_miller_crossed`` (no figure at ss_cold)
     - 38.7 min to that point
     - 216.6 min to that point
   * - ci14, commit 8a27525
     - both configurations SIGNOFF PASS, 174 tests passed
     - 45.6 min
     - 240.7 min

In ci14 the kolbri spec check took 28.3 minutes and its faults 14.5 minutes. Summed wall times of the runs,
with eight side by side: mismatch 139 minutes for 30 runs, wakeup 13.9, supply 10.5, stability 8.7, noise 5.7,
linearity 2.6, and the model bench about 7 minutes a corner, with the same again in the fault
``gain_taps_exchanged``. The mismatch line is about twice its budget of 80 and the run as a whole 66% over the 145
CPU-minutes. The design of a84abff read 135.0 CPU-minutes in the review's clean-clone run, and this design
reads the mismatch window 4 us later (SETTLE_CYCLES 20 against 19), which accounts for a few percent, not for
the difference. Where the rest comes from was not traced. From the ci7 and ci8 pair a 2-core run would take about
107 minutes, inside CI's 120 with little room; no 2-core run was made. ``ci_time`` stays in ``signoff/pending``.


The decoder in the logic
------------------------

A profile of a 40 us copy of the tt sample 1 mismatch deck of ci14 showed 68 of its 90 s in loading the devices.
Four copies were timed side by side against it:

.. list-table::
   :header-rows: 1

   * - Copy of the deck (profiling only)
     - CPU time
   * - As built
     - 95 s
   * - Gain string's 724 kit resistor units as ideal resistors
     - 95 s
   * - Step limit 200 ns instead of 100 ns
     - 81 s
   * - Gain string's 81 decoder cells replaced by fixed sources
     - 65 s
   * - Trapezoidal integration
     - 57 s

Trapezoidal integration read the ripple 18 % low against a tight-tolerance reference and was dropped
(``doc/design_notes.rst``, trapezoidal integration in the mismatch deck). The other two were taken: the decoder
moved into the synthesized logic, where the architecture allows it (D2), and the mismatch and wakeup decks run
with a 200 ns step limit. The model's wake-up deck stops at 74 us instead of 113 us and no longer reads the
ripple. Runs timed at one corner, before and after, with other runs beside them:

.. list-table::
   :header-rows: 1

   * - Run
     - Before (ci14 design)
     - After
   * - ``mismatch``, one tt sample
     - about 265 CPU-s
     - about 150 CPU-s
   * - ``wakeup`` at tt
     - 207 CPU-s (50 ns step limit)
     - 162 CPU-s
   * - ``model`` at tt, four decks
     - 412 s of wall time in ci14, eight runs side by side
     - 203 CPU-s
   * - ``supply`` at tt
     - 262 CPU-s
     - 262 CPU-s (253 with a 200 ns step limit, not taken)

The clean-clone run ci15 (commit b5d6ad3, empty HOME, 8 cores, alone) stopped at the kolbri sign-off, because
the model's gain deck at ff_hot stopped at EN's edge (``doc/design_notes.rst``, enable edge in the stand-in
decoder). Up to that point it took 27.4 minutes and 167.6 CPU-minutes: the spec check 21.3 minutes and the faults
5.9. The wall times of its runs, summed per bench with eight side by side, were 105.5 minutes for the 30
mismatch runs, 12.3 for supply, 9.9 for wakeup, 7.6 for stability, 7.6 for the model (two corners and part of
the third), 3.7 for noise and 2.8 for linearity. A mismatch run took about 211 s there, against about 150 s with
four to six runs beside it, so the CPU time of a run grows by about 40 % when all eight cores are busy.

ci16 (commit e50518f, the same design with the stand-in decoder's enable delayed) passed both sign-offs and the
193 tests in 24.5 minutes and 145.4 CPU-minutes, 0.4 CPU-minutes over the budget. The kolbri spec check took 17.2
minutes and its faults 5.6. Summed wall times with eight runs side by side: mismatch 91.5 minutes (183 s a run),
supply 9.6, model 8.7 (three corners), wakeup 8.0, stability 4.3, noise 3.3, linearity 2.2, the logic flow 1.5.

The mismatch deck then released the integrators on the second CLK edge instead of the fourth, 8 us earlier, after
the comparison in ``doc/design_notes.rst`` (earlier release in the mismatch deck).

Result
------

The clean-clone run ci17 (commit 1d94cf1, empty HOME, 8 cores, alone, ``/usr/bin/time -v``) ended SIGNOFF PASS for
both configurations with 193 tests passed, in 22.3 minutes and 141.3 CPU-minutes (user plus system). The kolbri
spec check took 17.0 minutes and its faults 3.9. ``ci_time`` left ``signoff/pending``.
