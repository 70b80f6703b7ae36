#!/usr/bin/env python3
import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abode_tiles import sim
from abode_tiles.primitives import cell_table, ota_devices
from abode_tiles.sizing.corners import TT
from abode_tiles.sizing.equations import cascode_rout_ohm, effective_gm_s

KIT = sim.KIT
COMMAND = "python benches/ota/proof.py"
BENCHES = Path(__file__).resolve().parent
CELLS = ("pair_cc", "cmim_0p1", "cmim_2p", "qfg_bias", "mirror_cas_n", *ota_devices.CELLS)

RSET_OHM = tuple(range(80_000, 320_001, 40_000))
BENCH_RSET_OHM = 160e3
NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 100e3
ELECTRON_C = 1.602176634e-19
BOLTZMANN_J_K = 1.380649e-23

# Each QFG node: the input device on that gate (M1 and M3 are split in two halves), its sink, its wake switch and
# its Cin. M1 sits on qfg1 and takes sets, M2 qfg2 and inp, M3 qfg3 and ref, M4 qfg4 and inn.
QFG_NODES = {
    "qfg1": {"input": ("xp1.xma1", "xp1.xma2"), "sink": "xb1.xms1", "wake": "xb1.xmw", "cin": "xc1"},
    "qfg2": {"input": ("xp1.xmb",), "sink": "xb2.xms1", "wake": "xb2.xmw", "cin": "xc2"},
    "qfg3": {"input": ("xp2.xma1", "xp2.xma2"), "sink": "xb3.xms1", "wake": "xb3.xmw", "cin": "xc3"},
    "qfg4": {"input": ("xp2.xmb",), "sink": "xb4.xms1", "wake": "xb4.xmw", "cin": "xc4"},
}
BRANCH_DEVICES = {"xm9.xm": "nmos", "xm10.xm": "nmos", "xm11.xm": "pmos", "xm12.xm": "pmos"}   # main device of each drawn cell
INPUT_FIGURES = ("gm", "gmb", "cgg", "cgsol", "cgdol", "igs", "igd")
SINK_FIGURES = ("cgg", "cgsol", "cgdol", "igs", "igd")
WAKE_FIGURES = ("cgdol", "cjd", "igd")
BRANCH_FIGURES = ("sid", "sfl")



ProofError = sim.SimulationError
kit_root = sim.kit_root


def cells_netlist():
    layouts = cell_table()
    parts = [layouts[name][1]() for name in CELLS]
    parts.append(layouts["ota"][1]())
    return "\n".join(part.rstrip() + "\n" for part in parts)


def header(case):
    """The lines that signoff puts after a deck's title for one corner."""
    return [*sim.corner_libraries(case.mos, case.res, case.cap),
            f".temp {case.temp_c:g}",
            f".param vdd={case.vdd_v:g}",
            ".include cells.spice"]


def bench_text(name):
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ProofError(f"bench {name}.sp is missing")
    return path.read_text()


def with_header(text, case):
    title, _, rest = text.partition("\n")
    return "\n".join([title, *header(case), rest])


def circuit(text):
    """The deck up to its control block."""
    body, found, _ = text.partition("\n.control")
    if not found:
        raise ProofError("bench has no .control block")
    return body.rstrip() + "\n"


def control(lines):
    return "\n".join([".control", "set num_threads=1", *lines, ".endc", ".end", ""])


def gm_deck(rset_ohm):
    body = circuit(bench_text("ota_gm"))
    line = re.compile(r"^RSET setf ref \S+$", re.M)
    if len(line.findall(body)) != 1:
        raise ProofError("ota_gm.sp must hold exactly one line 'RSET setf ref VALUE'")
    # An ammeter in series with Rset gives the set-branch current, and so the copy ratio to out.
    body = line.sub(f"RSET setf sense_rset {rset_ohm:g}\nVRSET sense_rset ref 0", body)
    return body + control([
        "op",
        "ac lin 1 1k 1k",
        "let gm = mag(i(VOUT))",
        "let phase = 180/pi*ph(i(VOUT))",
        "let copy = mag(i(VOUT))/mag(i(VRSET))",
        'echo "gm_s = $&gm"',
        'echo "phase_deg = $&phase"',
        'echo "copy_ratio = $&copy"',
    ])


