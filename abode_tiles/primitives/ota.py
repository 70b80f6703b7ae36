import klayout.db as kdb

from .. import devices as dv
from .. import tech
from ..devices import Rect, on_grid, via_stack
from ..place import Tracks, block_promise, place, snap, subcell, to_box, to_rect
from ..sizing import cells
from . import cell_table
from .render import render

NAME = "ota"
PORTS = ["inp", "inn", "ref", "setf", "sets", "out", "wake", "ibias", "vq", "vdd", "vss"]


def schematic(sizes=None):
    sizes = sizes or cells.ota()
    return render("ota.spice.j2", name=NAME, ports=PORTS, **sizes)


# FLOORPLAN
GAP = 2.0               # cell to cell along a row
AXIS_GAP = 2.0          # across the symmetry axis at x = 0
WIDTH = 0.30            # tracks and drops
PITCH = 0.70
EDGE = 1.50             # row extent to the nearest track
SPACE = 0.22            # Metal3 and Metal4 space held by the drop search, Mn.b with a grid step to spare
LAND = dv.LANDING / 2
COLUMN_CLEARANCE = 2.0  # widest row to the first trunk column
RING_CLEARANCE = 2.0    # trunk columns and rows to the block ring
PLATE_CLEARANCE = 1.0   # Metal5 plate to the landing of a top-plate stack, above Mn.f
RESISTOR_GAP = 1.5      # Miller tab to the nulling resistor
TAP_GAP = 0.6           # nulling resistor to its substrate tap
FIFTH_LANDING = 0.62    # Metal5 under a TopVia1

# Track rows of each channel from the top down; nets in one row keep apart along it.
CHANNELS = {
    "bias": [["vdd"], ["wake"], ["vq"], ["qfg1", "qfg3"], ["qfg2", "qfg4"], ["sets", "ref"], ["inp", "inn"],
             ["vss"]],
    "load": [["tail1", "tail2"], ["diode"], ["error"], ["vss"]],
    "tail": [["pbias"], ["vdd"]],
    "mirror": [["vcn"], ["error"], ["setf"], ["vss"]],
    "source": [["source11", "source12"], ["pbias"], ["vcn"], ["vcp"], ["vdd"]],
    "drain": [["setf", "out"]],
    "sink": [["sink9", "sink10"], ["vcn"], ["error"], ["pbias"], ["vcp"], ["ibias"], ["vss"]],
}
LEFT_TRUNKS = ["error", "pbias", "vcn", "setf", "vcp"]
RIGHT_TRUNKS = ["vdd"]
LABELS = {"inp": "bias", "inn": "bias", "ref": "bias", "sets": "bias", "wake": "bias", "vq": "bias",
          "vdd": "bias", "vss": "bias", "setf": "drain", "out": "drain", "ibias": "sink"}


# QFG_BIAS DROPS
# Points on its Metal2 in its own um, clear of its Metal3 jumpers. The vdd stack lands on the vdd jumper,
# and the vq stack sits 0.215 um from a wakeb jumper, just over Mn.b but under the search's margin, so both
# are placed without the search.
QFG_DROPS = {"qfg": (2.3, 4.8, -0.6), "vq": (6.3, 6.3, -1.2), "vdd": (11.175, 11.175, -2.4),
             "wake": (11.8, 14.9, 0.65), "vss": (7.6, 10.2, -3.0)}
PLACED_BY_HAND = ("vq", "vdd")

# The B row's tap sits under the ba strap, so bb rises on Metal1 to a Via1 between that strap and the ring.
BB_VIA_Y = 4.65
BB_LEFT = 5.7
BB_RIGHT = 9.5


def pair_nets(tail, drain_a, drain_b, gate_a, gate_b, body_a, body_b):
    return dict(s=tail, da=drain_a, db=drain_b, ga=gate_a, gb=gate_b, ba=body_a, bb=body_b, vss="vss")


def device(drain, gate, source, body):
    return dict(d=drain, g=gate, s=source, b=body)


