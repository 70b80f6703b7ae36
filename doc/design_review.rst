Design review
=============

The filter tile is a bulk-driven quasi-floating-gate (BD-QFG) Gm-C biquad on
IHP SG13G2 at 0.8 V. A phase-locked tuning loop, not built yet, is to set a
6-bit Rset code after every wake for f0 within 5% of 30 kHz.

Before any design work, the design review of the plan checked the plan by
reading and hand calculation and found eleven faults, R1 to R11. The plan now
carries their fixes. The figures in the failing cases of R1 to R11 (the NMOS
leakage of R1, the 57 s transient of R11 and the rest) are the review's own,
from "Design review of the filter tile plan", and we have not rerun them. Our
own runs are named in the last column. The review of the landed transconductor schematic, by
simulation with the kit's models, added R12 to R14. The review of 99ce803, which also read the measurement posts
and ran a seeded mutation draw over them, added R18. R15 and R16 are entered with the second design of the gate
bias, R17 and R21 with the Gm phase rows; the other findings of the plan's review are entered when their work lands. We keep the findings here in our own terms, together with
the test or run that covers each, and we fill in that column as the tests land.

The sizing code, the QFG bias study, the ladder benches and the stage timing of
the CI script cover the findings marked below. The rest wait on the
transconductor, the biquad and the tuner.

