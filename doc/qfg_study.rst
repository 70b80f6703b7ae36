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

The wake switch is a PMOS of 1/0.13 um from the QFG to the port vq. A small
inverter inside the cell drives its gate, so the gate sits at VSS while wake is
high and at VDD otherwise. The switch has its own n-well, tied to its gate. While
wake is high the well sits at VSS, which lowers its threshold. Cold, the switch
still stops tens of mV short of vq and cannot lift a gate from near VSS (see
Misses and open items). While wake is low the well sits at VDD and the switch
is fully off. The ports are qfg, wake, vq, vdd and vss. Sizes
come from ``cells.qfg_bias()``. The input device is unchanged.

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

The table is printed by ``python benches/qfg/study.py --jobs 3 --swing
--mismatch 20`` with vq at VSS. The last drift column comes from
``python benches/qfg/study.py --jobs 3 --precharge balance --start 0.35``,
where vq holds the undriven balance level, as a replica would give, and the
QFG starts the precharge at 0.35 V.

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
     - 0.156 V
     - 44 Hz
     - 0.999
     - 62.2 uS
     - 0.287 V
     - 46.8 mV
     - -1.57 mV
     - 2.69 pA
   * - ss_cold
     - 0.210 V
     - 10 Hz
     - 1.000
     - 78.8 uS
     - 0.130 V
     - 5.8 mV
     - -1.18 mV
     - 0.55 pA
   * - ff_hot
     - 0.150 V
     - 241 Hz
     - 0.974
     - 51.8 uS
     - 0.407 V
     - 117.2 mV
     - -4.33 mV
     - 11.78 pA
   * - ss_cold_0v76
     - 0.210 V
     - 10 Hz
     - 1.000
     - 78.8 uS
     - 0.130 V
     - 5.8 mV
     - -1.18 mV
     - 0.55 pA
   * - ff_hot_0v76
     - 0.144 V
     - 238 Hz
     - 0.974
     - 51.7 uS
     - 0.339 V
     - 112.5 mV
     - -3.93 mV
     - 11.73 pA
   * - ss_passive_bcs_cold
     - 0.212 V
     - 11 Hz
     - 1.000
     - 75.5 uS
     - 0.165 V
     - 6.8 mV
     - -1.15 mV
     - 0.56 pA
   * - ss_passive_bcs_hot
     - 0.340 V
     - 33 Hz
     - 1.000
     - 55.9 uS
     - 0.135 V
     - 77.6 mV
     - -1.74 mV
     - 0.61 pA
   * - ff_passive_wcs_cold
     - 0.149 V
     - 90 Hz
     - 0.996
     - 74.2 uS
     - 0.297 V
     - 65.8 mV
     - -2.35 mV
     - 5.94 pA
   * - ff_passive_wcs_hot
     - 0.147 V
     - 208 Hz
     - 0.980
     - 53.9 uS
     - 0.373 V
     - 113.3 mV
     - -3.51 mV
     - 11.76 pA

Both R1 targets hold in every case. The worst corner is 241 Hz at ff_hot and
the least tail VSD is 0.130 V at ss_cold. At ss_passive_bcs_hot the open
switch's drain junction to its well, now at VDD, leaks into the QFG and lifts it
to 0.340 V, which still leaves 0.135 V of tail VSD. The same bench gives the trial 0.15/1
diode 76 mV of tail VSD at ss_cold and 899 Hz at ff_hot
(``python benches/qfg/study.py --trial --jobs 8``).

The price is capacitance. The sink adds about 23 fF to the QFG, so Ctot rises
from 120 fF to 143 fF at tt and gm at 30 kHz falls from 71.9 uS to 62.2 uS.
At ss_cold gm is 78.9 uS, above the 70 uS sizing target. At tt and at the hot
cases it is 51 to 62 uS, which is below 70 uS; with the trial sink the hot cases
were already at 56 to 58 uS.

Hand value
----------

At ff_hot the bench prints Ig = 11.78 pA, n Vt = 58.0 mV and Ctot = 134.4 fF.
Ig/(2 pi n Vt Ctot) is then 240 Hz, against 241 Hz read from gm. All nine cases
agree within 1%. The n Vt of 58 to 67 mV is two to three times the 12 to 22 mV
that the same bench gives for the trial diode, which is why the corner falls by
a factor of about four. At ss_passive_bcs_hot the junction of the open switch
carries most of the current and n Vt falls to 22.5 mV. The figures come from
``python benches/qfg/study.py --jobs 3 --swing --mismatch 20``.

S2 and S3
---------

S3 is met. With 57 mV peak at 30 kHz on the input for 15 ms from the undriven
balance, the mean QFG over the last 2 ms moves by at most 4.8 mV in any case
(0.34 mV at tt, 45 mV peak at the QFG). With the trial diode the same run moves
it by 16 to 25 mV (21.2 mV at tt, 54.5 mV peak). These figures come from the
``--swing`` run above and from the same command with ``--trial``.

The level part of S2 is met. Over 20 seeds of the kit's mismatch library at tt
the balance level of the chosen sink has a sigma of 0.30 mV, against 4.7 mV for
the trial diode (the ``--mismatch 20`` run above and the same with
``--trial``). Whatever sets vq sets the precharge level, and a common vq adds
no offset from gate to gate.

The precharge part of S2 is met only in part.

