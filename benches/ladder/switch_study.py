#!/usr/bin/env python3
import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(REPO))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from abode_tiles import sim  # noqa: E402
from abode_tiles.sizing import ladder, rset  # noqa: E402
from abode_tiles.sizing.corners import CI_CORNERS, SS_COLD, FF_HOT  # noqa: E402
from abode_tiles.sizing.tables import load_rhigh_table  # noqa: E402
from ngspice_run import BenchError, run_deck  # noqa: E402
from well_bias import well_offset  # noqa: E402

COMMAND = "python benches/ladder/switch_study.py"

# OPERATING CONDITIONS
FORCE_CURRENT_A = 0.3e-6
SIGNAL_SWING_V = 0.07
SENSE_LOAD_F = 0.12e-12
PHASE_FREQUENCY_HZ = 30e3
RON_STEP_V = 1e-3
OFF_PER_BUS = 7
TAP_SWITCHES = 2 * rset.GROUPS * rset.PER_GROUP
GROUP_SWITCHES = 2 * rset.GROUPS

# TARGETS
FORCE_DROP_MAX_V = 0.1
SENSE_PHASE_MAX_RAD = 0.01

# CANDIDATES
# Well levels are offsets below vcm in volts, "vdd", or "law" for the vbw generator of well_bias.py.
# A select level in volts closes an NMOS above VDD; without one every switch closes at VDD.
Candidate = namedtuple("Candidate", "kind well tap group select", defaults=(None,))
REFERENCE_SIZE = (4.0, 8.0)
REFERENCE_KINDS = [("nmos", None), ("pmos", "vdd"), ("pmos", 0.0), ("pmos", 0.15), ("tg", "vdd"), ("tg", 0.0)]
TG_WELLS = [0.10, 0.15, 0.20]
TG_SIZES = [(1.0, 4.0), (2.0, 4.0), (2.0, 8.0), (4.0, 8.0), (4.0, 16.0), (8.0, 16.0)]
SELECT_LEVELS = [1.0, 1.05, rset.SELECT_HIGH_V, 1.2]
BOOSTED_SIZES = [(1.0, 2.0), (1.0, 1.0), (2.0, 4.0)]
CHOSEN = Candidate("nmos", None, 1.0, 2.0, rset.SELECT_HIGH_V)
UNITS = ([Candidate(kind, well, 1.0, 0.0) for kind, well in REFERENCE_KINDS]
         + [Candidate("tg", well, 1.0, 0.0) for well in TG_WELLS] + [Candidate("tg", "law", 1.0, 0.0)]
         + [Candidate("nmos", None, 1.0, 0.0, level) for level in SELECT_LEVELS])
CANDIDATES = ([Candidate(kind, well, *REFERENCE_SIZE) for kind, well in REFERENCE_KINDS]
              + [Candidate("tg", well, tap_w, group_w) for well in TG_WELLS for tap_w, group_w in TG_SIZES]
              + [Candidate("tg", "law", tap_w, group_w) for tap_w, group_w in TG_SIZES]
              + [Candidate("nmos", None, tap_w, group_w, rset.SELECT_HIGH_V) for tap_w, group_w in BOOSTED_SIZES]
              + [CHOSEN._replace(select=level) for level in SELECT_LEVELS if level != CHOSEN.select])
FINGER_W_UM = 2.0
L_UM = 0.13


def kind_label(candidate):
    kind, well = candidate.kind, candidate.well
    if kind == "nmos":
        return "nmos gate vdd" if candidate.select is None else f"nmos gate {candidate.select:g} V"
    if well == "vdd":
        return f"{kind} well vdd"
    if well == "law":
        return f"{kind} well vbw(T)"
    return f"{kind} well vcm-{round(well * 1000):d}mV"


def spec(candidate, w):
    """Switch of width w; boosted NMOS switches are single fingers, as the ladder draws them."""
    if candidate.select is not None:
        if candidate.kind != "nmos":
            raise ValueError(f"a select level above VDD is for NMOS switches only, not {candidate.kind}")
        fingers = 1
    else:
        fingers = max(2, 2 * int(round(w / (2 * FINGER_W_UM))))
    sw = {"kind": candidate.kind, "w": w, "l": L_UM, "fingers": fingers}
    if candidate.kind != "nmos":
        sw["well"] = "vdd" if candidate.well == "vdd" else "vbw"
    return sw


