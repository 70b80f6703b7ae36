"""Finger rows with dummies, a gate bar and their own tap, the building block of the primitives."""

from dataclasses import dataclass, field

from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..tech import rule

STRAP_W = 0.30          # Metal2 strap width, below Mn.e's 0.39 um wide-line class
STRAP_PITCH = 0.60
BAR_GAP = 0.20          # Activ to gate bar, for Cnt.e and the Metal1 gap to the drain columns
POLY_BAR = rule("Cnt.a") + 2 * rule("Cnt.d")
BAR_METAL = rule("Cnt.a") + 2 * rule("M1.c1")
TAP_GAP = 0.90          # gate bar to tap, room for the gate riser's via


@dataclass
class Row:
    mos: dv.MosRow
    well: Rect
    tap: Rect
    bar_y: float                      # centre of the gate bar
    riser_top: float
    extent: Rect
    vias: list = field(default_factory=list)


def well_row(d, kind, x0, finger_w, l, gate_net, body_net, plan, strap_y, riser_y=None):
    """One MOS row in its own well (PMOS) with dummies at both ends and a tap along the top.

    plan lists the net of every source and drain column between the dummies; the dummies'
    outer diffusions take the net of the column beside them, and their gates the body net.
    strap_y maps column nets to the y of their Metal2 strap below the row. riser_y, if given,
    lifts the gate bar's Metal1 to a Via1 at that height.
    """
    columns = [plan[0]] + list(plan) + [plan[-1]]
    fingers = len(plan) - 1
    gates = [body_net] + [gate_net] * fingers + [body_net]
    pitch_check = len(columns)
    if pitch_check != len(gates) + 1:
        raise ValueError("row plan and gates disagree")
    row = dv.mos_row(d, kind, finger_w, l, gates, columns, x0=x0, y0=0.0)
    w = row.w

    # source and drain columns down to their straps
    vias = []
    for i, net in enumerate(columns):
        if net not in strap_y:
            raise ValueError(f"no strap for net {net!r}")
        y = strap_y[net]
        dv.sd_metal(d, row, i, y - rule("V1.a") / 2 - rule("V1.c1"), w)
        vias.append((row.columns[i], y, net))

    # gate bar over the active fingers
    bar_y0 = w + BAR_GAP
    bar_y = bar_y0 + POLY_BAR / 2
    first, last = row.gates[1], row.gates[-2]
    reach = max(l / 2, POLY_BAR / 2)
    d.box(tech.GATPOLY, first - reach, bar_y0, last + reach, bar_y0 + POLY_BAR)
    for g in row.gates[1:-1]:
        dv.gate_extension(d, row, row.gates.index(g), bar_y0 + POLY_BAR / 2)
        c = rule("Cnt.a") / 2
        d.box(tech.CONT, g - c, bar_y - c, g + c, bar_y + c)
    d.box(tech.METAL1, first - c - rule("M1.c1"), bar_y - BAR_METAL / 2, last + c + rule("M1.c1"),
          bar_y + BAR_METAL / 2)

    # tap along the top
    tap_y0 = bar_y0 + POLY_BAR + TAP_GAP
    tap = Rect(row.activ.x1, tap_y0, row.activ.x2, tap_y0 + dv.TAP_WIDTH)
    dv.tap(d, "ntap" if kind == "pmos" else "ptap", tap, well=False)

    # dummy gates to the tap
    for g in (row.gates[0], row.gates[-1]):
        dv.gate_extension(d, row, row.gates.index(g), bar_y)
        dv.gate_head(d, g, bar_y)
        d.box(tech.METAL1, g - 0.11, bar_y, g + 0.11, tap.y1 + 0.1)

    # gate riser to a Via1
    riser_top = bar_y
    middle = row.columns[len(row.columns) // 2]
    if riser_y is not None:
        riser_top = riser_y + rule("V1.a") / 2 + rule("V1.c1")
        if riser_top + rule("M1.b") > tap.y1:
            raise ValueError("gate riser runs into the tap")
        d.box(tech.METAL1, middle - 0.11, bar_y, middle + 0.11, riser_top)
        vias.append((middle, riser_y, gate_net))
    else:
        vias.append((middle, bar_y, gate_net))

    well = row.activ.grown(rule("NW.c")).union(tap.grown(rule("NW.e")))
    if kind == "pmos":
        d.box(tech.NWELL, well.x1, well.y1, well.x2, well.y2)
    bottom = min(strap_y.values()) - rule("V1.a") / 2 - rule("V1.c1")
    extent = Rect(well.x1, bottom, well.x2, well.y2)
    return Row(row, well, tap, bar_y, riser_top, extent, vias)


def straps(d, nets_y, x1, x2, vias):
    """Horizontal Metal2 straps and the Via1 cuts that land on them."""
    for net, y in nets_y.items():
        xs = [x for x, vy, n in vias if n == net and abs(vy - y) < 1e-9]
        if not xs:
            continue
        d.box(tech.METAL2, x1, y - STRAP_W / 2, x2, y + STRAP_W / 2)
    cut = rule("V1.a") / 2
    for x, y, net in vias:
        d.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
