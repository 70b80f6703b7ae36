from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..tech import rule
from . import device_cells
from .render import render

NAME = "guard_ring"
PORTS = ["d", "g", "s", "vss", "vdd"]
CLEARANCE = 0.50
RING_GAP = 0.40     # p+ ring implant to the n-well of the n+ ring


def rings(drawer, inner, kinds=("ptap", "ntap"), width=dv.TAP_WIDTH):
    """Nested rings around inner, innermost first; returns each ring's outer box."""
    boxes = []
    edge = inner
    for n, kind in enumerate(kinds):
        if n:
            previous = kinds[n - 1]
            grow = (rule("pSD.c1") if previous == "ptap" else rule("NW.e")) + RING_GAP
            grow += rule("NW.e") if kind == "ntap" else rule("pSD.c1")
            edge = edge.grown(grow)
        outer = edge.grown(width)
        dv.ring(drawer, kind, outer, width)
        boxes.append(outer)
        edge = outer
    return boxes


def layout(drawer):
    promise = device_cells.device(drawer, "nmos", pins=False)
    terminals = promise.pop("terminals")
    box = drawer.cell.dbbox()
    p_ring, n_ring = rings(drawer, Rect(box.left, box.bottom, box.right, box.top).grown(CLEARANCE))

    m = dv.SD_COLUMN_M1 / 2
    for net in ("d", "g", "s"):
        x, y = terminals[net]
        dv.pin(drawer, tech.METAL1, Rect(x - m, y - m, x + m, y + m), net)
    x, y = terminals["b"]
    dv.pin(drawer, tech.METAL1, Rect(x - m, y - m, x + m, y + m), "vss")
    drawer.box(tech.METAL1, x - m, y - m, p_ring.x2, y + m)
    dv.pin(drawer, tech.METAL1, Rect(n_ring.x1, n_ring.y1, n_ring.x1 + dv.TAP_WIDTH, n_ring.y1 + dv.TAP_WIDTH), "vdd")
    promise["rings"] = [{"kind": kind, "net": net, "outer": [r.x1, r.y1, r.x2, r.y2]}
                        for kind, net, r in (("ptap", "vss", p_ring), ("ntap", "vdd", n_ring))]
    return promise


def schematic():
    return render("device.spice.j2", name=NAME, model="sg13_lv_nmos", w=device_cells.DEVICE_W * device_cells.FINGERS,
                  l=device_cells.DEVICE_L, ng=device_cells.FINGERS, ports=PORTS, body="vss")


CELLS = {NAME: (layout, schematic, PORTS, {"rings": [("ptap", "vss"), ("ntap", "vdd")], "split": []})}
