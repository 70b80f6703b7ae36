#!/usr/bin/env python3
import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from abode_tiles import sim
from abode_tiles.primitives import cell_table, ota_devices
from abode_tiles.sizing.corners import CI_CORNERS, SS_COLD, case_by_name

COMMAND = "python benches/ota/wake_study.py"
BENCHES = Path(__file__).resolve().parent
CELLS = ("pair_cc", "cmim_0p1", "cmim_2p", "qfg_bias", "mirror_cas_n", *ota_devices.CELLS)
QFG_NODES = ("qfg1", "qfg2", "qfg3", "qfg4")

# BENCH CONDITIONS
RSET_OHM = 265e3
IBIAS_A = 1e-6
RAMP_S = 5e-6
WAKE_S = 60e-6
WAKE_EDGE_S = 1e-6
TIMES_S = (100e-6, 200e-6, 500e-6, 1e-3, 2e-3)
COMPARED_S = (1e-3, 2e-3)
QFG_AT_S = 1e-3
TAIL_S = (200e-3, 250e-3)
SETTLED_S = 300e-3
SEEDS = (1, 2, 3, 4, 5)
MISMATCH_CORNER = SS_COLD

# LIMITS
TAIL_FLOOR_V = 0.1
OP_ITERATIONS = (1000, 5000)
FALLBACK_NOTE = "Transient op started"
AGREEMENT_MV = 0.2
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


# Both runs use gear and abstol=1e-14, as ota_kick does; with the 1e-16 of the DC decks a long run at tt was still
# going after 20 minutes. The start-up drives setf and qfg1 below VSS within 3 us, and when cold the level each gate
# keeps at the release follows that excursion closely. At ss_cold 100 ns steps left the offset 0.7 mV (gear) to
# 5.7 mV (trapezoidal) off a run at 10 ns, and on one mismatch seed 20 ns left it 0.5 mV off a run at 5 ns. Hence
# 5 ns through the fine run and through the first 70 us of the long one.
OPTIONS = "abstol=1e-14 gmin=1e-15 itl1=1000 method=gear interp"
FINE = Run("fine", 2.2e-3, 100e-9, 5e-9, False, 3 * 3600)
LONG = Run("long", SETTLED_S, 20e-6, 5e-6, True, 3 * 3600)
GRID_STEP_S = 5e-9
GRID_STOP_S = 70e-6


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
    """Short time label for figure names: 100u, 1m, 300m."""
    for scale, suffix in ((1e-3, "m"), (1e-6, "u")):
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


def input_referred_mv(current_a, settled_a, rset_ohm=RSET_OHM):
    """Output current off its settled value, referred to the input through Gm = 1/Rset."""
    for value in (current_a, settled_a, rset_ohm):
        number(value, "a value for the input-referred offset")
    if rset_ohm <= 0:
        raise StudyError(f"Rset must be positive, not {rset_ohm!r}")
    return (current_a - settled_a) * rset_ohm * 1e3


def worst_difference(fine, long, times=COMPARED_S, rset_ohm=RSET_OHM):
    """The time and input-referred difference (fine minus long, mV) where the two runs disagree most."""
    if not times:
        raise StudyError("no times to compare the two runs at")
    worst = None
    for time_s in times:
        name = f"iout_{label(time_s)}"
        difference = input_referred_mv(finite(fine, name, FINE.name), finite(long, name, LONG.name), rset_ohm)
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (time_s, difference)
    return worst


def disagreements(outcome, bound_mv=AGREEMENT_MV):
    """A line for every sample whose two runs disagree by more than bound_mv."""
    found = []
    for name, point in outcome.items():
        time_s, difference = point["agreement"]
        if not math.isfinite(difference) or abs(difference) > bound_mv:
            found.append(f"{name}: runs {FINE.name} and {LONG.name} disagree by {difference:+.3f} mV "
                         f"input-referred at {label(time_s)}s, more than {bound_mv:g} mV")
    return found


def exponential_tail(early_a, middle_a, late_a):
    """Final value and time constant (in sample spacings) of a single exponential through three equally spaced
    samples, or None where the samples do not decay towards a value."""
    for value in (early_a, middle_a, late_a):
        number(value, "a sample of the exponential tail")
    first, second = middle_a - early_a, late_a - middle_a
    if first == 0 or not 0 < second / first < 1:
        return None
    ratio = second / first
    return late_a + second * ratio / (1 - ratio), -1 / math.log(ratio)


