Sizing of the filter tile
=========================

The sizing code in ``abode_tiles.sizing`` holds the hand equations of the
transconductor and the biquad, the Rset ladder range check, and the balance of
each quasi-floating gate (QFG). Equations follow "Ultra-Low Voltage Tunable
Transconductor Based on Bulk-Driven Quasi-Floating-Gate Technique", sections 2
to 4. Every figure below is printed by::

    python -m abode_tiles.sizing.report

and the device figures come from the sweep table, which is rebuilt by::

    python benches/device_sweep/sweep.py

run from the repository root with ``PDK_ROOT`` pointing at the kit. The sweep
runs ngspice with one thread and takes a few seconds. The tests run with
``python -m pytest tests/test_sizing*.py``, and one of them repeats the sweep
into a scratch folder and compares it with the committed table.

Biquad figures
--------------

We recompute the paper's filter (section 4, Eqs. 10 and 11) with
C1 = C2 = 20 pF and Rset1 = Rset2 = 265 kohm. The lossy case uses the
denominator of our own derivation, with Gm1 driving V1 into C1 from LP (+) and
out (-), Gm2 driving out into C2 from V1 (+) and out (-), and output
conductances Go1 and Go2 on V1 and out:

    s^2 C1 C2 + s (C1 (Gm2 + Go2) + C2 Go1) + Go1 (Gm2 + Go2) + Gm1 Gm2

.. list-table::
   :header-rows: 1

   * - Gm model
     - normalised denominator
     - f0
     - Q
   * - Gm = 1/Rset
     - s^2 + s + 1
     - 30.03 kHz
     - 1.000
   * - Gm = 1/(1/gm + Rset), gm = 70 uS
     - s^2 + s + 1
     - 28.49 kHz
     - 1.000
   * - Gm = 1/Rset, Rout = 2 Mohm
     - s^2 + 1.265 s + 1.150
     - 32.20 kHz (+7.2%)
     - 0.848
   * - Gm = 1/Rset, Rout = 20 Mohm
     - s^2 + 1.0265 s + 1.0134
     - 30.23 kHz (+0.7%)
     - 0.981

Eq. 6 alone moves f0 by -5% at gm = 70 uS and leaves Q alone, because both
integrators lose the same share. Finite Rout lowers Q and raises f0. At the
2 Mohm limit Q falls to 0.85, outside the 0.9 to 1.1 of the q_mc row, and the
tuning loop has to take up a 7% shift of f0 from its code range. Rout is
therefore sized for 20 Mohm.

The report also recomputes f0 and Q from the measured transconductor (Gm at
1 kHz, its lead at 30 kHz, Rout, the input and output capacitance) and the
plate parasitics of the extracted cmim_20p, and picks the ladder code nearest
30 kHz at each corner. Those figures are discussed in the note "Biquad",
section Hand recomputation of f0 and Q.

Rset ladder
-----------

The slave ladder is a geometric table of 64 taps from 100 to 340 squares, a
step of 1.96%. The master's taps sit half a step higher (101.0 to 343.3
squares). For every CI corner and closure crossing we take the squares that
put f0 on 30 kHz with Gm1 = Gm2, C = 20 pF times the cap corner plus 0.3 pF of
node parasitics, and 1/gm at both ends of 10 to 25 kohm. The check passes when
every case lies at least one full step inside the table.

The sheet resistance is the kit's rhigh model: rsh_rhigh of 1360, 1700 and
1020 ohm/sq in the typ, wcs and bcs sections of the resistor corner library,
and tc1 = -2300 ppm/K, tc2 = 2.1 ppm/K2 about 27 C from the rhigh model card.
That gives 1978 ohm/sq at wcs and -40 C and 891 ohm/sq at bcs and 85 C. Cap
corners are the kit's cap_cpara of 1.1 (wcs) and 0.9 (bcs). A drawn rhigh
segment counts L/(W - 0.08 um) squares, because the subcircuit and the model
each take 0.04 um off the width.

.. list-table:: Margin in steps, slave table (master in brackets)
   :header-rows: 1

   * - case
     - ohm/sq
     - C
     - squares needed
     - low margin
     - high margin
   * - tt
     - 1360
     - 20.3 pF
     - 173.8 to 184.8
     - 28.45 (27.95)
     - 31.38 (31.88)
   * - ss_cold
     - 1978
     - 22.3 pF
     - 107.6 to 115.2
     - 3.79 (3.29)
     - 55.71 (56.21)
   * - ff_hot
     - 891
     - 18.3 pF
     - 297.3 to 314.1
     - 56.08 (55.58)
     - 4.08 (4.58)
   * - ss_cold_0v76
     - 1978
     - 22.3 pF
     - 107.6 to 115.2
     - 3.79 (3.29)
     - 55.71 (56.21)
   * - ff_hot_0v76
     - 891
     - 18.3 pF
     - 297.3 to 314.1
     - 56.08 (55.58)
     - 4.08 (4.58)
   * - ss_passive_bcs_cold
     - 1187
     - 18.3 pF
     - 223.2 to 235.8
     - 41.33 (40.83)
     - 18.83 (19.33)
   * - ss_passive_bcs_hot
     - 891
     - 18.3 pF
     - 297.3 to 314.1
     - 56.08 (55.58)
     - 4.08 (4.58)
   * - ff_passive_wcs_cold
     - 1978
     - 22.3 pF
     - 107.6 to 115.2
     - 3.79 (3.29)
     - 55.71 (56.21)
   * - ff_passive_wcs_hot
     - 1485
     - 22.3 pF
     - 143.3 to 153.4
     - 18.54 (18.04)
     - 40.96 (41.46)

