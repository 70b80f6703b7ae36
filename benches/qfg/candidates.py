#!/usr/bin/env python3
import argparse
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abode_tiles import sim
from abode_tiles.sizing import cells
from abode_tiles.sizing.corners import ALL_CASES, case_by_name

sys.path.insert(0, str(Path(__file__).resolve().parent))
import study  # noqa: E402

WORST_CASES = ("tt", "ss_cold", "ff_hot", "ff_hot_0v76", "ff_passive_wcs_hot")

# SINK STAGE
# Input device as in cells, sinks of each kind, stack and size.
SINK_KINDS = (("pmos", "diode", "vdd"), ("pmos", "diode", "source"), ("nmos", "diode", "vss"))
SINK_SIZES = ((0.15, 1.0), (0.3, 1.0), (0.3, 0.3), (1.0, 0.3), (0.3, 4.0))
STACKS = (1, 2)

# TUNNELLING STAGE
# Sinks that carry only gate current: PMOS with the gate on vss and source, drain and well on the QFG
# (channel), or the gate on the QFG and the rest on vss (gate).
TUNNEL_KINDS = (("pmos", "channel"), ("pmos", "gate"), ("nmos", "gate"))
TUNNEL_SIZES = ((5.0, 0.13, 2), (10.0, 0.13, 4), (20.0, 0.13, 4), (10.0, 0.3, 4), (10.0, 1.0, 4), (40.0, 0.13, 8))


def sink_stage():
    device = study.input_device()
    for (kind, connection, well), (w, l), stack in itertools.product(SINK_KINDS, SINK_SIZES, STACKS):
        yield (f"{kind} {connection} {well} {w:g}/{l:g} x{stack}", device,
               cells.qfg_bias(sink=dict(kind=kind, connection=connection, well=well, w=w, l=l, fingers=1,
                                         stack=stack)))


def tunnel_stage():
    device = study.input_device()
    for (kind, connection), (w, l, fingers) in itertools.product(TUNNEL_KINDS, TUNNEL_SIZES):
        yield (f"{kind} {connection} {w:g}/{l:g}", device,
               cells.qfg_bias(sink=dict(kind=kind, connection=connection, w=w, l=l, fingers=fingers)))


def worst(points):
    """Highest corner, least tail VSD and largest drift of one candidate over its cases."""
    if not points:
        raise ValueError("no cases to judge")
    for point in points:
        for key in ("corner_hz", "tail_vsd_v", "drift_v"):
            if not math.isfinite(point[key]):
                raise ValueError(f"{point['case']}: {key} is {point[key]}")
    corner = max(points, key=lambda point: point["corner_hz"])
    tail = min(points, key=lambda point: point["tail_vsd_v"])
    drift = max(abs(point["drift_v"]) for point in points)
    return corner, tail, drift


def main():
    parser = argparse.ArgumentParser(description="Candidate sweep of the QFG bias at the worst cases.")
    parser.add_argument("stage", choices=("sinks", "tunnel"))
    parser.add_argument("--cases", nargs="*", default=list(WORST_CASES))
    parser.add_argument("--all-cases", action="store_true")
    parser.add_argument("--run-dir", default="build/qfg_candidates")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    try:
        sim.kit_root()
    except sim.SimulationError as error:
        sys.exit(f"candidates: {error}")
    names = [case.name for case in ALL_CASES] if args.all_cases else args.cases
    cases = [case_by_name(name) for name in names]
    plans = list(sink_stage() if args.stage == "sinks" else tunnel_stage())
    jobs = [(n, plan, case) for n, plan in enumerate(plans) for case in cases]

    def one(job):
        n, (label, device, sizes), case = job
        try:
            return n, study.run_case(case, sizes, device, Path(args.run_dir) / f"c{n:03d}" / case.name)
        except RuntimeError as error:
            return n, {"case": case.name, "error": str(error)}

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, jobs))

    print(f"{'candidate':46s} {'worst corner':>22s} {'worst tail VSD':>24s} {'max |drift|':>12s}")
    unmeasured = 0
    for n, (label, _, _) in enumerate(plans):
        points = [point for k, point in results if k == n]
        failed = [point["case"] for point in points if "error" in point]
        if failed:
            unmeasured += 1
            print(f"{label:46s} no result at {', '.join(failed)}")
            continue
        corner, tail, drift = worst(points)
        print(f"{label:46s} {corner['corner_hz']:8.0f} Hz {corner['case']:>11s} "
              f"{tail['tail_vsd_v'] * 1e3:7.1f} mV {tail['case']:>14s} {drift * 1e3:9.1f} mV")
    if unmeasured:
        print(f"{unmeasured} of {len(plans)} candidates have no result at some case", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
