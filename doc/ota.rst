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
so idd_ua is the VDD current without the 1 uA of ibias. Apart from ota_gm,
wake is low and vq is at VSS. ota_rout drives out at 1 kHz with the inputs at
vcm and 160 kohm on setf. ota_noise integrates the input-referred noise with
the bench Rset of 160 kohm included. ota_self_gm holds sets at ref for the
signal through 1 F while 1 Gohm keeps the DC loop closed, and prints the op
point of M10, M10c, M12 and M12c for Eq. 8.

ota_gm measures Gm from a transient, as the ota starts. Its operating point is
taken with wake high and vq at 0.2 V, where the wake switches hold the QFG
nodes; wake falls at 80 us and the nodes settle to their balance for 290 ms.
A 5 mV differential sine at 1 kHz then runs for ten periods, and the bench
takes the fundamental of the out current against it. Rset runs from setf and
sets, tied together, to ref, and out is held at vcm. The bench also prints the
QFG levels and both tail VSDs over the last ten periods. vq at VSS holds the
nodes too weakly for Newton in some cold samples, and 0.2 V is near the
balance, as a replica would give. The deck's DC values keep wake low and vq
at VSS, so a plain op and ac on its circuit see the same bench as before.

Newton needs itl1=1000 and nodesets near the expected levels when cold; the
DC decks carry both.

Results
-------