def mirror_about_axis(trans):
    return kdb.Trans(kdb.Trans.M90) * trans


class Block:
    """Instances, the Metal3 and Metal4 already drawn, and the drops that each channel's tracks must reach."""

    def __init__(self, drawer):
        self.drawer = drawer
        self.cells = cell_table()
        self.instances = {}
        self.extras = {}            # instance: Rect it reaches beyond its cell
        self.metal = {tech.METAL3: [], tech.METAL4: []}     # (Rect, net)
        self.reach = {}             # (channel, net): [x]
        self.regions = {}

    # PLACEMENT
    def extent(self, cell, mirror=False, rotation=0, extra=None):
        box = subcell(self.drawer, cell, self.cells).cell.bbox()
        code = int(rotation // 90) % 4
        local = to_rect(box.transformed(kdb.Trans(code, mirror, 0, 0)))
        if extra:
            local = local.union(to_rect(to_box(extra).transformed(kdb.Trans(code, mirror, 0, 0))))
        return local

    def put(self, name, cell, nets, left=None, right=None, top=None, bottom=None, mirror=False, rotation=0,
            extra=None):
        local = self.extent(cell, mirror, rotation, extra)
        x = left - local.x1 if left is not None else right - local.x2
        y = bottom - local.y1 if bottom is not None else top - local.y2
        placed = place(self.drawer, cell, snap(x), snap(y), mirror=mirror, rotation=rotation, name=name, nets=nets,
                       cells=self.cells)
        self.keep(placed, extra)
        return placed

    def put_mirror(self, name, twin, nets, extra=None):
        trans = mirror_about_axis(twin.trans)
        placed = place(self.drawer, twin.cell, trans.disp.x * tech.DBU, trans.disp.y * tech.DBU,
                       mirror=trans.is_mirror(), rotation=trans.angle * 90, name=name, nets=nets,
                       cells=self.cells)
        self.keep(placed, extra)
        return placed

    def keep(self, placed, extra):
        self.instances[placed.name] = placed
        box = placed.bbox
        if extra:
            box = box.union(placed.box([extra.x1, extra.y1, extra.x2, extra.y2]))
        self.extras[placed.name] = box
        index = self.drawer.layout.find_layer(tech.METAL3.layer, tech.METAL3.datatype)
        if index is not None:
            cell = subcell(self.drawer, placed.cell, self.cells).cell
            for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each():
                self.metal[tech.METAL3].append((to_rect(polygon.bbox().transformed(placed.trans)), None))

    def box(self, names):
        boxes = [self.extras[name] for name in names]
        out = boxes[0]
        for other in boxes[1:]:
            out = out.union(other)
        return out

    # SHAPES
    def free(self, metal, r, net=None):
        """No shape of another net within SPACE of r; with net None, no shape at all."""
        grown = r.grown(SPACE)
        for other, owner in self.metal[metal]:
            if net is not None and owner == net:
                continue
            if grown.x1 < other.x2 and other.x1 < grown.x2 and grown.y1 < other.y2 and other.y1 < grown.y2:
                return False
        return True

    def add(self, metal, r, net):
        self.metal[metal].append((r, net))

    def stack(self, x, y, bottom, top, net):
        landings = via_stack(self.drawer, x, y, bottom, top)
        for metal in (tech.METAL3, tech.METAL4):
            if metal in landings:
                self.add(metal, landings[metal], net)
        return landings

    def wire(self, metal, x1, y1, x2, y2, net):
        h = WIDTH / 2
        r = Rect(min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)
        self.drawer.rect(metal, r)
        if metal in self.metal:
            self.add(metal, r, net)
        return r

    # DROPS
    def strap(self, placed, port):
        """The pin's strap in parent um: the cell's metal along the pin's band that holds the pin."""
        metal, local = subcell(self.drawer, placed.cell, self.cells).pins[port][0]
        key = (placed.cell, metal.name)
        if key not in self.regions:
            index = self.drawer.layout.find_layer(metal.layer, metal.datatype)
            shapes = subcell(self.drawer, placed.cell, self.cells).cell.begin_shapes_rec(index)
            self.regions[key] = kdb.Region(shapes).merged()
        cell_box = subcell(self.drawer, placed.cell, self.cells).cell.bbox()
        band = kdb.Region(kdb.Box(cell_box.left, dv.dbu(local.y1), cell_box.right, dv.dbu(local.y2)))
        pieces = (self.regions[key] & band).merged().interacting(kdb.Region(to_box(local)))
        return metal, to_rect(pieces.bbox().transformed(placed.trans))

    def clear(self, x, y, track_y, bottom, net):
        # Landings keep clear of their own net too, since two cuts a little apart break V3.a and V3.b.
        h = WIDTH / 2
        column = Rect(x - h, min(y, track_y) - h, x + h, max(y, track_y) + h)
        ends = [Rect(x - LAND, v - LAND, x + LAND, v + LAND) for v in (y, track_y)]
        if bottom == tech.METAL4:
            ends = ends[1:]     # the stack at the start is drawn already
        if not self.free(tech.METAL4, column, net) or not all(self.free(tech.METAL4, end) for end in ends):
            return False
        if bottom in (tech.METAL1, tech.METAL2):
            return self.free(tech.METAL3, ends[0])
        return True

    def drop(self, channel, net, x_range, y, bottom, prefer=None, force=False):
        """Via stack at (x, y), Metal4 to the net's track in the channel and a stack onto it."""
        track_y = self.tracks[channel][net]
        lo, hi = sorted(x_range)
        lo, hi = on_grid(snap(lo), "drop"), on_grid(snap(hi), "drop")
        start = snap(min(max(prefer if prefer is not None else (lo + hi) / 2, lo), hi))
        steps = int(round((hi - lo) / tech.GRID))
        candidates = sorted((round(lo + k * tech.GRID, 6) for k in range(steps + 1)), key=lambda x: abs(x - start))
        for x in candidates:
            if force or self.clear(x, y, track_y, bottom, net):
                break
        else:
            raise ValueError(f"no room for a {net} drop from {lo} to {hi} at y {y} down to {channel}")
        if bottom != tech.METAL4:
            self.stack(x, y, bottom, tech.METAL4, net)
        self.wire(tech.METAL4, x, y, x, track_y, net)
        self.stack(x, track_y, tech.METAL3, tech.METAL4, net)
        self.reach.setdefault((channel, net), []).append(x)
        return x

    def pin_drop(self, channel, placed, port, prefer=None, span=None, margin=0.25):
        metal, r = self.strap(placed, port)
        lo, hi = r.x1 + margin, r.x2 - margin
        if span is not None:
            lo, hi = max(lo, min(span)), min(hi, max(span))
        return self.drop(channel, placed.nets[port], (lo, hi), snap(r.cy), metal, prefer)

    def local_drop(self, channel, placed, net, x1, x2, y, metal, force=False):
        a, b = placed.point((x1, y)), placed.point((x2, y))
        return self.drop(channel, net, (a[0], b[0]), a[1], metal, force=force)


# CAPACITOR CONNECTIONS
def plate_stack(block, placed, offset=0.0):
    """TopMetal1 from the top plate past the Metal5 plate below it, then a stack down to Metal4."""
    top = placed.pin("t").rect
    plate = placed.box(corners(plate_box(block, placed.cell)))
    half = tech.rule("TM1.a") / 2
    x = snap(top.cx + offset)
    y = snap(plate.y1 - PLATE_CLEARANCE - FIFTH_LANDING / 2)
    block.drawer.rect(tech.TOPMETAL1, Rect(x - half, y - half, x + half, top.y1))
    block.stack(x, y, tech.METAL4, tech.TOPMETAL1, placed.nets["t"])
    return x, y


def plate_extra(block, cell):
    """The part of a plate stack below a capacitor cell, in the cell's own um."""
    box = plate_box(block, cell)
    half = tech.rule("TM1.a") / 2
    return Rect(-half, box.y1 - PLATE_CLEARANCE - FIFTH_LANDING / 2 - half, half, box.y1)


def corners(r):
    return [r.x1, r.y1, r.x2, r.y2]


def plate_box(block, cell):
    """The bottom plate of a single capacitor in its own um: the cell without the tab on its left."""
    sub = subcell(block.drawer, cell, block.cells)
    box = to_rect(sub.cell.bbox())
    tab = sub.pins["b"][0][1]
    return Rect(tab.x2, box.y1, box.x2, box.y2)


def tab_stack(block, placed):
    tab = placed.pin("b").rect
    x, y = snap(tab.cx), snap(tab.cy)
    block.stack(x, y, tech.METAL4, tech.METAL5, placed.nets["b"])
    return x, y


# LAYOUT
def layout(drawer):
    sizes = cells.ota()
    block = Block(drawer)
    half = AXIS_GAP / 2
    cap_extra = plate_extra(block, "cmim_0p1")

    # QFG BIAS AND INPUT CAPACITORS
    edge = -half
    row = {}
    for name, cell, nets in (("XC2", "cmim_0p1", {"t": "qfg2", "b": "inp"}),
                             ("XB2", "qfg_bias", {"qfg": "qfg2", "wake": "wake", "vq": "vq", "vdd": "vdd",
                                                  "vss": "vss"}),
                             ("XB1", "qfg_bias", {"qfg": "qfg1", "wake": "wake", "vq": "vq", "vdd": "vdd",
                                                  "vss": "vss"}),
                             ("XC1", "cmim_0p1", {"t": "qfg1", "b": "sets"})):
        extra = cap_extra if cell == "cmim_0p1" else None
        row[name] = block.put(name, cell, nets, right=edge, bottom=0.0, extra=extra)
        edge = block.extras[name].x1 - GAP
    twins = {"XC2": ("XC4", {"t": "qfg4", "b": "inn"}), "XB2": ("XB4", {"qfg": "qfg4"}),
             "XB1": ("XB3", {"qfg": "qfg3"}), "XC1": ("XC3", {"t": "qfg3", "b": "ref"})}
    for name, (twin, change) in twins.items():
        nets = dict(row[name].nets, **change)
        row[twin] = block.put_mirror(twin, row[name], nets, cap_extra if name.startswith("XC") else None)
    top_row = list(row)
    bottom = block.box(top_row).y1

    def channel_below(name, y_top):
        count = len(CHANNELS[name])
        positions = {}
        for k, nets in enumerate(CHANNELS[name]):
            for net in nets:
                positions[net] = round(y_top - EDGE - k * PITCH, 6)
        return positions, round(y_top - 2 * EDGE - (count - 1) * PITCH, 6)

    block.tracks = {}
    block.tracks["bias"], y = channel_below("bias", bottom)

    # INPUT PAIRS
    xp1 = block.put("XP1", "pair_cc", pair_nets("tail1", "diode", "error", "qfg1", "qfg2", "sets", "inp"),
                    right=-half, top=y)
    xp2 = block.put_mirror("XP2", xp1, pair_nets("tail2", "error", "diode", "qfg3", "qfg4", "ref", "inn"))
    block.tracks["load"], y = channel_below("load", block.box(["XP1", "XP2"]).y1)

    # TAILS
    m5 = block.put("XM5", "ota_tail", device("tail1", "pbias", "vdd", "vdd"), right=-half, top=y, mirror=True)
    m6 = block.put_mirror("XM6", m5, device("tail2", "pbias", "vdd", "vdd"))
    block.tracks["tail"], y = channel_below("tail", block.box(["XM5", "XM6"]).y1)

    # FIRST-STAGE LOAD, ERROR CAPACITOR, MILLER CAPACITOR AND NULLING RESISTOR
    width = block.extent("mirror_cas_n")
    xn1 = block.put("XN1", "mirror_cas_n", {"iin": "diode", "iout": "error", "vcas": "vcn", "vss": "vss"},
                    left=-(width.x2 - width.x1) / 2, top=y)
    xce1 = block.put("XCE1", "cmim_0p1", {"t": "error", "b": "vss"}, left=block.extras["XN1"].x2 + GAP, top=y,
                     extra=cap_extra)
    xcc = block.put("XCC", "cmim_2p", {"t": "setf", "b": "miller"}, right=block.extras["XN1"].x1 - 3 * GAP, top=y,
                    rotation=90)
    nulling = sizes["nulling"]
    tab = xcc.pin("b").rect
    strip_y = snap(tab.y1 - RESISTOR_GAP - nulling["w"])
    strip = dv.rhigh_strip(drawer, snap(tab.cx - tech.rule("Cnt.d") - tech.rule("Cnt.a") / 2), strip_y,
                           nulling["l"], nulling["w"])
    tap = Rect(strip.outline.x1, strip.outline.y1 - TAP_GAP - dv.TAP_WIDTH, strip.outline.x2,
               strip.outline.y1 - TAP_GAP)
    dv.tap(drawer, "ptap", tap)
    xcc_stack = plate_stack(block, xcc, offset=-10.0)
    low = min(block.box(["XN1", "XCE1", "XCC"]).y1, tap.y1, xcc_stack[1] - 0.82)
    block.tracks["mirror"], y = channel_below("mirror", low)

    # SET AND OUT SOURCES, BIAS PMOS
    m11 = block.put("XM11", "ota_source", device("source11", "pbias", "vdd", "vdd"), right=-half, top=y)
    m12 = block.put_mirror("XM12", m11, device("source12", "pbias", "vdd", "vdd"))
    edge = block.extras["XM12"].x2 + GAP
    bias_p = {}
    for name, cell, nets in (("XM8", "ota_bias_p", device("pbias", "pbias", "vdd", "vdd")),
                             ("XM14", "ota_bias_p", device("vcn", "pbias", "vdd", "vdd")),
                             ("XM17", "ota_cascode_bias_p", device("vcp", "vcp", "vdd", "vdd"))):
        bias_p[name] = block.put(name, cell, nets, left=edge, top=y)
        edge = block.extras[name].x2 + GAP
    block.tracks["source"], y = channel_below("source", block.box(["XM11", "XM12"] + list(bias_p)).y1)

    # CASCODES
    m11c = block.put("XM11C", "ota_source_cascode", device("setf", "vcp", "source11", "vdd"), right=-half, top=y)
    m12c = block.put_mirror("XM12C", m11c, device("out", "vcp", "source12", "vdd"))
    block.tracks["drain"], y = channel_below("drain", block.box(["XM11C", "XM12C"]).y1)
    m10c = block.put("XM10C", "ota_sink_cascode", device("out", "vcn", "sink10", "vss"), left=-27.0, top=y,
                     mirror=True)
    m9c = block.put("XM9C", "ota_set_cascode", device("setf", "vcn", "sink9", "vss"),
                    right=block.extras["XM10C"].x1 - GAP, top=y, mirror=True)
    block.tracks["sink"], y = channel_below("sink", block.box(["XM9C", "XM10C"]).y1)

    # SINKS AND BIAS NMOS
    m9 = block.put("XM9", "ota_sink", device("sink9", "error", "vss", "vss"), left=block.extras["XM9C"].x1, top=y,
                   mirror=True)
    m10 = block.put("XM10", "ota_sink", device("sink10", "error", "vss", "vss"), right=-half, top=y, mirror=True)
    edge = half
    bias_n = {}
    for name, cell, nets in (("XM7", "ota_bias_n", device("pbias", "ibias", "vss", "vss")),
                             ("XM13", "ota_bias_n", device("ibias", "ibias", "vss", "vss")),
                             ("XM16", "ota_bias_n", device("vcp", "ibias", "vss", "vss")),
                             ("XM15", "ota_cascode_bias_n", device("vcn", "vcn", "vss", "vss"))):
        bias_n[name] = block.put(name, cell, nets, left=edge, top=y, mirror=True)
        edge = block.extras[name].x2 + GAP
    floor = block.box(list(block.instances)).y1

    # DROPS: QFG BIAS AND INPUT CAPACITORS
    for name in ("XB1", "XB2", "XB3", "XB4"):
        placed = row[name]
        for port, (x1, x2, yy) in QFG_DROPS.items():
            metal = tech.METAL2
            block.local_drop("bias", placed, placed.nets[port], x1, x2, yy, metal, force=port in PLACED_BY_HAND)
    for name in ("XC1", "XC2", "XC3", "XC4"):
        placed = row[name]
        x, yy = plate_stack(block, placed)
        block.drop("bias", placed.nets["t"], (x, x), yy, tech.METAL4)
        x, yy = tab_stack(block, placed)
        block.drop("bias", placed.nets["b"], (x, x), yy, tech.METAL4)

    # DROPS: PAIRS
    for placed in (xp1, xp2):
        for port in ("ga", "gb", "ba"):
            block.pin_drop("bias", placed, port)
        a, b = placed.point((BB_LEFT, BB_VIA_Y)), placed.point((BB_RIGHT, BB_VIA_Y))
        tap_pin = placed.pin("bb").rect
        lo, hi = sorted((a[0], b[0]))
        x = block.drop("bias", placed.nets["bb"], (lo, hi), a[1], tech.METAL1, prefer=(lo + hi) / 2)
        drawer.rect(tech.METAL1, Rect(x - LAND, min(tap_pin.y1, a[1] - LAND), x + LAND, max(tap_pin.y2, a[1] + LAND)))
        for port in ("s", "da", "db"):
            block.pin_drop("load", placed, port)
        ring_x1, ring_y1 = placed.point((-1.06, -2.695))
        ring_x2, _ = placed.point((15.0, -2.695))
        block.drop("load", "vss", (ring_x1, ring_x2), ring_y1, tech.METAL1)

    # DROPS: TAILS
    for placed in (m5, m6):
        block.pin_drop("load", placed, "d")
        for port in ("s", "g", "b"):
            block.pin_drop("tail", placed, port)

    # DROPS: LOAD, CAPACITORS AND RESISTOR
    inner = (xn1.bbox.x1 + 3.0, xn1.bbox.x2 - 3.0)
    block.pin_drop("load", xn1, "iin", span=inner)
    block.pin_drop("load", xn1, "iout", span=inner)
    block.pin_drop("mirror", xn1, "vcas", span=inner)
    block.pin_drop("mirror", xn1, "vss", span=inner)
    x, yy = plate_stack(block, xce1)
    block.drop("load", "error", (x - 3.0, x + 3.0), yy, tech.METAL4)
    x, yy = tab_stack(block, xce1)
    block.drop("mirror", "vss", (x, x), yy, tech.METAL4)
    x, yy = xcc_stack
    block.drop("mirror", "setf", (x, x), yy, tech.METAL4)
    x, yy = tab_stack(block, xcc)
    left = strip.left
    block.wire(tech.METAL4, x, yy, x, snap(left.cy), "miller")
    block.stack(x, snap(left.cy), tech.METAL1, tech.METAL4, "miller")
    right = strip.right
    block.drop("mirror", "error", (right.cx, right.cx), snap(right.cy), tech.METAL1)
    block.drop("mirror", "vss", (tap.x1 + 1.0, tap.x2 - 1.0), snap(tap.cy), tech.METAL1)

    # DROPS: SOURCES AND BIAS PMOS
    for placed in [m11, m12] + list(bias_p.values()):
        for port in ("d", "g", "s", "b"):
            block.pin_drop("source", placed, port)

    # DROPS: CASCODES
    for placed in (m11c, m12c):
        for port in ("s", "g", "b"):
            block.pin_drop("source", placed, port)
    block.pin_drop("drain", m11c, "d", span=(-200.0, -2.0))
    block.pin_drop("drain", m12c, "d", span=(2.0, 200.0))
    block.pin_drop("drain", m9c, "d")
    block.pin_drop("drain", m10c, "d", span=(2.0, 200.0))
    for placed in (m9c, m10c):
        for port in ("s", "g", "b"):
            span = (-26.0, 0.0) if placed is m10c else None
            block.pin_drop("sink", placed, port, span=span)

    # DROPS: SINKS AND BIAS NMOS
    for placed in [m9, m10] + list(bias_n.values()):
        for port in ("d", "g", "s", "b"):
            block.pin_drop("sink", placed, port)

    # TRUNK COLUMNS
    everything = block.box(list(block.instances)).union(Rect(strip.outline.x1, tap.y1, strip.outline.x2, tap.y2))
    columns = {}
    for k, net in enumerate(LEFT_TRUNKS):
        columns[net] = snap(everything.x1 - COLUMN_CLEARANCE - k * PITCH)
    for k, net in enumerate(RIGHT_TRUNKS):
        columns[net] = snap(everything.x2 + COLUMN_CLEARANCE + k * PITCH)
    outer = Rect(min(columns.values()) - RING_CLEARANCE - dv.TAP_WIDTH, floor - RING_CLEARANCE - dv.TAP_WIDTH,
                 max(columns.values()) + RING_CLEARANCE + dv.TAP_WIDTH,
                 block.box(top_row).y2 + RING_CLEARANCE + dv.TAP_WIDTH)
    outer = Rect(*(snap(v) for v in (outer.x1, outer.y1, outer.x2, outer.y2)))
    ring_x = (snap(outer.x1 + dv.TAP_WIDTH / 2), snap(outer.x2 - dv.TAP_WIDTH / 2))

    # TRACKS
    spans = {}
    for (channel, net), xs in block.reach.items():
        ends = list(xs)
        if net in columns:
            ends.append(columns[net])
        if net == "vss":
            ends += list(ring_x)
        spans[channel, net] = (min(ends), max(ends))
    for channel, track_rows in CHANNELS.items():
        for nets in track_rows:
            taken = sorted(spans[channel, net] for net in nets if (channel, net) in spans)
            for (a1, a2), (b1, b2) in zip(taken, taken[1:]):
                if b1 < a2 + PITCH:
                    raise ValueError(f"{channel} tracks {', '.join(nets)} overlap along their row")
    for (channel, net), (x1, x2) in spans.items():
        tracks = Tracks(tech.METAL3, "horizontal", WIDTH, {net: block.tracks[channel][net]})
        tracks.draw(drawer, net, x1, x2)
        if net == "vss":
            for x in ring_x:
                via_stack(drawer, x, block.tracks[channel][net], tech.METAL1, tech.METAL3)
        if net in columns:
            via_stack(drawer, columns[net], block.tracks[channel][net], tech.METAL3, tech.METAL4)
    for net, x in columns.items():
        ys = [block.tracks[channel][net] for channel, name in spans if name == net]
        Tracks(tech.METAL4, "vertical", WIDTH, {net: x}).draw(drawer, net, min(ys), max(ys))

    # PORT LABELS
    for net, channel in LABELS.items():
        x1, x2 = spans[channel, net]
        Tracks(tech.METAL3, "horizontal", WIDTH, {net: block.tracks[channel][net]}).pin(
            drawer, net, snap((x1 + x2) / 2), net)

    # BLOCK RING
    dv.ring(drawer, "ptap", outer)
    ring = {"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}
    return block_promise(list(block.instances.values()), rings=[ring])


INSTANCE_RINGS = 7      # the two pairs, the four qfg_bias cells and the load mirror
DECLARATION = {
    "rings": [("ptap", "vss")] * (1 + INSTANCE_RINGS),
    "split": [("sets", "inp"), ("ref", "inn")] + [(f"qfg{k}", f"XB{k}.wakeb") for k in range(1, 5)],
}

CELLS = {NAME: (layout, schematic, PORTS, DECLARATION)}
