Rset ladder
===========

The transconductance of each BD-QFG transconductor is set by Rset, a segmented
rhigh ladder from ref upwards. Sixteen strips run from ref to the first tap,
and 63 more strips reach the last, so the 64 taps follow the geometric table of
the sizing code (100 to 340 squares, 1.96% a step, the master's taps half a
step higher). Each tap has a force switch to bus fg of its group and a sense
switch to bus sg, gated by gl of the tap's place in the group. Each of the
eight groups has a force switch from its fg bus to setf and a sense switch from
its sg bus to sets, gated by gh. Code c closes group c div 8 and select
c mod 8. The force current flows only through the ladder below the selected
tap, and sets senses the tap itself, so the force path's drop lands on setf and
not on Rset. Every switch is a single NMOS with its body on vss, open at 0 V
and closed at 1.1 V.

The strip lengths are shortened by the kit's end resistance (80 ohm um at each
end), counted at 1360 ohm/sq, so the taps hold their squares exactly at the
typical sheet.

Switch study
------------

At ss_cold (ss, -40 C, 0.76 V) the ladder sits near vcm = 0.38 V, where a
thin-oxide switch whose gate stops at VDD is in weak inversion. The study runs
single switches and force and sense assemblies (one closed tap switch and one
closed group switch, seven open switches on each bus) at the three CI
corners::

    python benches/ladder/switch_study.py

It takes about 50 s. The force drop is the worst of both current signs at
0.3 uA with the tap 70 mV off vcm. The sense phase is that of sets against the
tap at 30 kHz with 0.12 pF on sets, the bus junctions included. The node
capacitance is what two open tap switches hang on one ladder node, and the
ladder phase is the phase lead it gives 1/Rset at the code ss_cold uses
(code 6), where nearly every node hangs on the selected tap. The loss is the
forced current that returns through no ladder node at ff_hot (negative where
the open switches add current), and the well current is that of all 144
switches at ff_hot. The rows with wells are the candidates we compared before
the boosted selects; vbw(T) is their well law, 200 mV below vcm at -40 C
falling to 50 mV below at 85 C.

.. list-table:: Unit switch 1/0.13 um at vcm, one finger, Ron in kohm
   :header-rows: 1

   * - kind, well or gate level
     - tt
     - ss_cold
     - ff_hot
   * - NMOS, gate at VDD
     - 432
     - 58 029
     - 31.6
   * - PMOS, well at VDD
     - 382
     - 69 254
     - 33.2
   * - PMOS, well at vcm
     - 94.8
     - 9 138
     - 15.8
   * - PMOS, well 150 mV below vcm
     - 58.0
     - 3 796
     - 12.2
   * - transmission gate, well at VDD
     - 203
     - 31 573
     - 16.2
   * - transmission gate, well 200 mV below vcm
     - 44.4
     - 2 671
     - 8.2
   * - NMOS, gate at 1.0 V
     - 8.8
     - 19.6
     - 5.1
   * - NMOS, gate at 1.05 V
     - 5.4
     - 9.4
     - 3.7
   * - NMOS, gate at 1.1 V
     - 3.7
     - 5.5
     - 2.8
   * - NMOS, gate at 1.2 V
     - 2.2
     - 2.7
     - 1.9

A switch whose gate stops at the rail cannot carry the force current alone.
With the current leaving the tap, a PMOS's source is the tap and its VSG is
fixed near 0.31 V, so it saturates below 0.3 uA and setf runs away (more than
2 V of drop at 4/8 um). An NMOS with its gate at VDD fails the same way with
the opposite sign. The transmission gates carry it, but at ss_cold each of
their halves still works in weak inversion. A select level above VDD gives the
NMOS alone 0.65 V of gate drive at the top of the swing when it is 1.1 V. At
1.0 V that drive is 0.55 V, and the force path saturates again with the tap
70 mV above vcm.

