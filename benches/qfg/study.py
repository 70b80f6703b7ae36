#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abode_tiles import sim
from abode_tiles.primitives import qfg_bias
from abode_tiles.sizing import cells
from abode_tiles.sizing.corners import ALL_CASES, case_by_name

COMMAND = "python benches/qfg/study.py"

# BENCH CONDITIONS
DRAIN_V = 0.30
CIN_SIDE_UM = 8.11
TAIL_A = 3e-6
SOURCE_HOLD_F = 1.0
SLOPE_STEP_V = 0.005
AC_POINTS_PER_DECADE = 40
AC_START_HZ = 0.01
AC_STOP_HZ = 30e3
WAKE_S = 100e-6
EDGE_S = 1e-6
STEP_S = 1e-6
DRIFT_FROM_S = 0.1e-3
DRIFT_SPAN_S = 2.0e-3
SWING_PEAK_V = 0.057
PRECHARGE = "vss"
TRIAL_SINK = {"kind": "pmos", "connection": "diode", "well": "vdd", "w": 0.15, "l": 1.0, "fingers": 1}
MISMATCH_CASE = "tt"
SWING_HZ = 30e3
SWING_STOP_S = 15e-3
SWING_STEP_S = 0.5e-6
SWING_WINDOW_S = 2e-3

FIGURES = ("qfg_v", "ig_a", "tail_vsd_v", "vsg_v", "corner_hz", "corner_half_db_hz", "gm_ratio", "gm_30k_s",
           "gm_10_s", "drift_v", "precharge_v", "slope_v", "sink_slope_v", "sink_a", "ctot_f", "node_g_s", "hand_corner_hz")


def input_device(w_um=cells.INPUT_W_UM, l_um=cells.INPUT_L_UM, fingers=cells.INPUT_FINGERS, tail_a=TAIL_A):
    return {"w": w_um, "l": l_um, "fingers": fingers, "tail_a": tail_a}


# DECK
def header(title, case, sizes, seed=None):
    """Title, models and corner of a deck, and the qfg_bias subcircuit. A seed selects the MOS mismatch library."""
    return [title,
            *sim.corner_libraries(mos=case.mos, mismatch=seed is not None),
            *sim.corner_libraries(cap=case.cap),
            f".temp {case.temp_c:g}",
            ".options abstol=1e-16 gmin=1e-15" + ("" if seed is None else f" seed={seed}"),
            "",
            qfg_bias.schematic(sizes).rstrip(),
            ""]