Both tables pass. The least margin is 3.79 steps (slave) and 3.29 steps
(master), both at the cold, high-sheet end. ss_cold already runs at 0.76 V, so
its 0.76 V crossing repeats it. The check does not count the f0 shift of
finite Rout (+0.7% at 20 Mohm), which the margin covers.

QFG balance
-----------

Each QFG is held by a diode-connected PMOS sink in subthreshold (0.15/1 um,
well at VDD), which carries the input device's gate tunnelling current. The
balance level is the sink level at which the two currents are equal. We
iterate on it, because the gate current depends on the gate level. The
coupling corner is Ig/(2 pi n Vt Ctot), with n Vt taken from the sink's
current slope at the balance and Ctot the sum of Cin (0.1 pF times the cap
corner), Cgg of the input device and the sink's source capacitance. The tail
is left VDD - V(QFG) - VSG(M1).

.. list-table:: Input device 10/0.3 um at 3 uA, at the QFG balance
   :header-rows: 1

   * - case
     - V(QFG)
     - Ig
     - corner
     - VSG
     - tail VSD
     - gm
     - gm/Id
     - gmb/gm
   * - tt
     - 0.173 V
     - 2.66 pA
     - 140 Hz
     - 0.356 V
     - 0.270 V
     - 67.1 uS
     - 22.4 /V
     - 0.202
   * - ss_cold
     - 0.276 V
     - 0.50 pA
     - 31 Hz
     - 0.410 V
     - 0.074 V
     - 83.7 uS
     - 27.9 /V
     - 0.206
   * - ff_hot
     - 0.086 V
     - 14.6 pA
     - 779 Hz
     - 0.301 V
     - 0.453 V
     - 54.6 uS
     - 18.2 /V
     - 0.198
   * - ff_hot_0v76
     - 0.077 V
     - 14.9 pA
     - 778 Hz
     - 0.299 V
     - 0.385 V
     - 53.2 uS
     - 17.7 /V
     - 0.202
   * - ss_passive_bcs_cold
     - 0.281 V
     - 0.51 pA
     - 38 Hz
     - 0.412 V
     - 0.107 V
     - 83.9 uS
     - 28.0 /V
     - 0.204
   * - ss_passive_bcs_hot
     - 0.141 V
     - 1.09 pA
     - 80 Hz
     - 0.365 V
     - 0.294 V
     - 58.1 uS
     - 19.4 /V
     - 0.211
   * - ff_passive_wcs_cold
     - 0.198 V
     - 5.47 pA
     - 328 Hz
     - 0.348 V
     - 0.254 V
     - 81.2 uS
     - 27.1 /V
     - 0.191
   * - ff_passive_wcs_hot
     - 0.081 V
     - 14.7 pA
     - 651 Hz
     - 0.300 V
     - 0.419 V
     - 53.9 uS
     - 18.0 /V
     - 0.200

With this sink the tail VSD at ss_cold is 74 mV against the 0.1 V floor, and
the corner at ff_hot is 779 Hz against the 500 Hz ceiling. The table thus
repeats the trade of the plan ("BD-QFG Gm-C filter tile on SG13G2", section
Transconductor) with kit numbers, and the sink size is still open. The coupling
ratio k is 0.88 to 0.90 at every case, so gmb + k gm is 57 to 93 uS. At tt the
gate current runs from 1.6 pA (-40 C) to 3.9 pA (85 C) at the balance level,
below the 2.6 to 6.7 pA quoted in the plan. The difference comes from the
operating point (gate level and drain), so we use the sweep's figures.

Device table
------------

The sweep writes two generated tables beside the code. The device table holds,
for each MOS corner, temperature and supply of the cases above (and tt at
-40 C and 85 C), these rows:

- the input device (sg13_lv_pmos 10/0.3 um) with 3 uA fed into its source,
  bulk at VDD/2, drain at 0.3 V and the gate swept from 0 to 0.4 V
- the sink (sg13_lv_pmos 0.15/1 um), gate and drain at VSS, well at VDD, source
  swept from 0 to 0.5 V
- candidate output mirror and cascode devices at 3 uA (NMOS 4/2 with a 4/1
  cascode, PMOS 8/2 with an 8/1 cascode, mirror VDS of 0.15 V, output at 0.4 V)

Each row gives the terminal voltages, drain current, gm, gmb, gds, gate current,
Cgg and Css. The rhigh table holds the kit's sheet resistance per corner and its
temperature coefficients. The loader refuses a missing file, a malformed line
(with its line number) and a kit it has no table for.

With the candidate cascodes, Eq. 8 gives Rout of 8.6 Mohm at tt, 10.5 Mohm at
ss_cold and 6.0 Mohm at ff_hot, below the 20 Mohm target. The NMOS mirror at
0.15 V drain voltage carries only 2.6 uA at ss and -40 C. Both point to longer
mirror devices or more headroom for them.
