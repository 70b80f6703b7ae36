Transconductor (ota)
====================

The ota is the BD-QFG transconductor of "Ultra-Low Voltage Tunable Transconductor
Based on Bulk-Driven Quasi-Floating-Gate Technique" (section 3), rebuilt for
SG13G2 at 0.8 V from our primitives. The netlist is
``build/spice/ota.spice``, rendered from ``abode_tiles/templates/ota.spice.j2``
with the sizes of ``cells.ota()``, and the layout ``build/gds/ota.gds`` is
drawn by ``abode_tiles/primitives/ota.py`` from the same sizes.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - inp, inn
     - signal inputs, well and Cin of M2 and M4
   * - ref
     - input of M3, tied to the Rset return (vcm)
   * - setf
     - force node, drains of M9c and M11c
   * - sets
     - sense node, well and Cin of M1
   * - out
     - current output, drains of M10c and M12c
   * - wake
     - high closes the four QFG wake switches
   * - ibias
     - 1 uA into the bias diode M13
   * - vq
     - precharge level of the wake switches; no replica drives it yet
   * - vdd, vss
     - supply

The common mode of inp, inn, ref and out must be held at VDD/2, the level of
every bench, because Gm times Rset depends on it. With all four moved together
to 0.3 V, gm_320k fails at ff_hot, and at 0.5 V it fails at ss, 85 C, 0.76 V
(a sweep of the extracted ota with the gates just after wake, which is not
one of the benches).

Circuit
-------

- Two pair_cc instances hold M1/M2 and M3/M4, each device in its own n-well.
  Every input drives its well and, through a cmim_0p1, its quasi-floating
  gate, which a qfg_bias holds. M5 and M6 are PMOS tails, six copies of the
  bias diode M8.
- The drains are crossed as in a difference amplifier: M1 and M4 feed the diode
  side of a mirror_cas_n (node diode), M2 and M3 its output (node error). The
  error current is then gm((V(inp) - V(inn)) - (V(sets) - V(ref))), so the
  loop forces V(sets) - V(ref) = V(inp) - V(inn).
- The error node drives the gates of M9 and M10, the NMOS sinks of the set and
  out branches, with cascodes M9c and M10c. M11 and M12 are fixed PMOS sources
  (three copies of M8) with cascodes M11c and M12c. setf and out therefore
  carry the same current.
- Bias: M13 takes ibias, M7 feeds the PMOS diode M8, and two long diodes (M15
  from the copy M14, M17 from the copy M16) give the cascode gates vcn and vcp.
- The set loop is compensated by a 2 pF Miller capacitor (cmim_2p) from setf
  through a nulling resistor (rhigh, 1 by 13 um) to the error node, which
  also carries one cmim_0p1 to vss.

We did not use the mirror cells for the set and out branches. A mirror_cas
cell has its diode built in on iin, so with setf or out on iin that node would
sit at one VGS and could not follow Rset; copying both branches from one
diode halves the signal current and gives a self-transconductance of gm/2,
about 30 uS, below the 35.4 uS that 15% at 160 kohm needs. The branches are
therefore plain devices, driven from the error node as matched current sources,
and the mirror_cas_n serves as the first-stage load. M9 and M10 (8/2 um at
3 uA) are exact halves of its mirror devices (16/2 um at 6 uA), so the error
node sits within 9 mV of the diode node at every corner. That matters: the
QFG balance moves with the drain voltage through gate tunnelling, and a 55 mV
difference between the two drain nodes gave a 90 mV offset at setf and
Gm·Rset of 1.06 to 1.10 in our first sizing.

Set loop
--------

The set loop runs from sets through M1 to the error node, through M9 and M9c
to setf, and through the ladder's force switch, the selected tap and its sense
switch back to sets. It has two gain stages: the first stage gives 7 to 9 from
sets to the error node, and M9 gives gm9 times the resistance at setf, which
is Rset plus the force path. The first schematic had no compensation beyond
0.4 pF on the error node. It oscillated at every corner with a period of 75
to 276 ns, and its phase margin was -61 to -75 degrees at 265 kohm (review
R12). The ladder's transmission gates made this worse when cold: at ss_cold
and zero DC current the force path measured 2.1 Mohm and the sense path 1.8
Mohm, which put poles near 250 kHz into a loop whose DC gain reaches 250
(review R13).

