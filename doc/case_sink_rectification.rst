Sink rectification at the QFG
=============================

Each BD-QFG input device is an sg13_lv_pmos of 10/0.3 um in its own n-well.
Its input drives the well and, through a 0.1 pF cap_cmim, the quasi-floating
gate (QFG). A diode-connected sg13_lv_pmos of 0.15/1 um in subthreshold sinks
the gate tunnelling current from the QFG to VSS, with its well at VDD. The
second review of the plan, case S3, claims that this exponential sink
rectifies a large swing near f0. Its mean current rises with the swing, so the
mean QFG level has to fall by n Vt ln I0(A/(n Vt)) to keep the mean current
equal to the tunnelling current. For 54 mV peak and n Vt = 34 mV the case
gives about 19 mV.

Bench
-----

The deck ``benches/cases/sink_rectification.sp`` holds one input device with
its drain at 0.3 V and its source fed with 3 uA from VDD. Cin is a cap_cmim of
8.11 x 8.11 um, which gives 0.1 pF at 1.5 fF/um2 and 0.04 fF/um. The sink sits
on the QFG as described above. The input (well and the bottom plate of Cin)
is driven with 0.4 V plus a sine. We run the tt corner only, with MOS tt, cap
typ, 27 C and VDD = 0.8 V.

Three transients of 15 ms with a fixed maximum step of 0.5 us run in one
control loop. They use no drive, 57 mV peak at 30 kHz, and 57 mV peak at
1 kHz. Each starts from the DC balance of the QFG, which the operating point
finds on its own, so no .ic is needed. The coupling corner of 140 Hz at tt in
the sizing note, section QFG balance, gives a time constant of about 1.1 ms,
so 15 ms is about 13 time constants. We take the mean of the QFG
over the last 2 ms and its peak swing as half of its maximum minus minimum
over the same window. The mean over 11 to 13 ms differs from the mean over 13
to 15 ms by at most 1.1 uV, so every run has settled.

The input amplitude is 57 mV rather than 60 mV, because the coupling from the
input to the QFG is about 0.95 in this bench. It most likely exceeds the 0.88
of the sizing note because the source of the input device follows the input
under its current feed, which bootstraps the gate-source capacitance.

We take n Vt from the slope of a copy of the sink, swept by a source 5 mV
below and above the undriven balance level. It comes out at 27.1 mV. The deck
also prints the hand value with the 34 mV of case S3.

At pA currents the default abstol of 1 pA hides the sink's current. Without
the options line the same deck printed a sink slope of 31.8 mV, and the sink
currents depended on the sweep points. The deck therefore sets
``abstol=1e-16`` and ``gmin=1e-15``.

Unless another source is named, the figures of this note are printed by::

    ngspice -b sink_rectification.sp

run with one thread from a folder that holds the deck and the kit's
``.spiceinit``, with ``PDK_ROOT`` naming the folder that holds ``ihp-sg13g2``
and ``PDK=ihp-sg13g2``. The three runs take about 17 s together.

Results
-------

.. list-table:: QFG at tt, 27 C, VDD 0.8 V, input 57 mV peak
   :header-rows: 1

   * - figure
     - no drive
     - 30 kHz
     - 1 kHz
   * - mean QFG
     - 173.4 mV
     - 152.4 mV
     - 152.7 mV
   * - shift of the mean
     - 0
     - 21.0 mV
     - 20.8 mV
   * - peak swing at the QFG
     - 0
     - 54.3 mV
     - 53.8 mV

.. list-table:: Hand value n Vt ln I0(A/(n Vt)) with A = 54.3 mV
   :header-rows: 1

   * - n Vt
     - hand shift
   * - 27.1 mV (sink slope at the balance)
     - 22.4 mV
   * - 34 mV (case S3)
     - 18.9 mV

The simulated shift of 21.0 mV lies between the two hand values, 1.4 mV below
the one with the kit's own slope. The formula takes a fixed tunnelling current
and a pure exponential sink, and we have not split the remaining difference
between those two assumptions. Cutting the maximum step to 0.2 us in a copy of
the deck, a run outside the command above, moved the 30 kHz shift by 0.08 mV.

The shift does not depend on frequency above the coupling corner. At 1 kHz
the QFG swing is 53.8 mV and the mean falls by 20.8 mV, nearly as much as at
30 kHz. The shift follows the swing at the QFG, whatever its frequency, as
long as that frequency lies well above the corner.

With the kit's models at tt, case S3 holds, because a 54 mV peak swing on the
QFG lowers its mean level by 21 mV at both 30 kHz and 1 kHz, against 19 mV
in the case.
