Wake study of the transconductor
================================

The filter is duty-cycled, so the slave must be settled 1 ms after wake. Each
of the ota's four quasi-floating gates keeps the level that its wake switch
gave it for milliseconds (20 to 100 ms when cold), and the set loop turns the
pattern (e1 - e2) + (e4 - e3) of the gate errors into an input-referred offset
about 5.2 times over, where e is a gate's level minus its own balance. A
common error of all four gates does nothing to the offset. For 2 mV at 1 ms
the pattern must therefore stay below about 0.38 mV. This note covers what
keeps the gates off their balances, the own row wake_settle, the attempts to
meet it and the study behind it.

Gate bias
---------

Two things keep the gates from landing on their balances: the four balances
differ by a pattern, and the PMOS wake switch cannot land a gate when cold.
Both are understood, and neither is fixed in the design as it stands (see
"Attempts").

- The balance pattern comes from the drains. M2 and M3 drain into the error
  node and M1 and M4 into the diode node, and about a fifth of each input
  device's gate current flows to its drain, so a gate's balance moves by
  0.07 to 0.12 mV per mV of drain voltage. Error sits 5 to 9 mV above diode,
  which gives a pattern of -1.2 mV at tt and -1.7 mV at ss_cold. Holding the
  error-side drains at the diode level with a controlled source took the
  pattern to within 0.03 mV at every corner (schematic ota_dc deck, edited
  by hand).
- Error sits above diode because M9 and M10 have 2 um fingers against the
  mirror's 4 um, and this kit's NMOS threshold rises as a finger narrows
  (about 10 mV more VGS at equal current density). The tails' current
  shortfall matters only at ss, 85 C, 0.76 V, where the tails leave
  saturation.
- The PMOS wake switch, its well on its gate, stops 10 to 34 mV short of vq
  when cold, and hot its drain junction to the well (at VDD while open)
  lifts the gate: at ss, 85 C, 0.76 V the balance sits at 0.369 V and the
  tail keeps 0.082 V of VSD on the extracted ota (closure crossing
  ss_hot_0v76, ``signoff sim signoff/ota_closure.toml wake_settle ota_dc
  --corner ss_hot_0v76``), where ota_loop refuses its operating point
  (review R16).

Bench and rows
--------------

``benches/ota/wake_settle.sp`` runs in signoff on the extracted ota at the
three CI corners and on six mismatch samples at tt.

- The deck first solves the DC operating point with wake low, the balance
  that the gates drift to, and prints its four gate levels, their pattern,
  the least tail VSD and the output current.
- A transient then starts asleep (vcm and ibias at 0, wake low), raises wake
  at once, ramps the bias over 5 us and releases the gates at 60 us. vq is
  0.2 V in both. The offset is the output current at 1 ms minus that of the
  balance, times Rset (265 kohm), in mV.
- The post refuses a run in which ngspice fell back to its transient op,
  which would leave no balance to compare against.
- Rows: wake_settle (within 2 mV at every corner), wake_settle_mc (the same
  on six samples), tail_headroom (least tail VSD of the balance, 0.1 V or
  more) and wake_headroom (least tail VSD 1 ms after wake, 0.1 V or more).
  The last row sees a common error of the gates, which the offset cannot.
- The fault no_precharge leaves the wake switch out of the qfg_bias template
  and layout. On a copy with the patch applied, ``signoff sim`` of
  wake_settle gave -6.4 mV at tt and +2.6 mV at ff_hot, and at ss_cold Newton
  found no balance. The design misses the row as well, so the catch shows
  nothing yet.

.. list-table:: wake_settle on the extracted ota (``signoff sim signoff/bdqfg.toml wake_settle`` at the commit that added the row)
   :header-rows: 1

   * - case
     - offset at 1 ms (mV)
     - balance pattern (mV)
     - tail VSD at the balance / at 1 ms (V)
   * - tt
     - -6.93
     - -1.37
     - 0.279 / 0.247
   * - ss_cold
     - +26.12
     - -2.27
     - 0.113 / 0.108
   * - ff_hot
     - -1.07
     - -0.29
     - 0.397 / 0.379
   * - tt, six samples
     - -9.62 to -0.24
     - -1.92 to -0.07
     - 0.275 to 0.285 / 0.245 to 0.251

wake_settle and wake_settle_mc are listed in signoff/pending; tail_headroom
and wake_headroom are met at every corner. Cold, the gates sit 20 to 30 mV
above vq at 1 ms, because the switch stops short, and the pattern of the
balances adds to that at tt.

Attempts
--------

We made three attempts on the extracted ota, each with ``signoff sim
signoff/bdqfg.toml wake_settle`` on a build of the changed design, and
dropped each because it broke a row that is met.

