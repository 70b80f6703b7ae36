Biquad
======

The biquad is the multifunction Gm-C filter of "Ultra-Low Voltage Tunable
Transconductor Based on Bulk-Driven Quasi-Floating-Gate Technique" (section 4,
Fig. 4, Eq. 9), built from two of our transconductors, two Rset ladders and one
cmim_20p. The netlist is ``build/spice/biquad.spice``, rendered from
``abode_tiles/templates/biquad.spice.j2`` by ``abode_tiles/primitives/biquad.py``.
The same module draws the layout, and ``signoff run`` judges the biquad rows
on its extracted netlist.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - lp, bp, hp
     - filter inputs, each tied to vcm outside the cell when unused
   * - out
     - filter output, Gm2's output and the top plate of C2, unbuffered
   * - v1
     - inner node, Gm1's output and the top plate of C1, brought out for probing
   * - vcm
     - common-mode level of every ota input, ref and output, held at VDD/2
       (note "Transconductor (ota)", section Ports), ref of both
       transconductors and of both ladders
   * - gl0 to gl7, gh0 to gh7
     - ladder selects of both ladders, closed at 1.1 V and open at 0 V
   * - wake
     - high closes the QFG wake switches of both transconductors
   * - vq
     - QFG precharge level of the wake switches
   * - ibias
     - 2 uA into the two bias diodes, 1 uA each
   * - vdd, vss
     - supply

out must drive only a high-impedance input. Any capacitance on it adds to C2
and moves the slave's f0 away from the tuned master's by about half its share
of 20 pF, and a resistance to vcm lowers Q. The plan gives different loads on
master and slave 0.5% of the f0 budget ("BD-QFG Gm-C filter tile on SG13G2",
section Tuning front end). By hand (2 x 0.5% x 20 pF) that allows about
0.2 pF on out beyond the load that the master's out carries.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - instance
     - cell
     - nets
   * - XG1 (Gm1)
     - ota
     - inp lp, inn out, ref vcm, setf setf1, sets sets1, out v1
   * - XG2 (Gm2)
     - ota
     - inp v1, inn out, ref vcm, setf setf2, sets sets2, out out
   * - XR1
     - rset_ladder
     - ref vcm, setf setf1, sets sets1, gl0 to gh7 from the ports
   * - XR2
     - rset_ladder
     - ref vcm, setf setf2, sets sets2, gl0 to gh7 from the ports
   * - XC
     - cmim_20p
     - c1t v1, c1b bp, c2t out, c2b hp, dum vss

Both transconductors share wake, ibias, vq, vdd and vss. Both ladders take
the same select lines, so one code sets both Gm.

- The bottom plates of C1 and C2 sit on bp and hp. The cmim_20p extracted
  by ``signoff extract signoff/bdqfg.toml cmim_20p`` at commit 640ecce gives
  each bottom plate 129 fF to the substrate and each top plate 12 fF.
  On the input side this load is driven by the source, while on v1 or out it
  would add to the integrating capacitance and, in the BP and HP modes, split
  the input signal between C and the substrate.
- ibias is one port for both transconductors, fed with 2 uA. The two bias
  diodes share one gate net with all their copies, so each transconductor is
  biased from the mean of both diodes. Gm is set mainly by Rset through the
  set loop and moves only a little with the bias. One port saves a bias line
  and a mirror output in the tuner.
- The cell holds no ideal element, and every instance is one of our cells,
  without m=.

Layout
------

.. image:: figures/biquad_layout.png
   :width: 100%

The two transconductors stand on either side of the cmim_20p, whose pins face
XG1, with the tops of all three in line. XR2 lies on the channel above them
with its force and sense end over the left side of XG2. XR1, mirrored, lies
one row higher with its force and sense end over the left side of XG1. The
select channel between the two ladders carries the 16 select lines, vcm and
vss. Each ota port leaves its channel track on Metal3 beside the block and
rises on its own Metal4 column to the channel above the integrators, which
carries twelve Metal3 tracks. Ladder pins rise or fall on Metal5, which the
ladders leave free. The top plates of C1 and C2 leave the array on TopMetal1
and drop onto the v1 and out columns beside XG1. The block is 647 by 296 um.

