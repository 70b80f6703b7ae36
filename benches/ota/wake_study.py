#!/usr/bin/env python3
import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from abode_tiles import sim
from abode_tiles.primitives import cell_table, ota_devices
from abode_tiles.sizing.corners import CI_CORNERS, SS_COLD, TT, case_by_name

COMMAND = "python benches/ota/wake_study.py"
CELLS = ("pair_cc", "cmim_0p1", "cmim_2p", "qfg_bias", "mirror_cas_n", *ota_devices.CELLS)
QFG_NODES = ("qfg1", "qfg2", "qfg3", "qfg4")

# BENCH CONDITIONS
# Those of the wake_settle bench: asleep at t = 0, wake up at once, bias ramp, release.
RSET_OHM = 265e3
IBIAS_A = 1e-6
RAMP_S = 5e-6
WAKE_EDGE_S = 100e-9
RELEASE_S = 60e-6
RELEASE_EDGE_S = 1e-6
VQ_PRESET_V = 0.2
TIMES_S = (100e-6, 200e-6, 500e-6, 1e-3, 2e-3)
QFG_AT_S = 1e-3
LONG_TIMES_S = (250e-3, 300e-3)
SEEDS = (1, 2, 3, 4, 5)
MISMATCH_CORNER = SS_COLD
LONG_CORNER = TT

# LIMITS
TAIL_FLOOR_V = 0.1
FALLBACK_NOTE = "Transient op started"
VQ_TOLERANCE_V = 1e-6
# The two steps of the fine runs must give offsets within this of each other at every time.
STEP_BOUND_MV = 0.2
# The spread of the 300 ms value at tt over long-run max steps of 2, 5 and 20 us, 0.5 mV in the study of commit
# 81dcc50.
LONG_BOUND_MV = 0.5
JOBS = 3


class StudyError(sim.SimulationError):
    """A missing tool or kit, a failed run, a missing or non-finite figure, or a screened operating point."""


@dataclass(frozen=True)
class Run:
    name: str
    stop_s: float
    print_s: float
    max_step_s: float
    grid: bool
    timeout_s: float


# Options and nodesets are those of wake_settle, which has ota_dc's itl1 and nodesets for the balance when cold.
OPTIONS = "abstol=1e-14 gmin=1e-15 itl1=20000 rshunt=1e15 method=gear"
NODESETS = (".nodeset v(xdut.qfg1)=0.2 v(xdut.qfg2)=0.2 v(xdut.qfg3)=0.2 v(xdut.qfg4)=0.2",
            ".nodeset v(setf)={vdd/2} v(xdut.error)=0.3 v(xdut.diode)=0.3 v(xdut.tail1)=0.6 v(xdut.tail2)=0.6",
            ".nodeset v(ibias)=0.35 v(xdut.pbias)=0.4 v(xdut.vcn)=0.5 v(xdut.vcp)=0.15")
# ngspice ended a 2.2 ms run at ss_cold with "timestep too small" on its last point; 2.05 and 2.1 ms ran.
FINE_STOP_S = 2.1e-3
FINE_PRINT_S = 100e-9
STEPS_S = (100e-9, 10e-9)
STEP_RANGE_S = (1e-9, FINE_PRINT_S)
LONG = Run("long", LONG_TIMES_S[-1], 20e-6, 5e-6, True, 3 * 3600)
GRID_STEP_S = 5e-9
GRID_STOP_S = 70e-6


def fine_run(max_step_s):
    return Run(f"step_{label(max_step_s)}", FINE_STOP_S, FINE_PRINT_S, max_step_s, False, 3 * 3600)


@dataclass(frozen=True)
class Sample:
    name: str
    case: object
    seed: int | None = None


def samples(corners, seeds):
    found = [Sample(case.name, case) for case in corners]
    found += [Sample(f"{MISMATCH_CORNER.name}_seed{seed}", MISMATCH_CORNER, seed) for seed in seeds]
    return found


# FIGURES
def label(time_s):
    """Short time label for figure names: 10n, 100u, 1m, 300m."""
    for scale, suffix in ((1e-3, "m"), (1e-6, "u"), (1e-9, "n")):
        value = time_s / scale
        if value >= 1 and abs(value - round(value)) < 1e-6:
            return f"{round(value)}{suffix}"
    raise ValueError(f"no label for {time_s!r} s")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is {value!r}")
    return float(value)


def finite(found, name, source="run"):
    if name not in found:
        raise StudyError(f"{source}: figure {name} is missing")
    return number(found[name], f"{source}: figure {name}")