We weighed the options that the loop allows:

- More capacitance on the error node makes it the dominant pole, but the
  unity gain is then gm1 gm9 Rset/(2 pi Ce), which grows with Rset. Keeping
  it under the setf pole at code 63 at ss_cold needs several hundred pF.
- Less first-stage gm lowers the loop gain and with it the accuracy of Gm,
  and it changes the input pairs, which set noise and linearity.
- Miller compensation from setf to the error node splits the error and setf
  poles and sets the unity gain to about gm1/(2 pi Cc), whatever Rset. We
  chose this, with a nulling resistor to move its zero into the left half
  plane.

The ladder still had to become fast. Its switches are now single NMOS
devices whose selects close at 1.1 V from a select-level pump (note "Rset
ladder"), which brings the sense path to about 9 kohm at ss_cold. Three
further changes came out of the loop-gain sweeps:

- M9c was 24/6 um. Its gate capacitance put a pole near 11 MHz inside the
  Miller loop and a resonance that lifted the loop gain back above unity near
  25 MHz. At 8/2 um (the same W/L) the resonance is gone. M10c stays 24/6 um
  for Rout, so M9 and M10 sit at drain voltages 15 to 26 mV apart and out
  copies the set branch by gm10/gm9 = 1.007 to 1.018.
- M9 and M10 went from 2/2 to 8/2 um for more gm9, which pushes the second
  pole out, and the mirror devices of mirror_cas_n from 4/2 to 16/2 um to
  keep the error and diode nodes together.
- The nulling resistor is 13 um of rhigh (about 19 kohm at tt). Longer
  strips lower the gain margin at ss_cold, shorter ones the phase margin at
  ff_hot.

The price is a phase lead in Gm. The Miller current flows out of setf, and
out copies the whole set-branch current, so Gm = 1/Rset + s Cc. The lead is
omega Cc Rset, 60 mrad at 160 kohm and 121 mrad at 320 kohm at 30 kHz by hand
(2 pF), against 59 and 119 mrad measured at tt. At the biquad's f0 = 1/(2 pi
Rset C) the lead is Cc/C = 0.1 rad whatever Rset and corner, which by our
estimate lowers Q to sqrt(1 + x + x^2)/(1 + 2x) = 0.88 with x = Cc/C. Because
Cc and C are both cap_cmim, the biquad can take this into its C2/C1 ratio.
The faults uncompensated_loop and uncompensated_kick take the compensation
out of a copy. Their patch moves the nulling resistor's far end from the
error node to setf, in the netlist template and in the layout alike, so the
Miller branch only loads setf.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - devices
     - W/L (um), fingers
     - current
   * - M1 to M4 (pair_cc, unchanged)
     - 10/0.3, 4
     - 3 uA each
   * - M5, M6
     - 24/2, 12
     - 6 uA
   * - M9, M10
     - 8/2, 4
     - 3 uA
   * - M9c
     - 8/2, 4
     - 3 uA
   * - M10c
     - 24/6, 12
     - 3 uA
   * - M11, M12
     - 12/2, 6
     - 3 uA
   * - M11c, M12c
     - 24/4, 12
     - 3 uA
   * - M13, M7, M16
     - 2/2, 1
     - 1 uA
   * - M8, M14
     - 4/2, 1
     - 1 uA
   * - M15 (vcn), M17 (vcp)
     - 0.5/6 and 0.5/3, 1
     - 1 uA
   * - mirror_cas_n
     - 16/2 with 4/1 cascode
     - 6 uA
   * - Cc (cmim_2p)
     - one cap_cmim of 36.46 by 36.46
     - 2 pF
   * - Rz (rhigh)
     - 1/13
     - about 19 kohm at tt
   * - error node (cmim_0p1)
     - one unit
     - 0.1 pF