- ``PDK=ihp-sg13g2 signoff run signoff/bdqfg.toml --only drc,lvs,pex -v`` at
  commit 2d4bd0d passed drc, gave "706 devices and 27 ports match" in lvs and
  6536 fF of wiring in pex. ``make check-layout`` found the 18 rings of the
  instances closed, every promised n-well split present and no LU.b or
  wide-metal violation.
- Summed capacitance of some nets in the extracted netlist of commit 11d423e,
  the cells' own wiring included: v1 351 fF, out 402 fF, setf1 276, sets1 283,
  setf2 270, sets2 277, bp 324 and hp 306 fF. Most of a set net's figure is
  the sense or force bus inside its ladder. bp and hp couple by 51 fF inside
  the array.
- ``tests/test_biquad_layout.py`` checks the instances, the array between the
  integrators, the promise, every port label and that the top-level wiring of
  each set net spans under 200 um (78 um for sets1; up to 170 um for setf,
  because setf leaves the ota at its bottom).
- The plot was drawn by ``python doc/figures/render_layout.py biquad`` from
  the build of commit 2d4bd0d.

Hand recomputation of f0 and Q
------------------------------

The sizing code (``abode_tiles/sizing/biquad.py``) takes Gm = G + s Cx for each
transconductor, with G from the gm_160k and gm_320k rows (schematic, 1 kHz),
Cx from the lead that biquad_gm measures at 30 kHz with the slave ladder at
code 33 (the Miller capacitor and the ladder's own lead together), and Rout,
the input and output capacitance of the ota and the plate parasitics of the
extracted cmim_20p on v1 and out (0.16 to 0.22 pF on each). The 42 fF between
the two top plates is counted to ground at both nodes. The denominator of the
loaded circuit is

    D = (s C1' + Go1)(s (C2' + Cx2) + Go2 + G2) + (G1 + s Cx1)(G2 + s Cx2)

with C1' and C2' holding the node capacitance. Every figure below is printed
by ``python -m abode_tiles.sizing.report`` at commit 7d50a2c.

.. list-table:: Pole f0 and Q at Rset = 265 kohm, C1 = C2 = 20 pF
   :header-rows: 1

   * - model
     - tt
     - ss_cold
     - ff_hot
   * - Gm = 1/Rset (the paper)
     - 30.03 kHz, 1.000
     - 30.03 kHz, 1.000
     - 30.03 kHz, 1.000
   * - Gm = 1/(1/gm + Rset), gm from ota_self_gm
     - 29.83 kHz, 1.000
     - 29.87 kHz, 1.000
     - 29.58 kHz, 1.000
   * - measured Gm at 1 kHz
     - 30.88 kHz, 1.000
     - 31.07 kHz, 1.000
     - 30.57 kHz, 1.000
   * - and Rout (16.1, 17.7, 13.8 Mohm)
     - 31.13 kHz, 0.977
     - 31.29 kHz, 0.979
     - 30.86 kHz, 0.973
   * - and the lead (Cx 2.28, 2.46, 2.08 pF)
     - 29.33 kHz, 0.848
     - 29.33 kHz, 0.842
     - 29.23 kHz, 0.854
   * - and the node capacitances
     - 28.92 kHz, 0.850
     - 28.94 kHz, 0.843
     - 28.80 kHz, 0.856
   * - read from BP as biquad_ac does
     - 29.04 kHz, 0.839
     - 29.07 kHz, 0.832
     - 28.89 kHz, 0.847

The lead of Gm costs most of Q. With x = Cx/C it gives
Q = sqrt(1 + x + x^2)/(1 + 2x), independent of Rset and corner, as the
transconductor note expects. Rout takes another 2%, and the node capacitances
move f0 by 1.4% and Q hardly at all.