def device_probe(instance, kind, figure):
    return f"@n.xdut.{instance}.nsg13_lv_{kind}[{figure}]"


def noise_op_deck():
    lines = ["op"]
    for node, parts in QFG_NODES.items():
        for instance in parts["input"]:
            lines += [f'echo "{instance}.{figure} = $&{device_probe(instance, "pmos", figure)}"'
                      for figure in INPUT_FIGURES]
        lines += [f'echo "{parts["sink"]}.{figure} = $&{device_probe(parts["sink"], "pmos", figure)}"'
                  for figure in SINK_FIGURES]
        lines += [f'echo "{parts["wake"]}.{figure} = $&{device_probe(parts["wake"], "pmos", figure)}"'
                  for figure in WAKE_FIGURES]
        lines.append(f'echo "{parts["cin"]}.capacitance = $&@c.xdut.{parts["cin"]}.xc1.c1[capacitance]"')
    for instance, kind in BRANCH_DEVICES.items():
        lines += [f'echo "{instance}.{figure} = $&{device_probe(instance, kind, figure)}"'
                  for figure in BRANCH_FIGURES]
    return circuit(bench_text("ota_noise")) + control(lines)


# RUNS
def run(folder, stem, deck, case, cells, expected, timeout=120):
    """One ngspice run in its own folder; returns the figures it echoed, all of them finite."""
    log = Path(folder) / f"{stem}.log"
    found = sim.figures(sim.run(folder, stem, with_header(deck, case), timeout=timeout,
                                files={"cells.spice": cells}), log)
    sim.missing(found, expected, log)
    return found


def noise_op_names():
    names = []
    for parts in QFG_NODES.values():
        for instance in parts["input"]:
            names += [f"{instance}.{figure}" for figure in INPUT_FIGURES]
        names += [f"{parts['sink']}.{figure}" for figure in SINK_FIGURES]
        names += [f"{parts['wake']}.{figure}" for figure in WAKE_FIGURES]
        names.append(f"{parts['cin']}.capacitance")
    for instance in BRANCH_DEVICES:
        names += [f"{instance}.{figure}" for figure in BRANCH_FIGURES]
    return names


EQ8_FIGURES = ("m10_gds_s", "m10c_gds_s", "m10c_gm_s", "m10c_gmb_s",
               "m12_gds_s", "m12c_gds_s", "m12c_gm_s", "m12c_gmb_s")
SET_FIGURES = ("m9_gm_s", "m10_gm_s", "m9_gds_s", "m9c_gds_s", "m9c_gm_s", "m9c_gmb_s",
               "m11_gds_s", "m11c_gds_s", "m11c_gm_s", "m11c_gmb_s")


def simulate(folder, case=TT, workers=4):
    """Every run of the proof at one corner, in parallel, one ngspice thread each."""
    folder = Path(folder)
    cells = cells_netlist()
    jobs = {f"gm_{rset // 1000}k": (gm_deck(rset), ("gm_s", "phase_deg", "copy_ratio")) for rset in RSET_OHM}
    jobs["self_gm"] = (bench_text("ota_self_gm"), ("gm_self_us", *EQ8_FIGURES, *SET_FIGURES))
    jobs["rout"] = (bench_text("ota_rout"), ("rout_1k_mohm",))
    jobs["noise"] = (bench_text("ota_noise"), ("vn_in_uvrms", "vn_1k_nv_rthz"))
    jobs["noise_op"] = (noise_op_deck(), noise_op_names())
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {stem: pool.submit(run, folder / stem, stem, deck, case, cells, expected)
                   for stem, (deck, expected) in jobs.items()}
        return {stem: future.result() for stem, future in futures.items()}


