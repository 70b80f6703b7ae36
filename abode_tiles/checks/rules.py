import math
from dataclasses import dataclass, field

import klayout.db as kdb

from .. import tech
from ..tech import MN, WIDE_RULES, rule
from .layout import CheckError, dbu, gds_path, has_shapes, read_cell, region, where

CIRCLE_POINTS = 256
PLACES = 3      # places listed a rule, to keep each report line short


@dataclass
class Count:
    rule: str
    violations: int = 0
    detail: str = ""
    places: list = field(default_factory=list)


# LU.B
def _circle(radius):
    """Polygon inscribed in a circle of radius (dbu), so that anything it reaches is within radius."""
    points = [kdb.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS))) for i in range(CIRCLE_POINTS)]
    return kdb.Polygon(points)


def latchup(layers):
    activ, psd, nwell = layers[tech.ACTIV], layers[tech.PSD], layers[tech.NWELL]
    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()
    count = Count("LU.b")
    if nplus.is_empty():
        count.detail = "no N+ Activ outside n-well"
        return count
    if ties.is_empty():
        count.violations = nplus.count()
        count.detail = "N+ Activ outside n-well but no substrate tie at all"
        count.places = [where(next(nplus.each()))]
        return count

    # Grow the ties with a round pen rather than sized(): sized() cuts corners at 45 degrees and so
    # reaches about 8% beyond the limit near the diagonals.
    reach = ties.decompose_convex_to_region().minkowski_sum(_circle(dbu(rule("LU.b")))).merged()
    far = (nplus - reach).merged()
    count.violations = far.count()
    count.detail = f"{nplus.count()} N+ region(s), {ties.count()} tie(s)"
    count.places = [where(shape) for shape in far.each()][:PLACES]
    return count


# WIDE METAL
def wide_parts(metal, wider_than):
    """Parts of metal strictly wider than the limit: a line of exactly that width vanishes when shrunk."""
    if dbu(wider_than) <= 0:
        raise ValueError(f"width limit {wider_than} um must be positive")
    half = dbu(wider_than) // 2
    if 2 * half != dbu(wider_than):
        raise ValueError(f"width limit {wider_than} um is not an even number of database units")
    return metal.sized(-half).sized(half)


def wide_spacing(layers, wide_rule):
    """Space from the edges of wide parts to any metal edge of the same layer, over a run above the limit."""
    count = Count(wide_rule.name)
    parts = []
    for metal_layer in wide_rule.metals:
        metal = layers[metal_layer]
        if metal.is_empty():
            parts.append(f"{metal_layer.name} -")
            continue

        # Keep only the wide parts' edges that are metal edges too. Where a narrow line leaves a wide
        # one, the cut edge is not a line edge. Edges are used rather than a two-layer region check
        # because that one skips the notch between two wide arms of one polygon.
        edges = metal.edges()
        wide_edges = wide_parts(metal, wide_rule.wider_than).edges() & edges
        pairs = wide_edges.separation_check(edges, dbu(wide_rule.space), False, kdb.Metrics.Projection, None,
                                            dbu(wide_rule.run_above) + 1, None)

        # A gap between two wide lines is found from both sides, so markers are merged before counting.
        markers = pairs.polygons(1).merged()
        count.violations += markers.count()
        count.places += [f"{metal_layer.name} {where(shape)}" for shape in markers.each()]
        parts.append(f"{metal_layer.name} {markers.count()}")
    count.places = count.places[:PLACES]
    count.detail = ", ".join(parts)
    return count


# CELL
RULE_LAYERS = [tech.ACTIV, tech.PSD, tech.NWELL, tech.METAL1, *MN, tech.TOPMETAL2]


@dataclass
class Result:
    cell: str
    counts: list = field(default_factory=list)
    error: str = ""

    @property
    def passed(self):
        return not self.error and all(count.violations == 0 for count in self.counts)

    def lines(self):
        if self.error:
            return [f"rules {self.cell}: FAIL {self.error}"]
        lines = []
        for count in self.counts:
            verdict = "pass" if count.violations == 0 else "FAIL"
            text = f"rules {self.cell} {count.rule}: {verdict}, {count.violations} violation(s) ({count.detail})"
            if count.places:
                text += ", at " + "; ".join(count.places)
            lines.append(text)
        return lines


def check_cell(build, name):
    result = Result(name)
    try:
        layout, cell = read_cell(gds_path(build, name), name)
        if not has_shapes(layout, cell, RULE_LAYERS):
            raise CheckError(f"{gds_path(build, name)} has no shapes on the checked layers")
    except CheckError as error:
        result.error = str(error)
        return result
    layers = {layer: region(layout, cell, layer) for layer in RULE_LAYERS}
    result.counts.append(latchup(layers))
    result.counts += [wide_spacing(layers, wide_rule) for wide_rule in WIDE_RULES]
    return result


def run(build, names, report=print):
    if not names:
        report("rules: FAIL no cells to check")
        return False
    results = [check_cell(build, name) for name in names]
    for result in results:
        for line in result.lines():
            report(line)
    return all(result.passed for result in results)
