Offset and ripple attempts
==========================

This is the record of every design tried against the ``offset`` and ``ripple`` rows on the schematic. Each
attempt names what was changed, the figures and the run that gave them. Single-sample figures come from a
scratch copy of the mismatch deck (the signoff deck of that corner with the leaf netlists of the attempt, more
nodes saved, run by hand with signoff's own ``.spiceinit``). The seed is the mismatch seed of signoff's sample of
the same number. Adding devices to a leaf changes the order of the mismatch draws, so seed 7 of one attempt is
not the same draw as seed 7 of another, and only the ten-sample runs compare designs fairly.

Starting point
--------------

The first cut read 680, 700 and 742 uV and 111, 140 and 134 uVpp (worst of seeds 1 to 10 at tt, ss_cold and
ff_hot, sample 7 each time), from ``signoff run signoff/kolbri.toml``. A rerun of the tt corner with
``signoff sim signoff/kolbri.toml mismatch --corner tt`` gave the same ten figures. The cause is in the design
notes (ripple-loop triangle at the Gm8 gates).

Attempt 1: hold between C5 and Gm8
----------------------------------

A two-stage sample-and-hold (2 pF sample capacitors tracking the C5 output in ph1, 1 pF hold capacitors on the
Gm8 gates loaded from them in ph2) was placed between the Gm7 output and Gm8. The buffer branches were
degenerated (100 kOhm under the PMOS loads, 200 kOhm under the sinks, sinks on a degenerated diode of their
own), Cc and C5 went to 2 pF each and the Gm8 tail to 1.5 uA. The LFP was unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (uV)
     - Ripple (uVpp)
     - Run
   * - tt
     - 53.7
     - 15.8
     - scratch deck, seed 7
   * - ss_cold
     - 46.9
     - 35.9
     - scratch deck, seed 7
   * - ff_hot
     - 46.9
     - 7.7
     - scratch deck, seed 7

The triangle no longer reached Gm8, but at ss_cold the held Gm8 drive was still moving when READY rose. The
loop settled with a time constant of about 17 us at tt and 38 us at ss_cold, several times slower than
C3 C5 / (Cc Gm8) predicts. The ripple row was missed at ss_cold.

Attempt 2: faster loop and a stronger Gm5
-----------------------------------------

Cc went to 4 pF and C5 to 1.5 pF, which raises the loop gain 2.7 times. Gm5 went to 12 uA (W/L 60 at L = 2),
which lowers the impedance of its virtual ground. The loads and the tail were scaled with it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset (uV)
     - Ripple (uVpp)
     - Run
   * - tt
     - 60.8
     - 10.8
     - scratch deck, seed 7
   * - ss_cold
     - 62.5
     - 11.1
     - scratch deck, seed 7
   * - ff_hot
     - 58.5
     - 7.5
     - scratch deck, seed 7
   * - tt
     - 159 (worst of seeds 1 to 6)
     - 10.8 (worst of seeds 1 to 6)
     - ``signoff sim ... mismatch --corner tt``, stopped after six samples

The same ripple loop with the first Gm5 read 48.6 uV and 36.0 uVpp at ss_cold (scratch deck, seed 7), so most of
the speed-up came from Gm5 and not from Cc and C5. The mechanism is in the design notes (slow ripple loop). The
noise bench then read 63.9 nV/rtHz at ff_hot (``signoff sim ... noise --corner ff_hot``), over the 60 nV/rtHz
of the specification, so this attempt was not kept.

Attempt 3: Gm5 at L = 4
-----------------------

The Gm5 pair went to W = 240, L = 4 at the same W/L. The noise at ff_hot fell to 60.0 nV/rtHz (scratch copy of
the noise deck), still with no margin. The Gm5 pair ran with only 0.24 V from source to drain at ff_hot, because
the integrator's common-mode reference rises with the bias current.

Attempt 4: lower integrator reference
-------------------------------------

The integrator's common-mode reference (``vrefi``) was cut from 0.52 to 0.44 V at tt (0.66 to 0.56 V at ff_hot) by a
shorter RR2. The noise at ff_hot fell to 55.1 nV/rtHz (scratch copy of the noise deck), and seed 7 read
61.6 uV and 10.8 uVpp at tt and 63.2 uV and 10.9 uVpp at ss_cold (scratch deck). This is the design that stands.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, worst of seeds 1 to 10 (uV)
     - Ripple, worst of seeds 1 to 10 (uVpp)
   * - tt
     - 139.0 (seed 4)
     - 10.8 (seed 7)
   * - ss_cold
     - 135.6 (seed 4)
     - 13.3 (seed 3)
   * - ff_hot
     - 156.9 (seed 4)
     - 9.7 (seed 5)

The figures are from ``signoff sim signoff/kolbri.toml mismatch --corner tt,ss_cold,ff_hot`` on the
schematic. Both rows are met at the three corners. Noise, stability, wake-up and supply current stay met, and
the design notes give their figures and the decomposition of the worst samples.

Attempt 5: CH1 dummies beside the PMOS halves
---------------------------------------------

With the ripple loop's speed switch, ss_cold sample 9 read 32.3 uVpp on the extracted core, all of the excess in
spikes at the clock edges (``doc/design_notes.rst``, edge spikes in the ripple figure). Each amplifier-side node
of the four CH1 NMOS switches got a shorted NMOS dummy of W = 1.5 um, clocked by the complementary phase, and
the speed switch was removed. ``signoff sim signoff/kolbri.toml mismatch --corner tt,ss_cold,ff_hot`` on the
extracted core read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, worst of seeds 1 to 10 (uV)
     - Ripple, worst of seeds 1 to 10 (uVpp)
   * - tt
     - 114.5
     - 6.2
   * - ss_cold
     - 117.9
     - 8.5 (sample 6)
   * - ff_hot
     - 125.6
     - 5.9

Both rows were met with room, but the stability bench read a first-stage phase margin of 52.3, 55.4 and 49.9
deg against 52.5, 55.6 and 50.1 deg before, because the dummies load the taps. The same design without the
dummies read 50.1 deg at ff_hot (scratch copy of the project, ``signoff sim`` stability at ff_hot), so the
dummies cost 0.25 deg there. This design was not kept.

Attempt 6: NMOS-only CH1 with its dummies
-----------------------------------------

The PMOS halves of CH1 do not conduct at the 0.6 V input common mode at any corner and only load the inputs, so
they were removed. Their overlap charge had cancelled part of the NMOS switches' charge, so the dummy width was
taken again from scratch copies of ss_cold sample 9's run deck with the PMOS halves at the smallest width: 12.8
uVpp with dummies of 1.5 um, 8.4 with 2 um, 14.1 with 2.5 um and 22.9 with 3 um. The dummies are 2 um. With them
the first-stage phase margin was 53.0, 55.9 and 50.5 deg and the noise at ff_hot 58.18 nV/rtHz, as before
(``signoff sim`` stability and noise at the three corners). ``signoff sim signoff/kolbri.toml mismatch --corner
tt,ss_cold,ff_hot`` on the extracted core, at SETTLE_CYCLES 19, read:

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset, worst of seeds 1 to 10 (uV)
     - Ripple, worst of seeds 1 to 10 (uVpp)
     - Ripple at the output, referred through the total gain (uVpp)
   * - tt
     - 106.2 (sample 9)
     - 6.5 (sample 4)
     - 5.2 (sample 4)
   * - ss_cold
     - 100.1
     - 7.6 (sample 4)
     - 7.3 (sample 4)
   * - ff_hot
     - 97.8
     - 6.7
     - 5.9

This is the design that stands. The rows' figures after the counts were taken again are those of the README.