# DECK
class Deck:
    def __init__(self, case):
        self.case = case
        self.vdd = case.vdd_v
        self.vcm = case.vdd_v / 2
        self.lines = [f"rset ladder switch study {case.name}",
                      *sim.corner_libraries(case.mos, case.res, case.cap),
                      f".temp {case.temp_c:g}",
                      f"vsupply vdd 0 {self.vdd}",
                      "vground vss 0 0",
                      f"vcommon vcm 0 {self.vcm}"]
        self.measures = []
        self.ac_measures = []
        self.count = 0
        self.levels = {0.0: "vss", self.vdd: "vdd"}

    def node(self, prefix):
        self.count += 1
        return f"{prefix}{self.count}"

    def source(self, node, level, ac=False):
        name = f"v{node}"
        self.lines.append(f"{name} {node} 0 dc {level:.6g}" + (" ac 1" if ac else ""))
        return name

    def level_net(self, level):
        if level not in self.levels:
            net = f"sel{round(level * 1000):d}"
            self.source(net, level)
            self.levels[level] = net
        return self.levels[level]

    def well_net(self, well, own=False):
        if well == "vdd":
            if own:
                net = self.node("wl")
                self.source(net, self.vdd)
                return net
            return "vdd"
        if well == "law":
            well = well_offset(self.case.temp_c)
        net = self.node("wl")
        self.source(net, self.vcm - well)
        return net

    def switch(self, a, b, sw, well, closed, select=None):
        """One switch from a to b, its gates driven closed or open; an NMOS closes at select if given."""
        devices = []
        if sw["kind"] in ("nmos", "tg"):
            high = self.vdd if select is None else select
            devices.append(("sg13_lv_nmos", high if closed else 0.0, "vss"))
        if sw["kind"] in ("pmos", "tg"):
            devices.append(("sg13_lv_pmos", 0.0 if closed else self.vdd, well))
        for model, gate_level, body in devices:
            gate = self.level_net(gate_level)
            name = self.node("xs")
            self.lines.append(f"{name} {a} {gate} {b} {body} {model} w={sw['w']:g}u l={sw['l']:g}u "
                              f"ng={sw['fingers']} m=1")

    def measure(self, tag, expression, ac=False):
        (self.ac_measures if ac else self.measures).append((tag, expression))

    def text(self):
        lines = self.lines + [".control", "set num_threads=1", "op"]
        for k, (tag, expression) in enumerate(self.measures):
            lines += [f"let m{k} = {expression}", f"echo \"row {tag} $&m{k}\""]
        if self.ac_measures:
            lines.append(f"ac lin 1 {PHASE_FREQUENCY_HZ:g} {PHASE_FREQUENCY_HZ:g}")
            for k, (tag, expression) in enumerate(self.ac_measures):
                lines += [f"let a{k} = {expression}", f"echo \"row {tag} $&a{k}\""]
        return "\n".join(lines + [".endc", ".end", ""])


# BLOCKS
def well_of(deck, candidate, own=False):
    return None if candidate.kind == "nmos" else deck.well_net(candidate.well, own)


def unit_ron(deck, tag, candidate):
    sw = {**spec(candidate, 1.0), "fingers": 1}
    low, high = deck.node("ua"), deck.node("ub")
    deck.source(low, deck.vcm)
    high_source = deck.source(high, deck.vcm + RON_STEP_V)
    deck.switch(high, low, sw, well_of(deck, candidate), True, candidate.select)
    deck.measure(f"{tag}.unit_ron", f"{RON_STEP_V}/abs(i({high_source}))")


def force_path(deck, tag, candidate, sign):
    """Full current through both switches at the signal extreme of its sign, out of the tap for -1.

    The open switches end on held nodes at vcm, so the current that reaches none of the held
    nodes is what the switches lose to wells, gates and substrate.
    """
    tap_sw, group_sw = spec(candidate, candidate.tap), spec(candidate, candidate.group)
    wnet = well_of(deck, candidate)
    tap, bus, out = deck.node("ft"), deck.node("fb"), deck.node("fo")
    held = [deck.source(tap, deck.vcm + sign * SIGNAL_SWING_V)]
    deck.switch(bus, tap, tap_sw, wnet, True, candidate.select)
    for _ in range(OFF_PER_BUS):
        other = deck.node("fx")
        held.append(deck.source(other, deck.vcm))
        deck.switch(bus, other, tap_sw, wnet, False)
    deck.switch(out, bus, group_sw, wnet, True, candidate.select)
    for _ in range(OFF_PER_BUS):
        other = deck.node("fy")
        held.append(deck.source(other, deck.vcm))
        deck.switch(out, other, group_sw, wnet, False)
    deck.lines.append(f"i{out} 0 {out} {sign * FORCE_CURRENT_A:g}")
    side = "up" if sign > 0 else "down"
    deck.measure(f"{tag}.drop_{side}", f"{sign}*(v({out})-v({tap}))")
    returned = "+".join(f"i({name})" for name in held)
    deck.measure(f"{tag}.loss_{side}", f"{sign * FORCE_CURRENT_A:g}-({returned})")


