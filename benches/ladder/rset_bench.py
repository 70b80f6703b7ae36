#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from abode_tiles import sim  # noqa: E402
from abode_tiles.primitives import rset_ladder as ladder_cell  # noqa: E402
from abode_tiles.sizing import ladder, rset  # noqa: E402
from abode_tiles.sizing.corners import ALL_CASES, case_by_name  # noqa: E402
from abode_tiles.sizing.tables import load_rhigh_table  # noqa: E402
from ngspice_run import BenchError, run_deck  # noqa: E402
from switch_study import PHASE_FREQUENCY_HZ, SENSE_LOAD_F, code_in_use  # noqa: E402
from well_bias import vbw_level  # noqa: E402

COMMAND = "python benches/ladder/rset_bench.py"
TEST_CURRENT_A = 0.1e-6
CODES = tuple(range(rset.GROUPS * rset.PER_GROUP))
DEFAULT_NETLISTS = {"slave": "build/spice/rset_ladder.spice", "master": "build/spice/rset_ladder_m.spice"}


# NETLIST
def subckt_ports(text, name):
    """Port list of subcircuit name, continuation lines included."""
    lines = []
    for line in text.splitlines():
        if lines and line.startswith("+"):
            lines.append(line[1:])
            continue
        if lines:
            break
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            lines.append(" ".join(fields[2:]))
    if not lines:
        raise BenchError(f"no .subckt {name} in the netlist")
    return [field for field in " ".join(lines).split() if "=" not in field]


def ladder_netlist(variant, path, run_dir):
    """Netlist text of the ladder and where it came from.

    A built schematic that no longer matches the sizes is replaced by a fresh rendering, because the
    select levels follow the switch kinds of the sizes.
    """
    if path is not None:
        path = Path(path)
        if not path.is_file():
            raise BenchError(f"netlist {path} is missing")
        return path.read_text(), str(path)
    text = ladder_cell.schematic(variant)
    default = REPO / DEFAULT_NETLISTS[variant]
    if default.is_file() and default.read_text() == text:
        return text, DEFAULT_NETLISTS[variant]
    state = "out of date" if default.is_file() else "not built"
    rendered = Path(run_dir) / f"{ladder_cell.NAMES[variant]}.spice"
    rendered.parent.mkdir(parents=True, exist_ok=True)
    rendered.write_text(text)
    return text, f"rendered from the sizes ({DEFAULT_NETLISTS[variant]} {state})"


def port_kinds(ports, sizes):
    """Switch kinds of a netlist as its ports show them, for an extracted netlist of older sizes."""
    kinds = {}
    for prefix, key in (("gl", "switch"), ("gh", "group_switch")):
        declared = sizes[key]["kind"]
        if f"{prefix}0b" in ports:
            kinds[key] = "tg"
        elif declared != "tg":
            kinds[key] = declared
        else:
            kinds[key] = "pmos" if {"vbw", "vdd"} & set(ports) else "nmos"
    return kinds


# SELECT LEVELS
def gate_levels(code, sizes, kinds, vdd):
    """Levels of every select line for one code, a switch closed on its own kind's level.

    A lone NMOS closes at the pumped select level, the gates of a transmission gate at the rails.
    """
    group, select = divmod(code, sizes["per_group"])
    levels = {}
    for prefix, count, chosen, kind in (("gl", sizes["per_group"], select, kinds["switch"]),
                                        ("gh", sizes["groups"], group, kinds["group_switch"])):
        for k in range(count):
            closed = k == chosen
            if kind == "pmos":
                levels[f"{prefix}{k}"] = 0.0 if closed else vdd
            elif kind == "nmos":
                levels[f"{prefix}{k}"] = rset.SELECT_HIGH_V if closed else 0.0
            else:
                levels[f"{prefix}{k}"] = vdd if closed else 0.0
            if kind == "tg":
                levels[f"{prefix}{k}b"] = 0.0 if closed else vdd
    return levels


