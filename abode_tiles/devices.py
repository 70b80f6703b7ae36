import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .tech import rule


def dbu(value):
    """um to database units, on the manufacturing grid."""
    steps = round(value / tech.GRID)
    return steps * round(tech.GRID / tech.DBU)


def snap_size(value, name="size"):
    """A device width or length on the 10 nm grid; off-grid or negative values are refused."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
        raise ValueError(f"{name} must be a number of um, not {value!r}")
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value} um")
    steps = value / tech.SIZE_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{name} {value} um is off the {tech.SIZE_GRID * 1000:.0f} nm grid")
    return round(steps) * tech.SIZE_GRID


def on_grid(value, what):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    steps = value / tech.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{what} {value} um is off the {tech.GRID * 1000:.0f} nm grid")
    return round(round(steps) * tech.GRID, 6)


class Drawer:
    """Draws rectangles and labels into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}
        self.subcells = {}      # placed cells by name, shared by the drawers of one layout

    def index(self, layer, datatype=None):
        key = (layer.layer, layer.datatype if datatype is None else datatype)
        if key not in self._index:
            self._index[key] = self.layout.layer(*key)
        return self._index[key]

    def box(self, layer, x1, y1, x2, y2, datatype=None):
        shape = kdb.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2)))
        if shape.empty() or shape.width() <= 0 or shape.height() <= 0:
            raise ValueError(f"empty {layer.name} box at ({x1}, {y1}, {x2}, {y2})")
        self.cell.shapes(self.index(layer, datatype)).insert(shape)
        return shape

    def rect(self, layer, r, datatype=None):
        return self.box(layer, r.x1, r.y1, r.x2, r.y2, datatype)

    def region(self, layer, region, datatype=None):
        self.cell.shapes(self.index(layer, datatype)).insert(region)

    def text(self, layer, x, y, name, datatype):
        self.cell.shapes(self.index(layer, datatype)).insert(kdb.Text(name, kdb.Trans(dbu(x), dbu(y))))


@dataclass
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))


# CONTACTS AND VIAS
def _count(span, size, space):
    """How many cuts of size and space fit in span (at least one when size fits)."""
    if span + 1e-9 < size:
        return 0
    return int(math.floor((span - size) / (size + space) + 1e-9)) + 1


def cut_array(drawer, layer, area, size, space):
    """Centred cuts inside area; returns how many were drawn."""
    nx = _count(area.x2 - area.x1, size, space)
    ny = _count(area.y2 - area.y1, size, space)
    if nx == 0 or ny == 0:
        raise ValueError(f"no {layer.name} fits in {area.x2 - area.x1:.3f} x {area.y2 - area.y1:.3f} um")
    pitch = size + space
    # Round the first cut down onto the grid so that every cut keeps its exact size.
    x0 = math.floor((area.cx - (nx * size + (nx - 1) * space) / 2) / tech.GRID + 1e-6) * tech.GRID
    y0 = math.floor((area.cy - (ny * size + (ny - 1) * space) / 2) / tech.GRID + 1e-6) * tech.GRID
    for i in range(nx):
        for j in range(ny):
            x, y = x0 + i * pitch, y0 + j * pitch
            drawer.box(layer, x, y, x + size, y + size)
    return nx * ny


def contacts(drawer, area):
    """Cont cuts in area (already shrunk by the enclosure), spaced for large arrays too."""
    size = rule("Cnt.a")
    nx = _count(area.x2 - area.x1, size, rule("Cnt.b"))
    ny = _count(area.y2 - area.y1, size, rule("Cnt.b"))
    space = rule("Cnt.b1") if nx > 4 and ny > 4 else rule("Cnt.b")
    return cut_array(drawer, tech.CONT, area, size, space)


METAL_MIN_WIDTH = {tech.METAL1: "M1.a", tech.METAL2: "Mn.a", tech.METAL3: "Mn.a", tech.METAL4: "Mn.a",
                   tech.METAL5: "Mn.a"}
LANDING = 0.38    # square pad around one via: the 0.19 um cut, 0.05 endcaps and Mn.d's 0.144 um2


# VIA STACKS
STACK = {tech.METAL1: (tech.VIA1, "V1.a"), tech.METAL2: (tech.VIA2, "Vn.a"), tech.METAL3: (tech.VIA3, "Vn.a"),
         tech.METAL4: (tech.VIA4, "Vn.a"), tech.METAL5: (tech.TOPVIA1, "TV1.a")}