def sense_path(deck, tag, candidate):
    """Selected tap at vcm, every off switch held 70 mV higher so their leakage adds."""
    tap_sw, group_sw = spec(candidate, candidate.tap), spec(candidate, candidate.group)
    wnet = well_of(deck, candidate)
    tap, bus, out = deck.node("st"), deck.node("sb"), deck.node("so")
    deck.source(tap, deck.vcm, ac=True)
    deck.switch(bus, tap, tap_sw, wnet, True, candidate.select)
    for _ in range(OFF_PER_BUS):
        other = deck.node("sx")
        deck.source(other, deck.vcm + SIGNAL_SWING_V)
        deck.switch(bus, other, tap_sw, wnet, False)
    deck.switch(out, bus, group_sw, wnet, True, candidate.select)
    for _ in range(OFF_PER_BUS):
        other = deck.node("sy")
        deck.source(other, deck.vcm + SIGNAL_SWING_V)
        deck.switch(out, other, group_sw, wnet, False)
    deck.lines.append(f"c{out} {out} 0 {SENSE_LOAD_F:g}")
    deck.measure(f"{tag}.sense_shift", f"v({out})-v({tap})")
    deck.measure(f"{tag}.sense_phase", f"ph(v({out}))", ac=True)
    deck.measure(f"{tag}.sense_gain", f"mag(v({out}))", ac=True)


def tap_load(deck, tag, candidate):
    """Capacitance and well current that two open tap switches hang on one ladder node."""
    tap_sw = spec(candidate, candidate.tap)
    wnet = well_of(deck, candidate, own=True)
    tap = deck.node("lt")
    tap_source = deck.source(tap, deck.vcm, ac=True)
    for _ in range(2):
        bus = deck.node("lb")
        deck.source(bus, deck.vcm)
        deck.switch(bus, tap, tap_sw, wnet, False)
    deck.measure(f"{tag}.tap_cap", f"abs(imag(i({tap_source})))/(2*pi*{PHASE_FREQUENCY_HZ:g})", ac=True)
    deck.measure(f"{tag}.tap_current", f"-i({tap_source})")
    if wnet is not None:
        deck.measure(f"{tag}.tap_well", f"i(v{wnet})")


def group_well(deck, tag, candidate):
    if candidate.kind == "nmos":
        return
    group_sw = spec(candidate, candidate.group)
    wnet = well_of(deck, candidate, own=True)
    a, b = deck.node("ga"), deck.node("gb")
    deck.source(a, deck.vcm)
    deck.source(b, deck.vcm)
    deck.switch(a, b, group_sw, wnet, True, candidate.select)
    deck.measure(f"{tag}.group_well", f"i(v{wnet})")


def tag_of(candidate):
    well = candidate.well
    if well is None or well in ("vdd", "law"):
        well_tag = well or "x"
    else:
        well_tag = f"o{round(well * 1000):d}"
    tag = f"{candidate.kind}_{well_tag}_{candidate.tap:g}_{candidate.group:g}"
    return tag if candidate.select is None else f"{tag}_s{round(candidate.select * 1000):d}"


def build(case):
    deck = Deck(case)
    for unit in UNITS:
        unit_ron(deck, tag_of(unit), unit)
    for candidate in CANDIDATES:
        tag = tag_of(candidate)
        force_path(deck, tag, candidate, 1)
        force_path(deck, tag, candidate, -1)
        sense_path(deck, tag, candidate)
        tap_load(deck, tag, candidate)
        group_well(deck, tag, candidate)
    return deck


def run_case(case, run_root):
    deck = build(case)
    tags = [tag for tag, _ in deck.measures + deck.ac_measures]
    rows = run_deck(Path(run_root) / case.name, "switch_study", deck.text(), expected=tags)
    figures = {}
    for tag, values in rows.items():
        name, key = tag.split(".")
        figures.setdefault(name, {})[key] = values[0]
    return figures


# LADDER PHASE
def code_in_use(case):
    """Code whose Rset puts f0 on target at the middle of the 1/gm range."""
    sheet = load_rhigh_table()[case.res].sheet_ohm_sq(case.temp_c)
    needed = ladder.squares_needed(sheet, case.cap_factor, sum(ladder.INVERSE_GM_OHM) / 2)
    taps = ladder.slave_taps()
    return min(range(len(taps)), key=lambda k: abs(math.log(taps[k] / needed)))