def input_referred_mv(current_a, reference_a, rset_ohm=RSET_OHM):
    """Output current off its reference, referred to the input through Gm = 1/Rset."""
    for value in (current_a, reference_a, rset_ohm):
        number(value, "a value for the input-referred offset")
    if rset_ohm <= 0:
        raise StudyError(f"Rset must be positive, not {rset_ohm!r}")
    return (current_a - reference_a) * rset_ohm * 1e3


def newton_found(log_text):
    """False where Newton failed and ngspice fell back to its transient op, which leaves the QFG nodes where they
    stood."""
    return FALLBACK_NOTE not in log_text


def balance(found, source="run", floor_v=TAIL_FLOOR_V):
    """Output current, QFG levels and least tail VSD of the wake-low balance, whose tails both keep floor_v."""
    tails = [finite(found, f"tail{side}_vsd_v", source) for side in (1, 2)]
    least = min(tails)
    if least < floor_v:
        raise StudyError(f"{source}: tail{tails.index(least) + 1}_vsd_v is {least:.3f} V, below {floor_v:g} V: "
                         "the balance landed in the squeezed QFG state")
    return {"iout_a": finite(found, "balance_iout_a", source),
            "levels_v": {node: finite(found, f"{node}_balance_v", source) for node in QFG_NODES},
            "tail_vsd_v": least}


def pattern_mv(errors_mv):
    """The gate errors that the loop turns into output offset: (e1 - e2) + (e4 - e3)."""
    e1, e2, e3, e4 = (number(errors_mv.get(node), f"the error of {node}") for node in QFG_NODES)
    return (e1 - e2) + (e4 - e3)


def settling(found, source="run", rset_ohm=RSET_OHM):
    """Offsets against the balance of the same deck, gate errors at QFG_AT_S, their pattern and the balance."""
    reference = balance(found, source)
    vq_v, vq_tran_v = finite(found, "vq_v", source), finite(found, f"vq_{label(QFG_AT_S)}", source)
    if abs(vq_tran_v - vq_v) > VQ_TOLERANCE_V:
        raise StudyError(f"{source}: vq is {vq_tran_v:.6g} V in the transient, not the {vq_v:.6g} V set for it")
    offsets = {time_s: input_referred_mv(finite(found, f"iout_{label(time_s)}", source), reference["iout_a"],
                                         rset_ohm) for time_s in TIMES_S}
    errors = {node: 1e3 * (finite(found, f"{node}_{label(QFG_AT_S)}", source) - reference["levels_v"][node])
              for node in QFG_NODES}
    return {"offsets_mv": offsets, "errors_mv": errors, "pattern_mv": pattern_mv(errors),
            "tail_vsd_v": reference["tail_vsd_v"], "vq_v": vq_v,
            "balance_mv": input_referred_mv(reference["iout_a"], 0.0, rset_ohm),
            "vq_shift_mv": input_referred_mv(reference["iout_a"], finite(found, "preset_iout_a", source), rset_ohm)}


def step_difference(coarse_mv, fine_mv, times=TIMES_S):
    """The time and the difference (coarse minus fine, mV) where the offsets of two steps differ most."""
    if not times:
        raise StudyError("no times to compare the two steps at")
    worst = None
    for time_s in times:
        for offsets in (coarse_mv, fine_mv):
            if time_s not in offsets:
                raise StudyError(f"no offset at {label(time_s)}s to compare the steps at")
        difference = number(coarse_mv[time_s], "an offset") - number(fine_mv[time_s], "an offset")
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (time_s, difference)
    return worst


def settled(found, source="long run", rset_ohm=RSET_OHM):
    """The long run's output at its end against the balance of the same deck, and its change over the last
    interval."""
    reference = balance(found, source)
    late, end = (finite(found, f"iout_{label(time_s)}", source) for time_s in LONG_TIMES_S)
    levels = {node: 1e3 * (finite(found, f"{node}_{label(LONG_TIMES_S[-1])}", source) - reference["levels_v"][node])
              for node in QFG_NODES}
    return {"offset_mv": input_referred_mv(end, reference["iout_a"], rset_ohm),
            "drift_mv": input_referred_mv(end, late, rset_ohm), "errors_mv": levels}