STACK_METALS = tech.METALS[:6]      # no TopVia2 rules in tech.RULES, so stacks stop at TopMetal1


def pads(via):
    """Square landings (below, above) for one cut of this via."""
    if via == tech.TOPVIA1:
        cut = rule("TV1.a")
        return cut + 2 * rule("TV1.c"), max(cut + 2 * rule("TV1.d"), rule("TM1.a"))
    return LANDING, LANDING


def landing(metal):
    """Widest landing a stack can put on this metal, for track spacing."""
    level = STACK_METALS.index(metal)
    sizes = [pads(STACK[metal][0])[0]] if metal in STACK else []
    if level > 0:
        sizes.append(pads(STACK[STACK_METALS[level - 1]][0])[1])
    return max(sizes)


def via_stack(drawer, x, y, bottom, top):
    """One cut per level from bottom up to top, centred at (x, y); returns the landing of each metal."""
    if bottom not in STACK_METALS or top not in STACK_METALS:
        raise ValueError(f"no via stack from {bottom.name} to {top.name}: stacks run Metal1 to TopMetal1")
    lo, hi = STACK_METALS.index(bottom), STACK_METALS.index(top)
    if hi <= lo:
        raise ValueError(f"no via stack from {bottom.name} up to {top.name}")
    x, y = on_grid(x, "via stack x"), on_grid(y, "via stack y")

    size = {}
    for metal in STACK_METALS[lo:hi]:
        below, above = pads(STACK[metal][0])
        upper = STACK_METALS[STACK_METALS.index(metal) + 1]
        size[metal] = max(size.get(metal, 0.0), below)
        size[upper] = max(size.get(upper, 0.0), above)

    landings = {}
    for metal, side in size.items():
        half = side / 2
        landings[metal] = Rect(x - half, y - half, x + half, y + half)
        drawer.rect(metal, landings[metal])
    for metal in STACK_METALS[lo:hi]:
        via, name = STACK[metal]
        half = rule(name) / 2
        drawer.box(via, x - half, y - half, x + half, y + half)
    return landings


def wire(drawer, metal, x1, y1, x2, y2, width):
    """A straight wire of the given width from (x1, y1) to (x2, y2), square ends."""
    minimum = rule(METAL_MIN_WIDTH.get(metal, "Mn.a"))
    if width + 1e-9 < minimum:
        raise ValueError(f"{metal.name} wire {width} um is narrower than {minimum} um")
    if x1 != x2 and y1 != y2:
        raise ValueError("wires run straight, horizontal or vertical")
    h = width / 2
    return drawer.box(metal, min(x1, x2) - h, min(y1, y2) - h, max(x1, x2) + h, max(y1, y2) + h)


def pin(drawer, metal, r, net):
    """Port: a pin shape on the metal's pin purpose and a label at its centre."""
    drawer.rect(metal, r, tech.PIN_DATATYPE)
    drawer.text(metal, r.cx, r.cy, net, tech.LABEL_DATATYPE)


# TAPS AND RINGS
TAP_WIDTH = 0.30    # Activ of a tap: one contact and Cnt.c on both sides