# DECK
def build_deck(case, variant, netlist, codes, current_a):
    sizes = rset.rset_ladder(variant)
    name = ladder_cell.NAMES[variant]
    ports = subckt_ports(netlist, name)
    kinds = port_kinds(ports, sizes)
    vdd = case.vdd_v
    vcm = vdd / 2
    nets = {"ref": "ref", "setf": "setf", "sets": "sets", "vss": "0", "vdd": "vdd", "vbw": "vbw"}
    lines = [f"rset ladder bench {variant} {case.name}",
             *sim.corner_libraries(case.mos, case.res, case.cap),
             f".temp {case.temp_c:g}",
             netlist,
             f"vsupply vdd 0 {vdd}"]
    if "vbw" in ports:
        lines.append(f"vbw vbw 0 {vbw_level(vdd, case.temp_c):.6g}")
    lines += [f"vref ref 0 {vcm}",
              f"iforce 0 setf dc {current_a:g} ac 1",
              "rsenseload sets 0 1e15",
              f"csenseload sets 0 {SENSE_LOAD_F:g}"]
    first = gate_levels(codes[0], sizes, kinds, vdd)
    for port in ports:
        if port in nets:
            continue
        if port not in first:
            raise BenchError(f"port {port} of {name} is no select line the bench knows")
        lines.append(f"vsel_{port} sel_{port} 0 {first[port]}")
        nets[port] = f"sel_{port}"
    lines.append(f"xladder {' '.join(nets[port] for port in ports)} {name}")

    control = [".control", "set num_threads=1"]
    previous = None
    for code in codes:
        levels = gate_levels(code, sizes, kinds, vdd)
        for port in ports:
            if port in levels and (previous is None or previous[port] != levels[port]):
                control.append(f"alter vsel_{port} = {levels[port]}")
        previous = levels
        # each op opens a new plot, so every result is echoed before the next op
        control += ["alter iforce = 0", "op", "let offset = v(sets)-v(ref)", f"echo \"row {code}z $&offset\"",
                    f"alter iforce = {current_a:g}", "op", "let sense = v(sets)-v(ref)",
                    "let force = v(setf)-v(ref)", f"echo \"row {code} $&sense $&force\"",
                    f"ac lin 1 {PHASE_FREQUENCY_HZ:g} {PHASE_FREQUENCY_HZ:g}", "let lead = -ph(v(sets))",
                    f"echo \"row {code}p $&lead\""]
    return "\n".join(lines + control + [".endc", ".end", ""])


# EXPECTED VALUES
def expected(case, variant, rhigh):
    """Rset of the sizing table and of the drawn strips with their end resistance, per code."""
    sizes = rset.rset_ladder(variant)
    row = rhigh[case.res]
    sheet = row.sheet_ohm_sq(case.temp_c)
    delta = case.temp_c - row.tnom_c
    end_ohm = rset.RHIGH_END_OHM_UM / sizes["width"] * (1 + row.tc1_per_k * delta + row.tc2_per_k2 * delta ** 2)
    effective_w = sizes["width"] - ladder.RHIGH_WIDTH_LOSS_UM

    def strip(length):
        return length / effective_w * sheet + 2 * end_ohm

    drawn = [sum(strip(length) for length in sizes["base"])]
    for length in sizes["strips"]:
        drawn.append(drawn[-1] + strip(length))
    table = [squares * sheet for squares in sizes["taps_squares"]]
    return table, drawn, sheet


# RANGE CHECK
def check_measured(rset_ohm, case, rhigh):
    """Range check of the sizing code on measured Rset, given as squares of the case's own sheet.

    The check takes the first and last codes as the ends of the range, so Rset must rise with the code.
    """
    if len(rset_ohm) < 2:
        raise BenchError(f"{case.name}: {len(rset_ohm)} measured codes, the range check needs two or more")
    for code, value in enumerate(rset_ohm):
        if not math.isfinite(value) or value <= 0:
            raise BenchError(f"{case.name}: code {code} gives Rset {value!r} ohm")
    for code in range(1, len(rset_ohm)):
        if rset_ohm[code] <= rset_ohm[code - 1]:
            raise BenchError(f"{case.name}: Rset falls from code {code - 1} to code {code} "
                             f"({rset_ohm[code - 1]:.6g} to {rset_ohm[code]:.6g} ohm)")
    sheet = rhigh[case.res].sheet_ohm_sq(case.temp_c)
    return ladder.check_case([value / sheet for value in rset_ohm], case, rhigh)