# HAND EQUATIONS
def branch_rout_ohm(operating, sink, sink_cascode, source, source_cascode):
    """Output resistance of a cascoded branch with both devices of each side kept (ro + ro_c + gain term)."""
    def side(device, cascode):
        go, goc = operating[f"{device}_gds_s"], operating[f"{cascode}_gds_s"]
        gain = operating[f"{cascode}_gm_s"] + operating[f"{cascode}_gmb_s"]
        return 1 / go + 1 / goc + gain / (go * goc)

    lower, upper = side(sink, sink_cascode), side(source, source_cascode)
    return lower * upper / (lower + upper)


def gm_points(runs):
    gm_self_s = runs["self_gm"]["gm_self_us"] * 1e-6
    # The set cascode M9c is shorter than the out cascode M10c (it sits inside the set loop). The set branch's
    # own output resistance, which shunts Rset, comes from its own devices, and M9 and M10 sit at drain voltages
    # some 20 mV apart, so out copies the set branch by gm10/gm9.
    operating = runs["self_gm"]
    rout_ohm = branch_rout_ohm(operating, "m9", "m9c", "m11", "m11c")
    copy = operating["m10_gm_s"] / operating["m9_gm_s"]
    points = []
    for rset in RSET_OHM:
        figures = runs[f"gm_{rset // 1000}k"]
        hand = effective_gm_s(gm_self_s, rset)
        points.append({"rset_ohm": rset, "gm_s": figures["gm_s"], "hand_s": hand,
                       "error": figures["gm_s"] / hand - 1, "copy_share": copy * (1 + rset / rout_ohm) - 1,
                       "copy_ratio": figures["copy_ratio"], "phase_deg": figures["phase_deg"]})
    return points


def rout_comparison(runs):
    operating = runs["self_gm"]
    hand = cascode_rout_ohm(*(operating[name] for name in EQ8_FIGURES))
    measured = runs["rout"]["rout_1k_mohm"] * 1e6
    lower_gain = (operating["m10c_gm_s"] + operating["m10c_gmb_s"]) / operating["m10c_gds_s"]
    upper_gain = (operating["m12c_gm_s"] + operating["m12c_gmb_s"]) / operating["m12c_gds_s"]
    return {"measured_ohm": measured, "hand_ohm": hand, "ratio": measured / hand,
            "lower_cascode_gain": lower_gain, "upper_cascode_gain": upper_gain}


def qfg_node(operating, parts):
    """Input-referred noise power of one QFG node in the band, in V^2."""
    cin = operating[f"{parts['cin']}.capacitance"]
    inputs = parts["input"]
    gm = sum(operating[f"{name}.gm"] for name in inputs)
    gmb = sum(operating[f"{name}.gmb"] for name in inputs)
    capacitance = cin + operating[f"{parts['wake']}.cgdol"] + operating[f"{parts['wake']}.cjd"]
    for name in (*inputs, parts["sink"]):
        capacitance += operating[f"{name}.cgg"] + operating[f"{name}.cgsol"] + operating[f"{name}.cgdol"]
    current = abs(operating[f"{parts['wake']}.igd"])
    for name in (*inputs, parts["sink"]):
        current += abs(operating[f"{name}.igs"]) + abs(operating[f"{name}.igd"])
    coupling = cin / capacitance
    # Above the node's corner the shot noise of its gate currents sees only Ctot, so the band integral of
    # 1/(2 pi f Ctot)^2 is used and the corner, some tens of Hz at tt, is left out.
    node_v2 = 2 * ELECTRON_C * current / (2 * math.pi * capacitance) ** 2 * (1 / NOISE_START_HZ - 1 / NOISE_STOP_HZ)
    referral = gm / (gmb + coupling * gm)
    return {"ctot_f": capacitance, "gate_current_a": current, "coupling": coupling,
            "referral": referral, "node_uvrms": math.sqrt(node_v2) * 1e6, "input_v2": node_v2 * referral ** 2}