The mirror_cas_n and the new cmim_2p pass drc, lvs and pex in the sign-off
as primitives, in the whole ``signoff run signoff/bdqfg.toml`` inside
``.ci/run`` on a clean clone of commit 81dcc50.

Layout
------

.. image:: figures/ota_layout.png
   :width: 100%

The block is 148 by 135 um (20,026 um2) inside a p+ ring on vss. The plot is
drawn from the GDS by ``python doc/figures/render_layout.py ota``. The rows
run from top to bottom:

.. list-table::
   :header-rows: 1

   * - row
     - instances
   * - QFG
     - XC1, XB1, XB2, XC2 left of the axis, XC4, XB4, XB3, XC3 mirrored on the right
   * - input pairs
     - XP1 left, XP2 its mirror image about the axis
   * - tails
     - M5 under XP1, M6 under XP2
   * - load
     - XN1 (mirror_cas_n) on the axis, XCE1 beside it, XCC turned by 90 degrees on the left with Rz under it
   * - sources and PMOS bias
     - M11, M12 mirrored, then M8, M14, M17
   * - PMOS cascodes
     - M11c, M12c mirrored
   * - NMOS cascodes
     - M9c, M10c
   * - sinks and NMOS bias
     - M9, M10, M7, M13, M16, M15

Each bias and branch device is a drawn cell of one finger row with a dummy
at each end (ota_tail, ota_source, ota_source_cascode, ota_sink,
ota_set_cascode, ota_sink_cascode, ota_bias_n, ota_bias_p,
ota_cascode_bias_n, ota_cascode_bias_p). The schematic instances the same
cells, so it carries the dummies that the layout draws. The two pairs are
mirror images, so M1/M2 and M3/M4 and the error and diode straps see the same
wiring. Every qfg_bias and Cin unit sits above the gate it holds, and the QFG
nets run only in the top channel. The nets run on Metal3 tracks in the
channels between rows, with a Metal4 drop from each pin. out runs only in the
channel between the PMOS and NMOS cascodes and on the right half, at least one
row away from the error node and four rows from the QFG nets.

The ota passes drc (the kit's deck, no density), lvs (100 devices and 11 ports
match) and pex (748.5 fF of wiring) in ``signoff run signoff/bdqfg.toml
--only drc,lvs,pex`` at commit 0476646. It is extracted with capacitance only
(parasitics "c"), because every node carries microamps into kilo- to
megaohms. Its own checks (``make check-layout``) find the eight promised p+
rings closed and the four input devices in their own n-wells.

.. list-table:: Wiring capacitance of the sensitive nodes, from ``signoff extract signoff/bdqfg.toml ota``
   :header-rows: 1

   * - node
     - wiring (fF)
     - to out (fF)
   * - qfg1, qfg3
     - 20.4, 20.5
     - 0
   * - qfg2, qfg4
     - 16.1, 16.1
     - 0
   * - error
     - 99.4, of which 14.5 to diode
     - 0
   * - diode
     - 46.5
     - 0
   * - setf
     - 40.0
     - 0.37

The QFG wiring adds 11 to 14% to the 144 fF of the node, which lowers the
coupling ratio k a little. The error node's wiring is as large as its own
0.1 pF unit and slows the set loop's first pole (see Results).

Benches
-------

The decks are in ``benches/ota``. Each feeds ibias from a source outside VDD,
so idd_ua is the VDD current without the 1 uA of ibias. Apart from ota_gm,
wake is low and vq is at VSS. ota_rout drives out at 1 kHz with the inputs at
vcm and 160 kohm on setf. ota_noise integrates the input-referred noise with
the bench Rset of 160 kohm included. ota_self_gm holds sets at ref for the
signal through 1 F while 1 Gohm keeps the DC loop closed, and prints the op
point of the output and set-branch devices for Eq. 8. Only ota_self_gm reads
device parameters, and it runs in the proof on the schematic. ota_rout prints
Rout alone, so that it can also run on an extracted netlist.

