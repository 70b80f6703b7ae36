from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..sizing import cells
from ..tech import rule
from . import rows
from .render import render

NAME = "pair_cc"
PORTS = ["s", "da", "db", "ga", "gb", "ba", "bb", "vss"]
RING_CLEARANCE = 0.60


def plan(half_fingers, drain):
    """Source, drain, source ... for an even number of fingers, sources at both ends."""
    columns = ["s"]
    for i in range(half_fingers):
        columns.append(drain if i % 2 == 0 else "s")
    if columns[-1] != "s":
        raise ValueError("each half needs an even number of fingers")
    return columns


def layout(drawer, sizes=None):
    """Draw the pair into the drawer's cell; returns what the generator promises about rings and wells."""
    sizes = sizes or cells.pair_cc()
    n = sizes["half_fingers"]
    finger_w, length = sizes["finger_w"], sizes["l"]
    strap_y = {"s": -strap_depth(0), "da": -strap_depth(1), "db": -strap_depth(2)}

    rows_drawn = []
    x = 0.0
    for name, gate, body, drain, fingers in (("A1", "ga", "ba", "da", n), ("B", "gb", "bb", "db", 2 * n),
                                             ("A2", "ga", "ba", "da", n)):
        riser = None
        if name == "B":
            riser = finger_w + rows.BAR_GAP + rows.POLY_BAR / 2 + rows.STRAP_PITCH
        row = rows.well_row(drawer, "pmos", x, finger_w, length, gate, body, plan(fingers, drain), strap_y, riser)
        rows_drawn.append((name, body, row))
        x = row.well.x2 + rule("NW.b1") + rule("NW.c")

    a1, b, a2 = (r for _, _, r in rows_drawn)
    vias = [v for _, _, r in rows_drawn for v in r.vias]
    y_gate_a = a1.bar_y
    y_gate_b = b.riser_top - rule("V1.a") / 2 - rule("V1.c1")
    y_body = a1.tap.cy
    for r in (a1, a2):
        vias.append((r.tap.cx, y_body, "ba"))

    x1 = a1.mos.columns[0] - 0.3
    x2 = a2.mos.columns[-1] + 0.3
    nets_y = dict(strap_y)
    nets_y.update({"ga": y_gate_a, "gb": y_gate_b, "ba": y_body})
    rows.straps(drawer, {k: v for k, v in nets_y.items() if k != "gb"}, x1, x2, vias)
    gb_x1, gb_x2 = b.mos.columns[0] - 0.3, b.mos.columns[-1] + 0.3
    drawer.box(tech.METAL2, gb_x1, y_gate_b - rows.STRAP_W / 2, gb_x2, y_gate_b + rows.STRAP_W / 2)

    # guard ring
    inner = a1.extent.union(b.extent).union(a2.extent)
    inner = Rect(min(inner.x1, x1), inner.y1, max(inner.x2, x2), inner.y2).grown(RING_CLEARANCE)
    outer = inner.grown(dv.TAP_WIDTH)
    dv.ring(drawer, "ptap", outer)

    # pins
    half = rows.STRAP_W / 2
    for net in ("s", "da", "db", "ga", "ba"):
        y = nets_y[net]
        dv.pin(drawer, tech.METAL2, Rect(x1, y - half, x1 + rows.STRAP_W, y + half), net)
    dv.pin(drawer, tech.METAL2, Rect(gb_x1, y_gate_b - half, gb_x1 + rows.STRAP_W, y_gate_b + half), "gb")
    dv.pin(drawer, tech.METAL1, Rect(b.tap.x1, b.tap.y1, b.tap.x1 + dv.TAP_WIDTH, b.tap.y2), "bb")
    dv.pin(drawer, tech.METAL1, Rect(outer.x1, outer.y1, outer.x1 + dv.TAP_WIDTH, outer.y1 + dv.TAP_WIDTH), "vss")

    return {
        "rings": [{"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}],
        "wells": [{"net": body, "row": name, "box": [r.well.x1, r.well.y1, r.well.x2, r.well.y2]}
                  for name, body, r in rows_drawn],
        "split": [["ba", "bb"]],
    }


def strap_depth(index):
    return 0.6 + index * rows.STRAP_PITCH


def schematic(sizes=None):
    sizes = sizes or cells.pair_cc()
    return render("pair_cc.spice.j2", name=NAME, ports=PORTS, **sizes)


CELLS = {NAME: (layout, schematic, PORTS, {"rings": [("ptap", "vss")], "split": [("ba", "bb")]})}