- With vq at the balance level and the QFG starting at 0.35 V, which is about
  where the wake ramp of vcm leaves it, the switch brings the QFG within
  0.02 mV of vq in every case but two. At ss_cold it stops 14.5 mV above the
  balance and at ss_passive_bcs_cold 10.6 mV above. The drift over the 2 ms
  window then stays within 4.3 mV in every case.
- Starting at 0 V, the switch reaches only 0.024 V at ss_cold within the
  100 us of wake, because a PMOS cannot pass a level near VSS when cold.
- With vq at VSS the switch leaves the QFG near VSS, and the node drifts up by
  as much as 117 mV over the 2 ms window in the hot cases.

We tried these wake switches, each from 0.35 V and from 0 V with vq at the
balance level, at ss_cold, ss_passive_bcs_cold, ff_hot, ff_passive_wcs_hot and
tt, by changing ``QFG_SWITCH`` and running the ``--precharge balance --start``
command above.

.. list-table:: Wake switches tried
   :header-rows: 1

   * - switch
     - QFG at release, ss_cold, from 0.35 V
     - from 0 V
     - open balance at ff_hot
   * - PMOS 0.3/0.13, well at VDD
     - 0.337 V
     - 0.001 V
     - 0.124 V
   * - NMOS 0.3/0.13, gate on wake
     - 0.203 V
     - 0.203 V
     - 0.004 V
   * - PMOS 0.3/0.13, well on its gate
     - 0.255 V
     - 0.005 V
     - 0.124 V
   * - PMOS 1/0.13, well on its gate (chosen)
     - 0.224 V
     - 0.024 V
     - 0.150 V
   * - PMOS 2/0.13, well on its gate
     - 0.219 V
     - 0.056 V
     - 0.184 V

The balance at ss_cold is 0.204 V to 0.216 V. The NMOS passes any level but
leaks so much when open at ff_hot that it pulls the QFG to VSS, which also
raises the corner far above 500 Hz. A wider PMOS precharges better but its
leakage when open lifts the hot balance. We took 1 um.

Second wake switch
------------------

The PMOS switch above could not land a gate when cold, and its drain junction
to its well at VDD lifted the open balance when hot (to 0.331 V at ss, 85 C,
0.76 V, against 0.148 V for the sink alone). We tried these switches on one
gate, each landing from 0.35 V and from 0 V with vq at the open balance, with
``.venv/bin/python benches/qfg/switch_candidates.py`` (input device, Cin and
the candidate at each corner, 20 ns steps). Landing errors are at 50 us; the
corner frequency is at ff_hot with vq at the balance.

.. list-table:: Wake switches of the second design
   :header-rows: 1

   * - switch
     - landing error at ss_cold (mV)
     - open balance at ss, 85 C, 0.76 V
     - corner at ff_hot
   * - PMOS 1/0.13, well on its gate (first design)
     - +27.2 from 0.35 V, -195.7 from 0 V
     - 0.331 V
     - 240 Hz
   * - PMOS 1/0.13, well on vq
     - +56.3, -204.1
     - 0.157 V
     - 244 Hz
   * - NMOS 0.15/1
     - 0.000
     - 0.147 V
     - 5116 Hz
   * - NMOS 0.2/0.13, four in series
     - 0.000
     - 0.146 V
     - 293 Hz
   * - NMOS 0.3/0.13, four in series
     - 0.000
     - 0.146 V
     - 299 Hz
   * - NMOS 0.3/0.13, five in series
     - 0.000
     - 0.145 V
     - 285 Hz

- A long NMOS conducts well when cold but leaks 3.3 nS open at ff_hot. A
  short one leaks about twenty times less, and a stack divides the leakage
  by its length. The sink alone gives 231 Hz at ff_hot.
- Every NMOS stack lands within 0.1 mV in under 2 us at every corner, and
  steps all gates alike at release (-1.8 to -3.3 mV for five devices).
- With vq at 0 V the open stack pulls the gate to 0.02 V at ff_hot, so vq
  must stay near the balance while wake is low.
- We built the five-device stack into the ota and biquad (vq at 0.15 V in
  every bench) and ran signoff on the extracted blocks. lp_shift read
  -10.4 mV at ff_hot against its 2 mV, where the PMOS gives 1.4 mV. We take the
  cause to be the open stack's leakage, about a fifth of the sink's
  conductance at ff_hot, rectifying the gate swing at f0, but we did not
  separate it.
  At ss_cold the direct Newton found no operating point for the 80 kohm case
  of ota_loop. We kept the PMOS switch (note "Wake study of the
  transconductor", section "Attempts").

Misses and open items
---------------------

- S2 precharge. From 0.35 V the wake switch leaves the QFG 14.5 mV above its
  balance at ss_cold, and from 0 V it cannot bring it up at all when cold.
  Nothing on the tile yet gives vq at the balance level. Still to try are a
  longer wake when cold and a replica of one input gate with its sink that
  drives vq.
- The sink's n-well sits on the QFG. Its junction to the substrate and its
  capacitance are not in the MOS model. The junction is reverse-biased by the
  QFG level, so its leakage leaves the node and adds to the sink.
- gm at 30 kHz is 52 to 62 uS at tt and in the hot cases, below the 70 uS
  sizing target of the plan ("BD-QFG Gm-C filter tile on SG13G2", section
  Transconductor).
- The balance rests on the model's gate current for both devices. That current
  is the same oxide's in both, so the ratio should hold, but no silicon figure
  backs it.