ota_gm measures Gm from a transient, as the ota starts. Its operating point
takes the DC values, wake low and vq at VSS, as ngspice notes in the log. At
t = 0 wake rises with vq at 0.2 V, so the wake switches pull the QFG nodes
towards vq. Wake falls at 80 us and the nodes settle to their balance for
290 ms.
A 5 mV differential sine at 1 kHz then runs for ten periods, and the bench
takes the fundamental of the out current against it. Rset runs from setf and
sets, tied together, to ref, and out is held at vcm. The bench also prints the
QFG levels and both tail VSDs over the last ten periods. It integrates with
trap, a 20 us maximum step and abstol 1e-14, and it gives the figures of gear
and abstol 1e-15 within 0.0003 at 160 and 320 kohm at tt. The deck now
runs abstol 1e-13 and a 40 us maximum step, the step to keep CI within its
hour. On the extracted ota the 40 us step moved Gm*Rset by at most 0.0023
from 20 us at tt, ss_cold and ff_hot, 0.6 V included (ff_hot at 160 kohm:
1.0207 and 1.0226).

The set loop has three benches of its own:

- ota_loop breaks the loop between the ladder's sense output and sets and
  injects there twice, a voltage in series and a current into sets, so the
  loop gain is T = (Tv Ti - 1)/(Tv + Ti + 2) with both sides of the break
  loaded as they are. It runs three cases at each corner: the bench resistor
  of 80 kohm (every select open), and the slave ladder at code 0 and at code
  63, its largest Rset at every corner, each closing through its own force
  and sense paths with the selects at 1.1 V. ``python -m
  abode_tiles.loopgain`` reads the written loop gains and prints the least
  phase margin over every unity crossing of every case (pm_deg), its unity
  frequency, the gain margin at every -180 degree crossing and the DC loop
  gain. It refuses a case whose DC loop gain is under 15.1 dB or whose tail
  VSD is under 0.1 V, because Newton can land in the squeezed QFG state with
  a loop gain that looks normal. It also refuses a sweep that still stands
  at or above unity at its last point, a phase step of more than 90 degrees
  between neighbouring points (unwrap can then pick the wrong branch) and a
  margin outside -180 to 180 degrees. On the extracted ota the largest step
  between neighbouring points is 2.6 degrees and the sweep ends 62 to 69 dB
  under unity (``signoff sim signoff/bdqfg.toml ota_loop --corner
  tt,ss_cold,ff_hot --samples 0`` on the extracted ota with the post of
  6f65775, which gave 68.5, 93.2 and 51.4 degrees as before).
- ota_kick starts from the operating point with the ladder at code 63 and
  steps inp by 1 mV at 1 us, with a 2 ns maximum step, 70 steps per period
  at the highest unity gain. It prints the step at setf, the peak-to-peak of
  setf over the last 5 us of a 21 us run and the settling time to 10 uV, 1%
  of the step. The kick needs abstol 1e-14: at 1e-16 the transient stops
  with "timestep too small" on the near-zero branch currents of VREF and
  VOUT.
- ota_gm30k is an AC bench with the bench resistor at 160 and 320 kohm. It
  prints Gm·Rset and its phase at 1 kHz and 30 kHz. An ideal Gm gives 0 rad,
  and a positive phase is a lead.

Newton needs nodesets near the expected levels when cold and many more
iterations than the default. The error and diode nodes start at 0.3 V and
every ladder tap and bus at vcm. With the error nodeset at 0.4 V, ota_dc at
ss_cold landed in the squeezed state (tails at 0.097 V). The DC decks allow
itl1=20000 direct Newton iterations. At ss_cold the extracted ota with the
ladder at code 0 took 1494 of them and the schematic ota_dc more than 5000.
When the direct Newton stops short, ngspice goes on to gmin stepping, source
stepping and a transient op, and these ended in the squeezed state every
time we ran them. With itl1=1000 this is what kept ota_loop at ss_cold open
on the extracted netlist, where its DC runs took 17 minutes.