def failures(outcome, long, step_bound_mv=STEP_BOUND_MV, long_bound_mv=LONG_BOUND_MV):
    """A line for every sample whose two steps differ by more than step_bound_mv, and one if the long run ends
    more than long_bound_mv off its balance."""
    found = []
    for name, point in outcome.items():
        time_s, difference = point["steps"]
        if not math.isfinite(difference) or abs(difference) > step_bound_mv:
            found.append(f"{name}: the two steps differ by {difference:+.3f} mV input-referred at {label(time_s)}s, "
                         f"more than {step_bound_mv:g} mV")
    offset = long["offset_mv"]
    if not math.isfinite(offset) or abs(offset) > long_bound_mv:
        found.append(f"{long['name']}: the long run ends {offset:+.3f} mV input-referred off its balance at "
                     f"{label(LONG_TIMES_S[-1])}s, more than {long_bound_mv:g} mV")
    return found


# DECKS
def cells_netlist():
    layouts = cell_table()
    parts = [layouts[name][1]() for name in CELLS]
    parts.append(layouts["ota"][1]())
    return "\n".join(part.rstrip() + "\n" for part in parts)


def header(case, seed=None):
    """The corner lines that signoff puts after a deck's title, on the kit's mismatch libraries for a seed."""
    lines = [*sim.corner_libraries(case.mos, case.res, case.cap, mismatch=seed is not None),
             f".temp {case.temp_c:g}",
             f".param vdd={case.vdd_v:g}",
             ".include cells.spice"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def measured(run):
    """Times of the output current and of the QFG levels that a run prints."""
    if run.grid:
        return LONG_TIMES_S, (LONG_TIMES_S[-1],)
    return TIMES_S, (QFG_AT_S,)


BALANCE_FIGURES = ("preset_iout_a", "vq_v", "balance_iout_a", *(f"{node}_balance_v" for node in QFG_NODES),
                   "tail1_vsd_v", "tail2_vsd_v")


def expected(run):
    currents, levels = measured(run)
    names = [*BALANCE_FIGURES, *(f"iout_{label(time_s)}" for time_s in currents),
             *(f"{node}_{label(time_s)}" for node in QFG_NODES for time_s in levels)]
    if not run.grid:
        names.append(f"vq_{label(QFG_AT_S)}")
    return names


def measure(name, probe, time_s):
    return [f"meas tran {name} find {probe} at={time_s:g}", f"print {name}"]


def figure(name, expression):
    """A vector printed in full: echo of $& keeps six digits, print keeps numdgt."""
    return [f"let {name} = {expression}", f"print {name}"]


def grid_source():
    """A source whose corners hold the step to GRID_STEP_S through the start-up and the release."""
    count = round(GRID_STOP_S / GRID_STEP_S)
    points = [f"{index * GRID_STEP_S:.6g} 0" for index in range(count + 1)]
    rows = [" ".join(points[start:start + 10]) for start in range(0, len(points), 10)]
    return ["VGRID grid 0 pwl(", *(f"+ {row}" for row in rows), "+ )", "RGRID grid 0 1k"]


def balance_control():
    """Two ops with wake low: the first at the preset vq gives the level for vq, the second at that level is the
    balance that the transient settles to."""
    mean = " + ".join(f"v(xdut.{node})" for node in QFG_NODES)
    lines = ["op",
             *figure("preset_iout_a", "i(VOUT)"),
             *figure("vq_v", f"({mean})/4"),
             "alter VQ dc = vq_v",
             "op",
             *figure("balance_iout_a", "i(VOUT)")]
    for node in QFG_NODES:
        lines += figure(f"{node}_balance_v", f"v(xdut.{node})")
    for side in (1, 2):
        lines += figure(f"tail{side}_vsd_v", f"v(vdd) - v(xdut.tail{side})")
    return lines


def wake_deck(case, run, seed=None):
    vdd = case.vdd_v
    vcm = vdd / 2
    lines = [f"ota wake {case.name}{'' if seed is None else f' seed {seed}'}, run {run.name}",
             *header(case, seed),
             "",
             "* SUPPLY AND BIAS",
             f"VDD vdd 0 {vdd:g}",
             f"VCM vcm 0 dc {vcm:g} pwl(0 0 {RAMP_S:g} {vcm:g})",
             f"IBIAS 0 ibias dc {IBIAS_A:g} pwl(0 0 {RAMP_S:g} {IBIAS_A:g})",
             f"VWAKE wake 0 dc 0 pwl(0 0 {WAKE_EDGE_S:g} {vdd:g} {RELEASE_S:g} {vdd:g} "
             f"{RELEASE_S + RELEASE_EDGE_S:g} 0)",
             f"VQ vq 0 {VQ_PRESET_V:g}",
             "",
             "* INPUTS, RSET AND OUTPUT",
             "VINP inp vcm 0",
             "VINN inn vcm 0",
             "VREF ref vcm 0",
             f"RSET setf ref {RSET_OHM:g}",
             "VOUT out vcm 0",
             "XDUT inp inn ref setf setf out wake ibias vq vdd 0 ota",
             ""]
    if run.grid:
        # ngspice keeps one max step for a whole run, so the long run takes its fine steps from these corners.
        lines += ["* STEP GRID", *grid_source(), ""]
    lines += ["* OPTIONS",
              f".options {OPTIONS}",
              *NODESETS,
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              *balance_control(),
              f"tran {run.print_s:g} {run.stop_s:g} 0 {run.max_step_s:g}"]
    currents, levels = measured(run)
    for time_s in currents:
        lines += measure(f"iout_{label(time_s)}", "i(VOUT)", time_s)
    for node in QFG_NODES:
        for time_s in levels:
            lines += measure(f"{node}_{label(time_s)}", f"v(xdut.{node})", time_s)
    if not run.grid:
        lines += measure(f"vq_{label(QFG_AT_S)}", "v(vq)", QFG_AT_S)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# RUNS
def simulate(folder, stem, deck, cells, names, timeout_s):
    """One ngspice run in its own folder: its figures, all present and finite, and its wall time. Newton must have
    found every operating point of the deck."""
    start = time.monotonic()
    text = sim.run(folder, stem, deck, timeout=timeout_s, files={"cells.spice": cells})
    log = Path(folder) / f"{stem}.log"
    if not newton_found(log.read_text()):
        raise StudyError(f"{log}: Newton failed and ngspice fell back to its transient op")
    found = sim.figures(text, log)
    sim.missing(found, names, log)
    return found, time.monotonic() - start


def study(run_dir, corners, seeds, steps=STEPS_S, long_case=LONG_CORNER, long=LONG, jobs=JOBS):
    sim.kit_root()
    run_dir = Path(run_dir)
    cells = cells_netlist()
    chosen = samples(corners, seeds)
    runs = [fine_run(step) for step in sorted(steps, reverse=True)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        # The long run goes first and the finest steps next, as they take longest.
        pending = {"long": pool.submit(simulate, run_dir / f"long_{long_case.name}", long.name,
                                       wake_deck(long_case, long), cells, expected(long), long.timeout_s)}
        for run in reversed(runs):
            for sample in chosen:
                pending[sample.name, run.name] = pool.submit(
                    simulate, run_dir / sample.name / run.name, run.name, wake_deck(sample.case, run, sample.seed),
                    cells, expected(run), run.timeout_s)
        try:
            outcome = {}
            for sample in chosen:
                points = {}
                for run in runs:
                    found, seconds = pending[sample.name, run.name].result()
                    points[run.name] = dict(settling(found, f"{sample.name} {run.name}"), seconds=seconds)
                coarse, fine = (points[run.name] for run in runs)
                outcome[sample.name] = dict(fine, steps=step_difference(coarse["offsets_mv"], fine["offsets_mv"]),
                                            by_step=points)
            found, seconds = pending["long"].result()
            long_point = dict(settled(found, f"{long_case.name} {long.name}"), name=long_case.name,
                              seconds=seconds)
        except sim.SimulationError:
            for future in pending.values():
                future.cancel()
            raise
    return outcome, long_point


# REPORT
def report(outcome, long_point, steps=STEPS_S, long=LONG):
    coarse, fine = sorted(steps, reverse=True)
    lines = [f"Rset {RSET_OHM / 1e3:g} kohm, wake up at 0, released at {RELEASE_S * 1e6:g} us; offsets against the "
             f"wake-low balance of the same deck; steps {coarse * 1e9:g} ns and {fine * 1e9:g} ns to "
             f"{FINE_STOP_S * 1e3:g} ms, the table at {fine * 1e9:g} ns"]
    for name, point in outcome.items():
        lines.append(f"{name}.vq_v = {point['vq_v']:.6g}")
        lines.append(f"{name}.balance_offset_mv = {point['balance_mv']:.4f}")
        lines.append(f"{name}.vq_shift_mv = {point['vq_shift_mv']:.4f}")
        for run_name, by_step in point["by_step"].items():
            for time_s, offset in by_step["offsets_mv"].items():
                lines.append(f"{name}.{run_name}.offset_{label(time_s)}_mv = {offset:.4f}")
            lines.append(f"{name}.{run_name}.pattern_{label(QFG_AT_S)}_mv = {by_step['pattern_mv']:.4f}")
            lines.append(f"{name}.{run_name}.seconds = {by_step['seconds']:.0f}")
        for node in QFG_NODES:
            lines.append(f"{name}.{node}_error_{label(QFG_AT_S)}_mv = {point['errors_mv'][node]:.4f}")
        time_s, difference = point["steps"]
        lines.append(f"{name}.step_difference_mv = {difference:.4f}")
        lines.append(f"{name}.step_difference_at_s = {time_s:g}")
        lines.append(f"{name}.tail_vsd_min_v = {point['tail_vsd_v']:.4f}")
    end = label(LONG_TIMES_S[-1])
    lines.append(f"long.{long_point['name']}.offset_{end}_mv = {long_point['offset_mv']:.4f}")
    lines.append(f"long.{long_point['name']}.drift_{label(LONG_TIMES_S[0])}_{end}_mv = {long_point['drift_mv']:.4f}")
    for node in QFG_NODES:
        lines.append(f"long.{long_point['name']}.{node}_error_{end}_mv = {long_point['errors_mv'][node]:.4f}")
    lines.append(f"long.{long_point['name']}.seconds = {long_point['seconds']:.0f}")
    lines.append(f"Long run at {long_point['name']} to {long.stop_s * 1e3:g} ms, max step {long.max_step_s * 1e6:g} us "
                 f"after {GRID_STOP_S * 1e6:g} us of {GRID_STEP_S * 1e9:g} ns: {long_point['offset_mv']:+.3f} mV off "
                 f"its balance at {end}s, bound {LONG_BOUND_MV:g} mV")
    lines.append("")
    lines.append(table(outcome, steps))
    return "\n".join(lines)


def table(outcome, steps=STEPS_S):
    coarse, fine = (label(step) for step in sorted(steps, reverse=True))
    titles = ["case", *(f"{label(time_s)}s mV" for time_s in TIMES_S), f"{coarse}-{fine} mV",
              f"e1..e4 {label(QFG_AT_S)}s mV", "pattern mV", "tail VSD V"]
    rows = [titles]
    for name, point in outcome.items():
        rows.append([name, *(f"{point['offsets_mv'][time_s]:+.2f}" for time_s in TIMES_S),
                     f"{point['steps'][1]:+.3f}", " ".join(f"{point['errors_mv'][node]:+.1f}" for node in QFG_NODES),
                     f"{point['pattern_mv']:+.2f}", f"{point['tail_vsd_v']:.3f}"])
    widths = [max(len(row[i]) for row in rows) for i in range(len(titles))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The ota waking from sleep: output offset against "
                                     "its wake-low DC balance, input-referred through Rset.")
    parser.add_argument("--corners", nargs="*", default=[case.name for case in CI_CORNERS])
    parser.add_argument("--seeds", nargs="*", type=int, default=list(SEEDS),
                        help=f"mismatch seeds at {MISMATCH_CORNER.name}")
    parser.add_argument("--steps", nargs=2, type=float, default=list(STEPS_S), metavar="S",
                        help=f"the two max steps of the fine runs, which must agree within {STEP_BOUND_MV:g} mV")
    parser.add_argument("--long-corner", default=LONG_CORNER.name,
                        help=f"the corner of the long run, which must end within {LONG_BOUND_MV:g} mV of its balance")
    parser.add_argument("--long-step", type=float, default=LONG.max_step_s, metavar="S",
                        help="max step of the long run after its fine grid")
    parser.add_argument("--run-dir", default="build/ota_wake")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once, at most {JOBS}")
    args = parser.parse_args(argv)
    try:
        if not 1 <= args.jobs <= JOBS:
            raise StudyError(f"--jobs must lie from 1 to {JOBS}")
        if not GRID_STEP_S <= args.long_step <= LONG.print_s:
            raise StudyError(f"--long-step must lie from {GRID_STEP_S:g} to {LONG.print_s:g} s")
        if args.steps[0] == args.steps[1] or not all(STEP_RANGE_S[0] <= step <= STEP_RANGE_S[1]
                                                     for step in args.steps):
            raise StudyError(f"--steps must be two different steps from {STEP_RANGE_S[0]:g} to "
                             f"{STEP_RANGE_S[1]:g} s")
        for step in args.steps:
            label(step)
        corners = [case_by_name(name) for name in args.corners]
        long_case = case_by_name(args.long_corner)
        long = replace(LONG, max_step_s=args.long_step)
        start = time.monotonic()
        outcome, long_point = study(args.run_dir, corners, args.seeds, args.steps, long_case, long, args.jobs)
        print(report(outcome, long_point, args.steps, long))
        print(f"wall time {time.monotonic() - start:.0f} s")
        failed = failures(outcome, long_point)
        if failed:
            raise StudyError("; ".join(failed))
    except (sim.SimulationError, ValueError) as error:
        print(f"wake study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
