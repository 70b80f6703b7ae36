Compensation cancel study
=========================

The set loop's Miller capacitor draws its current out of setf, and out copies
the whole set-branch current, so Gm = 1/Rset + s Cc. On the landed ota Gm
leads by 59.7, 65.9 and 53.4 mrad at 30 kHz and 160 kohm and by 120.5, 132.4
and 108.6 mrad at 320 kohm (tt, ss_cold, ff_hot, extracted, clean-clone CI of
9ea796d), and the biquad's Q is 0.814. The own rows gm_phase_160k and gm_phase_320k now hold that phase to
5 mrad, and they miss on the landed ota. This note describes a cancel that
meets them, and why it is not on main yet. The cancel is on the local branch
compensation-cancel (commit e8b8357).

The cancel
----------

The Miller loop stays as it is, and a copy of its current is taken back out
of the out branch:

.. list-table::
   :header-rows: 1

   * - instance
     - device
     - function
   * - XCK
     - cmim_0p6, 0.69 pF
     - from setf into the node copy, so it draws s Cx V(setf)
   * - XMD
     - NMOS 0.3/8 um
     - diode on copy, under the cascode XMDC
   * - XMDC
     - NMOS 1.7/6 um, gate on vcn
     - holds XMD's drain near sink10
   * - XMO
     - four fingers of XMD's size
     - draws four times the diode current out of sink10
   * - XMU, XMR
     - PMOS 4/8 um, one and four fingers, gates on pbias
     - bias the diode (0.27 uA at tt) and return XMO's DC at source12

Three parts of XMO's current match the Miller current and one matches XCK's
own. XCK is 0.69 pF rather than 2 pF, so the diode's impedance stays small
against it (omega Cx/gm about 3% at 30 kHz). Without XMDC, XMO drew 10% more
than four times XMD at ss_cold, because their drains sat 0.14 V apart. The
cancel missed by 18 mrad at 320 kohm and out carried 95 nA of extra DC. With
XMR on sink10 beside XMO, the biquad's operating point at ss_cold needed gmin
stepping on the schematic, and on source12 it did not. XCK was trimmed on the
extracted ota from 0.672 to 0.694 pF. The Miller current carries a term that
does not scale with Rset (omega Cc/gm9, about 6 mrad at tt), and setf and
sets add about 2 mrad of their own lead at 320 kohm.

We tried three other topologies first, on the schematic (``signoff sim
signoff/bdqfg.toml ota_loop ota_gm30k --schematic``, netlists edited by
hand):

- A bulk-driven PMOS follower (gate on VSS, well on setf, 1 uA) driving 8 pF
  of Miller capacitance. Its gain of about 0.27 and its output resistance left
  the loop gain flat near unity from 3 to 40 MHz: -28 to 3 degrees.
- A follower whose gate is a QFG node (cmim_0p1 from setf, one qfg_bias),
  2 uA. Only about 0.4 of setf reached the gate: -15 to 37 degrees.
- A capacitor from setf into the source of the first-stage cascode (node nb
  of mirror_cas_n), with and without 6 to 30 um of rhigh in series. The loop
  gain rose again above 3 MHz: -43 to 49 degrees.

The cancel leaves the loop as it was, so the compensation case C3 is
unchanged. On the branch the fault open_cancel puts XCK's bottom plate on vss.
With XCK there the phase must rise by 4 omega Cx Rset times M10c's share of
the copy (0.962), 80.5 mrad at 160 kohm and 161.2 mrad at 320 kohm. On the
schematic at tt it rose by 81.1 and 158.9 mrad.

Figures
-------

On the extracted ota with XMR on source12, XCK at 0.694 pF and the original
24 um QFG sink (``signoff sim signoff/bdqfg.toml ota_gm30k ota_dc ota_rout
ota_loop ota_kick --corner tt,ss_cold,ff_hot --samples 0``):

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gm_phase_160k (mrad)
     - -0.94
     - 0.35
     - -1.83
   * - gm_phase_320k (mrad)
     - 1.66
     - 3.88
     - 0.70
   * - ota_loop, least phase margin (deg)
     - 66.0
     - 89.3
     - 50.2
   * - ota_kick ring (uV)
     - 0.24
     - 0.0005
     - 0.077
   * - rout_1k (Mohm)
     - 11.0
     - 12.9
     - 9.2
   * - ota_idd (uA)
     - 23.8
     - 20.3
     - 26.7

