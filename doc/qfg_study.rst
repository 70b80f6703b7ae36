QFG bias study
==============

Each BD-QFG input device (sg13_lv_pmos, 10/0.3 um at 3 uA, its own n-well driven
by the input) has a 0.1 pF cap_cmim from the input to its quasi-floating gate
(QFG). The QFG needs a bias element, qfg_bias, that carries the gate tunnelling
current of the input device and a wake switch that precharges the node. This
note picks that element against review finding R1 and second-review cases S2
and S3 ("Design review", sections "Review findings" and "Second review cases").
The targets hold in every CI corner and closure crossing. The coupling corner
must stay below 500 Hz and the tail VSD, VDD - V(QFG) - VSG(M1), at or above
0.1 V.

Circuit
-------

The chosen sink is a PMOS of 24/0.13 um in four fingers. Its source, drain and
its own n-well sit on the QFG and its gate on VSS, so no channel current flows.
It carries only the gate tunnelling current of its overlap and channel, which
leaves the QFG towards its grounded gate. The input device pushes tunnelling
current of the same oxide into the node, so the balance level is set by the
ratio of two tunnelling currents. That ratio follows process and temperature
far better than a subthreshold current does. At 0.1 V to 0.25 V the sink current
rises nearly in proportion to the voltage across it, so its conductance is about
I/V and not I/(n Vt).

The wake switch is a PMOS of 0.3/0.13 um from the QFG to the port vq, its well on
VDD. A small inverter inside the cell drives its gate, so the gate sits at VSS
while wake is high and at VDD otherwise. The ports are qfg, wake, vq, vdd and
vss. Sizes come from ``cells.qfg_bias()``. The input device is unchanged.

Bench
-----

The bench is written and run by ``benches/qfg/study.py``. It builds one input
device with its source fed by 3 uA from VDD, its drain held at 0.3 V, its well
and the bottom plate of Cin (cap_cmim 8.11 x 8.11 um) at VDD/2, and the
qfg_bias subcircuit rendered from its template. Each case uses its MOS and cap
corner, temperature and VDD from ``abode_tiles.sizing.corners``. Every deck runs
in its own folder beside a copy of the kit's ``.spiceinit``, with one thread and
``abstol=1e-16 gmin=1e-15``.

For AC analysis the source is held by a 1 F capacitor, as the other half of the
pair holds it for a differential signal. The coupling corner is the -3 dB point
of the QFG-coupled part of gm, which is gm(f) - gm(0.01 Hz) taken as complex
values. The half-way point in dB between gm at 10 Hz and at 30 kHz is printed as
well, but it is not a pole and we do not use it. The hand value is
Ig/(2 pi n Vt Ctot). Here n Vt is Ig over the DC slope of the net current that
leaves a copy of the QFG node (sink minus gate current, source held), and Ctot
comes from the node admittance at 30 kHz. The drift is the QFG change from
0.1 ms to 2.1 ms after wake falls, with wake high for the first 100 us.

Candidates
----------

We first swept subthreshold sinks at tt, ss_cold, ff_hot, ff_hot_0v76 and
ff_passive_wcs_hot with the 10/0.3 input device. The figures come from
``python benches/qfg/candidates.py sinks``.

.. list-table:: Subthreshold sinks, worst figures over five cases
   :header-rows: 1

   * - sink
     - worst corner
     - worst tail VSD
   * - PMOS diode, well at VDD, 0.15/1, one device (trial)
     - 916 Hz (ff_hot_0v76)
     - 75.6 mV (ss_cold)
   * - same, two in series
     - 491 Hz
     - -102 mV
   * - PMOS diode, well at VDD, 0.3/0.3 to 1/0.3, one device
     - 1185 to 1618 Hz
     - 107 to 128 mV
   * - PMOS diode, well at VDD, 0.3/4, two in series
     - 455 Hz
     - -96 mV
   * - PMOS diode, well at its source, 0.15/1 to 1/0.3, one or two
     - 916 to 14500 Hz
     - -15 to 202 mV
   * - NMOS diode, 0.15/1 to 1/0.3, one or two
     - 17600 to 21100 Hz
     - 106 to 256 mV