def screen_op(found, source="op", floor_v=TAIL_FLOOR_V):
    """The mean QFG level of an operating point whose tails both keep floor_v of VSD."""
    for tail in ("tail1_vsd_v", "tail2_vsd_v"):
        vsd = finite(found, tail, source)
        if vsd < floor_v:
            raise StudyError(f"{source}: {tail} is {vsd:.3f} V, below {floor_v:g} V: the operating point landed "
                             "in the squeezed QFG state")
    levels = [finite(found, f"{node}_v", source) for node in QFG_NODES]
    return sum(levels) / len(levels)


def results(fine, long, source="case"):
    """Offsets against 300 ms, QFG levels and the agreement of the two runs for one sample."""
    settled = finite(long, f"iout_{label(SETTLED_S)}", source)
    offsets = {time_s: input_referred_mv(finite(fine, f"iout_{label(time_s)}", source), settled)
               for time_s in TIMES_S}
    early = {node: finite(fine, f"{node}_{label(QFG_AT_S)}", source) for node in QFG_NODES}
    final = {node: finite(long, f"{node}_{label(SETTLED_S)}", source) for node in QFG_NODES}
    tail = [finite(long, f"iout_{label(time_s)}", source) for time_s in TAIL_S]
    drift = input_referred_mv(settled, tail[-1])
    fitted = exponential_tail(*tail, settled)
    spacing = TAIL_S[1] - TAIL_S[0]
    beyond = None if fitted is None else (input_referred_mv(settled, fitted[0]), fitted[1] * spacing)
    tails = [finite(long, f"tail{side}_vsd_{label(SETTLED_S)}", source) for side in (1, 2)]
    if min(tails) < TAIL_FLOOR_V:
        raise StudyError(f"{source}: tail VSD {min(tails):.3f} V at {label(SETTLED_S)}s, below {TAIL_FLOOR_V:g} V")
    agreement = worst_difference(fine, long)
    return {"offsets_mv": offsets, "qfg_early_v": early, "qfg_final_v": final,
            "qfg_moved_mv": {node: 1e3 * (early[node] - final[node]) for node in QFG_NODES},
            "late_drift_mv": drift, "beyond": beyond, "tails_v": tails, "agreement": agreement}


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


def op_deck(case, iterations=OP_ITERATIONS[0]):
    path = BENCHES / "ota_dc.sp"
    if not path.is_file():
        raise StudyError("bench ota_dc.sp is missing")
    title, _, rest = path.read_text().partition("\n")
    if len(re.findall(r"\bitl1=\d+", rest)) != 1:
        raise StudyError("ota_dc.sp must set itl1 exactly once")
    return "\n".join([title, *header(case), re.sub(r"\bitl1=\d+", f"itl1={iterations}", rest)])


def newton_found(log_text):
    """False where Newton failed and ngspice fell back to its transient op, which leaves the QFG nodes where they
    stood."""
    return FALLBACK_NOTE not in log_text


def measured(run):
    """Times of the output current, the QFG levels and the tail VSDs that a run prints."""
    if run.stop_s < SETTLED_S:
        return TIMES_S, (QFG_AT_S,), ()
    return (*COMPARED_S, *TAIL_S, SETTLED_S), (QFG_AT_S, SETTLED_S), (SETTLED_S,)


def expected(run):
    currents, levels, tails = measured(run)
    return ([f"iout_{label(time_s)}" for time_s in currents]
            + [f"{node}_{label(time_s)}" for node in QFG_NODES for time_s in levels]
            + [f"tail{side}_vsd_{label(time_s)}" for side in (1, 2) for time_s in tails])


def measure(name, probe, time_s):
    return [f"meas tran {name} find {probe} at={time_s:g}", f"print {name}"]


def grid_source():
    """A source whose corners hold the step to GRID_STEP_S through the start-up and the release."""
    count = round(GRID_STOP_S / GRID_STEP_S)
    points = [f"{index * GRID_STEP_S:.6g} 0" for index in range(count + 1)]
    rows = [" ".join(points[start:start + 10]) for start in range(0, len(points), 10)]
    return ["VGRID grid 0 pwl(", *(f"+ {row}" for row in rows), "+ )", "RGRID grid 0 1k"]