def deck(case, sizes, device, precharge="vss", start_v=None, seed=None):
    """One input device with Cin and qfg_bias at one case.

    precharge is the level on vq: "vss", or "balance" for a replica that holds the undriven balance
    level of this same bench. The release transient starts from the DC state with wake high, or with
    the QFG at start_v when that is given.
    """
    vdd = case.vdd_v
    vcm = vdd / 2
    lines = header(f"qfg study {case.name}", case, sizes, seed) + [
             "* SUPPLY AND BIAS",
             f"VDD vdd 0 {vdd}",
             f"VD d 0 {DRAIN_V}",
             f"ITAIL vdd s {device['tail_a']:g}",
             f"CS s 0 {SOURCE_HOLD_F:g}",
             f"VIN in 0 dc {vcm:g} ac 1",
             "VQ vq 0 0",
             f"VW wake 0 pwl(0 {vdd} {WAKE_S:g} {vdd} {WAKE_S + EDGE_S:g} 0)",
             "IQ 0 qfg dc 0 ac 0",
             "",
             "* INPUT DEVICE, CIN AND QFG BIAS",
             "VG g qfg 0",
             f"XM1 d g s in sg13_lv_pmos w={device['w']:g}u l={device['l']:g}u ng={device['fingers']} m=1",
             f"XC1 qfg in cap_cmim w={CIN_SIDE_UM}u l={CIN_SIDE_UM}u",
             "XB qfg wake vq vdd 0 qfg_bias",
             "" if start_v is None else f".ic v(qfg)={start_v:g}",
             "",
             "* COPIES FOR THE DC SLOPES",
             "* qr holds a copy of the whole DC path of the QFG with the source held as CS holds it, qs a copy of qfg_bias alone",
             "VNODE qr 0 0.1",
             "VGR gr qr 0",
             f"VDR dr 0 {DRAIN_V}",
             "VSR sr 0 0.5",
             f"XM1R dr gr sr in sg13_lv_pmos w={device['w']:g}u l={device['l']:g}u ng={device['fingers']} m=1",
             "XBR qr 0 vq vdd 0 qfg_bias",
             "VSINK qs 0 0.1",
             "XBS qs 0 vq vdd 0 qfg_bias",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             # undriven balance with the switch open
             "alter VW dc = 0",
             "op",
             "let qfg = v(qfg)",
             "let ig = i(VG)",
             "let tail = v(vdd) - v(s)",
             "let vsg = v(s) - v(qfg)",
             "let source = v(s)",
             "alter VSR dc = $&source",
             "echo \"qfg_v = $&qfg\"",
             "echo \"ig_a = $&ig\"",
             "echo \"tail_vsd_v = $&tail\"",
             "echo \"vsg_v = $&vsg\"",
             # the stop lies half a step beyond the second point so that rounding keeps two points
             f"let lo = qfg - {SLOPE_STEP_V:g}",
             f"let hi = qfg + {2 * SLOPE_STEP_V:g}",
             # vectors live in their plot, so the levels travel as variables
             "set level = $&qfg",
             "set low = $&lo",
             "set high = $&hi",
             f"dc VNODE $low $high {2 * SLOPE_STEP_V:g}",
             "let ilo = -i(VNODE)[0]",
             "let ihi = -i(VNODE)[1]",
             "echo \"node_low_a = $&ilo\"",
             "echo \"node_high_a = $&ihi\"",
             f"dc VSINK $low $high {2 * SLOPE_STEP_V:g}",
             "let ilo = -i(VSINK)[0]",
             "let ihi = -i(VSINK)[1]",
             "echo \"sink_low_a = $&ilo\"",
             "echo \"sink_high_a = $&ihi\"",
             # transconductance from the input to the drain, source held by CS
             f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
             "let gm = i(VD)",
             "wrdata gm.txt gm",
             # admittance of the QFG node, input held
             "alter @VIN[acmag] = 0",
             "alter @IQ[acmag] = 1",
             f"ac dec {AC_POINTS_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
             "let z = v(qfg)",
             "wrdata node.txt z",
             "alter @IQ[acmag] = 0",
             # release from precharge, source fed by the tail alone
             "alter CS = 1e-15"]
    if precharge == "balance":
        lines.append("alter VQ dc = $level")
    stop = WAKE_S + EDGE_S + DRIFT_FROM_S + DRIFT_SPAN_S
    lines += ["alter VW dc = 0",
              f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
              f"meas tran q_release find v(qfg) at={WAKE_S:g}",
              f"meas tran q_from find v(qfg) at={WAKE_S + EDGE_S + DRIFT_FROM_S:g}",
              f"meas tran q_to find v(qfg) at={stop:g}",
              "let drift = q_to - q_from",
              "echo \"precharge_v = $&q_release\"",
              "echo \"drift_v = $&drift\""]
    lines += ["echo \"done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def mismatch_deck(case, sizes, device, seed):
    """The study deck on the kit's mismatch library with one seed."""
    return deck(case, sizes, device, seed=seed)


def swing_deck(case, sizes, device):
    """Mean QFG level without and with a large swing, from the undriven balance, wake low."""
    vdd = case.vdd_v
    vcm = vdd / 2
    window = f"from={SWING_STOP_S - SWING_WINDOW_S:g} to={SWING_STOP_S:g}"
    lines = header(f"qfg swing {case.name}", case, sizes) + [
             f"VDD vdd 0 {vdd}",
             f"VD d 0 {DRAIN_V}",
             f"ITAIL vdd s {device['tail_a']:g}",
             f"VIN in 0 dc {vcm:g} sin({vcm:g} 0 {SWING_HZ:g})",
             "VQ vq 0 0",
             "VW wake 0 0",
             f"XM1 d qfg s in sg13_lv_pmos w={device['w']:g}u l={device['l']:g}u ng={device['fingers']} m=1",
             f"XC1 qfg in cap_cmim w={CIN_SIDE_UM}u l={CIN_SIDE_UM}u",
             "XB qfg wake vq vdd 0 qfg_bias",
             "",
             ".control",
             "set num_threads=1",
             "op",
             "set level = $&v(qfg)",
             "alter VQ dc = $level",
             f"tran {SWING_STEP_S:g} {SWING_STOP_S:g} 0 {SWING_STEP_S:g}",
             f"meas tran still avg v(qfg) {window}",
             "set still_level = $&still",
             f"alter @VIN[sin] = [ {vcm:g} {SWING_PEAK_V:g} {SWING_HZ:g} ]",
             f"tran {SWING_STEP_S:g} {SWING_STOP_S:g} 0 {SWING_STEP_S:g}",
             f"meas tran moved avg v(qfg) {window}",
             f"meas tran early avg v(qfg) from={SWING_STOP_S - 2 * SWING_WINDOW_S:g} "
             f"to={SWING_STOP_S - SWING_WINDOW_S:g}",
             f"meas tran top max v(qfg) {window}",
             f"meas tran bottom min v(qfg) {window}",
             "let shift = $still_level - moved",
             "let peak = (top - bottom)/2",
             "let settle = moved - early",
             "echo \"swing_shift_v = $&shift\"",
             "echo \"swing_peak_v = $&peak\"",
             "echo \"swing_settle_v = $&settle\"",
             "echo \"done = 1\"",
             ".endc", ".end", ""]
    return "\n".join(lines)


# RUN
def read_trace(path):
    """Frequency and complex value from a wrdata file with one complex vector, below its header line."""
    path = Path(path)
    if not path.is_file():
        raise sim.SimulationError(f"{path}: no trace written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise sim.SimulationError(f"{path}: no wrdata header line")
    points = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            frequency, real, imaginary = (float(field) for field in fields)
        except ValueError:
            raise sim.SimulationError(f"{path}:{number}: expected frequency, real and imaginary, "
                                      f"got {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
            raise sim.SimulationError(f"{path}:{number}: holds a value that is not finite")
        points.append((frequency, complex(real, imaginary)))
    if len(points) < 10:
        raise sim.SimulationError(f"{path}: holds {len(points)} points")
    frequencies = [frequency for frequency, _ in points]
    if frequencies[0] <= 0 or any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise sim.SimulationError(f"{path}: frequencies are not positive and rising")
    return points


def crossing(points, target, value, name="trace"):
    """First frequency, interpolated on log f, where value(point) passes target."""
    if len(points) < 2:
        raise sim.SimulationError(f"{name}: {len(points)} points, a crossing needs two")
    for (f0, a), (f1, b) in zip(points, points[1:]):
        va, vb = value(a), value(b)
        if (va - target) * (vb - target) <= 0 and va != vb:
            fraction = (target - va) / (vb - va)
            return math.exp(math.log(f0) + fraction * (math.log(f1) - math.log(f0)))
    raise sim.SimulationError(f"{name} never passes {target:.6g} between {points[0][0]:g} Hz and "
                              f"{points[-1][0]:g} Hz")


def figures(found, folder):
    folder = Path(folder)
    gm = read_trace(folder / "gm.txt")
    node = read_trace(folder / "node.txt")
    def near(freq):
        return min(gm, key=lambda point: abs(math.log(point[0] / freq)))[1]

    low = gm[0][1]
    top = gm[-1][1]
    coupled_top = abs(top - low)
    corner = crossing(gm, coupled_top / math.sqrt(2), lambda v: abs(v - low), f"{folder / 'gm.txt'} coupled gm")
    half_db = (20 * math.log10(abs(near(10.0))) + 20 * math.log10(abs(top))) / 2
    corner_half_db = crossing(gm, half_db, lambda v: 20 * math.log10(abs(v)), f"{folder / 'gm.txt'} gm in dB")

    f_top, z_top = node[-1]
    admittance = 1 / z_top
    ctot = admittance.imag / (2 * math.pi * f_top)
    node_g = (1 / node[0][1]).real

    # n Vt of the node is Ig over the DC slope of the net current that leaves it (sink minus gate
    # current), and n Vt of the sink alone its own current over its own slope
    step = 2 * SLOPE_STEP_V
    node_low, node_high = found["node_low_a"], found["node_high_a"]
    sink_low, sink_high = found["sink_low_a"], found["sink_high_a"]
    if not node_high > node_low:
        raise sim.SimulationError(f"{folder}: net current out of the QFG copy goes from {node_low:.6g} A to "
                                  f"{node_high:.6g} A over the DC step, so it gives no n Vt")
    if not sink_high > sink_low:
        raise sim.SimulationError(f"{folder}: sink current goes from {sink_low:.6g} A to {sink_high:.6g} A "
                                  "over the DC step, so it gives no n Vt")
    node_g_dc = (node_high - node_low) / step
    sink_a = (sink_low + sink_high) / 2
    sink_slope = sink_a * step / (sink_high - sink_low)
    slope = found["ig_a"] / node_g_dc
    result = dict(found)
    result.update(corner_hz=corner, corner_half_db_hz=corner_half_db,
                  gm_ratio=abs(near(1e3)) / abs(top), gm_30k_s=abs(top), gm_10_s=abs(near(10.0)),
                  slope_v=slope, sink_slope_v=sink_slope, sink_a=sink_a, ctot_f=ctot, node_g_s=node_g,
                  hand_corner_hz=found["ig_a"] / (2 * math.pi * slope * ctot))
    lost = [name for name, value in result.items() if not math.isfinite(value)]
    if lost:
        raise sim.SimulationError(f"{folder}: {', '.join(lost)} not finite")
    return result


def simulate(text, folder, needed, timeout=600):
    """Run one deck in folder and return its `name = value` lines; a missing figure is an error."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("gm.txt", "node.txt"):
        (folder / stale).unlink(missing_ok=True)
    log = folder / "study.log"
    found = sim.figures(sim.run(folder, "study", text, timeout=timeout), log)
    sim.missing(found, needed, log)
    return found


def run_case(case, sizes, device, folder, precharge="vss", start_v=None):
    needed = ("qfg_v", "ig_a", "tail_vsd_v", "vsg_v", "sink_low_a", "sink_high_a", "node_low_a", "node_high_a",
              "precharge_v", "drift_v", "done")
    found = simulate(deck(case, sizes, device, precharge, start_v), folder, needed)
    point = figures(found, folder)
    point["case"] = case.name
    return point


def run_swing(case, sizes, device, folder):
    needed = ("swing_shift_v", "swing_peak_v", "swing_settle_v", "done")
    point = simulate(swing_deck(case, sizes, device), folder, needed, timeout=1200)
    point["case"] = case.name
    return point


def run_mismatch(case, sizes, device, folder, seeds):
    levels = []
    for seed in seeds:
        found = simulate(mismatch_deck(case, sizes, device, seed), folder / f"seed{seed}", ("qfg_v", "done"))
        levels.append(found["qfg_v"])
    mean = sum(levels) / len(levels)
    sigma = math.sqrt(sum((level - mean) ** 2 for level in levels) / (len(levels) - 1))
    return {"case": case.name, "mismatch_mean_v": mean, "mismatch_sigma_v": sigma, "samples": len(levels)}


# REPORT
COLUMNS = [("case", "case", "{}"), ("qfg_v", "QFG V", "{:.3f}"), ("corner_hz", "corner Hz", "{:.0f}"),
           ("corner_half_db_hz", "half-dB Hz", "{:.0f}"), ("gm_ratio", "gm1k/gm30k", "{:.3f}"),
           ("gm_30k_s", "gm30k uS", "{:.1f}"), ("tail_vsd_v", "tail VSD V", "{:.3f}"),
           ("drift_v", "drift mV", "{:.2f}"), ("ig_a", "Ig pA", "{:.2f}"), ("slope_v", "nVt mV", "{:.1f}"),
           ("ctot_f", "Ctot fF", "{:.1f}"), ("hand_corner_hz", "hand Hz", "{:.0f}")]
SCALE = {"gm_30k_s": 1e6, "drift_v": 1e3, "ig_a": 1e12, "slope_v": 1e3, "ctot_f": 1e15}


def table(points):
    rows = [[title for _, title, _ in COLUMNS]]
    for point in points:
        rows.append([fmt.format(point[key] * SCALE.get(key, 1)) if key != "case" else point[key]
                     for key, _, fmt in COLUMNS])
    widths = [max(len(row[i]) for row in rows) for i in range(len(COLUMNS))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def main():
    parser = argparse.ArgumentParser(description="QFG bias study: one input device with Cin and qfg_bias per case.")
    parser.add_argument("--cases", nargs="*", default=[case.name for case in ALL_CASES])
    parser.add_argument("--run-dir", default="build/qfg_study")
    parser.add_argument("--precharge", choices=("vss", "balance"), default=PRECHARGE)
    parser.add_argument("--swing", action="store_true", help="also run the mean shift under 57 mV peak at 30 kHz")
    parser.add_argument("--mismatch", type=int, default=0, metavar="N",
                        help=f"also run N mismatch samples (seeds 1 to N) at {MISMATCH_CASE}")
    parser.add_argument("--start", type=float, default=None, metavar="V",
                        help="start the precharge with the QFG at V rather than at its DC state with wake high")
    parser.add_argument("--trial", action="store_true", help="the trial 0.15/1 diode sink instead of the chosen one")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    if args.mismatch and args.mismatch < 2:
        parser.error("--mismatch needs two samples or more for a spread")

    sizes = cells.qfg_bias(sink=TRIAL_SINK) if args.trial else cells.qfg_bias()
    device = input_device()
    cases = [case_by_name(name) for name in args.cases]
    run_dir = Path(args.run_dir)

    def one(case):
        return run_case(case, sizes, device, run_dir / case.name, args.precharge, args.start)

    def swing(case):
        return run_swing(case, sizes, device, run_dir / f"{case.name}_swing")

    try:
        sim.kit_root()
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            points = list(pool.map(one, cases))
            swings = list(pool.map(swing, cases)) if args.swing else []
        spread = (run_mismatch(case_by_name(MISMATCH_CASE), sizes, device, run_dir / "mismatch",
                               range(1, args.mismatch + 1)) if args.mismatch else None)
    except sim.SimulationError as error:
        sys.exit(f"study: {error}")

    print(qfg_bias.schematic(sizes).rstrip())
    print(f"input device {device['w']:g}/{device['l']:g} um, {device['fingers']} fingers, "
          f"{device['tail_a'] * 1e6:g} uA, precharge to {args.precharge}"
          f"{'' if args.start is None else f', QFG starting at {args.start:g} V'}")
    for point in points:
        for key in FIGURES:
            print(f"{point['case']}.{key} = {point[key]:.6g}")
    for point in swings:
        for key in ("swing_shift_v", "swing_peak_v", "swing_settle_v"):
            print(f"{point['case']}.{key} = {point[key]:.6g}")
    if spread:
        for key in ("mismatch_mean_v", "mismatch_sigma_v", "samples"):
            print(f"{spread['case']}.{key} = {spread[key]:.6g}")
    print(table(points))


if __name__ == "__main__":
    main()
