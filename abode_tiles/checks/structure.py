import json
import math
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from .. import devices as dv
from .. import tech
from ..build import CELLS
from .layout import CheckError, dbu, gds_path, has_shapes, read_cell, region, where

RING_IMPLANT = {"ptap": tech.PSD, "ntap": tech.NWELL}
PROMISE_KEYS = {"rings", "wells", "split", "units", "dummies"}
STRUCTURE_LAYERS = [tech.ACTIV, tech.PSD, tech.NWELL, tech.METAL1, tech.CONT, tech.MIM]


@dataclass
class Result:
    cell: str
    checked: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures

    def line(self):
        if self.failures:
            return f"structure {self.cell}: FAIL " + "; ".join(self.failures)
        return f"structure {self.cell}: pass, " + ("; ".join(self.checked) or "no rings or splits declared")


# PROMISE FILE
def promise_path(build, name):
    return Path(build) / "promises" / f"{name}.json"


def _box(value, what):
    if not isinstance(value, list) or len(value) != 4 or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in value):
        raise CheckError(f"{what} must be [x1, y1, x2, y2] in um, got {value!r}")
    x1, y1, x2, y2 = value
    if x2 <= x1 or y2 <= y1:
        raise CheckError(f"{what} {value!r} is empty or reversed")
    return kdb.Box(dbu(x1), dbu(y1), dbu(x2), dbu(y2))


def _net(entry, what):
    net = entry.get("net")
    if not isinstance(net, str) or not net:
        raise CheckError(f"{what} has no net name")
    return net