Review findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 26 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The first QFG bias was an NMOS held off with its gate at VSS. Its
       leakage grows from 0.6 pA at -40 C to 445 pA at 85 C, while the gate
       tunnelling it has to balance is only 2.6 to 6.7 pA. The coupling
       corner therefore sits at 1.8 kHz at tt and near 18 kHz at ff and
       85 C, and when cold the node has no DC balance at all. With the kit's
       models gm at 1 kHz fell to 10.9 uS at ff and 85 C against 70.5 uS at
       30 kHz, so gm_160k and gm_320k fail at ff_hot and at tt.
     - Blocking
     - Each gate is sunk by a diode-connected PMOS in subthreshold, whose
       corner follows the tunnelling current. The wake switch becomes a PMOS
       that is truly off when open. A 0.15/1 sink kept gm at 1 kHz at 0.84 of
       gm at 30 kHz or better, but left the tail only 80 mV at ss and -40 C.
       No sink and input size in a sweep met both limits, so the tail or the
       sink bias has to change as well. We built a sink that carries only
       gate tunnelling current instead, after 30 subthreshold sinks failed
       in our own sweep.
     - Covered by the QFG bias study (benches/qfg/study.py, note "QFG bias
       study"). The chosen sink carries only gate tunnelling current and
       holds the corner at or below 241 Hz and the tail VSD at or above
       0.130 V in all nine cases. tests/test_qfg_study.py checks the corner
       against Ig/(2 pi n Vt Ctot) at tt. On the transconductor schematic
       ota_gm gives Gm times Rset of 0.976 at 160 kohm and 1.006 at
       320 kohm at ff_hot (note "Transconductor (ota)").
   * - R2
     - At DC the input devices are driven by their bulk alone, so their
       mismatch is multiplied by gm/gmb, about 5. This gives about 13 mV
       sigma at Gm1, plus the branch copy error times 1/Gm. Against a 102 mV
       fundamental a DC-coupled comparator moves f0 by about 6% at one
       sigma, and f0_tuned_mc with 6 samples would pass only about 4% of the
       time.
     - Blocking
     - The comparator is AC-coupled to the master output and auto-zeroed
       during wake. Its remaining offset is held to 0.5 mV by its own row.
     - Not yet covered. Planned: comp_dc mismatch run for the comp_offset
       row, a bench with 10 mV planted at Gm1's input whose final code moves
       by at most one step, and f0_tuned_mc.
   * - R3
     - When the ladder is forced at its top, setf moves R_total/R_tap times
       the input difference, up to 2.65 times. In the master at ss_cold setf
       would have to swing from -0.11 V to 0.87 V on a 0.76 V supply.
     - Blocking
     - A true Kelvin tap. A force mux and a sense mux both connect to the
       selected tap, and the ladder above it carries no current.
     - Covered for the ladder. The force and sense muxes close on the same
       tap (rset_ladder passes lvs), and the switch study
       (benches/ladder/switch_study.py, note "Rset ladder") gives a force
       drop of 5.9 mV at 0.3 uA at ss_cold. The master transient at codes 0
       and 63 with the v(setf) extremes waits on the ota and tuner.
   * - R4
     - Releasing wake stores each input's momentary difference on its QFG.
       With the drive running or the integrators away from vcm the stored
       offset reaches 146 mV, and at -40 C it lasts milliseconds. The
       comparator then never toggles and the search ends at code 0 or 63.
     - Blocking
     - While wake is high the drive and the master's integrator nodes are
       held at vcm and the comparator auto-zeroes. Wake is released once vcm
       and ibias have settled, after 60 us, and the drive starts only after
       the release.
     - Not yet covered. Planned: wake bench at ss_cold with the enable
       stepped across one clk12 period, where master out minus lp before the
       first decision stays within 2 mV.
   * - R5
     - The ladder was sized without the rhigh temperature coefficient
       (tc1 of -2300 ppm/K). Over the CI corners the sheet resistance spans
       891 to 1978 ohm/sq, a ratio of 2.71 that the ladder's 2.65 cannot
       cover. At ff_hot the search pins at code 63 and f0 ends 2.4 to 4.6%
       high.
     - Serious
     - The ladder spans about 100 to 340 squares in 1.9% steps, with node
       parasitics counted. The sizing code checks that every corner and
       crossing lands at least one step inside the range.
     - Covered. The sizing code's range check passes on the tap tables
       (tests/test_sizing_ladder.py) and on Rset of all 64 codes measured on
       the extracted ladders at every corner and crossing
       (benches/ladder/rset_bench.py, note "Rset ladder"), with 3.99 steps of
       least margin. The wake bench's final code waits on the tuner.
   * - R6
     - A 160 mVpp square drive compresses the master's pairs (tanh argument
       1.3). The loop then locks to the master's large-signal f0, and the
       slave ends 3.4 to 5.3% high.
     - Serious
     - A three-level drive with no third harmonic and a fundamental of about
       35 mV. The clock input becomes clk12 at 360 kHz.
     - Not yet covered. Planned: wake bench at two drive levels with final
       codes within one step, and the slave's AC f0 at lock.
   * - R7
     - A binary search stops on one side of its target, so quantization can
       cost a full step of 1.9% rather than half a step.
     - Minor
     - The master's taps sit half a step away from the slave's.
     - Covered. The master ladder's taps sit half a step above the slave's
       (tests/test_rset_ladder.py) and its extracted Rset passes the range
       check at every case with 3.45 steps of least margin
       (benches/ladder/rset_bench.py).
   * - R8
     - With Rout at 2 Mohm, Q is 0.848 and f0 is 7% high, not 13% as the plan
       first stated.
     - Minor
     - Rout is sized for 20 Mohm, and the recomputation of Q includes Rout.
     - Partly covered. The sizing code recomputes f0 and Q with Rout, and its
       tests (tests/test_sizing*.py) check this. The biquad_ac bench that is
       held to the recomputation is not built yet.
   * - R9
     - A missing precharge is caught only where the headroom breaks, at
       ss_cold. At tt the search still succeeds after a 0.32 V kick on the
       QFG.
     - Minor
     - No design change. The wake bench prints each master QFG level at the
       first decision, and we record per corner where the fault is caught.
     - Not yet covered. Planned: the no_precharge fault run.
   * - R10
     - A run that does not lock reports its window as t_lock_us, so a window
       shorter than 1000 us would pass.
     - Minor
     - The window is 1.5 ms.
     - Not yet covered. Planned: the counter_step fault run.
   * - R11
     - The plan did not show the CI time. A whole signoff run uses the wake
       bench 15 times. A 1.2 ms schematic transient of 600 devices took 57 s
       on one core, and extraction with d_cosim may triple that.
     - Serious
     - We time one extracted wake run before its rows enter CI. If it is over
       budget we shorten it by count and never ease a row.
     - Partly covered by .ci/run, which prints the time of each stage. The
       extracted wake run is not timed yet.
   * - R12
     - The set loop of the transconductor (sets, M1, the error node, M9 and
       M9c, setf, and through the ladder back to sets) was unstable. From
       the ota_dc operating point with a 1 ns step and no input, setf swung
       450 mVpp at tt, 575 at ss_cold and 331 at ff_hot, with periods of 75
       to 276 ns. At 265 kohm the loop gain at the setf to sets break
       reached -180 degrees at 11 to 12 MHz with 14.5 to 20.3 dB left, a
       phase margin of -61 to -75 degrees. ota_gm took its figures with a
       20 us gear step, which damps the mode, so the gm rows had been read
       on an oscillating circuit.
     - Blocking
     - A Miller capacitor of 2 pF (cmim_2p) in series with an rhigh nulling
       resistor (1 by 13 um) from setf to the error node, with M9 and M10
       widened to 8/2 um, the first-stage mirror to 16/2 um at the same
       current density, the set cascode M9c cut to 8/2 um (its gate
       capacitance had put a resonance near 25 MHz inside the Miller loop)
       and one 0.1 pF unit left on the error node.
     - Covered by the own rows ota_loop (phase margin 45 degrees or more,
       least over every unity crossing, at 80 kohm and with the ladder at
       codes 0 and 63) and ota_kick (ringing after a 1 mV step), and by the
       faults uncompensated_loop and uncompensated_kick, which take the
       compensation out of a copy (note "Transconductor (ota)", section Set
       loop).
   * - R13
     - The Kelvin sense switch is a pole inside the set loop. With
       transmission gates at VDD levels the sense path was 1.8 Mohm with
       0.12 pF at ss_cold (about 0.74 MHz), and at zero DC current the force
       path measured 2.1 Mohm, so the ladder gave poles near 250 kHz in a
       loop of DC gain 250. No compensation of reasonable size closes that
       loop at 45 degrees.
     - Serious
     - The ladder switches became single NMOS devices whose selects close at
       1.1 V from a select-level pump (not designed yet). The sense path is
       about 9 kohm at ss_cold and its phase 0.21 mrad at 30 kHz.
     - Covered for the loop by ota_loop, which closes through the slave
       ladder's own force and sense paths at codes 0 and 63, and by the
       switch study (note "Rset ladder"). The pump is listed as
       todo:cell:select_pump.
   * - R14
     - After wake all four QFG nodes start on one level while their balance
       levels lie about 1 mV apart, and at DC the loop multiplies a gate
       difference by about gm/gmb. The review saw 7 to 10 mV (input-referred)
       between 1 ms and 300 ms at tt and ff_hot and 25 to 41 mV on ss_cold
       samples, on the oscillating circuit with coarse steps.
     - Serious
     - Measured again on the compensated ota. The fix, a precharge that
       lands each gate on its own balance (a vq replica) or a bias whose four
       balances agree, is not built.
     - The wake study (note "Wake study of the transconductor"): at 1 ms
       -5.7 mV at tt, -1.0 mV at ff_hot, +49.5 mV at ss_cold and +49.9 to
       +91.0 mV on five ss_cold seeds against 2 mV. Listed as
       todo:case:wake_drift until the tuner's wake row judges it.
   * - R15
     - After wake each gate must start within 0.1 to 0.2 mV of its own
       balance, but the four balances differed by a pattern of -1.2 mV at tt
       and -1.7 mV at ss_cold, and the PMOS wake switch stopped 10 to 23 mV
       short when cold.
     - Serious
     - Not fixed. The pattern comes from the error node sitting 5 to 9 mV
       above the diode node (M9 in 2 um fingers). Wider M9 fingers and an
       NMOS switch stack that lands every gate were tried and dropped
       (note "Wake study of the transconductor", section "Attempts").
     - wake_settle, wake_settle_mc, tail_headroom and wake_headroom, and
       the fault no_precharge, in signoff; the wake study. The misses are
       listed in signoff/pending.
   * - R16
     - At ss, 85 C, 0.76 V the tail kept only 0.080 to 0.083 V of VSD on the
       extracted ota, because the gate balance rose to about 0.37 V.
     - Serious
     - Not fixed. The PMOS switch's drain junction to its well at VDD lifts
       the gate there. The NMOS stack removed it (0.251 V) but was dropped.
     - The closure crossing ss_hot_0v76 of signoff/ota_closure.toml
       (0.082 V at the balance), listed as todo:review:R16.
   * - R17
     - The Miller capacitor of the set loop draws its current out of setf and
       out copies it, so Gm leads by Cc/C at f0 and Q is 0.814 (tt,
       extracted) and 0.778 to 0.832 over 40 samples.
     - Serious
     - Not fixed on main. A cancel that copies the Miller current back out of
       the out branch meets the Gm phase rows and gives Q of 0.96, but then
       lp_shift misses (note "Compensation cancel study").
     - gm_phase_160k and gm_phase_320k in signoff, listed as missed; q_mc
       (stretch).
   * - R21
     - With a lead in both integrators the LP output lags 90 degrees above
       Eq. 9's f0, so a lock of that point at 30 kHz leaves f0 below it. With
       the landed lead the lock lands well outside the 5% of f0_tuned.
     - Serious
     - The Gm phase rows hold the phase at 30 kHz to 5 mrad. They miss on the
       landed ota (53 to 131 mrad).
     - gm_phase_160k and gm_phase_320k in signoff; f0_tuned and f0_tuned_mc
       in signoff/pending.
   * - R18
     - Two posts passed wrong figures. The THD post checked its time step
       with numpy's default absolute tolerance of 10 ns. In the review's
       cases a pure sine on the 4 us grid of lp_thd whose later steps were
       0.25% long read 0.44% THD, and on a 65 ns grid a 9 ns error read
       26.5%; in our test cases the post of 99ce803 read 0.21% and 18.5%.
       The loop-gain post took a sweep that still stood above unity at its
       last point and reported a phase margin of 57.4 degrees for a
       crossing that lies beyond the sweep. Five mutations of the same draw
       survived the tests.
     - Serious
     - The THD post holds every step of the window it judges to the
       window's own step with no absolute tolerance, and refuses a period
       count that is not an integer. The loop-gain post refuses a sweep
       that ends at or above unity, a phase step over 90 degrees between
       neighbouring points (the branch is then in doubt) and a phase
       margin outside -180 to 180 degrees. The LP DC gain takes the roll-off
       at f0 and Q out of the sweep's first point and refuses a zero LP.
     - tests/test_biquad_bench.py (grid, period count, window, LP gain, the
       THD post on written files, tails that are not finite) and
       tests/test_loopgain.py (sweep end on the ota_loop grid and just past
       unity, phase steps, margin range, line numbers, tail fields). The
       surviving mutations: tests/test_loopgain.py (line number),
       tests/test_sizing_biquad.py (unit split of 3 and 4 units, node
       capacitance sums), tests/test_checks_structure.py (MIM unit centre
       above and below its MIM) and tests/test_checks_rules.py (three places
       a rule with four violations).