No subthreshold sink meets both targets. A single sink that is weak enough to
keep its VSD when hot holds the QFG too high when cold. Two in series halve the
conductance but double the level. Sinks with the well at the source and NMOS
diodes are so strong that the QFG falls near VSS when hot. They then leave
saturation and their conductance rises far above Ig/(n Vt). The spread of a
subthreshold level from ss_cold to ff_hot is about 0.19 V per device, while the
window between saturation when hot and the tail limit when cold is about 0.16 V.

We then swept sinks that carry only gate current. These figures come from
``python benches/qfg/candidates.py tunnel``.

.. list-table:: Tunnelling sinks, worst figures over five cases
   :header-rows: 1

   * - sink
     - worst corner
     - worst tail VSD
   * - PMOS channel (gate on VSS), 5/0.13
     - 158 Hz
     - -39.9 mV
   * - PMOS channel, 10/0.13, 10/0.3, 10/1
     - 163 to 179 Hz
     - 35.5 to 39.2 mV
   * - PMOS channel, 20/0.13
     - 216 Hz
     - 114.3 mV
   * - PMOS channel, 40/0.13
     - 300 Hz
     - 184.1 mV
   * - PMOS gate (gate on the QFG), 10/0.13 to 20/0.13
     - 116 to 169 Hz
     - -16.1 to 82.3 mV
   * - PMOS gate, 40/0.13
     - 331 Hz
     - 180.6 mV
   * - NMOS gate, 5/0.13 to 40/0.13
     - 132 to 226 Hz
     - -153 to 36 mV

The channel sink's current grows with its width and barely with its length, so
L stays at 0.13 um to keep its capacitance small. We took 24 um, which leaves
34 mV above the tail limit and keeps the corner near 230 Hz. Smaller input
devices and less tail current were not needed and were not swept.

Results
-------

The table is printed by ``python benches/qfg/study.py --jobs 8`` with vq at
VSS. The drift column with vq at VSS is printed by the same command, and the
column with an ideal replica level on vq by
``python benches/qfg/study.py --jobs 8 --precharge balance``.

.. list-table:: Chosen qfg_bias, input device 10/0.3 um at 3 uA
   :header-rows: 1

   * - case
     - V(QFG)
     - corner
     - gm 1 kHz / 30 kHz
     - gm 30 kHz
     - tail VSD
     - drift, vq at VSS
     - drift, vq at balance
     - Ig
   * - tt
     - 0.148 V
     - 44 Hz
     - 0.999
     - 62.2 uS
     - 0.293 V
     - 20.7 mV
     - -0.19 mV
     - 2.73 pA
   * - ss_cold
     - 0.204 V
     - 10 Hz
     - 1.000
     - 78.9 uS
     - 0.134 V
     - 0.80 mV
     - 0.06 mV
     - 0.56 pA
   * - ff_hot
     - 0.124 V
     - 232 Hz
     - 0.975
     - 51.2 uS
     - 0.428 V
     - 83.1 mV
     - -0.71 mV
     - 12.70 pA
   * - ss_cold_0v76
     - 0.204 V
     - 10 Hz
     - 1.000
     - 78.9 uS
     - 0.134 V
     - 0.80 mV
     - 0.06 mV
     - 0.56 pA
   * - ff_hot_0v76
     - 0.121 V
     - 231 Hz
     - 0.976
     - 51.0 uS
     - 0.357 V
     - 83.5 mV
     - -0.65 mV
     - 12.56 pA
   * - ss_passive_bcs_cold
     - 0.207 V
     - 11 Hz
     - 1.000
     - 75.6 uS
     - 0.169 V
     - 0.88 mV
     - 0.07 mV
     - 0.56 pA
   * - ss_passive_bcs_hot
     - 0.229 V
     - 21 Hz
     - 1.000
     - 55.2 uS
     - 0.225 V
     - 24.7 mV
     - -0.16 mV
     - 0.86 pA
   * - ff_passive_wcs_cold
     - 0.142 V
     - 90 Hz
     - 0.996
     - 74.2 uS
     - 0.303 V
     - 19.2 mV
     - -0.05 mV
     - 6.03 pA
   * - ff_passive_wcs_hot
     - 0.122 V
     - 202 Hz
     - 0.981
     - 53.3 uS
     - 0.392 V
     - 81.8 mV
     - -0.57 mV
     - 12.63 pA