.. list-table:: Sized switches at ss_cold, leakage at ff_hot (tap and group width in um, L 0.13 um)
   :header-rows: 1

   * - kind, well or gate level
     - tap / group
     - force drop
     - sense phase
     - node C
     - ladder phase
     - total phase
     - loss at ff_hot
     - wells at ff_hot
   * - PMOS, well 150 mV below vcm
     - 4 / 8
     - fails
     - 45 mrad
     - 6.5 fF
     - 17 mrad
     - 62 mrad
     - 2.1 nA
     - 6.2 nA
   * - TG, well at vcm
     - 4 / 8
     - 56 mV
     - 118 mrad
     - 13.0 fF
     - 35 mrad
     - 152 mrad
     - -0.15 nA
     - 0
   * - TG, well 100 mV below vcm
     - 4 / 8
     - 56 mV
     - 72 mrad
     - 13.1 fF
     - 35 mrad
     - 107 mrad
     - 0.90 nA
     - 2.5 nA
   * - TG, well 200 mV below vcm
     - 2 / 4
     - 78 mV
     - 68 mrad
     - 6.7 fF
     - 18 mrad
     - 86 mrad
     - 2.5 nA
     - 7.3 nA
   * - TG, well 200 mV below vcm
     - 4 / 8
     - 56 mV
     - 42 mrad
     - 13.3 fF
     - 35 mrad
     - 77 mrad
     - 5.0 nA
     - 14.7 nA
   * - TG, well 200 mV below vcm
     - 8 / 16
     - 41 mV
     - 30 mrad
     - 22.6 fF
     - 60 mrad
     - 90 mrad
     - 10.0 nA
     - 29.4 nA
   * - TG, vbw(T)
     - 4 / 8
     - 56 mV
     - 42 mrad
     - 13.3 fF
     - 35 mrad
     - 77 mrad
     - 0.35 nA
     - 0.82 nA
   * - NMOS, gate at VDD
     - 4 / 8
     - fails
     - 448 mrad
     - 6.8 fF
     - 18 mrad
     - 466 mrad
     - 58 pA
     - none
   * - NMOS, gate at 1.1 V
     - 1 / 1
     - 8.7 mV
     - 0.28 mrad
     - 1.9 fF
     - 5.0 mrad
     - 5.3 mrad
     - -11 pA
     - none
   * - NMOS, gate at 1.1 V
     - 1 / 2
     - 5.9 mV
     - 0.21 mrad
     - 1.9 fF
     - 5.0 mrad
     - 5.3 mrad
     - -19 pA
     - none
   * - NMOS, gate at 1.1 V
     - 2 / 4
     - 2.3 mV
     - 0.10 mrad
     - 3.8 fF
     - 10.0 mrad
     - 10.1 mrad
     - -46 pA
     - none
   * - NMOS, gate at 1.0 V
     - 1 / 2
     - fails
     - 0.73 mrad
     - 1.9 fF
     - 5.0 mrad
     - 5.8 mrad
     - 12 pA
     - none
   * - NMOS, gate at 1.05 V
     - 1 / 2
     - 16.8 mV
     - 0.36 mrad
     - 1.9 fF
     - 5.0 mrad
     - 5.4 mrad
     - -10 pA
     - none
   * - NMOS, gate at 1.2 V
     - 1 / 2
     - 2.0 mV
     - 0.10 mrad
     - 1.9 fF
     - 5.0 mrad
     - 5.2 mrad
     - -51 pA
     - none

With the boosted selects the sense path is a few kilohms, so the sense phase
falls by two orders of magnitude, and the ladder phase is set by the tap
switch junctions alone. Doubling both widths halves the drop but doubles the
node capacitance and the ladder phase. The sense shift at ff_hot stays within
2 uV for every candidate, so the open switches do not disturb the sense level.

Choice
------

- Tap switch: NMOS 1/0.13 um, one finger, body on vss.
- Group switch: NMOS 2/0.13 um, one finger, body on vss.
- Selects at 0 V open and 1.1 V closed, 16 lines (gl0 to gl7, gh0 to gh7), no
  complementary lines and no well port. 1.1 V keeps 0.1 V of margin to the
  1.2 V rating of the sg13_lv devices.
- The closed level comes from a select-level charge pump with level shifters,
  which is not designed yet. The benches drive the select lines from sources.

At ss_cold the force drop is 5.9 mV at 0.3 uA, the sense phase 0.21 mrad (an
equivalent 9 kohm with 0.12 pF), the ladder phase 5.0 mrad and the total
5.3 mrad. At ff_hot the loss is -19 pA, so the open switches add 0.006% of
0.3 uA, and no well draws current. The switches take 160 um of gate width
against 1280 um for the transmission gates. We chose 1/2 over 1/1 for the
smaller drop at the same node capacitance, and over 2/4 for half the ladder
phase.

The pump must hold the closed level between 1.05 V, where the drop is
16.8 mV, and the 1.2 V rating. At 1.0 V the force path fails at ss_cold.