Results
-------

Extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run`` judges the ota rows on the extracted netlist. The figures
below come from ``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH --out
DIR`` (extracted) and the same command with ``--schematic``. ota_gm (three
corners, the 20 mismatch samples at tt and the 0.6 V case) ran at commit
b7bbf2a. The other benches ran at commit 640ecce, after the DC decks went to
itl1=20000.

.. list-table::
   :header-rows: 1

   * - row or figure, schematic / extracted
     - tt
     - ss_cold
     - ff_hot
   * - ota_idd (uA)
     - 22.5 / 22.5
     - 19.2 / 19.1
     - 25.2 / 25.2
   * - gm_160k
     - 1.016 / 1.036
     - 1.024 / 1.044
     - 1.001 / 1.021
   * - gm_320k
     - 1.035 / 1.055
     - 1.040 / 1.060
     - 1.027 / 1.048
   * - gm_160k_mc and gm_320k_mc, 20 samples at tt, extracted
     - 1.006 to 1.060 and 1.024 to 1.079
     -
     -
   * - rout_1k (Mohm)
     - 16.1 / 16.0
     - 17.7 / 17.8
     - 13.8 / 13.8
   * - ota_loop phase margin (deg), least case
     - 78.6 / 68.5
     - 108.1 / 93.2
     - 58.2 / 51.4
   * - unity gain there (MHz)
     - 3.8 / 4.0
     - 5.2 / 5.6
     - 4.2 / 3.7
   * - ota_kick ring (uV)
     - 0.027 / 0.138
     - 0.072 / 0.005
     - 0.129 / 0.210
   * - gm_160k_0v6 (stretch)
     - 1.025 / 1.046
     - 1.088 / 1.117
     - 1.052 / 1.076
   * - noise_in (uVrms, stretch)
     - 398 / 343
     - 254 / 238
     - 839 / 713
   * - Gm phase at 30 kHz, 160 and 320 kohm (mrad lead), extracted
     - 59.7, 120.8
     - 65.9, 132.6
     - 53.4, 108.6

Every row is met on the extracted ota at every corner. Gm*Rset comes out
about 2% higher on the extraction and the phase margin 7 to 15 degrees
lower, because the error node carries 99 fF of wiring. The extracted ota at
ss_cold sits at 0.113 V of tail VSD in ota_loop, the level that the ota_gm
transient settles to. With itl1=1000 the solver had put it in the squeezed
state there (0.048 V), and the schematic ota_dc too (16.2 uA, 0.049 V).

Schematic figures
~~~~~~~~~~~~~~~~~

The tables below are of the schematic before the device cells with their
dummies replaced the plain devices (commit 81dcc50). Each figure comes from
``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH --schematic --corner
CORNER`` on the compensated circuit, which for ota_gm also
runs the 20 mismatch samples and the 0.6 V case of the rows. The earlier
tables, taken on the oscillating circuit, are gone.

.. list-table::
   :header-rows: 1

   * - row or figure
     - tt
     - ss_cold
     - ff_hot
   * - ota_idd (uA)
     - 22.5
     - 19.2
     - 25.2
   * - gm_160k
     - 1.016
     - 1.024
     - 1.001
   * - gm_320k
     - 1.035
     - 1.040
     - 1.027
   * - gm_160k_mc, 20 samples
     - 0.981 to 1.061
     - 0.978 to 1.082
     - 0.973 to 1.038
   * - gm_320k_mc, 20 samples
     - 0.999 to 1.080
     - 0.994 to 1.099
     - 0.998 to 1.065
   * - rout_1k (Mohm)
     - 16.1
     - 17.7
     - 13.8
   * - gm_160k_0v6 (stretch)
     - 1.025
     - 1.088
     - 1.052
   * - noise_in (uVrms, stretch)
     - 398
     - 254
     - 839
   * - gm_self_us at 1 kHz
     - 555
     - 713
     - 248

