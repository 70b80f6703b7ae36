from .. import devices as dv
from .. import mim
from .. import tech
from ..devices import Rect
from ..sizing import cells
from ..tech import rule
from .render import render

ARRAY = "cmim_20p"
ARRAY_PORTS = ["c1t", "c1b", "c2t", "c2b", "dum"]
SINGLES = {"cmim_0p1": cells.CIN_FF, "cmim_2p": cells.MILLER_FF}
SINGLE_PORTS = ["t", "b"]

CAPACITORS = {"A": "c1", "B": "c2"}
GAP_X = 2.0             # MIM to MIM across columns; Metal5 plates keep 0.8 um, over Mn.f
BUS_SPACE = 0.8         # Metal5 bus to the Metal5 plates it does not join
BUS_WIDTH = 2.0
STRAP_WIDTH = 4.0       # TopMetal1 from plate to plate along a column
BUS_TO_DUMMY = 2.0      # TopMetal1 bus to the next MIM, over TM1.b
GAP_Y = rule("MIM.c") + BUS_SPACE + 2 * BUS_WIDTH + BUS_TO_DUMMY
JUMPER_WIDTH = 0.5
JUMPER_STEP = 0.6       # Via4 of the dummy jumper beyond the tie's TopVia1 tab
PIN_LENGTH = 2.0
EXIT = 3.0              # buses beyond the dummy ties on the left