The layout draws one NMOS sub-row in each line of the ladder. The sign-off
gives 10 995 um² for rset_ladder and 11 120 um² for rset_ladder_m.

Rset against the table
----------------------

The bench forces 0.1 uA into setf with ref at vcm, reads sets through the
sense mux, and takes Rset = (V(sets) - V(ref))/I for all 64 codes at every
case, with the closed selects at 1.1 V. It also takes the phase lead of 1/Rset
at 30 kHz with 0.12 pF on sets, at the code each case uses::

    python benches/ladder/rset_bench.py

It runs in about 7 minutes and writes one CSV per case and ladder. Its default
netlists are the built schematics, rendered afresh while they are missing or
older than the sizes. ``--netlist`` and ``--master-netlist`` take the
extracted ones. The table value is the tap's squares times the sheet
resistance of the case. The strip value adds the end resistance as drawn,
which scales with temperature but not with the rhigh corner, so away from the
typical sheet the table is off by that amount.

.. list-table:: Worst deviation over 64 codes, slave (master in brackets)
   :header-rows: 1

   * - case
     - ohm/sq
     - against the table
     - against the strips
     - offset at zero current
     - lead (code)
   * - tt
     - 1360
     - -0.028% (+0.046%)
     - +0.009% (+0.009%)
     - +4 uV (+4 uV)
     - 19.4 mrad (30)
   * - ss_cold
     - 1978
     - -0.639% (-0.584%)
     - +0.003% (+0.003%)
     - +1 uV (+1 uV)
     - 20.3 mrad (6)
   * - ff_hot
     - 891
     - +0.988% (+1.026%)
     - +0.010% (+0.010%)
     - +6 uV (+6 uV)
     - 15.6 mrad (58)
   * - ss_cold_0v76
     - 1978
     - -0.639% (-0.584%)
     - +0.003% (+0.003%)
     - +1 uV (+1 uV)
     - 20.3 mrad (6)
   * - ff_hot_0v76
     - 891
     - +1.035% (+1.075%)
     - +0.065% (+0.065%)
     - +18 uV (+18 uV)
     - 15.6 mrad (58)
   * - ss_passive_bcs_cold
     - 1187
     - +0.987% (+1.025%)
     - +0.002% (+0.002%)
     - +0.5 uV (+0.5 uV)
     - 19.5 mrad (43)
   * - ss_passive_bcs_hot
     - 891
     - +0.979% (+1.017%)
     - -0.007% (-0.007%)
     - -1 uV (-1 uV)
     - 16.0 mrad (58)
   * - ff_passive_wcs_cold
     - 1978
     - -0.623% (-0.569%)
     - +0.030% (+0.030%)
     - +21 uV (+21 uV)
     - 19.8 mrad (6)
   * - ff_passive_wcs_hot
     - 1485
     - -0.629% (-0.575%)
     - +0.028% (+0.028%)
     - +20 uV (+20 uV)
     - 18.4 mrad (20)

The lead column is the slave's. The strip column stays within 0.07% at every
case: the switches have no wells, and the open ones draw almost nothing from
the ladder nodes. The deviation against the table is then the end resistance
alone, -0.64% at the cold, high-sheet end and up to +1.08% (master) at the hot,
low-sheet end. The lead at the code in use is 16 to 20 mrad; at ss_cold it is
20.3 mrad, about four times the study's total of 5.3 mrad. It also holds the strips' own capacitance and the buses of the
other groups: gl is shared, so the tap switch at the selected place is closed
in every group, and each unselected group's fg and sg buses hang on one
ladder node.

Range check on the measured ladder
----------------------------------

The bench feeds the measured Rset of every code, in squares of the case's own
sheet, to the range check of the sizing code (every case at least one step
inside the table).

.. list-table:: Margin in steps on the measured ladder, slave (master in brackets)
   :header-rows: 1

   * - case
     - low margin
     - high margin
     - verdict
   * - tt
     - 28.46 (27.93)
     - 31.37 (31.90)
     - pass (pass)
   * - ss_cold
     - 4.00 (3.47)
     - 55.49 (56.02)
     - pass (pass)
   * - ff_hot
     - 55.65 (55.13)
     - 4.53 (5.04)
     - pass (pass)
   * - ss_cold_0v76
     - 4.00 (3.47)
     - 55.49 (56.02)
     - pass (pass)
   * - ff_hot_0v76
     - 55.63 (55.11)
     - 4.54 (5.05)
     - pass (pass)
   * - ss_passive_bcs_cold
     - 40.93 (40.41)
     - 19.24 (19.76)
     - pass (pass)
   * - ss_passive_bcs_hot
     - 55.65 (55.14)
     - 4.52 (5.03)
     - pass (pass)
   * - ff_passive_wcs_cold
     - 3.99 (3.45)
     - 55.50 (56.04)
     - pass (pass)
   * - ff_passive_wcs_hot
     - 18.76 (18.23)
     - 40.73 (41.26)
     - pass (pass)

