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
not on Rset.

The strip lengths are shortened by the kit's end resistance (80 ohm um at each
end), counted at 1360 ohm/sq, so the taps hold their squares exactly at the
typical sheet.

Switch study
------------

At ss_cold (ss, -40 C, 0.76 V) the ladder sits near vcm = 0.38 V, where every
thin-oxide switch is in weak inversion. The study runs single switches and
force and sense assemblies (one closed tap switch and one closed group switch,
seven open switches on each bus) at the three CI corners::

    python benches/ladder/switch_study.py

It takes about 30 s. The force drop is the worst of both current signs at
0.3 uA with the tap 70 mV off vcm. The sense phase is that of sets against the
tap at 30 kHz with 0.12 pF on sets, the bus junctions included. The node
capacitance is what two open tap switches hang on one ladder node, and the
ladder phase is the phase lead it gives 1/Rset at the code ss_cold uses
(code 6), where nearly every node hangs on the selected tap. The loss is the
forced current that returns through no ladder node at ff_hot, and the well
current is that of all 144 switches at ff_hot.

.. list-table:: Unit switch 1/0.13 um at vcm, one finger, Ron in Mohm
   :header-rows: 1

   * - kind and well
     - tt
     - ss_cold
     - ff_hot
   * - NMOS
     - 0.43
     - 58.0
     - 0.03
   * - PMOS, well at VDD
     - 0.38
     - 69.3
     - 0.03
   * - PMOS, well at vcm
     - 0.09
     - 9.14
     - 0.02
   * - PMOS, well 150 mV below vcm
     - 0.06
     - 3.80
     - 0.01
   * - transmission gate, well at VDD
     - 0.20
     - 31.6
     - 0.02
   * - transmission gate, well 200 mV below vcm
     - 0.04
     - 2.67
     - 0.01

A single-kind switch cannot carry the force current. With the current leaving
the tap, a PMOS's source is the tap and its VSG is fixed near 0.31 V, so it
saturates below 0.3 uA and setf runs away (more than 2 V of drop in the
simulation at 4/8 um). An NMOS fails the same way with the
opposite sign. A transmission gate is self-correcting, because whichever
device sees the larger gate drive grows stronger as the drop grows.

.. list-table:: Sized switches at ss_cold, leakage at ff_hot (tap and group width in um, L 0.13 um)
   :header-rows: 1

   * - kind and well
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
   * - TG, vbw(T), 0.2 V cold, 0.05 V hot
     - 4 / 8
     - 56 mV
     - 42 mrad
     - 13.3 fF
     - 35 mrad
     - 77 mrad
     - 0.35 nA
     - 0.82 nA

The sense phase has a floor that size does not remove. Wider switches lower
Ron but add junction capacitance on the sg bus and on sets in proportion (eight
tap switches on each bus, eight group switches on sets), and wider tap switches
add capacitance on every ladder node. Both phases lead, so they add, and the
total is the figure to minimize.

The sense shift at ff_hot stays within 2 uV for every candidate, so the open
switches do not disturb the sense level.

Choice
------

- Tap switch: transmission gate, 4/0.13 um in two fingers for each device.
- Group switch: transmission gate, 8/0.13 um in four fingers for each device.
- PMOS wells on vbw, 200 mV below vcm at -40 C, falling linearly to 50 mV below
  vcm at 85 C (120 mV at 27 C). The benches drive vbw with this law.
- The transmission gates take complementary selects (gl and glb, gh and ghb),
  so the controller must drive 32 select lines.

At ss_cold the force drop is 56 mV at 0.3 uA, the sense phase 42 mrad (an
equivalent 1.8 Mohm with 0.12 pF), the ladder phase 35 mrad, and the total
77 mrad. At ff_hot the force path loses 0.35 nA (0.12% of 0.3 uA) and the
wells draw 0.82 nA from vbw. The switches take 1280 um of gate width, both
devices of every gate counted.

The vbw generator is not designed. We propose a replica p+ to n-well junction
with its p+ at vcm, pulled down by a small current, which gives a large
forward bias when cold and little when hot, with a clamp at 200 mV below vcm. A
bare replica is not enough: at 0.1 pA/um it sits 5 mV below vcm at ff_hot but
527 mV below at ss_cold. Note that the PSP model holds no vertical PNP, so the
current a forward-biased p+ injects into the substrate is missing from these
figures.

Rset against the table
----------------------

The bench forces 0.1 uA into setf with ref at vcm, reads sets through the
sense mux, and takes Rset = (V(sets) - V(ref))/I for all 64 codes at every
case, with vbw on the law above::

    python benches/ladder/rset_bench.py