# PLACEMENT
def pattern(columns):
    """Capacitor of each inner column: ABBA repeated."""
    if columns % 4:
        raise ValueError(f"ABBA columns need a multiple of 4 columns, got {columns}")
    return "ABBA" * (columns // 4)


def placement(sizes=None):
    """Every unit of the array as (row, column, role, centre); role is c1, c2 or dummy."""
    sizes = sizes or cells.cmim_array()
    w, length = sizes["unit"]["w"], sizes["unit"]["l"]
    rows, columns = sizes["rows"], sizes["columns"]
    kinds = pattern(columns)
    units = []
    for row in range(rows + 2):
        for column in range(columns + 2):
            inner = 0 < row <= rows and 0 < column <= columns
            role = CAPACITORS[kinds[column - 1]] if inner else "dummy"
            units.append((row, column, role, (column * (w + GAP_X), row * (length + GAP_Y))))
    return units


def centroid(units, role):
    points = [centre for _, _, kind, centre in units if kind == role]
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


# ARRAY
def array_layout(drawer, sizes=None):
    """Draw the two-capacitor array into the drawer's cell; returns the promise with the units and dummies."""
    sizes = sizes or cells.cmim_array()
    w, length = sizes["unit"]["w"], sizes["unit"]["l"]
    rows, columns = sizes["rows"], sizes["columns"]
    enclosure = rule("MIM.c")

    grid = {}
    for row, column, role, (x, y) in placement(sizes):
        grid[row, column] = (role, mim.cmim_unit(drawer, x, y, w, length))

    def unit(row, column):
        return grid[row, column][1]

    def strip(row_from, row_to, column):
        """Metal5 joining the plates of one column."""
        lo, hi = unit(row_from, column).bottom, unit(row_to, column).bottom
        return drawer.rect(tech.METAL5, Rect(lo.x1, lo.y1, hi.x2, hi.y2))

    # inner columns
    for column in range(1, columns + 1):
        strip(1, rows, column)
        for row in range(1, rows):
            a, b = unit(row, column).mim, unit(row + 1, column).mim
            drawer.rect(tech.TOPMETAL1, Rect(a.cx - STRAP_WIDTH / 2, a.cy, a.cx + STRAP_WIDTH / 2, b.cy))

    # buses
    # c1 leaves through the channel below the inner rows and c2 through the one above, both to the left.
    left = unit(0, 0).mim.x1 - mim.tie_reach() - JUMPER_STEP - EXIT
    right = unit(1, columns).bottom.x2
    lowest, highest = unit(1, 1).mim.y1, unit(rows, 1).mim.y2
    m5_low = lowest - enclosure - BUS_SPACE
    m5_high = highest + enclosure + BUS_SPACE
    buses = {
        "c1b": (tech.METAL5, Rect(left, m5_low - BUS_WIDTH, right, m5_low)),
        "c1t": (tech.TOPMETAL1, Rect(left, m5_low - 2 * BUS_WIDTH, right, m5_low - BUS_WIDTH)),
        "c2b": (tech.METAL5, Rect(left, m5_high, right, m5_high + BUS_WIDTH)),
        "c2t": (tech.TOPMETAL1, Rect(left, m5_high + BUS_WIDTH, right, m5_high + 2 * BUS_WIDTH)),
    }
    for layer, r in buses.values():
        drawer.rect(layer, r)

    for column in range(1, columns + 1):
        role = grid[1, column][0]
        if role == "c1":
            plate, mim_box = unit(1, column).bottom, unit(1, column).mim
            drawer.rect(tech.METAL5, Rect(plate.x1, buses["c1b"][1].y1, plate.x2, plate.y1))
            drawer.rect(tech.TOPMETAL1, Rect(mim_box.cx - STRAP_WIDTH / 2, buses["c1t"][1].y1,
                                          mim_box.cx + STRAP_WIDTH / 2, mim_box.cy))
        else:
            plate, mim_box = unit(rows, column).bottom, unit(rows, column).mim
            drawer.rect(tech.METAL5, Rect(plate.x1, plate.y2, plate.x2, buses["c2b"][1].y2))
            drawer.rect(tech.TOPMETAL1, Rect(mim_box.cx - STRAP_WIDTH / 2, mim_box.cy,
                                          mim_box.cx + STRAP_WIDTH / 2, buses["c2t"][1].y2))

    # dummies
    last_row, last_column = rows + 1, columns + 1
    ties = {}
    for (row, column), (role, drawn) in grid.items():
        if role != "dummy":
            continue
        if column == 0:
            side = "left"
        elif column == last_column:
            side = "right"
        else:
            side = "down" if row == 0 else "up"
        ties[row, column] = mim.tie(drawer, drawn, side)
    for row in (0, last_row):
        lo, hi = unit(row, 0).bottom, unit(row, last_column).bottom
        drawer.rect(tech.METAL5, Rect(lo.x1, lo.y1, hi.x2, hi.y2))
    strip(0, last_row, last_column)
    strip(1, rows, 0)

    # The buses cut the left dummy column, so its inner part joins the bottom row through Metal4.
    jumper_x = left + EXIT
    ends = []
    for row in (0, 1):
        tab, _ = ties[row, 0]
        drawer.rect(tech.METAL5, Rect(jumper_x - dv.LANDING / 2, tab.y1, tab.x2, tab.y2))
        dv.via_stack(drawer, jumper_x, tab.cy, tech.METAL4, tech.METAL5)
        ends.append(tab.cy)
    dv.wire(drawer, tech.METAL4, jumper_x, ends[0], jumper_x, ends[1], JUMPER_WIDTH)

    # pins
    for net, (layer, r) in buses.items():
        dv.pin(drawer, layer, Rect(r.x1, r.y1, r.x1 + PIN_LENGTH, r.y2), net)
    tab, _ = ties[0, 0]
    dv.pin(drawer, tech.METAL5, tab, "dum")

    units = {name: [[drawn.mim.cx, drawn.mim.cy] for role, drawn in grid.values() if role == name]
             for name in ("c1", "c2")}
    return {"rings": [], "wells": [], "units": units,
            "dummies": [drawn.box for role, drawn in grid.values() if role == "dummy"]}


def array_schematic(sizes=None):
    sizes = sizes or cells.cmim_array()
    units = []
    counts = {}
    for _, _, role, _ in sorted(placement(sizes), key=lambda unit: ["c1", "c2", "dummy"].index(unit[2])):
        prefix = {"c1": "A", "c2": "B", "dummy": "D"}[role]
        counts[prefix] = counts.get(prefix, 0) + 1
        top, bottom = (f"{role}t", f"{role}b") if role != "dummy" else ("dum", "dum")
        units.append({"name": f"X{prefix}{counts[prefix]}", "top": top, "bottom": bottom})
    return render("cmim.spice.j2", name=ARRAY, ports=ARRAY_PORTS, units=units, **sizes["unit"],
                  about="two capacitors in ABBA columns, dummy units with both plates on dum")


# SINGLE UNIT
TAB_LENGTH = 2.0


def single_layout(drawer, sizes):
    """One unit with its bottom plate brought out to a Metal5 tab on the left."""
    drawn = mim.cmim_unit(drawer, 0.0, 0.0, sizes["unit"]["w"], sizes["unit"]["l"])
    plate = drawn.bottom
    half = BUS_WIDTH / 2
    tab = Rect(plate.x1 - TAB_LENGTH, plate.cy - half, plate.x1, plate.cy + half)
    drawer.rect(tech.METAL5, tab)
    dv.pin(drawer, tech.METAL5, tab, "b")
    dv.pin(drawer, tech.TOPMETAL1, drawn.top, "t")
    return {"rings": [], "wells": [], "units": {"c1": [[drawn.mim.cx, drawn.mim.cy]]}, "dummies": []}


def single_schematic(name, sizes):
    return render("cmim.spice.j2", name=name, ports=SINGLE_PORTS, units=[{"name": "XC1", "top": "t", "bottom": "b"}],
                  about="one unit", **sizes["unit"])


def _single(name, c_ff):
    def layout(drawer, sizes=None):
        return single_layout(drawer, sizes or cells.cmim_single(c_ff))

    def schematic(sizes=None):
        return single_schematic(name, sizes or cells.cmim_single(c_ff))

    return layout, schematic, SINGLE_PORTS, {"rings": [], "split": []}


CELLS = {ARRAY: (array_layout, array_schematic, ARRAY_PORTS, {"rings": [], "split": []})}
CELLS.update({name: _single(name, c_ff) for name, c_ff in SINGLES.items()})