The same model at the cap corner of each case picks the ladder code whose f0
lies nearest 30 kHz:

.. list-table::
   :header-rows: 1

   * - corner
     - code (group, select)
     - Rset
     - f0 and Q by hand
     - f0 and Q from biquad_ac
   * - tt
     - 33 (4, 1)
     - 258.2 kohm
     - 29.77 kHz, 0.840
     - 30.06 kHz, 0.832
   * - ss_cold
     - 9 (1, 1)
     - 235.6 kohm
     - 29.81 kHz, 0.845
     - 30.18 kHz, 0.828
   * - ff_hot
     - 59 (7, 3)
     - 280.3 kohm
     - 30.23 kHz, 0.834
     - 30.42 kHz, 0.834

The hand values lie 0.6 to 1.2% under the measured f0 and within 2.1% of the
measured Q. Rset of a code comes from the tap table and the kit's rhigh
sheet at the corner's temperature (note "Rset ladder").

Benches
-------

The decks are in ``benches/biquad``. Each feeds 2 uA into ibias, drives the
selects at 1.1 V (code 33 unless stated) and holds unused inputs at vcm.
In biquad_ac and biquad_gm wake is low and vq at VSS, and the operating point
is found directly, as in the DC benches of the transconductor: itl1=20000,
gmin=1e-15 and nodesets near the settled QFG state on both transconductors
and both ladders. lp_thd and lp_shift start with a wake pulse. In lp_shift
the operating point is taken with wake high and vq at 0.2 V, the QFG nodes
held by the wake switches. lp_thd does the same with vq at a quarter of vdd:
the transient's operating point takes the sources' values at t = 0, wake high
and the QFG nodes held at vq, and not their DC values (wake low) as an
earlier version of this note said. In both, wake falls at 20 us. With the
lp_thd deck of commit 11d423e, which had no pulse, Newton found no operating
point on the extracted biquad at ss_cold, and the failed search took some
13 minutes. The pulse gives Newton the held gates as its start. Every bench
writes the VSD of the four tails, and its post
(``python -m abode_tiles.biquad_bench``) refuses a run whose least tail VSD at
the operating point is under 0.1 V, the squeezed QFG state. For a transient
it also prints the least tail VSD over the run (tail_vsd_run_v), which a
large signal can take lower without leaving the settled state.

At ff_hot the direct Newton does not converge within itl1, and ngspice's
dynamic gmin stepping then finds the settled state (0.41 V of tail VSD). A
biquad_ac run there takes several minutes against seconds at tt.

- biquad_ac runs LP, BP and HP from 1 kHz to 300 kHz, 124 points, one input
  at a time, and writes the three responses. The post reads f0 at the peak of
  BP and Q as f0 over the 3 dB bandwidth of BP, which for Eq. 9 are the pole
  f0 and Q. The q_mc row reads q. The LP DC gain is the first point of LP
  (1 kHz) with the second-order roll-off at that f0 and Q taken out. A zero
  LP, or a sweep that starts less than a decade below f0, is refused. Up to
  commit 1a08c4e the deck also ran BP at codes 9 and 59, the codes of
  ss_cold and ff_hot; those sweeps were dropped to keep CI within its hour,
  and the figures below come from them.
- lp_thd drives lp with 100 mVpp at 1 kHz for 5 ms. The post takes the DFT
  of out over the last four periods on the 4 us grid of linearize and prints
  thd_pct from harmonics 2 to 10. The solver steps at up to 8 us and itl1 is
  1000. Against a 4 us step and itl1 20000, this moved thd_pct by 0.0032
  points at most and cut the six runs from 833 s to 222 s of simulation, one
  run at a time on one core on the extracted biquad of commit b009d40: the
  0.6 V runs spent some 170 s each on a direct Newton that fails at any
  itl1 before gmin stepping finds the same point. Every step of those four periods must lie within 1 ppm
  of the window's own step, and the window must close on whole periods,
  with no absolute tolerance, so an uneven grid is refused rather than
  read. The transient needs abstol 1e-13, as ota_gm does. At 1e-16 its step
  collapses on the pA currents of the QFG nodes.