These are schematic figures. The least margin is 3.99 steps (slave) and
3.45 steps (master), both at ff_passive_wcs_cold.

Extracted ladders
-----------------

The layout of both ladders passes drc, lvs and pex in the sign-off. The last
run that shows it is the whole ``signoff run signoff/bdqfg.toml`` inside
``.ci/run`` on a clean clone of commit 81dcc50 (drc 14 of 14 items, lvs 28 of
28, pex 14 of 14). The same bench on the
netlists that ``signoff extract signoff/bdqfg.toml rset_ladder
rset_ladder_m`` writes gives the table below; it takes about 20 minutes::

    python benches/ladder/rset_bench.py --netlist build/extracted/rset_ladder.spice \
        --master-netlist build/extracted/rset_ladder_m.spice

.. list-table:: Extracted ladders, slave (master in brackets)
   :header-rows: 1

   * - case
     - worst against the table
     - lead (code)
     - low margin, steps
     - high margin, steps
     - range check
   * - tt
     - -0.026% (+0.047%)
     - 32.1 mrad (32.6 mrad) (30)
     - 28.46 (27.93)
     - 31.37 (31.90)
     - pass (pass)
   * - ss_cold
     - -0.639% (-0.583%)
     - 33.2 mrad (33.7 mrad) (6)
     - 4.00 (3.47)
     - 55.49 (56.02)
     - pass (pass)
   * - ff_hot
     - +1.003% (+1.042%)
     - 27.6 mrad (28.0 mrad) (58)
     - 55.64 (55.13)
     - 4.53 (5.04)
     - pass (pass)
   * - ss_cold_0v76
     - -0.639% (-0.583%)
     - 33.2 mrad (33.7 mrad) (6)
     - 4.00 (3.47)
     - 55.49 (56.02)
     - pass (pass)
   * - ff_hot_0v76
     - +1.045% (+1.085%)
     - 27.6 mrad (28.0 mrad) (58)
     - 55.62 (55.11)
     - 4.55 (5.06)
     - pass (pass)
   * - ss_passive_bcs_cold
     - +0.987% (+1.025%)
     - 33.0 mrad (33.5 mrad) (43)
     - 40.93 (40.41)
     - 19.24 (19.76)
     - pass (pass)
   * - ss_passive_bcs_hot
     - +0.980% (+1.017%)
     - 28.2 mrad (28.6 mrad) (58)
     - 55.65 (55.14)
     - 4.52 (5.03)
     - pass (pass)
   * - ff_passive_wcs_cold
     - -0.618% (-0.565%)
     - 32.4 mrad (32.9 mrad) (6)
     - 3.99 (3.45)
     - 55.50 (56.04)
     - pass (pass)
   * - ff_passive_wcs_hot
     - -0.615% (-0.562%)
     - 30.2 mrad (30.7 mrad) (20)
     - 18.75 (18.22)
     - 40.74 (41.27)
     - pass (pass)

The range check passes at every case on both extracted ladders. The least
margin is 3.99 steps (slave) and 3.45 steps (master), both at
ff_passive_wcs_cold, and the largest deviation from the table is +1.09% at
ff_hot_0v76 (master, code 31). Rset stays within 0.02% of the schematic
figures. The wiring raises the lead at the code in use to 28 to 34 mrad, the
most at ss_cold.

Misses
------

- The sense phase now meets its 10 mrad target: 0.21 mrad at ss_cold in the
  study, where the transmission gates gave 42 mrad.
- The phase lead of 1/Rset on the extracted ladders is 33 mrad at ss_cold
  (34 mrad master). By the estimate Q = 1/(1 + 2 x 0.034), which gave 0.87 for
  the transmission gates' 77 mrad, Q is about 0.94, above the 0.9 floor.
- The select-level charge pump and its level shifters are not designed. The
  benches drive the selects from ideal sources, and the pump must hold the
  closed level between 1.05 V and 1.2 V.
