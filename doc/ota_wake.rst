Wake study of the transconductor
================================

The plan's wake row asks the output to be within 2 mV of its settled value
1 ms after wake. Second review case S2 ("Design review", section "Second
review cases") expects tens of mV at 1 ms from the precharge of the four
quasi-floating gates. We simulated the compensated ota waking from sleep at
the three CI corners and on five mismatch seeds at ss_cold, and we report how
far its output stays from its value at 300 ms.

Bench
-----

``benches/ota/wake_study.py`` writes and runs the decks.

- VDD is up from the start. vcm and ibias start at 0 and ramp to vdd/2 and
  1 uA over 5 us. Wake is high until 60 us and falls over 1 us.
- inp, inn and ref sit at vcm. setf and sets are tied and return to ref
  through Rset = 265 kohm. out is held at vcm by a source whose current is
  the output current.
- vq is held at the mean of the four QFG levels of the ota_dc operating
  point at the same corner. The mismatch seeds use the level of the nominal
  ss_cold point, as a replica without the seed's own mismatch would give.
- The corner headers are those of signoff: tt (mos tt, res and cap typ,
  27 C, 0.80 V), ss_cold (ss, wcs, wcs, -40 C, 0.76 V) and ff_hot (ff, bcs,
  bcs, 85 C, 0.84 V). The seeds 1 to 5 take ``mos_ss_mismatch``,
  ``res_wcs_mismatch`` and ``cap_wcs_mismatch`` with ``.option seed=N``.
- Offsets are input-referred, (I(t) - I(300 ms)) times Rset, since Gm is
  1/Rset.

The ota_dc point is screened: both tail VSDs must be at least 0.1 V, and
Newton must have found it, or the script retries with itl1=5000. With ota_dc
starting the error and diode nodes at 0.3 V, Newton finds every corner at
itl1=1000. In our first run, when ota_dc started them at 0.4 V, ss_cold fell
back to ngspice's transient op, which left the gates at 0.246 to 0.251 V with
a tail VSD of 0.097 V; the retry gave 0.213 V and 0.128 V. vq is 0.1532 V at
tt, 0.2130 V at ss_cold and 0.1377 V at ff_hot.

Runs and time steps
-------------------

Each sample has two runs, each in its own folder with one ngspice thread, and
at most three run at once.

- Run A (fine) runs to 2.2 ms with gear and a max step of 5 ns, printed on a
  100 ns grid.
- Run B (long) runs to 300 ms with gear and a max step of 5 us, printed on a
  20 us grid. A PWL source with a corner every 5 ns holds its step to 5 ns
  for the first 70 us, since ngspice keeps one max step for a whole run.
- Both use ``abstol=1e-14 gmin=1e-15 itl1=1000``, as the kick bench does.
  With the 1e-16 of the DC decks a long run at tt was still going after
  20 minutes, and we stopped it.

The steps are finer than planned. The start-up drives setf and qfg1 below VSS
within 3 us, and when cold the level that each gate keeps at the release
follows that excursion closely. At ss_cold run A with 100 ns steps was
0.7 mV off a run at 10 ns at 1 ms with gear, and 5.7 mV off at 100 us with
trapezoidal steps. On seed 3,
A at 20 ns and B with a 20 ns start disagreed by 0.38 mV, and A moved by
0.24 mV from 20 ns to 10 ns and again from 10 ns to 5 ns. At 5 ns A and B
agree within 0.04 mV on every sample (table below).

Results
-------

The figures come from ``.venv/bin/python benches/ota/wake_study.py``, run
from the project's root with PDK_ROOT set. The offset is the output current at each
time minus its value at 300 ms, referred to the input.

.. list-table:: Output offset after wake, mV input-referred, against 300 ms
   :header-rows: 1

   * - case
     - 100 us
     - 200 us
     - 500 us
     - 1 ms
     - 2 ms
   * - tt
     - -5.98
     - -5.95
     - -5.85
     - -5.68
     - -5.36
   * - ss_cold
     - +49.94
     - +49.89
     - +49.73
     - +49.47
     - +48.94
   * - ff_hot
     - -1.37
     - -1.32
     - -1.18
     - -0.98
     - -0.68
   * - ss_cold seed 1
     - +73.28
     - +73.20
     - +72.97
     - +72.59
     - +71.83
   * - ss_cold seed 2
     - +83.41
     - +83.32
     - +83.06
     - +82.62
     - +81.76
   * - ss_cold seed 3
     - +50.38
     - +50.33
     - +50.17
     - +49.91
     - +49.38
   * - ss_cold seed 4
     - +54.41
     - +54.35
     - +54.18
     - +53.90
     - +53.35
   * - ss_cold seed 5
     - +91.85
     - +91.76
     - +91.47
     - +91.01
     - +90.08

The same run prints the QFG levels. Each gate's move is its level at 1 ms
minus its level at 300 ms.

.. list-table:: QFG levels (qfg1 to qfg4)
   :header-rows: 1

   * - case
     - at 1 ms (V)
     - at 300 ms (V)
     - 1 ms minus 300 ms (mV)
   * - tt
     - 0.1574, 0.1573, 0.1573, 0.1572
     - 0.1531, 0.1537, 0.1535, 0.1529
     - +4.3, +3.6, +3.8, +4.3
   * - ss_cold
     - 0.2276, 0.2392, 0.2392, 0.2392
     - 0.2124, 0.2139, 0.2134, 0.2128
     - +15.2, +25.3, +25.8, +26.4
   * - ff_hot
     - 0.1394, 0.1394, 0.1394, 0.1393
     - 0.1377, 0.1378, 0.1378, 0.1376
     - +1.7, +1.6, +1.6, +1.6
   * - ss_cold seed 1
     - 0.2248, 0.2416, 0.2362, 0.2378
     - 0.2113, 0.2128, 0.2112, 0.2111
     - +13.5, +28.8, +25.0, +26.7
   * - ss_cold seed 2
     - 0.2247, 0.2442, 0.2416, 0.2442
     - 0.2117, 0.2133, 0.2124, 0.2124
     - +13.0, +30.9, +29.2, +31.8
   * - ss_cold seed 3
     - 0.2258, 0.2352, 0.2415, 0.2398
     - 0.2138, 0.2147, 0.2148, 0.2140
     - +12.0, +20.5, +26.7, +25.8
   * - ss_cold seed 4
     - 0.2234, 0.2389, 0.2345, 0.2361
     - 0.2095, 0.2126, 0.2115, 0.2111
     - +13.8, +26.3, +23.1, +25.0
   * - ss_cold seed 5
     - 0.2270, 0.2376, 0.2436, 0.2359
     - 0.2086, 0.2099, 0.2099, 0.2105
     - +18.4, +27.7, +33.7, +25.3

The least tail VSD at 300 ms is 0.126 V (seed 3), so no sample ends in the
squeezed state.

Agreement of the two runs
-------------------------

The script compares A and B at 1 ms and 2 ms and fails if they differ by
more than 0.2 mV input-referred. The worst difference per sample, from the
same run, is below. The 300 ms reference also depends on B's step after the
first 70 us. In our first run, with vq at 0.2131 V at ss_cold, we also ran
``.venv/bin/python benches/ota/wake_study.py --seeds --long-step 20e-6`` and
the same with ``--long-step 2e-6`` at the three corners; the last three
columns come from that run.

.. list-table:: A minus B, and the 1 ms offset with other late steps of B
   :header-rows: 1

   * - case
     - A minus B (mV)
     - 1 ms offset, B at 20 us
     - 1 ms offset, B at 5 us
     - 1 ms offset, B at 2 us
   * - tt
     - +0.002 (2 ms)
     - -6.09
     - -5.68
     - -5.56
   * - ss_cold
     - -0.013 (2 ms)
     - +48.75
     - +49.56
     - +50.30
   * - ff_hot
     - -0.001 (1 ms)
     - -1.01
     - -0.98
     - -1.01
   * - seeds 1 to 5
     - -0.033 to +0.003
     -
     -
     -

At the three corners A and B agree within 0.016 mV at every late step, so the spread sits in the
300 ms value alone. It is 0.5 mV at tt and 1.5 mV at ss_cold and does not
shrink steadily with the step. We take it as the numerical uncertainty of
the reference. It changes no conclusion below.

Run times, with three runs at once on five cores shared with a CI run: run A
took 262 to 294 s and run B 104 to 231 s. In the first run B at 20 us took 50
to 60 s and at 2 us 171 to 316 s.

Settling after 300 ms
---------------------

At ss_cold the output still moves at 300 ms: it changes by -1.7 to -3.3 mV
from 250 ms to 300 ms. A single exponential through the values at 200, 250
and 300 ms gives a time constant of 101 to 105 ms and a further 2.7 to 5.4 mV
to go, in the direction that makes the offsets above larger. At tt and
ff_hot the change over the last 50 ms is below 0.002 mV. These figures come
from the same run (columns ``250-300ms mV`` and ``beyond mV`` of its table).

What the figures mean
---------------------

- Against the 2 mV of the wake row, ff_hot passes (0.98 mV at 1 ms), tt
  misses (5.7 mV, 5.6 to 6.1 mV with the reference spread), and ss_cold
  misses by a factor of 25 to 45 (49.5 mV nominal, 49.9 to 91.0 mV on the
  seeds), before the 3 to 5 mV still left after 300 ms.
- The offset follows the gates. The loop offsets the difference of the
  inp-side and inn-side gates against that of the sets-side and ref-side
  gates through the bulk, about five times over. At tt that difference is
  (3.6 - 4.3) - (4.3 - 3.8) = -1.1 mV, which gives the -5.7 mV.
- At tt and ff_hot all four gates start 1.6 to 4.3 mV above their 300 ms
  level. We take this to be mostly the charge that the wake switches inject
  as they open, but we did not separate it. The spread among the four sets
  the offset.
- At ss_cold the gates start 12 to 34 mV above their balance. The vcm ramp
  lifts them to about 0.33 to 0.35 V, and the wake switch, weak when cold, brings
  them only part of the way to vq in 55 us, as the QFG bias study found for
  one gate ("QFG bias study", section "S2 and S3"). The sets-side gate qfg1
  sits 9 to 20 mV below the others at 1 ms, and the output settles with the
  100 ms time constant of the gate balance.
- A review of the uncompensated circuit with coarse steps saw 7 to 10 mV at
  1 ms at tt and ff_hot and 25 to 41 mV on ss_cold samples. We did not rerun
  that circuit, so we cannot say how much of the change is the compensation
  and how much the step.

Open items
----------

- The ss_cold precharge. A longer wake, a stronger switch when cold or a vq
  replica that takes the gates down from the ramp are still to be tried; the
  wake row cannot pass at ss_cold as the bench stands.
- The spread of the charge injected at release sets tt above 2 mV. A smaller
  switch or a slower wake edge would need a run each.
- The 300 ms reference carries 0.5 to 1.5 mV of numerical spread, and at
  ss_cold it is 3 to 5 mV short of the final value. A DC solution of the same
  bench would give the final value where Newton finds it; we have not run
  one.