def tap(drawer, kind, r, well=True):
    """ntap (N+ Activ, optionally in its own NWell) or ptap (P+ Activ in pSD) over box r, contacts and Metal1."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"unknown tap kind {kind!r}")
    enclosure = rule("Cnt.c")
    if min(r.x2 - r.x1, r.y2 - r.y1) + 1e-9 < TAP_WIDTH:
        raise ValueError(f"{kind} narrower than {TAP_WIDTH} um")
    drawer.rect(tech.ACTIV, r)
    contacts(drawer, r.grown(-enclosure))
    drawer.rect(tech.METAL1, r)
    if kind == "ptap":
        narrow = min(r.x2 - r.x1, r.y2 - r.y1)
        drawer.rect(tech.PSD, r.grown(max(rule("pSD.c1"), (rule("pSD.a") - narrow) / 2)))
    elif well:
        drawer.rect(tech.NWELL, r.grown(rule("NW.e")))
    return r


def ring(drawer, kind, outer, width=TAP_WIDTH):
    """Closed guard ring of tap Activ, one polygon per layer, with contacts on all four sides."""
    if kind not in ("ntap", "ptap"):
        raise ValueError(f"unknown ring kind {kind!r}")
    inner = outer.grown(-width)
    if inner.x2 - inner.x1 <= 0 or inner.y2 - inner.y1 <= 0:
        raise ValueError("guard ring too small for its width")

    def annulus(grow):
        o, i = outer.grown(grow), inner.grown(-grow)
        box = lambda q: kdb.Box(dbu(q.x1), dbu(q.y1), dbu(q.x2), dbu(q.y2))
        return kdb.Region(box(o)) - kdb.Region(box(i))

    drawer.region(tech.ACTIV, annulus(0))
    drawer.region(tech.METAL1, annulus(0))
    if kind == "ptap":
        drawer.region(tech.PSD, annulus(rule("pSD.c1")))
    else:
        drawer.region(tech.NWELL, annulus(rule("NW.e")))
    e = rule("Cnt.c")
    sides = [Rect(outer.x1, outer.y1, outer.x2, outer.y1 + width), Rect(outer.x1, outer.y2 - width, outer.x2, outer.y2),
             Rect(outer.x1, inner.y1, outer.x1 + width, inner.y2), Rect(inner.x2, inner.y1, outer.x2, inner.y2)]
    for n, side in enumerate(sides):
        area = side.grown(-e) if n < 2 else Rect(side.x1 + e, side.y1 + rule("Cnt.b") / 2, side.x2 - e,
                                                 side.y2 - rule("Cnt.b") / 2)
        if area.y2 - area.y1 + 1e-9 >= rule("Cnt.a"):
            contacts(drawer, area)
    return outer


# MOS FINGER ROWS
SD_COLUMN_M1 = 0.22     # Metal1 over a source or drain: wide enough for a Via1 landing (V1.c)


@dataclass
class MosRow:
    kind: str
    width: float
    length: float
    activ: Rect
    gates: list = field(default_factory=list)       # x centre of each finger
    columns: list = field(default_factory=list)     # x centre of each source or drain
    gate_nets: list = field(default_factory=list)
    column_nets: list = field(default_factory=list)


def finger_width_ok(width):
    """Narrowest finger that still takes one contact row in its source and drain."""
    return width + 1e-9 >= rule("Cnt.a") + 2 * rule("Cnt.c")


def mos_row(drawer, kind, width, length, gate_nets, column_nets, x0=0.0, y0=0.0):
    """A row of fingers on one Activ, shared diffusions, contacts and Metal1 on every source and drain.

    Poly stops at the end cap; callers extend fingers to their gate heads. The implant is drawn
    here (pSD for a PMOS, none for an NMOS); the well is the caller's.
    """
    if kind not in ("pmos", "nmos"):
        raise ValueError(f"unknown MOS kind {kind!r}")
    width = snap_size(width, "finger width")
    length = snap_size(length, "gate length")
    if not finger_width_ok(width):
        raise ValueError(f"finger width {width} um is below the {rule('Cnt.a') + 2 * rule('Cnt.c'):.2f} um that "
                         "a contacted source and drain need (Cnt.a, Cnt.c)")
    if length + 1e-9 < rule("Gat.a"):
        raise ValueError(f"gate length {length} um is below Gat.a ({rule('Gat.a')} um)")
    if len(column_nets) != len(gate_nets) + 1 or not gate_nets:
        raise ValueError("a row of n fingers has n + 1 source and drain nets")

    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    inner = 2 * rule("Cnt.f") + rule("Cnt.a")
    nf = len(gate_nets)
    activ_length = 2 * end + nf * length + (nf - 1) * inner
    activ = Rect(x0, y0, x0 + activ_length, y0 + width)
    drawer.rect(tech.ACTIV, activ)

    row = MosRow(kind, width, length, activ, gate_nets=list(gate_nets), column_nets=list(column_nets))
    x = x0 + end
    for _ in range(nf):
        row.gates.append(x + length / 2)
        drawer.box(tech.GATPOLY, x, y0 - rule("Gat.c"), x + length, y0 + width + rule("Gat.c"))
        x += length + inner
    row.columns = [x0 + end - rule("Cnt.f") - rule("Cnt.a") / 2]
    row.columns += [g + length / 2 + rule("Cnt.f") + rule("Cnt.a") / 2 for g in row.gates]

    half = rule("Cnt.a") / 2
    for cx in row.columns:
        contacts(drawer, Rect(cx - half, y0 + rule("Cnt.c"), cx + half, y0 + width - rule("Cnt.c")))
    if kind == "pmos":
        drawer.rect(tech.PSD, activ.grown(rule("pSD.i")))
    return row


def sd_metal(drawer, row, index, y1, y2):
    """Metal1 over source or drain number index, stretched from y1 to y2 (must cover its contacts)."""
    cx = row.columns[index]
    lo = min(y1, row.activ.y1 + rule("Cnt.c") - rule("M1.c1"))
    hi = max(y2, row.activ.y2 - rule("Cnt.c") + rule("M1.c1"))
    return drawer.box(tech.METAL1, cx - SD_COLUMN_M1 / 2, lo, cx + SD_COLUMN_M1 / 2, hi)


GATE_HEAD = rule("Cnt.a") + 2 * rule("Cnt.d")     # poly pad around one gate contact
HEAD_METAL = 0.31                                 # square Metal1 over a lone contact, above M1.d's 0.09 um2


def gate_head(drawer, x, y):
    """Poly pad with one contact and its Metal1, centred at (x, y)."""
    h = GATE_HEAD / 2
    drawer.box(tech.GATPOLY, x - h, y - h, x + h, y + h)
    c = rule("Cnt.a") / 2
    drawer.box(tech.CONT, x - c, y - c, x + c, y + c)
    m = HEAD_METAL / 2
    drawer.box(tech.METAL1, x - m, y - m, x + m, y + m)


def gate_extension(drawer, row, index, y_to):
    """Stretch finger index up or down to y_to (poly only)."""
    g = row.gates[index]
    length = row.length
    if y_to > row.activ.y2:
        drawer.box(tech.GATPOLY, g - length / 2, row.activ.y2, g + length / 2, y_to)
    else:
        drawer.box(tech.GATPOLY, g - length / 2, y_to, g + length / 2, row.activ.y1)


# RHIGH STRIPS
RHIGH_HEAD = rule("Cnt.d") + rule("Cnt.a") + rule("Rhi.d")     # contact head beyond each end of the body
RHIGH_ENCLOSURE = rule("Rhi.c")                                 # pSD, nSD and EXTBlock around the poly


@dataclass
class Strip:
    body: Rect
    left: Rect          # Metal1 over the left head's contacts
    right: Rect
    outline: Rect       # implant and EXTBlock box


def rhigh_strip(drawer, x0, y0, length, width, implants=True):
    """Horizontal rhigh: PolyRes body of length x width between two contacted GatPoly heads.

    The implant box (pSD and nSD drawn identically, Rhi.b) and EXTBlock are left to the caller
    when implants is False, so that a row of strips can share one box.
    """
    length = snap_size(length, "rhigh body length")
    width = snap_size(width, "rhigh width")
    if width + 1e-9 < rule("Rhi.a"):
        raise ValueError(f"rhigh width {width} um is below Rhi.a ({rule('Rhi.a')} um)")
    if length + 1e-9 < rule("Rhi.f"):
        raise ValueError(f"rhigh body {length} um is shorter than Rhi.f ({rule('Rhi.f')} um)")
    head = RHIGH_HEAD
    body = Rect(x0 + head, y0, x0 + head + length, y0 + width)
    end = body.x2 + head
    drawer.rect(tech.POLYRES, body)
    drawer.box(tech.SALBLOCK, body.x1, y0 - rule("Sal.c"), body.x2, y0 + width + rule("Sal.c"))
    metals = []
    for x1 in (x0, body.x2):
        drawer.box(tech.GATPOLY, x1, y0, x1 + head, y0 + width)
        cx = x1 + rule("Cnt.d") + rule("Cnt.a") / 2 if x1 == x0 else x1 + rule("Rhi.d") + rule("Cnt.a") / 2
        c = rule("Cnt.a") / 2
        contacts(drawer, Rect(cx - c, y0 + rule("Cnt.d"), cx + c, y0 + width - rule("Cnt.d")))
        m = c + rule("M1.c1")
        metals.append(Rect(cx - m, y0 + rule("Cnt.d") - rule("M1.c1"), cx + m, y0 + width - rule("Cnt.d") + rule("M1.c1")))
        drawer.rect(tech.METAL1, metals[-1])
    outline = Rect(x0 - RHIGH_ENCLOSURE, y0 - rule("Sal.c"), end + RHIGH_ENCLOSURE, y0 + width + rule("Sal.c"))
    if implants:
        rhigh_implants(drawer, outline)
    return Strip(body, metals[0], metals[1], outline)


def rhigh_implants(drawer, r):
    for layer in (tech.PSD, tech.NSD, tech.EXTBLOCK):
        drawer.rect(layer, r)