def wake_deck(case, vq_v, run, seed=None):
    vdd = case.vdd_v
    vcm = vdd / 2
    lines = [f"ota wake {case.name}{'' if seed is None else f' seed {seed}'}, run {run.name}",
             *header(case, seed),
             "",
             "* SUPPLY AND BIAS",
             f"VDD vdd 0 {vdd:g}",
             f"VCM vcm 0 pwl(0 0 {RAMP_S:g} {vcm:g})",
             f"IBIAS 0 ibias pwl(0 0 {RAMP_S:g} {IBIAS_A:g})",
             f"VWAKE wake 0 pwl(0 {vdd:g} {WAKE_S:g} {vdd:g} {WAKE_S + WAKE_EDGE_S:g} 0)",
             f"VQ vq 0 {vq_v:.6g}",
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
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=10",
              f"tran {run.print_s:g} {run.stop_s:g} 0 {run.max_step_s:g}"]
    currents, levels, tails = measured(run)
    for time_s in currents:
        lines += measure(f"iout_{label(time_s)}", "i(VOUT)", time_s)
    for node in QFG_NODES:
        for time_s in levels:
            lines += measure(f"{node}_{label(time_s)}", f"v(xdut.{node})", time_s)
    for side in (1, 2):
        for time_s in tails:
            lines.append(f"let vsd{side} = v(vdd) - v(xdut.tail{side})")
            lines += measure(f"tail{side}_vsd_{label(time_s)}", f"vsd{side}", time_s)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


OP_FIGURES = (*(f"{node}_v" for node in QFG_NODES), "tail1_vsd_v", "tail2_vsd_v")


# RUNS
def simulate(folder, stem, deck, cells, names, timeout_s):
    """One ngspice run in its own folder: its figures, all present and finite, its log and its wall time."""
    start = time.monotonic()
    text = sim.run(folder, stem, deck, timeout=timeout_s, files={"cells.spice": cells})
    log = Path(folder) / f"{stem}.log"
    found = sim.figures(text, log)
    sim.missing(found, names, log)
    return found, log.read_text(), time.monotonic() - start


def corner_level(folder, case, cells):
    """vq for one corner: the mean QFG level of the first ota_dc operating point that Newton finds and the
    screen passes."""
    refused = []
    for iterations in OP_ITERATIONS:
        attempt = Path(folder) / f"itl{iterations}"
        found, log, _ = simulate(attempt, "op", op_deck(case, iterations), cells, OP_FIGURES, 600)
        source = f"{case.name} op, itl1={iterations}"
        if not newton_found(log):
            refused.append(f"{source}: Newton failed and ngspice fell back to its transient op")
            continue
        try:
            return screen_op(found, source), iterations
        except StudyError as error:
            refused.append(str(error))
    raise StudyError("no usable operating point: " + "; ".join(refused))


def study(run_dir, corners, seeds, long=LONG, jobs=JOBS):
    sim.kit_root()
    run_dir = Path(run_dir)
    cells = cells_netlist()
    op_cases = {case.name: case for case in corners}
    if seeds:
        op_cases.setdefault(MISMATCH_CORNER.name, MISMATCH_CORNER)
    chosen = samples(corners, seeds)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        ops = {name: pool.submit(corner_level, run_dir / "op" / name, case, cells) for name, case in op_cases.items()}
        levels = {name: future.result() for name, future in ops.items()}
        # The long runs go first, as they take longest.
        runs = {}
        for run in (long, FINE):
            for sample in chosen:
                deck = wake_deck(sample.case, levels[sample.case.name][0], run, sample.seed)
                runs[sample.name, run.name] = pool.submit(simulate, run_dir / sample.name / run.name, run.name,
                                                          deck, cells, expected(run), run.timeout_s)
        outcome = {}
        for sample in chosen:
            fine, _, fine_s = runs[sample.name, FINE.name].result()
            settled, _, long_s = runs[sample.name, long.name].result()
            point = results(fine, settled, sample.name)
            vq_v, iterations = levels[sample.case.name]
            point.update(vq_v=vq_v, op_iterations=iterations, fine_s=fine_s, long_s=long_s)
            outcome[sample.name] = point
    return outcome