.. list-table:: Set loop, ota_loop and ota_kick
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - phase margin, 80 kohm (deg)
     - 85.7
     - 116.3
     - 68.0
   * - phase margin, code 0 (deg)
     - 78.6
     - 108.4
     - 63.5
   * - phase margin, code 63 (deg)
     - 79.2
     - 112.0
     - 58.3
   * - pm_deg, the least (deg)
     - 78.6
     - 108.4
     - 58.3
   * - unity gain of the least case (MHz)
     - 3.77
     - 5.12
     - 4.14
   * - least gain margin (dB)
     - 11.5
     - 7.1
     - 8.3
   * - DC loop gain, 80 kohm and code 63 (dB)
     - 32.7, 47.8
     - 34.8, 53.0
     - 26.0, 37.5
   * - kick: step at setf (uV)
     - 1010.5
     - 1014.7
     - 1002.6
   * - kick: settling to 10 uV (us)
     - 0.15
     - 0.23
     - 0.12
   * - kick: ring_pp_uv over the last 5 us
     - 0.026
     - 0.010
     - 0.196
   * - pm_deg, extracted ladder (deg)
     - 72.2
     - 99.9
     - 53.3
   * - unity gain there (MHz)
     - 4.32
     - 4.81
     - 3.97
   * - ring_pp_uv, extracted ladder
     - 0.013
     - 0.103
     - 0.195

The first rows come from the ladder's schematic (``--schematic``). ``signoff
run`` and ``signoff sim`` without that flag take the ladder's extracted
netlist, whose wiring capacitance costs 4 to 9 degrees; the last three rows
are from those runs. Both own rows hold at every corner: pm_deg is 53.3
degrees or more against 45, and ring_pp_uv is 0.2 uV or less against 10. The
phase margin is least at ff_hot with the ladder at code 63. At ss_cold the margin
exceeds 90 degrees because the nulling zero sits below the unity gain there.
With the old circuit patched in, ota_loop gives -41 to -64 degrees and
ota_kick 263 to 614 mVpp of ringing.

.. list-table:: Gm at the filter's frequency, ota_gm30k (phase in mrad, positive is a lead)
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - Gm·Rset at 30 kHz, 160 kohm
     - 1.018
     - 1.027
     - 1.003
   * - phase at 30 kHz, 160 kohm
     - 59.0
     - 65.2
     - 52.7
   * - Gm·Rset at 30 kHz, 320 kohm
     - 1.043
     - 1.059
     - 1.034
   * - phase at 30 kHz, 320 kohm
     - 118.7
     - 131.0
     - 106.8
   * - phase at 1 kHz, 160 and 320 kohm
     - 3.1, 4.6
     - 2.3, 4.4
     - 11.6, 8.7

The 30 kHz phase misses the 10 mrad that Q within 10% needs at every corner.
It is the Miller lead omega Cc Rset (60 and 121 mrad by hand at 2 pF), which
grows 10% with the cap corner at ss_cold and shrinks 10% at ff_hot. It is
listed as a miss with these figures. The loop's own lag, about f/fu, is under
10 mrad.

.. list-table:: Operating point from ota_dc
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - QFG levels (V)
     - 0.153 to 0.154
     - 0.212 to 0.214
     - 0.138
   * - tail VSD (V)
     - 0.285, 0.286
     - 0.128, 0.129
     - 0.411
   * - error and diode nodes (V)
     - 0.274, 0.269
     - 0.351, 0.342
     - 0.201, 0.200
   * - setf (V), vcm 0.40, 0.38, 0.42
     - 0.407
     - 0.390
     - 0.422
   * - sink9 and sink10 (V)
     - 0.184, 0.204
     - 0.146, 0.172
     - 0.220, 0.236
   * - out offset current (nA)
     - -4.8
     - -0.7
     - -22.1