Both R1 targets hold in every case. The worst corner is 232 Hz at ff_hot and
the least tail VSD is 0.134 V at ss_cold. The same bench gives the trial 0.15/1
diode 76 mV of tail VSD at ss_cold and 899 Hz at ff_hot
(``python benches/qfg/study.py --trial --jobs 8``).

The price is capacitance. The sink adds about 23 fF to the QFG, so Ctot rises
from 120 fF to 143 fF at tt and gm at 30 kHz falls from 71.9 uS to 62.2 uS.
At ss_cold gm is 78.9 uS, above the 70 uS sizing target. At tt and at the hot
cases it is 51 to 62 uS, which is below 70 uS; with the trial sink the hot cases
were already at 56 to 58 uS.

Hand value
----------

At ff_hot the bench prints Ig = 12.70 pA, n Vt = 65.0 mV and Ctot = 134.0 fF.
Ig/(2 pi n Vt Ctot) is then 232 Hz, which matches the corner read from gm.
All nine cases agree within 1%. The n Vt of 50 to 69 mV is two to three times
the 12 to 22 mV that the same bench gives for the trial diode. That is why the
corner falls by a factor of about four. The figures come from
``python benches/qfg/study.py --jobs 8``.

S2 and S3
---------

S3 is met. With 57 mV peak at 30 kHz on the input for 15 ms from the undriven
balance, the mean QFG over the last 2 ms moves by at most 1.9 mV in any case
(0.26 mV at tt, 45 mV peak at the QFG). With the trial diode the same run moves
it by 16 to 25 mV (21.2 mV at tt, 54.5 mV peak). These figures come from
``python benches/qfg/study.py --jobs 8 --swing`` and from the same command with
``--trial``.

The level part of S2 is met, but the precharge part is missed. Over 20 seeds of
the kit's mismatch library at tt the balance level of the chosen sink has a
sigma of 0.30 mV, against 4.7 mV for the trial diode. These figures come from
``python benches/qfg/study.py --mismatch 20`` and the same command with
``--trial``. The sink level therefore varies very little from gate to gate.
Whatever sets vq sets the precharge level, and a common vq has no per-gate
offset.

The precharge itself does not meet S2.

- With vq at VSS the switch leaves the QFG near VSS, and the node then drifts
  up by as much as 83.5 mV over the 2 ms window in the hot cases.
- With vq at the balance level, as a replica would give, the drift stays under
  0.71 mV in every case, but only when the QFG already starts at vq.
- If the QFG starts at 0 V or 0.35 V instead, a 0.3/0.13 switch does not reach
  vq within 100 us. At 0.35 V it stops 132 mV above the balance at ss_cold, and
  the drift reaches 31 mV at ff_passive_wcs_cold
  (``python benches/qfg/study.py --jobs 8 --precharge balance --start 0.35``,
  and ``--start 0`` for the other start).

A PMOS whose gate goes only to VSS is weak at a source level of 0.1 V to 0.3 V
when cold. Widening it did not fix this. At 4 um it still stops 62 mV above the
balance at ss_cold, and its leakage when open raises the hot balance from
0.124 V to 0.236 V. That run was a one-off script around the bench and is not
repeated by a command.

Misses and open items
---------------------

- S2 precharge. The wake switch does not set the QFG to vq within 100 us at
  the cold cases, and nothing on the tile yet gives vq at the balance level.
  The best figures are under 0.71 mV of drift with an ideal replica on vq and a
  settled start, and 83.5 mV with vq at VSS. Still to try are a longer wake
  when cold, a switch whose well follows its gate, and a replica of one input
  gate with its sink that drives vq.
- The sink's n-well sits on the QFG. Its junction to the substrate and its
  capacitance are not in the MOS model. The junction is reverse-biased by the
  QFG level, so its leakage leaves the node and adds to the sink.
- gm at 30 kHz is 51 to 62 uS at tt and in the hot cases, below the 70 uS
  sizing target of the plan ("BD-QFG Gm-C filter tile on SG13G2", section
  Transconductor).
- The balance rests on the model's gate current for both devices. That current
  is the same oxide's in both, so the ratio should hold, but no silicon figure
  backs it.