def read_promise(path):
    """The promise as {"rings": [(kind, net, outer box)], "wells": [(net, row, box)], "split": [(net, net)]}."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise CheckError(f"{path} must hold an object, not {type(data).__name__}")
    unknown = sorted(set(data) - PROMISE_KEYS)
    if unknown:
        raise CheckError(f"{path} has keys this check cannot judge: {', '.join(unknown)}")
    for key in PROMISE_KEYS - {"units"}:
        if not isinstance(data.get(key, []), list):
            raise CheckError(f"{path}: {key} must be a list")

    # A promise must list its rings even when there are none, because an empty file says nothing.
    if "rings" not in data:
        raise CheckError(f"{path} does not list the cell's rings")

    rings = []
    for n, entry in enumerate(data.get("rings", [])):
        what = f"{path.name} ring {n}"
        if not isinstance(entry, dict):
            raise CheckError(f"{what} must be an object")
        kind = entry.get("kind")
        if kind not in RING_IMPLANT:
            raise CheckError(f"{what} has kind {kind!r}, not ptap or ntap")
        outer = _box(entry.get("outer"), f"{what} outer")
        if min(outer.width(), outer.height()) <= 2 * dbu(dv.TAP_WIDTH):
            raise CheckError(f"{what} outer is too small for a {dv.TAP_WIDTH} um ring")
        rings.append((kind, _net(entry, what), outer))

    wells = []
    for n, entry in enumerate(data.get("wells", [])):
        what = f"{path.name} well {n}"
        if not isinstance(entry, dict):
            raise CheckError(f"{what} must be an object")
        row = entry.get("row", "")
        wells.append((_net(entry, what), str(row), _box(entry.get("box"), f"{what} box")))

    split = []
    for pair in data.get("split", []):
        if not isinstance(pair, list) or len(pair) != 2 or not all(isinstance(net, str) and net for net in pair) \
                or pair[0] == pair[1]:
            raise CheckError(f"{path.name} split entry {pair!r} must name two different nets")
        for net in pair:
            if not any(well[0] == net for well in wells):
                raise CheckError(f"{path.name} splits net {net!r}, which has no promised well")
        split.append(tuple(pair))

    units = []
    if not isinstance(data.get("units", {}), dict):
        raise CheckError(f"{path.name} units must map each capacitor to its unit centres")
    for capacitor, centres in data.get("units", {}).items():
        if not isinstance(centres, list) or not centres:
            raise CheckError(f"{path.name} units of {capacitor} must be a list of [x, y]")
        for centre in centres:
            if not isinstance(centre, list) or len(centre) != 2 or not all(
                    isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v) for v in centre):
                raise CheckError(f"{path.name} unit of {capacitor} must be [x, y] in um, got {centre!r}")
            units.append((capacitor, kdb.Point(dbu(centre[0]), dbu(centre[1]))))
    dummies = [_box(box, f"{path.name} dummy {n}") for n, box in enumerate(data.get("dummies", []))]
    return {"rings": rings, "wells": wells, "split": split, "units": units, "dummies": dummies}


# DECLARATION
def _pair(value):
    return isinstance(value, (list, tuple)) and len(value) == 2 and all(isinstance(v, str) and v for v in value)


def read_declaration(value, name):
    """The rings as [(kind, net)] and the splits as [(net, net)] that a cell declares."""
    if not isinstance(value, dict) or set(value) != {"rings", "split"} or not all(
            isinstance(value[key], list) for key in value):
        raise CheckError(f"the declaration of {name} must hold exactly the lists rings and split, got {value!r}")
    for ring in value["rings"]:
        if not _pair(ring) or ring[0] not in RING_IMPLANT:
            raise CheckError(f"{name} declares the ring {ring!r}, which is not (ptap or ntap, net)")
    for pair in value["split"]:
        if not _pair(pair) or pair[0] == pair[1]:
            raise CheckError(f"{name} declares the split {pair!r}, which does not name two different nets")
    return {"rings": [tuple(ring) for ring in value["rings"]], "split": [tuple(pair) for pair in value["split"]]}


def declared(name):
    entry = CELLS.get(name)
    if entry is None or len(entry) < 4:
        raise CheckError(f"{name} has no declaration of its rings and n-well splits in CELLS")
    return read_declaration(entry[3], name)


def compare(expected, promise):
    """Failures where the generator's promise and the cell's declaration differ."""
    failures = []
    wanted = Counter(expected["rings"])
    promised = Counter((kind, net) for kind, net, _ in promise["rings"])
    failures += [f"{kind} ring {net} declared but not promised" for kind, net in (wanted - promised).elements()]
    failures += [f"{kind} ring {net} promised but not declared" for kind, net in (promised - wanted).elements()]

    # A split names a pair of nets, so the order inside a pair does not matter.
    wanted = Counter(tuple(sorted(pair)) for pair in expected["split"])
    promised = Counter(tuple(sorted(pair)) for pair in promise["split"])
    failures += [f"split {a}/{b} declared but not promised" for a, b in (wanted - promised).elements()]
    failures += [f"split {a}/{b} promised but not declared" for a, b in (promised - wanted).elements()]
    return failures


# RINGS
def _sides(outer, inner):
    """The four sides of a ring without its corner squares."""
    return {
        "bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
        "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def check_ring(layers, kind, outer):
    """Failures of one promised ring; an empty list when it is present and closed."""
    inner = outer.enlarged(-dbu(dv.TAP_WIDTH), -dbu(dv.TAP_WIDTH))
    annulus = kdb.Region(outer) - kdb.Region(inner)
    if (layers[tech.ACTIV] & annulus).is_empty():
        return ["guard ring missing (no Activ in its annulus)"]

    failures = []
    for layer in (tech.ACTIV, RING_IMPLANT[kind], tech.METAL1):
        drawn = layers[layer] & annulus
        if drawn.is_empty():
            failures.append(f"guard ring has no {layer.name}")
            continue

        # Covering the whole annulus is what makes the layer one polygon with one hole around the inner area.
        gaps = (annulus - drawn).merged()
        if not gaps.is_empty():
            first = where(next(gaps.each()))
            failures.append(f"guard ring not closed: {layer.name} has {gaps.count()} gap(s), first at {first}")

    contacts = layers[tech.CONT]
    bare = [side for side, box in _sides(outer, inner).items() if contacts.overlapping(kdb.Region(box)).is_empty()]
    if bare:
        failures.append(f"guard ring has no contacts on its {', '.join(bare)} side(s)")
    return failures


# WELLS
def check_wells(nwell, wells, split):
    failures = []
    home = []
    for net, row, box in wells:
        if not (kdb.Region(box) - nwell).is_empty():
            failures.append(f"n-well missing for net {net} (row {row}): NWell does not cover its box")
        home.append(nwell.overlapping(kdb.Region(box)))

    for a, b in split:
        for i, (net_i, row_i, _) in enumerate(wells):
            for j, (net_j, row_j, _) in enumerate(wells):
                if (net_i, net_j) == (a, b) and not (home[i] & home[j]).is_empty():
                    failures.append(f"n-well split missing: nets {a} and {b} share one n-well "
                                    f"(rows {row_i} and {row_j})")
    return failures


# CAPACITOR UNITS
def check_units(mim, units, dummies):
    failures = []
    for capacitor, centre in units:
        spot = kdb.Box(centre, centre)
        if mim.interacting(kdb.Region(spot.enlarged(1, 1))).is_empty():
            failures.append(f"capacitor unit missing: no MIM under the {capacitor} unit at {where(spot)}")
    for box in dummies:
        if not (kdb.Region(box) - mim).is_empty():
            failures.append(f"dummy unit missing: MIM does not cover the dummy at {where(box)}")
    return failures


# CELL
def check_cell(build, name, expected=None):
    """Holds the drawn cell to its promise and to its declaration (from CELLS unless given)."""
    result = Result(name)
    try:
        layout, cell = read_cell(gds_path(build, name), name)
        if not has_shapes(layout, cell, STRUCTURE_LAYERS):
            raise CheckError(f"{gds_path(build, name)} has no shapes on the checked layers")
        promise = read_promise(promise_path(build, name))
        expected = declared(name) if expected is None else read_declaration(expected, name)
    except CheckError as error:
        result.failures.append(str(error))
        return result
    result.failures += compare(expected, promise)

    layers = {layer: region(layout, cell, layer) for layer in STRUCTURE_LAYERS}
    for kind, net, outer in promise["rings"]:
        label = f"{kind} ring {net}"
        failures = check_ring(layers, kind, outer)
        result.failures += [f"{label}: {failure}" for failure in failures]
        result.checked.append(f"{label} closed, contacts on 4 sides")

    failures = check_wells(layers[tech.NWELL], promise["wells"], promise["split"])
    result.failures += failures
    if promise["wells"]:
        result.checked.append("wells " + ", ".join(f"{net} ({row})" for net, row, _ in promise["wells"]) + " present")
    for a, b in promise["split"]:
        result.checked.append(f"split {a}/{b} present")

    result.failures += check_units(layers[tech.MIM], promise["units"], promise["dummies"])
    if promise["units"] or promise["dummies"]:
        result.checked.append(f"{len(promise['units'])} MIM units and {len(promise['dummies'])} dummies present")
    return result


def run(build, names, report=print):
    if not names:
        report("structure: FAIL no cells to check")
        return False
    results = [check_cell(build, name) for name in names]
    for result in results:
        report(result.line())
    return all(result.passed for result in results)