Each figure comes from ``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH
--schematic --corner CORNER``, with ``--samples 20`` for the mismatch rows; the
0.6 V column comes from the same ota_gm run (the row's ``at = {vdd = 0.6}``).
The gm rows come from the transient ota_gm; at tt and ff_hot, where Newton
finds every sample's operating point, they agree with the earlier AC bench
within 0.001.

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
     - 0.949 to 1.026
     - 0.943 to 1.045
     - 0.945 to 1.002
   * - gm_320k_mc, 20 samples
     - 0.967 to 1.046
     - 0.957 to 1.060
     - 0.973 to 1.032
   * - rout_1k (Mohm)
     - 20.9
     - 23.6
     - 17.3
   * - gm_160k_0v6 (stretch)
     - 1.002
     - 1.081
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

.. list-table:: QFG settling in ota_gm, 20 mismatch samples
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - QFG levels (V)
     - 0.168 to 0.173
     - 0.223 to 0.230
     - 0.155 to 0.159
   * - tail VSD (V)
     - 0.265 to 0.275
     - 0.112 to 0.123
     - 0.389 to 0.397

``PDK=ihp-sg13g2 signoff run signoff/bdqfg.toml --only spec`` judges the
mismatch rows at tt only. There every ROW/schematic item of ota_idd, gm_160k,
gm_320k, gm_160k_mc, gm_320k_mc and rout_1k passes. The rows themselves stay
open, because the ota has no layout.

Misses and open items
---------------------

- The earlier misses of mismatch at ss_cold came from the DC solver, not from
  a second state. The QFG nodes hold only pA of tunnelling current, and when
  cold they settle with time constants of 20 to 100 ms. In 7 of 20 samples
  Newton failed, and ngspice's fallback, a transient of 10 us, returned the
  nodes where they stood (figures from 0.75 to 70.8; seed 2 had no operating
  point). We ran start-up transients of 300 ms on seeds 1, 2, 7, 13, 14 and 19
  and the nominal sample: supply, ibias and vcm ramped, wake high to 80 us.
  We precharged to 0.21 V (vq at VSS, the lowest the switch reaches when
  cold), 0.35 V and 0.45 V, or left wake low, where coupling through Cin
  lifts the nodes to 0.34 V. Every start ended in the same state (seed 2: QFG
  0.225 to 0.226 V, tail VSD 0.119 V, Gm·Rset 1.003 to 1.004; seed 14: 0.229
  V, 0.112 V, 0.970). The squeezed state, QFG at 0.33 V with the tails at
  0.03 V, is the start of that settling and decays within about 50 ms. No
  circuit change was needed; the ota_gm bench now measures from the transient
  (see Benches).
- The ota takes about 100 ms at ss_cold to settle within 1 mV at the QFG nodes
  when the precharge is 30 to 200 mV off the balance, and longer for its
  output offset (seed 2: 450 mV at setf at 1 ms, 387 mV at 290 ms, with vcm
  at 380 mV). A replica for vq that tracks the balance would shorten this.
- The tail VSD at ss_cold is 0.112 V in the worst of the 20 samples, above the
  0.1 V floor with little margin.
- ota_dc, ota_rout, ota_noise and ota_self_gm still take a DC operating point
  and can land in an unsettled state in cold mismatch samples; only their
  nominal runs are reported.
- noise_in (stretch) is missed by a factor of 6 to 18. At tt about two thirds
  of the noise power is the shot noise of the gate currents on the four QFG
  nodes, some 160 uV per node at 144 fF, most of it inside 100 Hz to 100 kHz
  because the node corner lies at 40 to 240 Hz. The other third is current
  noise of M9 to M12, mostly flicker noise of M9 and M10 (2/2 um), times
  Rset (see the proof section below). Meeting 50 uV would need a QFG corner
  of a few Hz or far larger Cin, and longer output devices.
- Rout is 17.3 Mohm at ff_hot, short of the 20 Mohm target and well above the
  2 Mohm limit. M10 (2/2, held to half the mirror diode) dominates Eq. 8.
- vq is tied by the benches; no replica exists yet.
- The loop's gain and phase above 1 kHz are not measured yet. The 0.4 pF on
  the error node was not tuned for the phase at 30 kHz, which the biquad
  needs.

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
with gm = 276.6 uS from ota_self_gm.

.. list-table::
   :header-rows: 1

   * - Rset (kohm)
     - Gm measured (uS)
     - 1/(1/gm + Rset) (uS)
     - error
     - Rset/Rout
   * - 80
     - 12.040
     - 11.960
     - +0.67%
     - 0.38%
   * - 120
     - 8.159
     - 8.090
     - +0.85%
     - 0.57%
   * - 160
     - 6.176
     - 6.112
     - +1.04%
     - 0.76%
   * - 200
     - 4.972
     - 4.911
     - +1.23%
     - 0.96%
   * - 240
     - 4.163
     - 4.105
     - +1.42%
     - 1.15%
   * - 280
     - 3.583
     - 3.526
     - +1.61%
     - 1.34%
   * - 320
     - 3.146
     - 3.090
     - +1.80%
     - 1.53%

Most of the error is the set branch's own output resistance, which shunts
Rset: out copies the whole set-branch current, Rset/Rout more than the
resistor takes. The measured ratio of the out current to the Rset current
equals 1 + Rset/Rout within 0.02%, so the copy error itself is that small.
What remains is a gain residual of +0.27% to +0.29% that does not change with
Rset. The test takes Rset/Rout off the error and accepts 0.75%. A doubled gm
would move the 80 kohm point by 2.2% and a halved one by 4.5%, so either
fails, as does a factor of 2 in Gm.

Rout is compared with Eq. 8 on the operating point that ota_self_gm prints.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - Rout at 1 kHz, ota_rout
     - 20.92 Mohm
   * - Eq. 8
     - 19.97 Mohm
   * - measured over Eq. 8
     - 1.048
   * - Eq. 8 with ro + ro_c of each side kept
     - 20.88 Mohm

Eq. 8 keeps only the gain term of each cascode, so it reads low by about 1/A
of the weaker side, where A = (gm + gmb)/gds is 39 for M10c and 111 for M12c.
With the dropped terms kept, the hand value lands within 0.2% of the
measurement. The test accepts Rout from Eq. 8 to 10% above it.

The hand noise estimate has two groups. Each QFG node carries the shot noise
2qI of the gate currents on it (input device, sink and wake switch, 6.6 pA
in all) over its Ctot of 144 fF. Above the node's corner this integrates to
2qI/(2 pi Ctot)^2 (1/100 Hz - 1/100 kHz), about 160 uVrms a node, referred to
the input by gm/(gmb + k gm) = 1.12 with k = Cin/Ctot = 0.69. The current noise
of M9 to M12 reaches out either directly or through the loop, and is referred
to the input by Rset; its thermal and flicker densities are the model's own
at the operating point.

.. list-table::
   :header-rows: 1

   * - term, 100 Hz to 100 kHz
     - uVrms
   * - four QFG nodes
     - 359
   * - M9 to M12
     - 250
   * - Rset
     - 16
   * - hand estimate
     - 438
   * - ota_noise
     - 431

The measurement is 0.98 of the hand estimate. The estimate leaves out the QFG
corner, some tens of Hz at tt, which makes it a few percent high, and the
channel noise of the input devices and loads, which makes it a few percent
low. The test accepts 15% on the rms value; leaving out either group misses
that by at least 20%, so a factor of 2 fails by far. The branch devices carry
a third of the noise power, mostly as flicker noise and most of it in M9 and
M10 (2/2 um).