- lp_shift finds the pole f0 where the HP phase passes 90 degrees at the
  wake-high operating point, then runs 12 ms from wake twice, once undriven
  and once with 100 mVpp at that frequency on lp. It prints the mean of out
  over the last 60 whole periods of the driven run against that of the
  undriven run (out_shift_mv), so the QFG drift after wake cancels, and the
  move of the driven mean from the 60 periods before (out_settle_mv). We
  found no cheaper deck whose figures stay put, on the extracted biquad of
  commit b009d40 at the three corners: a driven step of 4 us moved
  out_shift_mv by +0.2 mV and one of 2.5 us by +0.08 mV at tt, an undriven
  step of 100 us moved it by -0.07 mV at ss_cold, and KLU stopped 3 of 10
  runs with "timestep too small". The undriven run itself carries step
  error: at tt a 2 us step instead of 20 us lowers its mean by 0.085 mV.
- biquad_gm measures one ota with its slave ladder at code 33, out held at
  vcm, from 1 kHz to 300 kHz. It prints |Gm| and its lead at 30 kHz and the
  input and output capacitance, and writes Gm for the proof. It is an ota
  bench and has no row.

The own row lp_shift holds out_shift_mv within 2 mV, the output offset that
the second review's wake cases (S4) allow the slave.

Results
-------

Extracted biquad
~~~~~~~~~~~~~~~~

``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH --out DIR`` on the
extracted biquad printed the figures below, lp_thd and lp_shift with the decks
of commit 1a08c4e and biquad_ac with that of commit 11d423e.

.. list-table:: Biquad rows on the extracted netlist
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - thd_pct (row lp_thd, at most 2)
     - 0.095
     - 0.052
     - 0.081
   * - HD2, HD3 (%)
     - 0.067, 0.030
     - 0.049, 0.011
     - 0.054, 0.059
   * - least tail VSD at the operating point and over the run (V)
     - 0.247, 0.228
     - 0.146, 0.121
     - 0.352, 0.340
   * - thd_pct at 0.6 V (row lp_thd_0v6, stretch)
     - 0.915
     - refused, 0.045 V of tail VSD at the operating point
     - 0.869
   * - out_shift_mv (row lp_shift, within 2)
     - 1.69
     - -0.72
     - 1.38
   * - out_settle_mv, last 2 ms
     - 0.28
     - 0.27
     - 0.08
   * - drive frequency of lp_shift (kHz)
     - 28.84
     - 18.84
     - 46.73
   * - f0 and Q at code 33 (biquad_ac)
     - 29.93 kHz, 0.814
     -
     -

Both binding rows are met at every corner. Without the wake pulse the
extracted biquad gave 0.020% at tt (deck of commit 11d423e), against 0.095%
with it. The QFG nodes still drift inside the window after wake. From the
settled state, the deck lp_thd_settled (wake low throughout, so the
transient starts on the wake-low balance) gave 0.020% at tt and 0.089% at
ff_hot on the extracted biquad of the commit of this note (``signoff sim
signoff/bdqfg.toml lp_thd_settled``), against 0.108% and 0.086% for lp_thd
with its wake pulse; at ss_cold its operating point was still in gmin
stepping after ten minutes and we stopped it. lp_thd_settled has no row and
does not run in CI. lp_shift at tt holds
1.69 mV of its 2 mV. At 0.6 V and ss_cold the operating point itself lands
in the squeezed QFG state with 0.045 V of tail VSD, and the post refuses the
run. lp_thd ran 8 ms with five judged periods at commit 1a08c4e; it now runs
5 ms with four, to keep CI within its hour. The clean-clone CI of commit
5d11600 gave 0.111%, 0.049% and 0.085% at tt, ss_cold and ff_hot, and 0.921%
and 0.865% at 0.6 V at tt and ff_hot.