.. list-table:: Offset at 1 ms against the balance, mV
   :header-rows: 1

   * - design
     - tt
     - ss_cold
     - ff_hot
     - why it was dropped
   * - as built (table above)
     - -6.93
     - +26.12
     - -1.07
     -
   * - 1: M9 and M10 7.7/2 um in two fingers, M10c 15/6 um
     - +1.18
     - no balance
     - +2.82
     - ota_loop at ss_cold lands in the squeezed state at 80 kohm (0.083 V
       of tail VSD) and its post refuses it; six samples -5.92 to +3.84
   * - 2: as 1, with a wake switch of five NMOS 0.3/0.13 um in series and
       vq at 0.15 V in every bench
     - +1.06
     - -0.44
     - +2.29
     - lp_shift -10.4 mV at ff_hot, and ota_loop finds no operating point at
       80 kohm at ss_cold; six samples -3.34 to +5.13
   * - 3: as 2, M9 at 7.6 and 7.5 um
     - +0.11, -0.88
     - no balance
     - +1.57, +0.85
     - as 2

- Attempt 1 removes the systematic pattern: on the schematic error minus
  diode went from +5.1, +8.6 and +1.0 mV to -0.9, +0.1 and -2.6 mV at tt,
  ss_cold and ff_hot, and the pattern at ss_cold over five seeds from
  -1.22 +- 0.69 mV to +0.30 +- 0.67 mV.
- The NMOS stack lands every gate on vq within 2 us at every corner, cold
  included, and has no well junction on the gate, so it also brought the
  tail VSD at ss, 85 C, 0.76 V from 0.082 V to 0.251 V. Its open leakage
  towards vq is about a fifth of the sink's conductance at ff_hot (QFG bias
  study, section "Second wake switch").
- Under mismatch each gate scatters by 0.2 to 0.5 mV (sigma) about the mean
  of its sample, which no common precharge level follows. Each gate would
  need its own target, for example a scaled replica of its input device and
  sink, or input and sink devices that match better.

Study
-----

``benches/ota/wake_study.py`` runs the same conditions on the schematic,
with vq at the mean of the four balances as an ideal replica would hold it
(a first operating point at 0.2 V gives that mean, a second one at it is the
reference). It prints the offsets at 100 us to 2 ms, the gate errors at 1 ms
and their pattern, runs every sample at 100 ns and at 10 ns and fails if
they differ by more than 0.2 mV, and checks one 300 ms run at tt against its
balance (0.5 mV).

.. list-table:: Offsets against the balance, mV input-referred, 10 ns step
   :header-rows: 1

   * - case
     - 100 us
     - 1 ms
     - 2 ms
     - e1 to e4 at 1 ms (mV)
     - pattern at 1 ms (mV)
     - 100 ns minus 10 ns (mV)
   * - tt
     - -6.16
     - -5.85
     - -5.53
     - +4.3, +3.6, +3.9, +4.3
     - +1.13
     - -0.029
   * - ss_cold
     - +17.61
     - +17.44
     - +17.25
     - +21.3, +25.2, +26.1, +26.7
     - -3.38
     - -0.908
   * - ff_hot
     - -1.42
     - -1.04
     - -0.73
     - +1.8, +1.6, +1.6, +1.6
     - +0.21
     - -0.001
   * - ss_cold seed 1
     - -0.35
     - -0.34
     - -0.33
     - +20.7, +21.3, +23.8, +24.4
     - +0.02
     - -1.815
   * - ss_cold seed 2
     - +13.20
     - +13.10
     - +12.98
     - +28.6, +30.1, +33.6, +32.5
     - -2.58
     - -2.255
   * - ss_cold seed 3
     - +36.75
     - +36.41
     - +36.05
     - +19.9, +30.7, +28.9, +32.6
     - -7.04
     - -2.287
   * - ss_cold seed 4
     - +10.30
     - +10.19
     - +10.08
     - +22.1, +22.4, +24.7, +23.0
     - -2.02
     - -2.216
   * - ss_cold seed 5
     - +17.23
     - +17.05
     - +16.86
     - +22.4, +30.1, +24.1, +28.6
     - -3.31
     - -1.799

- The 300 ms run at tt ends -0.073 mV from its balance and moves 0.001 mV
  over its last 50 ms, so the DC balance is the settled state.
- At ss_cold the 100 ns step of the bench reads 0.9 mV (nominal) to 2.3 mV
  (seeds) off a 10 ns run, largest at 100 us, so the script ends with an
  error there. Against a
  miss of some 20 mV this changes no verdict; at 10 ns a cold run of the
  extracted ota would take about ten times as long.
- At tt all four gates start some 4 mV above their balances, and the
  pattern of the balances (-1.2 mV) sets the offset. Cold, the switch leaves
  them 21 to 27 mV above.

The figures come from ``.venv/bin/python benches/ota/wake_study.py --jobs 2
--seeds`` (the three corners, 435 s on two cores) and ``--jobs 3 --corners``
(the five seeds, 581 s on three cores) at the commit of this note; each also
made the 300 ms run at tt.

Open items
----------

- wake_settle misses at tt and ss_cold and under mismatch. The two causes
  and the attempts are above; each gate would need its own target, or input
  and sink devices that match better, and a switch that lands cold without
  a leak that rectifies.
- The direct Newton is fragile at ss_cold on the extracted ota: with M9 in
  wider fingers it found no balance, and on one mismatch sample at ss_cold
  it falls back to the transient op.
- vq comes from a source. The level generator that holds it through sleep is
  listed as todo:cell:vq_replica.