.. list-table:: QFG settling in ota_gm, 20 mismatch samples
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - QFG levels (V)
     - 0.150 to 0.157
     - 0.208 to 0.219
     - 0.135 to 0.141
   * - tail VSD (V)
     - 0.278 to 0.292
     - 0.119 to 0.137
     - 0.404 to 0.416

The QFG levels match those of ota_dc, so the DC benches now start from the
settled state. At ss_cold the least tail VSD over 20 samples is 0.119 V
(0.112 V on the oscillating circuit).

Misses and open items
---------------------

- Gm's phase lead at 30 kHz, 53 to 131 mrad, against 5 mrad (see Set loop).
  The own rows gm_phase_160k and gm_phase_320k judge it and are listed as
  missed. A cancel that meets them is described in the note "Compensation
  cancel study"; it is not landed, because with Q near 1 lp_shift misses.
- The nulling resistor is rhigh, whose value falls when hot while 1/gm9
  rises. The review of the compensation found a gain margin of 5.3 dB and,
  with Rz 20% high, a phase margin of 27.8 degrees at ff MOS with rhigh wcs at
  -40 C, a closure crossing (review C3). A MOS nulling resistor biased from a
  replica of M9 would track gm9; it is listed as todo:case:nulling_tracking.
- The ladder's selects need the select pump at 1.05 to 1.2 V before wake is
  released; with the selects at VDD the loop has no working operating point
  at ss_cold (review C1).