Schematic
~~~~~~~~~

The schematic tables were taken before lp_thd and lp_shift moved to the wake
start, with the operating point found from wake low.

The figures come from ``PDK=ihp-sg13g2 signoff sim signoff/bdqfg.toml BENCH
--schematic --out DIR`` with ``-j 3`` or less: lp_thd (its three corners and
the 0.6 V cases) and the 40 mismatch samples of biquad_ac at commit 5084dd7,
biquad_ac at the three corners with ``--samples 0`` at commit 48b968e,
biquad_gm at commit 61ffe4d and lp_shift at commit 0a0bd7e. The decks and the
cell are the same at those commits. The post of 5084dd7 refused a run on its
least tail VSD over the whole run. The operating-point values below are the
first rows of the same runs' tails.txt.

.. list-table:: Biquad on the schematic
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - f0 at code 33 (kHz)
     - 30.06
     - 19.30
     - 49.20
   * - Q at code 33
     - 0.832
     - 0.825
     - 0.838
   * - f0 and Q at code 9
     - 47.19, 0.833
     - 30.18, 0.828
     - 77.08, 0.841
   * - f0 and Q at code 59
     - 18.58, 0.828
     - 11.98, 0.818
     - 30.42, 0.834
   * - LP gain at 1 kHz
     - 0.984
     - 0.979
     - 0.987
   * - BP peak
     - 0.789
     - 0.781
     - 0.797
   * - least tail VSD at the operating point (V)
     - 0.285
     - 0.127
     - 0.411

.. list-table:: biquad_gm, one ota with its ladder at code 33
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - Rset of code 33 (kohm, by hand)
     - 258.2
     - 375.5
     - 169.2
   * - abs(Gm) at 30 kHz (uS)
     - 4.014
     - 2.852
     - 5.895
   * - lead at 30 kHz (mrad)
     - 111.1
     - 174.1
     - 66.4
   * - input capacitance (fF)
     - 26.6
     - 27.0
     - 26.9
   * - output capacitance (fF)
     - 54.2
     - 47.8
     - 71.5
   * - output conductance at 30 kHz (nS)
     - 62.5
     - 57.0
     - 72.5

.. list-table:: lp_thd, 100 mVpp at 1 kHz
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - thd_pct (row lp_thd, at most 2)
     - 0.019
     - 0.090
     - 0.086
   * - HD2, HD3 (%)
     - 0.011, 0.016
     - 0.081, 0.038
     - 0.052, 0.068
   * - fundamental at out (mV peak)
     - 49.19
     - 48.91
     - 49.28
   * - least tail VSD at the operating point and over the run (V)
     - 0.285, 0.268
     - 0.127, 0.110
     - 0.411, 0.394
   * - thd_pct at 0.6 V (row lp_thd_0v6, stretch)
     - 0.936
     - refused, tail VSD 0.029 V at the operating point
     - 0.901
   * - least tail VSD at 0.6 V, operating point and run (V)
     - 0.121, 0.105
     - 0.029, 0.021
     - 0.215, 0.197

.. list-table:: lp_shift, 100 mVpp at the pole f0
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - drive frequency (kHz)
     - 29.64
     - 18.97
     - 48.62
   * - out_shift_mv (row lp_shift, within 2)
     - 0.83
     - 0.56
     - 1.06
   * - out_settle_mv, last 2 ms
     - 0.12
     - 0.10
     - 0.03
   * - out peak (mV)
     - 42.5
     - 42.0
     - 42.6
   * - least tail VSD over the run (V)
     - 0.245
     - 0.088
     - 0.372