The rows of the table hold. ota_gm and the wake rows ran only on the earlier
variant with XMR on sink10 and XCK at 0.682 pF, where gm_160k read 1.010 to
1.037, tail_headroom 0.113 V and wake_headroom 0.108 V at ss_cold, all met.
The biquad's Q at code 35, where f0 now sits nearest
30 kHz at tt, is 0.962 at tt on the extracted biquad (XMR on sink10, XCK
0.682 pF), and the 40 mismatch samples of q_mc gave 0.921 to 0.998. The ladder
keeps a lead of its own, 5 to 23 mrad at code 35 (biquad_gm, schematic).

Why it is not landed
--------------------

With Q near 1 the swing at f0 grows, and the own row lp_shift, met on main,
fails. On the extracted biquad with the cancel lp_shift read 2.63 mV at tt,
-0.46 mV at ss_cold and 2.39 mV at ff_hot, against 2 mV. On the schematic at
tt (lp_shift deck with the QFG means of both transconductors added, netlist
edited by hand) we split the causes:

.. list-table:: lp_shift at tt on the schematic with the cancel, code 35
   :header-rows: 1

   * - change to each qfg_bias
     - out_shift_mv
     - QFG level (V)
   * - none, sink 24/0.13
     - 2.85
     - 0.159
   * - sink 36/0.13, six fingers
     - 1.97
     - 0.119
   * - sink 42/0.13, seven fingers
     - 1.53
     - 0.105
   * - sink 48/0.13, eight fingers
     - 1.16
     - 0.094
   * - sink 12/0.13
     - 3.18
     -
   * - 60 fF more to VSS on each QFG
     - 2.00
     -
   * - Cin doubled
     - 3.35
     -
   * - wake switch left out
     - 0.81
     - 0.143
   * - wake switch 1/0.5 or 1/1 um
     - 2.84, 2.92
     -
   * - wake switch 0.3/0.13 um
     - 3.66
     - 0.152

The gates of Gm1 shift by 1 to 3 mV under the swing, by different amounts, and
the loop turns the pattern into an offset at out. A wider sink pins each gate
harder and lowers the balance, which also widens the tail VSD. On the
extracted biquad 42 um gave 2.13 mV at tt, still over. 48.3 um in seven
fingers gave 1.77 mV at tt and -0.90 mV at ff_hot, and ``python
benches/qfg/study.py --jobs 3`` found a worst corner of 329 Hz and a least tail
VSD of 0.197 V. Eight fingers of 6 um made the ota wider, and the biquad's
layout then shorted vcm to gh0.

The 48.3 um sink is not usable as it stands:

- The QFG study's swing deck (two 15 ms transients of one input device) ran
  74 s of CPU for 3 ms with 48.3 um, against 0.9 s with 42 um. With 45.5,
  48 and 56 um it took 8.6, 32.8 and 5.2 s, so the cost does not follow the
  width in any simple way. We have not found the cause.
- In the full sign-off run, with the 48.3 um sink and the nodesets moved to
  the ss_cold levels below, the 40 mismatch samples of q_mc took 7 to 11
  minutes each, against about one minute before. CI could not hold its hour.
- At ss_cold the ota's operating point needs new nodesets. With the old ones
  ota_loop's Newton landed in the squeezed state (0.099 V of tail VSD); with
  nodesets at ota_dc's ss_cold levels it reached 0.183 V through gmin
  stepping. The extracted biquad_ac at ss_cold still landed in the squeezed
  state (0.067 V).

So the cancel meets the Gm phase rows and lifts Q to within 5% of 1, but with
the 24 um sink it breaks lp_shift, and the sink that restores lp_shift makes
the simulations too slow for CI. The next step is either a QFG bias whose
rectification under a swing is small without a larger sink, or the cause of
the slow transients with the larger sink.