- The QFG nodes hold only pA of tunnelling current, and when cold they settle
  with time constants of 20 to 100 ms. The DC benches start near the settled
  state with nodesets, and the loop bench refuses a case under 0.1 V of tail
  VSD. ota_gm measures from a 290 ms transient, which every sample settles.
  The wake from sleep is a study of its own (note "Wake study of the
  transconductor"). Cold, the output 1 ms after wake sits 50 to 91 mV
  (input-referred) from its 300 ms value, against 2 mV.
- Rout is 13.8 Mohm at ff_hot and 16.1 Mohm at tt, short of the 20 Mohm
  target and well above the 2 Mohm limit. Widening M10 to 8/2 um cost a fifth
  to a quarter of it; M10 dominates Eq. 8.
- noise_in (stretch) is missed by a factor of 5 to 17. At tt about two thirds
  of the noise power is the shot noise of the gate currents on the four QFG
  nodes, some 150 uV per node at 144 fF, most of it inside 100 Hz to 100 kHz
  because the node corner lies at 40 to 240 Hz. The other third is current
  noise of M9 to M12, mostly flicker noise, times Rset (see the proof section
  below). Meeting 50 uV would need a QFG corner of a few Hz or far larger Cin,
  and longer output devices.
- vq is tied by the benches; no replica exists yet.
- Cold, a DC bench can still find a squeezed QFG state (QFG near 0.32 V,
  tail VSD near 0.05 V) if its direct Newton stops short. ota_loop refuses
  such a case, but ota_dc, ota_rout and ota_kick have no such guard yet.
- The closure crossings ran on the extracted ota with ``signoff sim
  signoff/ota_closure.toml BENCH --samples 0`` (ota_loop and ota_kick at
  commit 640ecce). ota_idd, gm_160k, gm_320k and rout_1k hold at all five.
  ota_loop holds at ff_hot_0v76 (51.1 degrees) and at both ff MOS crossings
  with wcs passives (90.6 and 71.7). ss MOS with bcs passives leaves the
  tail near its 0.1 V floor. Hot, ota_loop refuses 0.099 V of tail VSD.
  Cold, the direct Newton fails even at itl1=20000. ota_loop lands at
  0.078 V of tail VSD at 80 kohm and does not end within 30 minutes, and
  ota_kick finds no operating point.

Proof against the hand equations
--------------------------------

The proof runs are part of the tests (``tests/test_ota_proof.py``), not of
signoff. ``python benches/ota/proof.py``, run from the project's venv with
PDK_ROOT set, printed every figure below at tt. It puts the tt models,
temperature and vdd ahead of the benches of ``benches/ota`` and runs them with
the kit's .spiceinit, one ngspice thread a run; its figures at 160 kohm are
those of ``signoff sim`` at tt.

Gm is the ota_gm measurement with the bench resistor rewritten for each Rset
and an ammeter in series with it. The hand value is Eq. 6, 1/(1/gm + Rset),
with gm = 555.4 uS from ota_self_gm.

.. list-table::
   :header-rows: 1

   * - Rset (kohm)
     - Gm measured (uS)
     - 1/(1/gm + Rset) (uS)
     - error
     - copy share
   * - 80
     - 12.469
     - 12.225
     - +2.00%
     - 1.80%
   * - 120
     - 8.403
     - 8.210
     - +2.35%
     - 2.14%
   * - 160
     - 6.347
     - 6.180
     - +2.69%
     - 2.47%
   * - 200
     - 5.106
     - 4.955
     - +3.03%
     - 2.80%
   * - 240
     - 4.275
     - 4.136
     - +3.37%
     - 3.13%
   * - 280
     - 3.680
     - 3.549
     - +3.71%
     - 3.46%
   * - 320
     - 3.233
     - 3.108
     - +4.04%
     - 3.79%

Most of the error is the copy from the set branch to out. The set branch's own
output resistance shunts Rset, so it carries Rset/Rout_set more than the
resistor, and M9 and M10 sit at drain voltages 20 mV apart at tt, so out
copies it by gm10/gm9 = 1.011. The copy share is gm10/gm9 (1 + Rset/Rout_set)
- 1, with Rout_set = 12.2 Mohm from M9, M9c, M11 and M11c at the operating
point, and it equals the measured ratio of the out current to the Rset current
within 0.11%. What remains is a gain residual of +0.20% to +0.25% that does
not change with Rset. The test takes the copy share off the error and accepts
0.75%. A doubled gm would move the 80 kohm point by 1.1% and a halved one by
2.2%, so either fails, as does a factor of 2 in Gm.

Rout is compared with Eq. 8 on the operating point that ota_self_gm prints.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - Rout at 1 kHz, ota_rout
     - 16.07 Mohm
   * - Eq. 8
     - 15.22 Mohm
   * - measured over Eq. 8
     - 1.056
   * - Eq. 8 with ro + ro_c of each side kept
     - 16.05 Mohm

Eq. 8 keeps only the gain term of each cascode, so it reads low by about 1/A
of the weaker side, where A = (gm + gmb)/gds is 39 for M10c and 111 for M12c.
With the dropped terms kept, the hand value lands within 0.2% of the
measurement. The test accepts Rout from Eq. 8 to 10% above it.

The hand noise estimate has two groups. Each QFG node carries the shot noise
2qI of the gate currents on it (input device, sink and wake switch, 5.9 pA
in all) over its Ctot of 144 fF. Above the node's corner this integrates to
2qI/(2 pi Ctot)^2 (1/100 Hz - 1/100 kHz), about 150 uVrms a node, referred to
the input by gm/(gmb + k gm) = 1.12 with k = Cin/Ctot = 0.69. The current noise
of M9 to M12 reaches out either directly or through the loop, and is referred
to the input by Rset; its thermal and flicker densities are the model's own
at the operating point.

.. list-table::
   :header-rows: 1

   * - term, 100 Hz to 100 kHz
     - uVrms
   * - four QFG nodes
     - 341
   * - M9 to M12
     - 219
   * - Rset
     - 16
   * - hand estimate
     - 406
   * - ota_noise
     - 398

The measurement is 0.98 of the hand estimate. The estimate leaves out the QFG
corner, some tens of Hz at tt, which makes it a few percent high, and the
channel noise of the input devices and loads, which makes it a few percent
low. The test accepts 15% on the rms value; leaving out either group misses
that by at least 20%, so a factor of 2 fails by far. The branch devices carry
under a third of the noise power, mostly as flicker noise.