Second review cases
-------------------

Reading the plan again raised four further cases. All of them concern parts
that are not built yet, namely the comparator, the tuner, qfg_bias and the ota.
These cases were entered by reading the plan and the specification. S2 and S3
concern qfg_bias, which is now built and simulated. S1 and S4 concern the
comparator and the tuner, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 5 37 14 24 20

   * - Id
     - Failing case
     - Status
     - Fix rule
     - Planned row
   * - S1
     - The comparator auto-zeroes while wake holds the master's v1 and out at
       vcm, so it stores vcm and not the master's offset. After release that
       offset reaches every decision. A 1% copy error of the 3 uA branches
       across 280 kohm gives about 8 mV, which against the 35 mV fundamental
       moves f0 by about 12% where the budget is 0.7%. The offset also
       changes with each trial code and as the QFG nodes relax. A high-pass
       fast enough to settle within 100 us adds 0.16 rad of lead, about 8%
       in f0.
     - Not built yet. Listed as todo:case:comp_dc_offset in the pending
       list.
     - Each decision stores the master output at 270 degrees and compares it
       with the output at 90 degrees, so the offset and slow drift cancel.
       The auto-zero stays for the comparator's own offset.
     - A bench with a planted master offset, for example 10 mV at Gm1, whose
       final code moves by at most one step.
   * - S2
     - Under mismatch each QFG gate is precharged by its wake switch and
       later balanced by its sink, two devices with independent VT errors.
       With 2.2 mV um that is about 5.7 mV sigma per gate for a 0.15/1 sink,
       and 11 mV over four gates. At DC only gmb corrects, so the slave
       output moves by about 5 x 11 = 55 mV with a time constant of 2 to
       10 ms. At 1 ms it is still tens of mV off, where 2 mV is required.
       The wake_lock row has no mismatch samples, f0_tuned_mc judges only f0,
       and the 1.5 ms window cannot show the final level.
     - Level part fixed, precharge part open. The tunnelling sink's balance
       level has 0.30 mV sigma over 20 mismatch seeds at tt (note "QFG bias
       study"). The wake switch leaves the QFG 14.5 mV above its balance at
       ss_cold from a 0.35 V start, and vq has no replica source yet. Listed
       as todo:case:slave_drift_mc.
     - One device sets both the precharge level and the balance level of
       each gate.
     - An own row for t_lock_us under mismatch, with settling judged against
       the slave's DC solution.
   * - S3
     - The exponential QFG sink rectifies the swing near f0. With 100 mVpp at
       30 kHz on lp, Gm1's set node sees about 67 mV peak and M1's gate about
       54 mV (k about 0.8), against an nVt of 34 mV. The mean sink current
       must still equal the tunnelling current, so the mean gate level falls
       by nVt ln I0(1.6), about 19 mV. With only gmb correcting at DC the
       output moves by about 95 mV, and the shift depends on the amplitude.
       Neither lp_thd at 1 kHz nor the small-signal AC benches see it.
     - Held for the trial sink and is fixed. On one input device at tt a
       54 mV peak swing on the QFG moved the mean by 21 mV with the 0.15/1
       diode (note "Sink rectification at the QFG"). The tunnelling sink of
       qfg_bias moves it by 0.34 mV at tt and at most 4.8 mV in any case, and
       tests/test_qfg_study.py holds the shift at tt under 2 mV while the
       trial diode fails that bound.
     - A QFG bias whose mean current does not depend on the signal swing,
       such as a symmetric element to a replica bias node.
     - An own row for the DC shift of out with 100 mVpp at f0 on lp.
   * - S4
     - Releasing wake stores each input's momentary difference on its gate,
       and the plan quiets only the master's inputs. With 100 mVpp at 30 kHz
       on the slave's lp during wake, about 15 mV of differential gate error
       is stored at the peak. That gives about 16 mV of output offset, which
       decays over 2 to 10 ms, against 2 mV at 1 ms. The wake bench keeps the
       slave's inputs at vcm, so wake_lock still passes.
     - Not built yet. Listed as todo:case:live_input_release in the pending
       list.
     - The slave's lp, bp and hp inputs are switched to vcm inside the tile
       until wake is released.
     - A wake run with 100 mVpp at 30 kHz on lp, released at the peak.

Review of the set-loop compensation
-----------------------------------

The compensation of R12 and the faster ladder switches of R13 change the
architecture, so before they were built one reviewer who had no part in them
read the proposal against the requirements and tried to break it by
simulation: every CI corner and closure crossing, ladder codes 0, 7, 8, 31,
32, 56 and 63, the select level from 1.0 to 1.2 V and with the pump down,
eight mismatch seeds at ss_cold and ff_hot, and a fine-step kick at the worst
cases it found. The proposal's own loop-gain figures were reproduced
exactly. With the select pump up the least phase margin was 50.0 degrees
(ss MOS with rhigh and cap bcs at 85 C, code 56), and the mismatch seeds gave
58 to 112 degrees at code 63.

.. list-table::
   :header-rows: 1
   :widths: 5 37 9 26 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - With the select pump down the selects sit at VDD and the ladder
       switches are nearly off. At ss_cold and code 63 the loop has no
       working operating point (setf 360 mV off ref, tails at 0.05 V); at
       code 0 the phase margin is 15.7 degrees at 95 kHz and a kick still
       rings 4 to 30 mVpp after 20 us. At tt and code 63 the margin is 43.9
       degrees.
     - Blocking unless the start-up order is fixed
     - The select pump must be up (1.05 V or more) before wake is released.
       The pump and its power-good are part of todo:cell:select_pump, and
       the tuner's wake sequencer waits on it.
     - Planned: the wake bench with the pump starting from rest.
   * - C2
     - The Miller current flows out of setf, so the set-branch current that
       out copies holds sCc v(setf): Gm = 1/Rset + sCc. At 30 kHz the lead
       is 59 mrad at 160 kohm and 118 mrad at 320 kohm, against about 10
       mrad for Q. At the biquad's f0 it is Cc/C = 0.1 rad whatever Rset and
       corner, which by our estimate lowers Q to 0.88.
     - Serious
     - Kept as a trade against the Q stretch row. Either the biquad's C2/C1
       takes it (Cc and C are both cap_cmim, so the ratio holds over
       corners) or a compensation whose current out does not copy (a
       current-buffered Miller with a cancelling copy into out).
     - The own rows gm_phase_160k and gm_phase_320k (ota_gm30k), listed as
       missed; see R17.
   * - C3
     - The nulling resistor is rhigh, whose value rises when cold while
       1/gm9 falls, so Rz gm9 runs from 0.65 (ss MOS, rhigh bcs, 85 C) to
       2.26 (ff MOS, rhigh wcs, -40 C). At the latter, codes 56 to 63 keep
       the loop gain within 1.7 dB of unity from 6 to 28 MHz (gain margin
       5.3 dB), and with Rz 20% high the margin falls to 27.8 degrees. At the
       former, Rz 20% low gives 41 to 45 degrees.
     - Serious
     - Not fixed yet. A MOS nulling resistor biased from a replica of M9, so
       that Rz gm9 stays near 1 to 1.5, or a current-buffered compensation.
     - Closure crossings of the ota; listed as todo:case:nulling_tracking.
   * - C4
     - The proposal's netlist had an ideal 2 pF, which the cap corner does
       not move. With Cc following the corner the margin falls by about 2
       degrees.
     - Minor
     - Cc is the cap_cmim cell cmim_2p, with its bottom plate on the
       resistor side.
     - ota_loop runs with cmim_2p at every corner.
   * - C5
     - Newton can land in the squeezed QFG state (QFG near 0.33 V, tails at
       0.05 to 0.07 V) while the loop gain still looks normal, so a loop
       figure can come from a state that the circuit leaves within tens of
       ms. Our own ss_cold figure at code 0 came from such a state.
     - Serious (method)
     - Every ladder tap and bus starts at vcm, the error and diode nodes
       start at 0.3 V, and the loop-gain post refuses a case whose tail VSD
       is under 0.1 V.
     - ota_loop prints the tail VSD of each case; tests/test_loopgain.py
       holds the screen.
   * - C6
     - Gm Rset at 1 kHz rises by 2.6 to 3.1% and Rout falls from 17 to 24
       Mohm to 14 to 18 Mohm, both within their limits but using mismatch
       margin.
     - Minor
     - Every ota row measured again at the three corners with 20 samples.
     - Note "Transconductor (ota)", section Results.
   * - C7
     - Select-line coupling into out: 4.7 to 6.8 nA per volt at 30 kHz, 170
       to 245 nA per volt at 1 MHz, so 10 mV of pump ripple at 1 MHz gives
       about 2.5 nA.
     - Minor
     - The pump's ripple is to stay at or below 5 mV above 1 MHz, or the
       select lines are RC-filtered.
     - Part of todo:cell:select_pump.
