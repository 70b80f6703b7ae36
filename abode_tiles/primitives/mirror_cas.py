from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..sizing import cells
from ..tech import rule
from . import rows
from .render import render

RING_CLEARANCE = 0.60
ROW_GAP = 4.50          # mirror Activ top to cascode Activ bottom: tap, bar and four straps
JUMPER_STEP = 0.60


def sequence(ratio):
    """Unit order of the mirror row, symmetric about its centre: A is the input, B the output."""
    half = ["B"] * (ratio // 2) + ["A"] + ["B"] * (ratio - ratio // 2)
    return half + half[::-1]


def ports(kind):
    return ["iin", "iout", "vcas", "vss"] if kind == "nmos" else ["iin", "iout", "vcas", "vdd", "vss"]


def layout(drawer, sizes):
    kind = sizes["kind"]
    rail = "vss" if kind == "nmos" else "vdd"
    mirror, cascode = sizes["mirror"], sizes["cascode"]
    order = sequence(sizes["ratio"])
    mid = {"A": "na", "B": "nb"}
    drain = {"A": "iin", "B": "iout"}

    # mirror row
    plan = [rail]
    for unit in order:
        plan += [mid[unit], rail]
    low = {rail: -rows.STRAP_PITCH, "na": -2 * rows.STRAP_PITCH, "nb": -3 * rows.STRAP_PITCH}
    lower = rows.well_row(drawer, kind, 0.0, mirror["finger_w"], mirror["l"], "iin", rail, plan, low)
    unit_x = [lower.mos.columns[2 + 2 * k] for k in range(len(order))]

    # cascode row, one island per unit, centred over its mirror unit
    y0 = mirror["finger_w"] + ROW_GAP
    pitch = cascode["l"] + 2 * rule("Cnt.f") + rule("Cnt.a")
    end = rule("Cnt.c") + rule("Cnt.a") / 2
    starts = [x - end - (2 if k == 0 else 1) * pitch for k, x in enumerate(unit_x)]
    islands = [[mid[unit], drain[unit], mid[unit]] for unit in order]
    high = {"na": y0 - rows.STRAP_PITCH, "nb": y0 - 2 * rows.STRAP_PITCH, "iin": y0 - 3 * rows.STRAP_PITCH,
            "iout": y0 - 4 * rows.STRAP_PITCH}
    upper = rows.well_row(drawer, kind, starts[0], cascode["finger_w"], cascode["l"], "vcas", rail, islands, high,
                          y0=y0, starts=starts)
    if high["iout"] - rows.STRAP_W / 2 - rule("V1.c1") < lower.tap.y2 + rule("M1.b"):
        raise ValueError("cascode straps run into the mirror tap")

    # straps, Via1 cuts and Metal3 jumpers
    x1 = min(lower.extent.x1, upper.extent.x1)
    x2 = max(lower.extent.x2, upper.extent.x2)
    left = [x1 - (n + 1) * JUMPER_STEP for n in range(2)]
    right = [x2 + (n + 1) * JUMPER_STEP for n in range(2)]
    jumper_x = {"na": left[0], rail: left[1], "nb": right[0], "iin": right[1]}
    straps = [(rail, low[rail]), ("na", low["na"]), ("nb", low["nb"]), ("iin", lower.bar_y),
              (rail, lower.tap.cy), ("na", high["na"]), ("nb", high["nb"]), ("iin", high["iin"]),
              ("iout", high["iout"]), ("vcas", upper.bar_y), (rail, upper.tap.cy)]
    vias = lower.vias + upper.vias + [(lower.tap.cx, lower.tap.cy, rail), (upper.tap.cx, upper.tap.cy, rail)]
    reach = rows.JUMPER_W / 2 + rule("Vn.c1")
    for net, y in straps:
        a, b = x1, x2
        if net in jumper_x:
            a, b = min(a, jumper_x[net] - reach), max(b, jumper_x[net] + reach)
        drawer.box(tech.METAL2, a, y - rows.STRAP_W / 2, b, y + rows.STRAP_W / 2)
    cut = rule("V1.a") / 2
    for x, y, net in vias:
        drawer.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
    for net, x in jumper_x.items():
        rows.jumper(drawer, x, [y for n, y in straps if n == net])

    # guard ring
    inner = Rect(left[-1] - rows.JUMPER_W / 2, min(low.values()) - rows.STRAP_W / 2 - rule("V1.c1"),
                 right[-1] + rows.JUMPER_W / 2, upper.extent.y2).grown(RING_CLEARANCE)
    outer = inner.grown(dv.TAP_WIDTH)
    dv.ring(drawer, "ptap", outer)
    if kind == "nmos":
        ring_x = outer.x1 + dv.TAP_WIDTH / 2
        drawer.box(tech.METAL2, ring_x - rows.STRAP_W / 2, low[rail] - rows.STRAP_W / 2,
                   x1, low[rail] + rows.STRAP_W / 2)
        drawer.box(tech.VIA1, ring_x - cut, low[rail] - cut, ring_x + cut, low[rail] + cut)

    # pins
    half = rows.STRAP_W / 2
    for net, y in ((rail, low[rail]), ("iin", lower.bar_y), ("iout", high["iout"]), ("vcas", upper.bar_y)):
        dv.pin(drawer, tech.METAL2, Rect(x1, y - half, x1 + rows.STRAP_W, y + half), net)
    if kind == "pmos":
        dv.pin(drawer, tech.METAL1, Rect(outer.x1, outer.y1, outer.x1 + dv.TAP_WIDTH, outer.y1 + dv.TAP_WIDTH), "vss")

    wells = []
    if kind == "pmos":
        wells = [{"net": rail, "row": name, "box": [r.well.x1, r.well.y1, r.well.x2, r.well.y2]}
                 for name, r in (("mirror", lower), ("cascode", upper))]
    return {"rings": [{"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}],
            "wells": wells, "split": []}


def schematic(name, sizes):
    kind = sizes["kind"]
    return render("mirror_cas.spice.j2", name=name, ports=ports(kind), model=f"sg13_lv_{kind}",
                  rail="vss" if kind == "nmos" else "vdd", order=sequence(sizes["ratio"]), **sizes)


def _cell(kind, ratio=1):
    name = f"mirror_cas_{kind[0]}"
    return name, (lambda drawer: layout(drawer, cells.mirror_cas(kind, ratio)),
                  lambda: schematic(name, cells.mirror_cas(kind, ratio)), ports(kind),
                  {"rings": [("ptap", "vss")], "split": []})


CELLS = dict(_cell(kind) for kind in ("nmos", "pmos"))
