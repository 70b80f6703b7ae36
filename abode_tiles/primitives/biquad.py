import klayout.db as kdb

from .. import devices as dv
from .. import tech
from ..devices import Rect, via_stack
from ..place import Tracks, block_promise, place, snap, subcell, to_box, to_rect
from . import cell_table
from .render import render

NAME = "biquad"
SELECTS = [f"gl{k}" for k in range(8)] + [f"gh{k}" for k in range(8)]
PORTS = ["lp", "bp", "hp", "out", "v1", "vcm"] + SELECTS + ["wake", "vq", "ibias", "vdd", "vss"]


def schematic():
    return render("biquad.spice.j2", name=NAME, ports=PORTS, selects=SELECTS)


# FLOORPLAN
GAP = 12.0              # block to block across a column field
WIDTH = 0.30            # tracks, columns and stubs
PITCH = 0.70
EDGE = 1.50             # block edge to the nearest track or column
TM1_WIDTH = 2.0         # TopMetal1 from a capacitor's top plate, over TM1.a

# Nets of the channel above the integrators, bottom up, and of the select channel between the ladders
MAIN = ["vss", "vdd", "wake", "vq", "ibias", "vcm", "out", "v1", "sets2", "setf2", "sets1", "setf1"]
SELECT_CHANNEL = ["vss", "vcm"] + SELECTS

# Ota ports that leave on each side: (port, net in XG1, net in XG2)
LEFT_EXITS = [("sets", "sets1", "sets2"), ("setf", "setf1", "setf2"), ("inp", "lp", "v1")]
RIGHT_EXITS = [("ref", "vcm", "vcm"), ("inn", "out", "out"), ("out", "v1", "out"), ("ibias", "ibias", "ibias"),
               ("wake", "wake", "wake"), ("vq", "vq", "vq"), ("vdd", "vdd", "vdd"), ("vss", "vss", "vss")]


