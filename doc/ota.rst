Transconductor (ota)
====================

The ota is the BD-QFG transconductor of "Ultra-Low Voltage Tunable Transconductor
Based on Bulk-Driven Quasi-Floating-Gate Technique" (section 3), rebuilt for
SG13G2 at 0.8 V from our primitives. Only its schematic exists; the layout is
step 4 of the plan. The netlist is ``build/spice/ota.spice``, rendered from
``abode_tiles/templates/ota.spice.j2`` with the sizes of ``cells.ota()``.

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
  carry the same current, and Rout is that of Eq. 8.
- Bias: M13 takes ibias, M7 feeds the PMOS diode M8, and two long diodes (M15
  from the copy M14, M17 from the copy M16) give the cascode gates vcn and vcp.
- Four cmim_0p1 units from the error node to vss make that node the dominant
  pole of the loop.

We did not use the mirror cells for the set and out branches. A mirror_cas
cell has its diode built in on iin, so with setf or out on iin that node would
sit at one VGS and could not follow Rset; copying both branches from one
diode halves the signal current and gives a self-transconductance of gm/2,
about 30 uS, below the 35.4 uS that 15% at 160 kohm needs. The branches are
therefore plain devices, driven from the error node as matched current sources,
and the mirror_cas_n serves as the first-stage load. M9 and M10 are exact
halves of its diode device (2/2 um against 4/2 um at half the current), so the
error node sits within 7 mV of the diode node at every corner. That matters:
the QFG balance moves with the drain voltage through gate tunnelling, and a
55 mV difference between the two drain nodes gave a 90 mV offset at setf and
Gm·Rset of 1.06 to 1.10 in our first sizing.

With two gain stages the self-transconductance is far above the plan's 70 uS,
so Gm is 1/Rset within a few percent and Eq. 6 holds with a large gm.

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
     - 2/2, 2
     - 3 uA
   * - M9c, M10c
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
   * - mirror_cas_n (unchanged)
     - 4/2 with 4/1 cascode
     - 6 uA

No primitive size changed, so the primitives' DRC, LVS and PEX results stand.

Benches
-------

The decks are in ``benches/ota``. Each feeds ibias from a source outside VDD,
so idd_ua is the VDD current without the 1 uA of ibias. Wake is low and vq is
at VSS. The gm bench holds out at vcm with a 0 V source and divides its AC
current by the differential input; Rset runs from setf and sets, tied
together, to ref. ota_rout drives out at 1 kHz with the inputs at vcm and
160 kohm on setf. ota_noise integrates the input-referred noise with the bench
Rset of 160 kohm included. ota_self_gm holds sets at ref for the signal through
1 F while 1 Gohm keeps the DC loop closed, and prints the op point of M10,
M10c, M12 and M12c for Eq. 8.

Newton needs itl1=1000 and nodesets near the expected levels when cold; the
decks carry both.

Results
-------

Each figure comes from ``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH
--schematic --corner CORNER``, with ``--samples 20`` for the mismatch rows; the
0.6 V column comes from the same ota_gm run (the row's ``at = {vdd = 0.6}``).

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
   * - ota_idd (uA)
     - 22.5
     - 19.1
     - 25.2
   * - gm_160k
     - 0.988
     - 0.994
     - 0.976
   * - gm_320k
     - 1.007
     - 1.008
     - 1.006
   * - gm_160k_mc, 20 samples
     - 0.948 to 1.026
     - see misses
     - 0.945 to 1.003
   * - gm_320k_mc, 20 samples
     - 0.966 to 1.046
     - see misses
     - 0.974 to 1.032
   * - rout_1k (Mohm)
     - 20.9
     - 23.6
     - 17.3
   * - gm_160k_0v6 (stretch)
     - 1.003
     - 1.079
     - 1.032
   * - noise_in (uVrms, stretch)
     - 431
     - 284
     - 887
   * - gm_self_us at 1 kHz
     - 277
     - 395
     - 145

.. list-table:: Operating point from ota_dc
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - QFG levels (V)
     - 0.169 to 0.171
     - 0.225 to 0.226
     - 0.155 to 0.157
   * - tail VSD (V)
     - 0.270
     - 0.118
     - 0.393
   * - error and diode nodes (V)
     - 0.370, 0.377
     - 0.431, 0.437
     - 0.313, 0.320
   * - setf (V), vcm 0.40, 0.38, 0.42
     - 0.389
     - 0.372
     - 0.407
   * - out offset current (nA)
     - -72
     - -48
     - -85

``PDK=ihp-sg13g2 signoff run signoff/bdqfg.toml --only spec`` judges the
mismatch rows at tt only. There every ROW/schematic item of ota_idd, gm_160k,
gm_320k, gm_160k_mc, gm_320k_mc and rout_1k passes. The rows themselves stay
open, because the ota has no layout.

Misses and open items
---------------------

- Mismatch at ss_cold. Of the 20 samples, 13 find their operating point by
  Newton and give Gm·Rset of 0.943 to 1.045 (160 kohm) and 0.957 to 1.061
  (320 kohm). Six fall back to the transient op and land in a wrong state
  (figures from 0.75 to 70.8), and one (seed 2) has no operating point. In an
  ota_dc mismatch run at ss_cold with vq at 0.2 V, some samples settled with
  QFG levels up to 0.33 V and tail VSD down to 0.03 V, so there is a second DC
  state with the tails squeezed. With vq at 0.2 V, a DC sweep of wake from high
  to low on seed 2 reaches a sound state (QFG 0.20 to 0.22 V), so the
  precharge selects the right one, but an AC deck cannot start from it. We tried vq at
  VSS and at 0.2 V, with and without nodesets on the QFG nodes, itl1 up to
  5000, KLU, more gmin and source steps, and 2 uA instead of 3 uA per input
  device; none cleared all samples. Still to try: a transient Gm bench that
  starts from the precharge, and more tail headroom.
- The tail VSD at ss_cold is 0.118 V, above the 0.1 V floor but with little
  margin, which is where the second state comes from.
- noise_in (stretch) is missed by a factor of 6 to 18. Nearly all of it is the
  gate noise of the four QFG nodes: the sink's channel and gate-current noise,
  the wake switches and the input devices' gate current. The node is a
  kT/C-like noise source of about 170 uV per node for 143 fF, and with its
  corner at 40 to 240 Hz most of it falls inside 100 Hz to 100 kHz. Meeting
  50 uV would need a corner of a few Hz or far larger Cin.
- Rout is 17.3 Mohm at ff_hot, short of the 20 Mohm target and well above the
  2 Mohm limit. M10 (2/2, held to half the mirror diode) dominates Eq. 8.
- vq is tied by the benches; no replica exists yet.
- The loop's gain and phase above 1 kHz are not measured yet. The 0.4 pF on
  the error node was not tuned for the phase at 30 kHz, which the biquad
  needs.
