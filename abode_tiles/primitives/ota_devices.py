import klayout.db as kdb

from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..sizing import cells
from . import rows
from .render import render

PORTS = ["d", "g", "s", "b"]
GROUPS = list(cells.OTA_DEVICES)
STRAP_Y = {"s": -rows.STRAP_PITCH, "d": -2 * rows.STRAP_PITCH}


def plan(fingers):
    """Source and drain columns from the left, source first."""
    return ["s" if n % 2 == 0 else "d" for n in range(fingers + 1)]


def layout(drawer, sizes):
    """Draw one device row with its dummies, lower left corner at the origin; returns the promise."""
    kind = sizes["kind"]
    row = rows.well_row(drawer, kind, 0.0, sizes["finger_w"], sizes["l"], "g", "b", plan(sizes["fingers"]),
                        STRAP_Y)

    # straps
    x1, x2 = row.mos.columns[0] - 0.3, row.mos.columns[-1] + 0.3
    nets_y = dict(STRAP_Y, g=row.bar_y)
    rows.straps(drawer, nets_y, x1, x2, row.vias)

    # pins
    half = rows.STRAP_W / 2
    for net, y in nets_y.items():
        dv.pin(drawer, tech.METAL2, Rect(x1, y - half, x1 + rows.STRAP_W, y + half), net)
    tap = row.tap
    dv.pin(drawer, tech.METAL1, Rect(tap.x1, tap.y1, tap.x1 + dv.TAP_WIDTH, tap.y2), "b")

    # Move the drawing so that its bounding box starts at the origin, for the ota's placement.
    box = drawer.cell.bbox()
    drawer.cell.transform(kdb.Trans(-box.left, -box.bottom))
    dx, dy = -box.left * tech.DBU, -box.bottom * tech.DBU

    wells = []
    if kind == "pmos":
        well = row.well
        box = [round(value, 3) for value in (well.x1 + dx, well.y1 + dy, well.x2 + dx, well.y2 + dy)]
        wells = [{"net": "b", "row": "device", "box": box}]
    return {"rings": [], "wells": wells, "split": []}


def schematic(name, sizes):
    outer = "s" if sizes["fingers"] % 2 == 0 else "d"
    return render("ota_device.spice.j2", name=name, ports=PORTS, outer=outer, **sizes)


def _cell(group):
    name = f"ota_{group}"
    return name, (lambda drawer: layout(drawer, cells.ota_device(group)),
                  lambda: schematic(name, cells.ota_device(group)), PORTS, {"rings": [], "split": []})


CELLS = dict(_cell(group) for group in GROUPS)