def noise_comparison(runs, case=TT):
    operating = runs["noise_op"]
    nodes = {node: qfg_node(operating, parts) for node, parts in QFG_NODES.items()}
    band = NOISE_STOP_HZ - NOISE_START_HZ
    # A current noise of the set or out branch reaches out through the loop or directly, and Gm is 1/Rset.
    branch_v2 = BENCH_RSET_OHM ** 2 * sum(operating[f"{name}.sid"] * band + operating[f"{name}.sfl"] * math.log(NOISE_STOP_HZ / NOISE_START_HZ)
                                          for name in BRANCH_DEVICES)
    rset_v2 = 4 * BOLTZMANN_J_K * (case.temp_c + 273.15) * BENCH_RSET_OHM * band
    qfg_v2 = sum(node["input_v2"] for node in nodes.values())
    hand = math.sqrt(qfg_v2 + branch_v2 + rset_v2) * 1e6
    measured = runs["noise"]["vn_in_uvrms"]
    return {"measured_uvrms": measured, "hand_uvrms": hand, "ratio": measured / hand,
            "qfg_uvrms": math.sqrt(qfg_v2) * 1e6, "branch_uvrms": math.sqrt(branch_v2) * 1e6,
            "rset_uvrms": math.sqrt(rset_v2) * 1e6, "nodes": nodes}


# REPORT
def report(runs):
    lines = [f"gm_self_us = {runs['self_gm']['gm_self_us']:.4g}"]
    lines.append("rset_kohm  gm_us  hand_us  error_pct  copy_share_pct  copy_ratio")
    for point in gm_points(runs):
        lines.append(f"{point['rset_ohm'] / 1e3:6.0f}  {point['gm_s'] * 1e6:7.3f}  {point['hand_s'] * 1e6:7.3f}"
                     f"  {100 * point['error']:+6.2f}  {100 * point['copy_share']:6.2f}  {point['copy_ratio']:.5f}")
    rout = rout_comparison(runs)
    lines.append(f"rout_measured_mohm = {rout['measured_ohm'] / 1e6:.4g}")
    lines.append(f"rout_eq8_mohm = {rout['hand_ohm'] / 1e6:.4g}")
    lines.append(f"rout_ratio = {rout['ratio']:.4f}")
    lines.append(f"cascode_gains = {rout['lower_cascode_gain']:.1f} (M10c), {rout['upper_cascode_gain']:.1f} (M12c)")
    noise = noise_comparison(runs)
    for node, figures in noise["nodes"].items():
        lines.append(f"{node}: ctot {figures['ctot_f'] * 1e15:.1f} fF, gate current {figures['gate_current_a'] * 1e12:.2f} pA,"
                     f" k {figures['coupling']:.3f}, referral {figures['referral']:.3f}, node {figures['node_uvrms']:.0f} uVrms")
    lines.append(f"noise_qfg_uvrms = {noise['qfg_uvrms']:.4g}")
    lines.append(f"noise_branch_uvrms = {noise['branch_uvrms']:.4g}")
    lines.append(f"noise_rset_uvrms = {noise['rset_uvrms']:.4g}")
    lines.append(f"noise_hand_uvrms = {noise['hand_uvrms']:.4g}")
    lines.append(f"noise_measured_uvrms = {noise['measured_uvrms']:.4g}")
    lines.append(f"noise_ratio = {noise['ratio']:.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run-dir", help="folder for the decks and logs (default: a temporary folder)")
    parser.add_argument("--workers", type=int, default=4, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        if args.run_dir:
            print(report(simulate(Path(args.run_dir), workers=args.workers)))
        else:
            with tempfile.TemporaryDirectory(prefix="ota_proof_") as folder:
                print(report(simulate(Path(folder), workers=args.workers)))
    except ProofError as error:
        print(f"proof: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