The row lp_shift is met on the schematic at every corner, with 1.06 mV at
ff_hot the largest. The shift is positive at every corner and still grows by
0.03 to 0.12 mV over the last 2 ms, so the settled value lies somewhat
higher. At ss_cold the swing takes the tails to 0.088 V at its extremes while
the operating point holds 0.127 V.

Under mismatch (40 samples of the kit's mismatch library at tt, code 33) f0
runs from 28.59 to 30.67 kHz (sigma 0.40 kHz) and Q from 0.793 to 0.850
(sigma 0.010). The DC level of out (out_offset_mv) runs from 64 mV below vcm
to 56 mV above (sigma 25 mV). At DC Gm1 holds out at lp, so its input offset
appears at out in full. We have not split the spread further.

Proof against Eq. 9
-------------------

``tests/test_biquad_proof.py`` runs biquad_gm, biquad_ac and a deck that
measures C1 and C2 of the cmim_20p at tt, on the schematic, through
``benches/biquad/proof.py``. lcapy gives LP, BP and HP of Eq. 9, which are
evaluated at every one of the 124 frequencies with the measured complex Gm of
that frequency (both transconductors take the same Gm) and the measured
C1 = C2 = 19.994 pF. ``python benches/biquad/proof.py`` printed at commit
7d50a2c:

.. list-table::
   :header-rows: 1

   * - response
     - largest deviation from Eq. 9, share of the peak
   * - LP
     - 2.93%
   * - BP
     - 3.18%
   * - HP
     - 2.36%

The test accepts 5% of the peak at every frequency. Eq. 9 leaves out Rout
(Rset/Rout is 1.6% at each integrator) and the 0.1 to 0.2 pF on v1 and out,
which together account for the deviation near f0. A doubled C, a halved Gm
and BP and HP swapped each fail the comparison, and the test holds those three
cases too. The same test file runs lp_thd at tt and compares the post's THD
with that of ngspice's ``fourier`` on the last period. From the wake-low start
they agreed within 0.3% (0.0193% and 0.0194%). With the wake pulse of commit
1a08c4e they differ by 15% (0.104% and 0.091%), and with the present 5 ms
run and four periods by 12% (0.122% and 0.109%). The test accepts 20%.

.. image:: figures/biquad_responses.png
   :width: 80%

The plot is drawn by ``python doc/figures/biquad_responses.py`` at commit
7d50a2c, from the same proof runs at tt.

Misses and open items
---------------------

- Q is 0.82 to 0.83 at every corner on the schematic and 0.814 at tt on the
  extraction (0.778 to 0.832 over the 40 samples of the clean-clone CI of
  commit 1a08c4e), against 0.9 to 1.1 for the stretch row
  q_mc, which misses in all 40 samples (0.793 to 0.850). The lead of Gm
  (rows gm_phase_160k and gm_phase_320k) is the cause. The sizing report finds
  that splitting the 32 units of the cmim_20p as 12 for C1 and 20 for C2 gives
  a hand Q of 1.00 to 1.02 at the three corner codes, with f0 about 4% higher,
  which the tuner takes up. That changes the cmim_20p array and is not done.
  Any change that brings Q near 1 also raises the swing at f0, and with it
  lp_shift: with the compensation cancel Q came to 0.96 and lp_shift to
  2.63 mV at tt (note "Compensation cancel study").
- lp_thd_0v6 is refused at ss_cold on the extracted biquad. Its operating
  point, taken at wake low, lands in the squeezed QFG state with 0.045 V of
  tail VSD. An operating point taken with the QFG nodes held at a replica
  level may avoid it; the replica is not designed.
- At ff_hot the measured f0 at code 59 is 30.42 kHz, so code 60 (one step,
  1.96%, lower) would lie nearer 30 kHz. The hand model reads f0 0.6% low
  there and picks 59.
- lp_shift runs 12 ms from wake. The QFG nodes settle over ms at tt and tens
  of ms when cold, so the printed shift is not the settled one.
  out_settle_mv gives the move of the last 2 ms (0.08 to 0.28 mV on the
  extraction).
