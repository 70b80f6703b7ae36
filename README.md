# abode-tiles

abode-tiles is a Python layout library for IHP SG13G2, written on klayout.db, and
the filter tile built with it: a tunable second-order Gm-C biquad for duty-cycled
sensor front ends at 0.8 V. Its transconductors are bulk-driven quasi-floating-gate
(BD-QFG) PMOS pairs after Khateb et al., "Ultra-Low Voltage Tunable Transconductor
Based on Bulk-Driven Quasi-Floating-Gate Technique" (sections 2 to 4). A
phase-locked tuning loop is to set a 6-bit Rset code after every wake, for f0
within 5% of 30 kHz in under 1 ms. That loop is not built yet, and the built
blocks already fail both figures (see signoff/pending).

Every device is drawn by our own code on the kit's layers. The kit's PCells are
read only for layers and rules. Each cell's schematic is a SPICE subcircuit
rendered from a jinja2 template with the sizes that the sizing code returns, and
the layout reads the same sizes.

## Set-up

    make          # installs the Python environment in .venv, then builds every netlist and layout into build/
    make test     # pytest, then the sign-off of what make has just built

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`. The Makefile sets
`PDK=ihp-sg13g2` itself. The Python environment takes klayout, numpy, scipy,
jinja2, lcapy and pytest from PyPI. Every package that the plan names is served
there, so none is replaced.

The flow also needs ngspice 45, Magic, Netgen and KLayout on the PATH, and the
sign-off command `signoff`, which is already on the machine and is not part of
this repository. `make test` runs `signoff run signoff/bdqfg.toml` over the whole
configuration. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything still failing is on the pending list, signoff/pending,
which `make test` prints.

## Cells

| cell | content |
|---|---|
| dev_pmos | one sg13_lv_pmos finger row in its n-well with an ntap |
| dev_nmos | one sg13_lv_nmos finger row with a ptap |
| dev_via | an NMOS whose terminals are brought up through Via1 to Via4 |
| dev_rhigh | one rhigh strip with a substrate tap |
| guard_ring | the ring generators: an NMOS inside a p+ substrate ring and an n+ ring in its own n-well |
| pair_cc | common-centroid PMOS input pair (ABBA), A and B in their own n-wells, dummies, p+ ring |
| mirror_cas_n, mirror_cas_p | cascode current mirrors 1:1, interdigitated mirror row with dummies, cascode row above, p+ ring |
| cmim_20p | two 20 pF capacitors of 16 cap_cmim units each, ABBA columns, a ring of dummy units |
| cmim_0p1 | one 0.1 pF cap_cmim unit for Cin |
| cmim_2p | one 2 pF cap_cmim unit, the Miller capacitor of the ota's set loop |
| qfg_bias | bias of one QFG node: a PMOS sink that carries only gate tunnelling current, and a PMOS wake switch to vq whose well follows its gate |
| ota_tail, ota_source, ota_source_cascode, ota_sink, ota_set_cascode, ota_sink_cascode, ota_bias_n, ota_bias_p, ota_cascode_bias_n, ota_cascode_bias_p | one device group of the ota (M5 to M17) as a finger row with a shorted dummy at each end and its body tap, PMOS in its own n-well; ports d g s b, pins at the left edge, lower left corner at the origin |
| ota | BD-QFG transconductor laid out from instances: two mirrored pair_cc input pairs with their Cin and qfg_bias, a mirror_cas_n load, the ota device cells for the cascoded set and out branches and the bias, a Miller capacitor with an rhigh nulling resistor on the set loop, all inside a p+ ring |
| rset_ladder, rset_ladder_m | 64-tap rhigh ladder, 100 to 340 squares (master half a step higher), with two-level force and sense muxes of single NMOS switches, selects closed at 1.1 V, at the selected tap |
| biquad | Gm-C biquad of section 4 (Fig. 4): two ota instances, a slave rset_ladder for each on one shared code, C1 and C2 from one cmim_20p with the bottom plates on bp and hp; laid out with the array between the two ota and the ladders stacked above them |

The guard ring cell holds a device because the sign-off LVS refuses a cell
without one.

## Own layout checks

`make check-layout` (run by `make test` before the sign-off) reads every built
GDS and fails on a guard ring that is missing or not closed, on an n-well split
that is missing, on LU.b (N+ Activ outside an n-well more than 20 um from a
substrate tie) and on the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and
TM2.bR. What each generator promised about its rings and wells is written to
build/promises/. The rings and n-well splits of every cell are also declared in
its CELLS entry, apart from the drawing code. A cell fails when its promise
differs from that declaration or its drawing from the promise. A cell with no shapes on the checked
layers, a missing or unreadable file and an empty cell list fail as well.
`make check-layout` runs the build first, so it judges the current sources.

## Blocks

A block places library cells as instances with abode_tiles/place.py. `place`
draws each cell once into the block's layout under its own name, from the cell
table that the block passes in, and returns its pins in the block's coordinates,
under the block's net names. Orientation is
KLayout's: the cell is mirrored about the x axis first and then turned
counter-clockwise by a multiple of 90 degrees, so a mirror with a half turn
mirrors it about the y axis. Wires run straight from a pin to a named track
(`Tracks`, `route`, `cross`), with the via stacks of devices.py up to TopMetal1. `block_promise`
gathers the rings, wells and splits of the instances into the block's promise,
so the structure check holds a block as it holds a flat cell.

## Repository

| folder | content |
|---|---|
| abode_tiles/ | tech (layers and rules), devices (shapes, device rows and via stacks), place (instances, tracks and block promises), mim (cap_cmim units), primitives, sizing, build, sim (ngspice runs of our benches and their figures), measure (BP f0 and Q, shared by the posts and the sizing code), biquad_bench, loopgain and wake_bench (the posts of the biquad benches, of a written loop gain and of the wake bench) |
| abode_tiles/checks/ | own layout checks: ring and n-well structure against each cell's declaration and promise, LU.b and wide-metal spacing |
| abode_tiles/templates/ | jinja2 netlist templates |
| benches/ | ngspice decks and bench scripts |
| signoff/ | bdqfg.toml, the locked copy bdqfg.limits.toml, pending |
| doc/ | design review table and short reports |
| tests/ | pytest; cases/ holds our own inputs, fixtures/ inputs taken from elsewhere, faults/ patches |

## Studies

| command | what it prints | engineering note |
|---|---|---|
| `.venv/bin/python -m abode_tiles.sizing.report` | hand equations, ladder range check, QFG balance estimate | Sizing of the filter tile |
| `.venv/bin/python benches/device_sweep/sweep.py` | regenerates the device tables of the sizing code | Sizing of the filter tile |
| `.venv/bin/python benches/qfg/study.py` | the qfg_bias bench at every corner and crossing | QFG bias study |
| `.venv/bin/python benches/ladder/switch_study.py` | ladder switch candidates at ss_cold | Rset ladder |
| `.venv/bin/python benches/ladder/rset_bench.py` | Rset for every code and the range check per case | Rset ladder |
| `signoff sim signoff/bdqfg.toml ota_gm --schematic --corner tt` | one transconductor bench at one corner (also ota_dc, ota_rout, ota_noise, ota_self_gm, ota_loop, ota_kick, ota_gm30k) | Transconductor (ota) |
| `.venv/bin/python benches/ota/proof.py` | Gm over Rset, Rout and noise against the hand equations | Transconductor (ota) |
| `signoff sim signoff/ota_closure.toml ota_gm --corner ff_hot_0v76` | an ota bench at a closure crossing, on the extracted netlist | Transconductor (ota) |
| `.venv/bin/python doc/figures/render_layout.py ota` | the layout plot of a built cell into doc/figures | Transconductor (ota) |
| `.venv/bin/python benches/ota/wake_study.py` | output offset after wake against its wake-low DC balance at tt, ss_cold, ff_hot and five ss_cold seeds, at two time steps, and one 300 ms run at tt against the balance | Wake study of the transconductor |
| `.venv/bin/python benches/qfg/switch_candidates.py` | wake switch candidates on one QFG node: landing, open balance, corner and release step | QFG bias study |
| `signoff sim signoff/bdqfg.toml lp_thd_settled --corner tt` | lp_thd from the wake-low balance, outside CI | Biquad |
| `signoff sim signoff/ota_closure.toml wake_settle --corner ss_hot_0v76` | the wake bench and its headroom at ss, 85 C, 0.76 V | Wake study of the transconductor |
| `signoff sim signoff/bdqfg.toml lp_thd --corner tt` | a biquad bench at one corner on the extracted netlist (also biquad_ac, lp_shift, biquad_gm) | Biquad |
| `.venv/bin/python benches/biquad/proof.py` | LP, BP and HP of biquad_ac against Eq. 9 evaluated with lcapy | Biquad |
| `.venv/bin/python doc/figures/biquad_responses.py` | the plot of the three responses against Eq. 9 | Biquad |

Each writes into its own folder under build/.
`.ci/run` runs the whole flow from a clean clone and prints each stage's time and
the pending list.