def ladder_phase(tap_cap_f, case):
    """First-order phase lead of 1/Rset at 30 kHz from the switch capacitance on every tap node.

    Nodes above the selected tap carry no current and sit at its level, so all of their
    capacitance hangs on the tap.
    """
    sheet = load_rhigh_table()[case.res].sheet_ohm_sq(case.temp_c)
    taps = [squares * sheet for squares in ladder.slave_taps()]
    selected = taps[code_in_use(case)]
    moment = sum(tap_cap_f * min(r, selected) ** 2 for r in taps)
    return 2 * math.pi * PHASE_FREQUENCY_HZ * moment / selected


# REPORT
def figures(results, candidate):
    tag = tag_of(candidate)
    cold, hot = results[SS_COLD.name][tag], results[FF_HOT.name][tag]
    for case, found in ((SS_COLD, cold), (FF_HOT, hot)):
        for key, value in found.items():
            if not math.isfinite(value):
                raise BenchError(f"{case.name}: {tag}.{key} is {value}")
    sense = -cold["sense_phase"]
    wells = 0.0
    if candidate.kind != "nmos":
        wells = TAP_SWITCHES * hot["tap_well"] / 2 + GROUP_SWITCHES * hot["group_well"]
    width = TAP_SWITCHES * candidate.tap + GROUP_SWITCHES * candidate.group
    ladder_lead = ladder_phase(cold["tap_cap"], SS_COLD)
    drop = max(cold["drop_up"], cold["drop_down"])
    return dict(
        kind=kind_label(candidate), tap=candidate.tap, group=candidate.group, drop=drop, sense=sense,
        r_sense=math.tan(sense) / (2 * math.pi * PHASE_FREQUENCY_HZ * SENSE_LOAD_F),
        cap=cold["tap_cap"], ladder=ladder_lead, total=sense + ladder_lead,
        shift=hot["sense_shift"], loss=max(hot["loss_up"], hot["loss_down"], key=abs),
        wells=wells, width=width * (2 if candidate.kind == "tg" else 1),
        ok=drop < FORCE_DROP_MAX_V and sense < SENSE_PHASE_MAX_RAD)


def summarize(results):
    names = list(results)
    lines = ["unit switch 1/0.13 um, one finger, at vcm, Ron in kohm",
             f"{'kind':24s}" + "".join(f"{name:>10s}" for name in names)]
    for unit in UNITS:
        lines.append(f"{kind_label(unit):24s}"
                     + "".join(f"{results[name][tag_of(unit)]['unit_ron'] / 1e3:10.1f}" for name in names))
    lines += ["", f"tap and group switch widths in um, L {L_UM} um; drop, phases and node capacitance at "
              f"ss_cold (ladder phase at code {code_in_use(SS_COLD)}); shift, loss and well current at ff_hot",
              f"{'kind':24s}{'tap':>5s}{'group':>6s}{'drop mV':>9s}{'sense mrad':>11s}{'Rsense kohm':>12s}"
              f"{'node fF':>8s}{'ladder mrad':>12s}{'total mrad':>11s}{'shift uV':>9s}{'loss pA':>9s}"
              f"{'wells nA':>9s}{'width um':>9s}{'met':>5s}"]
    rows = []
    for candidate in CANDIDATES:
        row = figures(results, candidate)
        rows.append(row)
        lines.append(f"{row['kind']:24s}{candidate.tap:5g}{candidate.group:6g}{row['drop'] * 1e3:9.1f}"
                     f"{row['sense'] * 1e3:11.2f}{row['r_sense'] / 1e3:12.0f}{row['cap'] * 1e15:8.1f}"
                     f"{row['ladder'] * 1e3:12.1f}{row['total'] * 1e3:11.1f}{row['shift'] * 1e6:9.1f}"
                     f"{row['loss'] * 1e12:9.1f}{row['wells'] * 1e9:9.2f}{row['width']:9.0f}{'yes' if row['ok'] else 'no':>5s}")
    return "\n".join(lines), rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--run-dir", default="build/switch_study", help="folder for the decks and logs")
    args = parser.parse_args(argv)
    try:
        results = {case.name: run_case(case, args.run_dir) for case in CI_CORNERS}
    except BenchError as error:
        sys.exit(str(error))
    text, _ = summarize(results)
    print(text)
    Path(args.run_dir, "switch_study.txt").write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