It runs in about 6 minutes and writes one CSV per case and ladder. Its default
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
   * - tt
     - 1360
     - +0.020% (+0.082%)
     - +0.045% (+0.046%)
     - +18 uV (+18 uV)
   * - ss_cold
     - 1978
     - -0.634% (-0.579%)
     - +0.012% (+0.011%)
     - +7 uV (+7 uV)
   * - ff_hot
     - 891
     - +0.169% (+0.205%)
     - -0.849% (-0.854%)
     - -93 uV (-94 uV)
   * - ss_cold_0v76
     - 1978
     - -0.634% (-0.579%)
     - +0.012% (+0.011%)
     - +7 uV (+7 uV)
   * - ff_hot_0v76
     - 891
     - +0.179% (+0.216%)
     - -0.837% (-0.843%)
     - -92 uV (-93 uV)
   * - ss_passive_bcs_cold
     - 1187
     - +0.995% (+1.033%)
     - +0.013% (+0.013%)
     - +4 uV (+4 uV)
   * - ss_passive_bcs_hot
     - 891
     - -0.321% (-0.262%)
     - -0.952% (-0.955%)
     - -138 uV (-140 uV)
   * - ff_passive_wcs_cold
     - 1978
     - -0.569% (-0.523%)
     - +0.128% (+0.127%)
     - +68 uV (+68 uV)
   * - ff_passive_wcs_hot
     - 1485
     - -1.832% (-1.797%)
     - -1.226% (-1.237%)
     - -151 uV (-152 uV)

The strip column shows what the switches add. It stays within 0.13% at -40 C and 27 C,
and reaches -0.85% at ff_hot and -1.23% at ff with rhigh wcs and 85 C, where the
forward well junctions and the open switches draw current from the ladder nodes.
The largest deviation against the table, -1.83% in that case, is the end
resistance and this leakage together. The least range margin is 4.00 steps
(slave) and 3.40 steps (master), at the cold, high-sheet end.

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
     - 28.45 (27.92)
     - 31.38 (31.91)
     - pass (pass)
   * - ss_cold
     - 4.00 (3.46)
     - 55.49 (56.03)
     - pass (pass)
   * - ff_hot
     - 56.05 (55.54)
     - 4.12 (4.62)
     - pass (pass)
   * - ss_cold_0v76
     - 4.00 (3.46)
     - 55.49 (56.03)
     - pass (pass)
   * - ff_hot_0v76
     - 56.05 (55.55)
     - 4.12 (4.62)
     - pass (pass)
   * - ss_passive_bcs_cold
     - 40.93 (40.41)
     - 19.24 (19.76)
     - pass (pass)
   * - ss_passive_bcs_hot
     - 56.06 (55.55)
     - 4.11 (4.62)
     - pass (pass)
   * - ff_passive_wcs_cold
     - 3.94 (3.40)
     - 55.55 (56.08)
     - pass (pass)
   * - ff_passive_wcs_hot
     - 19.29 (18.76)
     - 40.19 (40.72)
     - pass (pass)

These are schematic figures.

Extracted ladders
-----------------

The layout of both ladders passes drc, lvs and pex in the sign-off. The same
bench on the netlists that ``signoff extract signoff/bdqfg.toml rset_ladder
rset_ladder_m`` writes gives the table below::

    python benches/ladder/rset_bench.py --netlist build/extracted/rset_ladder.spice \
        --master-netlist build/extracted/rset_ladder_m.spice

.. list-table:: Extracted ladders, slave (master in brackets)
   :header-rows: 1

   * - case
     - worst against the table
     - low margin, steps
     - high margin, steps
     - range check
   * - tt
     - -0.032% (+0.054%)
     - 28.46 (27.93)
     - 31.37 (31.90)
     - pass (pass)
   * - ss_cold
     - -0.637% (-0.581%)
     - 4.00 (3.46)
     - 55.49 (56.03)
     - pass (pass)
   * - ff_hot
     - -0.280% (-0.223%)
     - 56.10 (55.59)
     - 4.07 (4.58)
     - pass (pass)
   * - ss_cold_0v76
     - -0.637% (-0.581%)
     - 4.00 (3.46)
     - 55.49 (56.03)
     - pass (pass)
   * - ff_hot_0v76
     - -0.266% (-0.208%)
     - 56.10 (55.59)
     - 4.07 (4.58)
     - pass (pass)
   * - ss_passive_bcs_cold
     - +0.991% (+1.029%)
     - 40.93 (40.41)
     - 19.24 (19.76)
     - pass (pass)
   * - ss_passive_bcs_hot
     - -0.332% (-0.274%)
     - 56.06 (55.56)
     - 4.11 (4.62)
     - pass (pass)
   * - ff_passive_wcs_cold
     - -0.605% (-0.555%)
     - 3.97 (3.43)
     - 55.52 (56.06)
     - pass (pass)
   * - ff_passive_wcs_hot
     - -1.917% (-1.882%)
     - 19.35 (18.82)
     - 40.14 (40.66)
     - pass (pass)

The range check passes at every case on both extracted ladders. The least
margin is 3.97 steps (slave) and 3.43 steps (master), both at
ff_passive_wcs_cold, and the largest deviation from the table is -1.92% at
ff_passive_wcs_hot (code 47). The extracted figures stay within 0.1% of the
schematic ones, because the wiring adds almost nothing to kilohm strips.

Misses
------

- The sense phase misses its 10 mrad target at ss_cold by a factor of four
  (42 mrad). No candidate meets it; the best was 30 mrad (TG 8/16, well 200 mV
  below vcm), at 1.7 times the node capacitance.
- The total phase lead of 77 mrad per transconductor lowers Q to about
  1/(1 + 2 x 0.077) = 0.87 at ss_cold, under the 0.9 floor. Either a stronger
  switch (select levels beyond the rails from a charge pump) or fewer switches
  on each bus is needed. The latter changes the mux structure.
- The vbw generator is a proposal, and its law is assumed by the benches.