# REPORT
def report(outcome, long=LONG):
    lines = [f"Rset {RSET_OHM / 1e3:g} kohm, wake low from {WAKE_S * 1e6:g} us; run {FINE.name} to "
             f"{FINE.stop_s * 1e3:g} ms, max step {FINE.max_step_s * 1e9:g} ns; run {long.name} to "
             f"{long.stop_s * 1e3:g} ms, max step {long.max_step_s * 1e6:g} us after {GRID_STOP_S * 1e6:g} us "
             f"of {GRID_STEP_S * 1e9:g} ns"]
    for name, point in outcome.items():
        lines.append(f"{name}.vq_v = {point['vq_v']:.6g}")
        lines.append(f"{name}.op_itl1 = {point['op_iterations']}")
        for time_s, offset in point["offsets_mv"].items():
            lines.append(f"{name}.offset_{label(time_s)}_mv = {offset:.4f}")
        for node in QFG_NODES:
            lines.append(f"{name}.{node}_{label(QFG_AT_S)}_v = {point['qfg_early_v'][node]:.6g}")
            lines.append(f"{name}.{node}_{label(SETTLED_S)}_v = {point['qfg_final_v'][node]:.6g}")
            lines.append(f"{name}.{node}_moved_mv = {point['qfg_moved_mv'][node]:.4f}")
        time_s, difference = point["agreement"]
        lines.append(f"{name}.agreement_mv = {difference:.4f}")
        lines.append(f"{name}.agreement_at_ms = {time_s * 1e3:g}")
        lines.append(f"{name}.late_drift_mv = {point['late_drift_mv']:.4f}")
        if point["beyond"] is not None:
            lines.append(f"{name}.beyond_300m_mv = {point['beyond'][0]:.4f}")
            lines.append(f"{name}.tail_tau_ms = {point['beyond'][1] * 1e3:.1f}")
        lines.append(f"{name}.tail_vsd_min_v = {min(point['tails_v']):.4f}")
        lines.append(f"{name}.fine_s = {point['fine_s']:.0f}")
        lines.append(f"{name}.long_s = {point['long_s']:.0f}")
    lines.append("")
    lines.append(table(outcome))
    return "\n".join(lines)


def table(outcome):
    titles = ["case", *(f"{label(time_s)}s mV" for time_s in TIMES_S), "A-B mV", "250-300ms mV", "beyond mV",
              "QFG 300ms V", "QFG 1ms-300ms mV"]
    rows = [titles]
    for name, point in outcome.items():
        final = point["qfg_final_v"].values()
        moved = point["qfg_moved_mv"].values()
        rows.append([name, *(f"{point['offsets_mv'][time_s]:+.2f}" for time_s in TIMES_S),
                     f"{point['agreement'][1]:+.3f}", f"{point['late_drift_mv']:+.3f}",
                     "-" if point["beyond"] is None else f"{point['beyond'][0]:+.2f}",
                     f"{min(final):.4f} to {max(final):.4f}", f"{min(moved):+.2f} to {max(moved):+.2f}"])
    widths = [max(len(row[i]) for row in rows) for i in range(len(titles))]
    return "\n".join("  ".join(cell.rjust(width) for cell, width in zip(row, widths)) for row in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="The ota waking from sleep: output offset against "
                                     "its 300 ms value, input-referred through Rset.")
    parser.add_argument("--corners", nargs="*", default=[case.name for case in CI_CORNERS])
    parser.add_argument("--seeds", nargs="*", type=int, default=list(SEEDS),
                        help=f"mismatch seeds at {MISMATCH_CORNER.name}")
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
        corners = [case_by_name(name) for name in args.corners]
        long = replace(LONG, max_step_s=args.long_step)
        outcome = study(args.run_dir, corners, args.seeds, long, args.jobs)
        print(report(outcome, long))
        failed = disagreements(outcome)
        if failed:
            raise StudyError("; ".join(failed) + f": refine the {LONG.name} run")
    except (sim.SimulationError, ValueError) as error:
        print(f"wake study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