def metal_region(drawer, cell, metal, cells):
    index = drawer.layout.find_layer(metal.layer, metal.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(subcell(drawer, cell, cells).cell.begin_shapes_rec(index)).merged()


def track_of(drawer, placed, port, cells):
    """The instance's own Metal3 track under a port's pin, in parent um."""
    pin = placed.pin(port)
    local = to_box(pin.rect).transformed(placed.trans.inverted())
    hits = [polygon for polygon in metal_region(drawer, placed.cell, pin.metal, cells).each()
            if polygon.bbox().contains(local.center())]
    if len(hits) != 1:
        raise ValueError(f"{placed.name}: no single {pin.metal.name} track under port {port}")
    return pin, to_rect(hits[0].bbox().transformed(placed.trans))


def wire(drawer, metal, direction, at, start, end):
    """A straight wire on one unnamed track, square ends half a width beyond."""
    Tracks(metal, direction, WIDTH, {"wire": at}).draw(drawer, "wire", snap(start), snap(end))


class Columns:
    """Metal4 columns beside the blocks, each drawn once over every point that it must reach."""

    def __init__(self, drawer):
        self.drawer = drawer
        self.columns = {}       # name: (net, x, [y])

    def column(self, name, net, x, *ys):
        entry = self.columns.setdefault(name, (net, snap(x), []))
        if entry[0] != net:
            raise ValueError(f"column {name} carries {entry[0]}, not {net}")
        entry[2].extend(snap(y) for y in ys)
        return entry[1]

    def finish(self):
        for net, x, ys in self.columns.values():
            wire(self.drawer, tech.METAL4, "vertical", x, min(ys), max(ys))


def draw(drawer):
    """The placed instances by name and the block's promise."""
    cells = cell_table()
    router = Columns(drawer)
    ota = subcell(drawer, "ota", cells).cell.dbbox()
    array = subcell(drawer, "cmim_20p", cells).cell.dbbox()
    ladder = subcell(drawer, "rset_ladder", cells).cell.dbbox()

    # INTEGRATORS AND ARRAY
    # Each ota's top lines up with the array's top; the array's pins face XG1.
    left_columns = len(LEFT_EXITS) + 1
    x = snap(EDGE + left_columns * PITCH - ota.left)
    top = snap(array.top - array.bottom)
    xg1 = place(drawer, "ota", x, snap(top - ota.top), name="XG1",
                nets={"inp": "lp", "inn": "out", "ref": "vcm", "setf": "setf1", "sets": "sets1", "out": "v1",
                      "wake": "wake", "ibias": "ibias", "vq": "vq", "vdd": "vdd", "vss": "vss"}, cells=cells)
    x_array = snap(xg1.bbox.x2 + GAP - array.left)
    xc = place(drawer, "cmim_20p", x_array, snap(-array.bottom), name="XC",
               nets={"c1t": "v1", "c1b": "bp", "c2t": "out", "c2b": "hp", "dum": "vss"}, cells=cells)
    x = snap(xc.bbox.x2 + GAP + left_columns * PITCH - ota.left)
    xg2 = place(drawer, "ota", x, snap(top - ota.top), name="XG2",
                nets={"inp": "v1", "inn": "out", "ref": "vcm", "setf": "setf2", "sets": "sets2", "out": "out",
                      "wake": "wake", "ibias": "ibias", "vq": "vq", "vdd": "vdd", "vss": "vss"}, cells=cells)

    # MAIN CHANNEL
    main_y = {net: snap(top + EDGE + k * PITCH) for k, net in enumerate(MAIN)}
    main_top = snap(top + 2 * EDGE + (len(MAIN) - 1) * PITCH)
    main = Tracks(tech.METAL3, "horizontal", WIDTH, main_y)
    reach = {net: [] for net in MAIN}

    # OTA EXITS
    for placed in (xg1, xg2):
        which = 1 if placed is xg1 else 2
        for k, (port, *nets) in enumerate(LEFT_EXITS):
            net = nets[which - 1]
            pin, track = track_of(drawer, placed, port, cells)
            x = snap(placed.bbox.x1 - EDGE - k * PITCH)
            y = snap(pin.rect.cy)
            wire(drawer, tech.METAL3, "horizontal", y, track.x1 + WIDTH, x)
            via_stack(drawer, x, y, tech.METAL3, tech.METAL4)
            if net in main_y:
                router.column(f"{placed.name}.{port}", net, x, y, main_y[net])
                via_stack(drawer, x, main_y[net], tech.METAL3, tech.METAL4)
                reach[net].append(x)
            else:
                router.column(f"{placed.name}.{port}", net, x, y, top + EDGE)
                dv.pin(drawer, tech.METAL4, Rect(x - WIDTH / 2, top + EDGE - WIDTH / 2, x + WIDTH / 2,
                                                 top + EDGE + WIDTH / 2), net)
        for k, (port, *nets) in enumerate(RIGHT_EXITS):
            net = nets[which - 1]
            pin, track = track_of(drawer, placed, port, cells)
            x = snap(placed.bbox.x2 + EDGE + k * PITCH)
            y = snap(pin.rect.cy)
            wire(drawer, tech.METAL3, "horizontal", y, track.x2 - WIDTH, x)
            via_stack(drawer, x, y, tech.METAL3, tech.METAL4)
            router.column(f"{placed.name}.{port}", net, x, y, main_y[net])
            via_stack(drawer, x, main_y[net], tech.METAL3, tech.METAL4)
            reach[net].append(x)

    # ARRAY PLATES
    # Top plates leave on TopMetal1 and drop onto the v1 and out columns of XG1's right side.
    columns = {net: router.columns[f"XG1.{port}"][1] for port, net, _ in RIGHT_EXITS if net in ("v1", "out")}
    for port, net in (("c1t", "v1"), ("c2t", "out")):
        pin = xc.pin(port)
        x = columns[net]
        y = snap(pin.rect.cy)
        h = TM1_WIDTH / 2
        drawer.rect(tech.TOPMETAL1, Rect(x - h, y - h, pin.rect.x2, y + h))
        via_stack(drawer, x, y, tech.METAL4, tech.TOPMETAL1)
        router.column(f"XG1.{'out' if net == 'v1' else 'inn'}", net, x, y)
    for port, net in (("c1b", "bp"), ("c2b", "hp")):
        pin = xc.pin(port)
        dv.pin(drawer, tech.METAL5, pin.rect, net)
    dum = xc.pin("dum")
    x_vss = router.columns["XG1.vss"][1]
    y = snap(dum.rect.cy)
    drawer.rect(tech.METAL5, Rect(x_vss - WIDTH / 2, y - WIDTH / 2, dum.rect.x2, y + WIDTH / 2))
    via_stack(drawer, x_vss, y, tech.METAL4, tech.METAL5)
    router.column("XG1.vss", "vss", x_vss, y)

    # LADDERS
    # XR2 sits on the main channel with its force and sense end over XG2's left columns; XR1, mirrored, sits
    # above the select channel with its force and sense end over XG1's left columns.
    lower = snap(main_top - ladder.bottom)
    xr2 = place(drawer, "rset_ladder", snap(xg2.bbox.x1 - EDGE - ladder.right), lower, name="XR2",
                nets={**{s: s for s in SELECTS}, "ref": "vcm", "setf": "setf2", "sets": "sets2", "vss": "vss"},
                cells=cells)
    select_y = {net: snap(xr2.bbox.y2 + EDGE + k * PITCH) for k, net in enumerate(SELECT_CHANNEL)}
    select_top = snap(xr2.bbox.y2 + 2 * EDGE + (len(SELECT_CHANNEL) - 1) * PITCH)
    xr1 = place(drawer, "rset_ladder", snap(xg1.bbox.x1 + ladder.right), snap(select_top - ladder.bottom),
                mirror=True, rotation=180, name="XR1",
                nets={**{s: s for s in SELECTS}, "ref": "vcm", "setf": "setf1", "sets": "sets1", "vss": "vss"},
                cells=cells)
    # LADDER PINS
    # Every ladder pin rises or falls on Metal5, which the ladder leaves free, to its channel track.
    link_x = {"vss": snap(xg1.bbox.x1 + 20.0), "vcm": snap(xg1.bbox.x1 + 22.0)}
    select_reach = {net: [link_x[net]] if net in link_x else [] for net in SELECT_CHANNEL}
    channels = [(SELECTS + ["ref", "vss"], select_y, tech.METAL4, select_reach),
                (["setf", "sets"], main_y, tech.METAL3, reach)]
    for placed in (xr1, xr2):
        for ports, track_y, track_metal, reached in channels:
            for port in ports:
                pin = placed.pin(port)
                net = placed.nets[port]
                x, y = snap(pin.rect.cx), snap(pin.rect.cy)
                via_stack(drawer, x, y, pin.metal, tech.METAL5)
                wire(drawer, tech.METAL5, "vertical", x, y, track_y[net])
                via_stack(drawer, x, track_y[net], track_metal, tech.METAL5)
                reached[net].append(x)

    # CHANNEL LINKS
    for net, x in link_x.items():
        wire(drawer, tech.METAL5, "vertical", x, main_y[net], select_y[net])
        via_stack(drawer, x, main_y[net], tech.METAL3, tech.METAL5)
        via_stack(drawer, x, select_y[net], tech.METAL4, tech.METAL5)
        reach[net].append(x)

    # TRACKS AND PORT LABELS
    router.finish()
    for net, xs in reach.items():
        main.draw(drawer, net, min(xs), max(xs))
    select = Tracks(tech.METAL4, "horizontal", WIDTH, select_y)
    for net, xs in select_reach.items():
        select.draw(drawer, net, min(xs), max(xs))
    for net in ("vss", "vdd", "wake", "vq", "ibias", "vcm", "out", "v1"):
        main.pin(drawer, net, snap(min(reach[net]) + 1.0), net)
    for net in SELECTS:
        select.pin(drawer, net, snap(min(select_reach[net])), net)

    placed = [xg1, xg2, xc, xr1, xr2]
    return {p.name: p for p in placed}, block_promise(placed)


def layout(drawer):
    return draw(drawer)[1]


DECLARATION = {
    "rings": [("ptap", "vss")] * 18,     # eight in each ota, one in each ladder
    "split": [(f"XG{g}.qfg{k}", f"XG{g}.XB{k}.wakeb") for g in (1, 2) for k in range(1, 5)]
             + [("sets1", "lp"), ("sets2", "v1"), ("vcm", "out")],
}

CELLS = {NAME: (layout, schematic, PORTS, DECLARATION)}