# RUN
def run_case(case, variant="slave", netlist_path=None, run_root="build/ladder_bench", codes=CODES,
             current_a=TEST_CURRENT_A, rhigh=None):
    rhigh = load_rhigh_table() if rhigh is None else rhigh
    codes = tuple(codes)
    run_dir = Path(run_root) / case.name
    netlist, source = ladder_netlist(variant, netlist_path, run_dir)
    deck = build_deck(case, variant, netlist, codes, current_a)
    stem = f"rset_{variant}"
    rows = run_deck(run_dir, stem, deck, expected=[f"{code}{tail}" for code in codes for tail in ("", "z", "p")])
    table, drawn, sheet = expected(case, variant, rhigh)
    results = []
    for code in codes:
        values, zero, phase = rows[str(code)], rows[f"{code}z"], rows[f"{code}p"]
        if len(values) != 2 or len(zero) != 1 or len(phase) != 1:
            raise BenchError(f"{run_dir / stem}.log: rows of code {code} have the wrong number of values")
        (sense, force), (offset,), (lead,) = values, zero, phase
        measured = sense / current_a
        if not math.isfinite(measured) or measured <= 0:
            raise BenchError(f"{run_dir / stem}.log: code {code} gives Rset {measured:.4g} ohm")
        results.append(dict(code=code, rset_ohm=measured, table_ohm=table[code], drawn_ohm=drawn[code],
                            deviation=measured / table[code] - 1, drawn_deviation=measured / drawn[code] - 1,
                            offset_v=offset, force_v=force, lead_rad=lead))
    with open(run_dir / f"{stem}.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["code", "rset_ohm", "table_ohm", "drawn_ohm", "deviation", "drawn_deviation",
                         "offset_v", "force_v", "lead_rad"])
        for r in results:
            writer.writerow([r["code"], f"{r['rset_ohm']:.6g}", f"{r['table_ohm']:.6g}", f"{r['drawn_ohm']:.6g}",
                             f"{r['deviation']:.5f}", f"{r['drawn_deviation']:.5f}", f"{r['offset_v']:.4g}",
                             f"{r['force_v']:.4g}", f"{r['lead_rad']:.4g}"])
    check = None
    if codes == CODES:
        check = check_measured([r["rset_ohm"] for r in results], case, rhigh)
    return dict(case=case, variant=variant, netlist=source, sheet=sheet, rows=results, check=check)


def worst(rows, key):
    """The row whose key is largest in magnitude."""
    if not rows:
        raise BenchError(f"no rows to take the worst {key} from")
    for row in rows:
        if not math.isfinite(row[key]):
            raise BenchError(f"code {row['code']}: {key} is {row[key]}")
    return max(rows, key=lambda r: abs(r[key]))


def report(result):
    rows = result["rows"]
    table_worst, drawn_worst = worst(rows, "deviation"), worst(rows, "drawn_deviation")
    offset = worst(rows, "offset_v")
    line = (f"{result['variant']:6s} {result['case'].name:20s} {result['sheet']:7.1f} "
            f"{table_worst['deviation'] * 100:+7.3f}% (code {table_worst['code']:2d}) "
            f"{drawn_worst['drawn_deviation'] * 100:+7.3f}% (code {drawn_worst['code']:2d}) "
            f"{offset['offset_v'] * 1e6:+8.1f} uV")
    # phase lead at the code the case uses
    in_use = code_in_use(result["case"])
    leads = [r["lead_rad"] for r in rows if r["code"] == in_use]
    line += f" {leads[0] * 1e3:6.2f} ({in_use:2d})" if leads else f" {'-':>11s}"
    check = result["check"]
    if check is not None:
        line += (f" {check.low_margin_steps:6.2f} {check.high_margin_steps:6.2f} "
                 f"{'pass' if check.ok else 'FAIL'}")
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--netlist", help="slave ladder netlist (default build/spice/rset_ladder.spice)")
    parser.add_argument("--master-netlist", help="master ladder netlist (default build/spice/rset_ladder_m.spice)")
    parser.add_argument("--variant", choices=("slave", "master", "both"), default="both")
    parser.add_argument("--case", action="append", help="case name, repeatable (default: every case)")
    parser.add_argument("--run-dir", default="build/ladder_bench", help="folder for the case run folders")
    args = parser.parse_args(argv)
    try:
        cases = [case_by_name(name) for name in args.case] if args.case else list(ALL_CASES)
    except ValueError as error:
        parser.error(str(error))
    variants = ("slave", "master") if args.variant == "both" else (args.variant,)
    paths = {"slave": args.netlist, "master": args.master_netlist}
    print(f"{'ladder':6s} {'case':20s} {'ohm/sq':>7s} {'worst vs table':>20s} {'worst vs strips':>20s} "
          f"{'offset':>11s} {'lead mrad':>11s} {'low':>6s} {'high':>6s}")
    verdict = True
    sources = {}
    try:
        for variant in variants:
            for case in cases:
                result = run_case(case, variant, paths[variant], args.run_dir)
                sources[variant] = result["netlist"]
                print(report(result), flush=True)
                verdict = verdict and result["check"].ok
    except BenchError as error:
        sys.exit(str(error))
    for variant, source in sources.items():
        print(f"{variant} netlist: {source}")
    print("range check: " + ("pass" if verdict else "FAIL"))
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
