import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import devices as dv
from . import tech
from .devices import STACK_METALS, Rect, landing, on_grid, via_stack
from .tech import WIDE_RULES, rule


# GRID AND UNITS
def snap(value):
    return round(round(value / tech.GRID) * tech.GRID, 6)


def um(value):
    return round(value * tech.DBU, 6)


def to_box(r):
    return kdb.Box(dv.dbu(r.x1), dv.dbu(r.y1), dv.dbu(r.x2), dv.dbu(r.y2))


def to_rect(box):
    return Rect(um(box.left), um(box.bottom), um(box.right), um(box.top))


def corners(r):
    return [r.x1, r.y1, r.x2, r.y2]


# METAL RULES
MIN_WIDTH = {**dv.METAL_MIN_WIDTH, tech.TOPMETAL1: "TM1.a"}
MIN_SPACE = {tech.METAL1: "M1.b", tech.METAL2: "Mn.b", tech.METAL3: "Mn.b", tech.METAL4: "Mn.b",
             tech.METAL5: "Mn.b", tech.TOPMETAL1: "TM1.b"}


def min_width(metal):
    if metal not in MIN_WIDTH:
        raise ValueError(f"no width rule for {metal.name} here")
    return rule(MIN_WIDTH[metal])


def min_space(metal, width):
    """Space beside a long line of this width, with the wide-line rules that apply."""
    space = rule(MIN_SPACE[metal])
    for wide in WIDE_RULES:
        if metal in wide.metals and width > wide.wider_than + 1e-9:
            space = max(space, wide.space)
    return space


# TRACKS
class Tracks:
    """Named parallel tracks on one metal: y of each horizontal track, or x of each vertical one."""

    def __init__(self, metal, direction, width, positions):
        if direction not in ("horizontal", "vertical"):
            raise ValueError(f"tracks run horizontal or vertical, not {direction!r}")
        if metal not in MIN_SPACE:
            raise ValueError(f"no tracks on {metal.name}")
        if not isinstance(positions, dict) or not positions:
            raise ValueError("tracks need at least one named position")
        width = on_grid(width, f"{metal.name} track width")
        if width + 1e-9 < min_width(metal):
            raise ValueError(f"{metal.name} track width {width} um is below {MIN_WIDTH[metal]} "
                             f"({min_width(metal)} um)")
        on_grid(width / 2, f"{metal.name} track half width")
        self.metal = metal
        self.direction = direction
        self.width = width
        self.positions = {}
        for name, value in positions.items():
            if not isinstance(name, str) or not name:
                raise ValueError(f"track name {name!r} must be a non-empty string")
            self.positions[name] = on_grid(value, f"track {name}")

        # A via landing can be wider than the track, so the closest pair is held to both spaces.
        wide = min_space(metal, width)
        pad = max(width, landing(metal))
        base = rule(MIN_SPACE[metal])
        ordered = sorted(self.positions.items(), key=lambda item: item[1])
        for (a, ya), (b, yb) in zip(ordered, ordered[1:]):
            pitch = yb - ya
            if pitch - width + 1e-9 < wide:
                raise ValueError(f"{metal.name} tracks {a} and {b} are {pitch:.3f} um apart: "
                                 f"{width} um lines need {width + wide:.3f} um")
            if pitch - pad + 1e-9 < base:
                raise ValueError(f"{metal.name} tracks {a} and {b} are {pitch:.3f} um apart: "
                                 f"a {pad} um via landing needs {pad + base:.3f} um ({MIN_SPACE[metal]})")

    def __getitem__(self, name):
        if name not in self.positions:
            raise KeyError(f"no track named {name!r}; tracks are {', '.join(self.positions)}")
        return self.positions[name]

    def point(self, name, at):
        """The point at along-track coordinate at, as (x, y)."""
        return (at, self[name]) if self.direction == "horizontal" else (self[name], at)

    def draw(self, drawer, name, start, end):
        """The track's wire from start to end along it, square ends half a width beyond."""
        start, end = sorted((on_grid(start, "track start"), on_grid(end, "track end")))
        h = self.width / 2
        x1, y1 = self.point(name, start)
        x2, y2 = self.point(name, end)
        r = Rect(x1 - h, y1 - h, x2 + h, y2 + h)
        drawer.rect(self.metal, r)
        return r

    def pin(self, drawer, name, at, net):
        """A labelled square pin on the track at along-track coordinate at."""
        x, y = self.point(name, on_grid(at, "pin position"))
        h = self.width / 2
        r = Rect(x - h, y - h, x + h, y + h)
        dv.pin(drawer, self.metal, r, net)
        return r


@dataclass
class Route:
    wire: Rect
    metal: tech.Layer
    vias: list = field(default_factory=list)     # (x, y, bottom, top)


def route(drawer, pin, tracks, name, metal=None, width=None, at=None):
    """A straight wire from a pin across to a track, with via stacks where it changes metal.

    The wire leaves the pin's centre (or at, along the pin) at right angles to the track. It runs on
    the pin's metal unless metal says otherwise.
    """
    metal = pin.metal if metal is None else metal
    width = min_width(metal) if width is None else on_grid(width, "wire width")
    if width + 1e-9 < min_width(metal):
        raise ValueError(f"{metal.name} wire {width} um is below {MIN_WIDTH[metal]} ({min_width(metal)} um)")
    on_grid(width / 2, "wire half width")
    r = pin.rect
    if tracks.direction == "horizontal":
        x = snap(r.cx) if at is None else on_grid(at, "route position")
        if not r.x1 - 1e-9 <= x <= r.x2 + 1e-9:
            raise ValueError(f"x {x} is off the {pin.port} pin ({r.x1} to {r.x2})")
        start, end = (x, snap(r.cy)), (x, tracks[name])
    else:
        y = snap(r.cy) if at is None else on_grid(at, "route position")
        if not r.y1 - 1e-9 <= y <= r.y2 + 1e-9:
            raise ValueError(f"y {y} is off the {pin.port} pin ({r.y1} to {r.y2})")
        start, end = (snap(r.cx), y), (tracks[name], y)

    h = width / 2
    wire = Rect(min(start[0], end[0]) - h, min(start[1], end[1]) - h, max(start[0], end[0]) + h,
                max(start[1], end[1]) + h)
    drawer.rect(metal, wire)
    done = Route(wire, metal)
    level = STACK_METALS.index
    for (x, y), other in ((start, pin.metal), (end, tracks.metal)):
        if other != metal:
            bottom, top = sorted((other, metal), key=level)
            via_stack(drawer, x, y, bottom, top)
            done.vias.append((x, y, bottom, top))
    return done


def cross(drawer, tracks, name, other, other_name):
    """Via stack where a horizontal and a vertical track cross."""
    if {tracks.direction, other.direction} != {"horizontal", "vertical"}:
        raise ValueError("only a horizontal and a vertical track cross")
    if tracks.metal == other.metal:
        raise ValueError(f"tracks {name} and {other_name} are both on {tracks.metal.name}")
    horizontal, vertical = (tracks, other) if tracks.direction == "horizontal" else (other, tracks)
    y = horizontal[name if horizontal is tracks else other_name]
    x = vertical[other_name if horizontal is tracks else name]
    bottom, top = sorted((tracks.metal, other.metal), key=STACK_METALS.index)
    return via_stack(drawer, x, y, bottom, top)


# SUBCELLS
@dataclass
class Subcell:
    name: str
    cell: object
    ports: list
    promise: dict
    pins: dict      # port: [(metal, Rect)] in the subcell's own um


def read_pins(layout, cell, ports, name):
    """Pin rectangles of the cell's own shapes, each named by the one label inside it."""
    pins = {}
    for metal in tech.METALS:
        shapes = layout.find_layer(metal.layer, tech.PIN_DATATYPE)
        if shapes is None:
            continue
        labels = layout.find_layer(metal.layer, tech.LABEL_DATATYPE)
        texts = [] if labels is None else [s.text for s in cell.shapes(labels).each() if s.is_text()]
        for shape in cell.shapes(shapes).each():
            box = shape.bbox()
            if not (shape.is_box() or (shape.is_polygon() and shape.polygon.is_box())):
                raise ValueError(f"{name}: {metal.name} pin near {to_rect(box)} is not a rectangle")
            names = {t.string for t in texts if box.contains(kdb.Point(t.x, t.y))}
            if len(names) != 1:
                found = ", ".join(sorted(names)) or "none"
                raise ValueError(f"{name}: {metal.name} pin at {to_rect(box)} needs one label, has {found}")
            port = names.pop()
            if port not in ports:
                raise ValueError(f"{name}: pin {port!r} on {metal.name} is not one of its ports")
            pins.setdefault(port, []).append((metal, to_rect(box)))
    return pins


def subcell(drawer, name, cells):
    """The cell drawn once into the drawer's layout under its own name, from the caller's cell table; later calls
    share it."""
    if name in drawer.subcells:
        return drawer.subcells[name]
    if name not in cells:
        raise KeyError(f"unknown cell {name!r} to place")
    if drawer.layout.has_cell(name):
        raise ValueError(f"the layout already holds a cell named {name!r}")
    draw, _, ports = cells[name][:3]
    cell = drawer.layout.create_cell(name)
    inner = dv.Drawer(drawer.layout, cell)
    inner.subcells = drawer.subcells
    try:
        promise = draw(inner) or {}
        pins = read_pins(drawer.layout, cell, ports, name)
    except Exception:
        drawer.layout.delete_cell(cell.cell_index())
        raise
    drawer.subcells[name] = Subcell(name, cell, list(ports), promise, pins)
    return drawer.subcells[name]


# INSTANCES
@dataclass
class Pin:
    port: str
    net: str
    metal: tech.Layer
    rect: Rect


@dataclass
class Placed:
    name: str
    cell: str
    trans: kdb.Trans
    nets: dict
    pins: dict          # port: [Pin] in parent um
    bbox: Rect
    promise: dict       # the subcell's own, in its coordinates

    def pin(self, port):
        found = self.pins.get(port)
        if not found:
            raise KeyError(f"{self.name} has no port {port!r}")
        if len(found) != 1:
            raise ValueError(f"{self.name} port {port} has {len(found)} pin shapes; pick one from pins[{port!r}]")
        return found[0]

    def box(self, value):
        return to_rect(to_box(Rect(*value)).transformed(self.trans))

    def point(self, value):
        p = self.trans * kdb.Point(dv.dbu(value[0]), dv.dbu(value[1]))
        return [um(p.x), um(p.y)]


def orientation(mirror, rotation):
    """klayout's code: mirror about the x axis first, then rotate counter-clockwise."""
    if not isinstance(mirror, bool):
        raise ValueError(f"mirror must be True or False, not {mirror!r}")
    if not isinstance(rotation, (int, float)) or isinstance(rotation, bool) or not math.isfinite(rotation) \
            or rotation % 90 != 0:
        raise ValueError(f"rotation must be a multiple of 90 degrees, not {rotation!r}")
    return int(rotation // 90) % 4


def place(drawer, cell, x, y, mirror=False, rotation=0, name=None, nets=None, *, cells):
    """An instance of a library cell at (x, y) in the drawer's cell, with every port tied to a parent net."""
    if not isinstance(name, str) or not name:
        raise ValueError(f"an instance of {cell} needs a name")
    code = orientation(mirror, rotation)
    x, y = on_grid(x, f"{name} x"), on_grid(y, f"{name} y")
    if cell not in cells:
        raise KeyError(f"{name}: unknown cell {cell!r}")
    ports = cells[cell][2]
    if not isinstance(nets, dict):
        raise ValueError(f"{name}: nets must map each port of {cell} to a net")
    unknown = [port for port in nets if port not in ports]
    if unknown:
        raise ValueError(f"{name}: {cell} has no port {', '.join(map(str, unknown))}")
    unmapped = [port for port in ports if port not in nets]
    if unmapped:
        raise ValueError(f"{name}: port {', '.join(unmapped)} of {cell} not mapped to a net")
    bad = [port for port, net in nets.items() if not isinstance(net, str) or not net]
    if bad:
        raise ValueError(f"{name}: port {', '.join(bad)} mapped to no net name")

    sub = subcell(drawer, cell, cells)
    bare = [port for port in ports if port not in sub.pins]
    if bare:
        raise ValueError(f"{name}: {cell} has no pin shape for port {', '.join(bare)}")
    trans = kdb.Trans(code, mirror, dv.dbu(x), dv.dbu(y))
    drawer.cell.insert(kdb.CellInstArray(sub.cell.cell_index(), trans))
    pins = {port: [Pin(port, nets[port], metal, to_rect(to_box(r).transformed(trans))) for metal, r in sub.pins[port]]
            for port in ports}
    return Placed(name, cell, trans, dict(nets), pins, to_rect(sub.cell.bbox().transformed(trans)), sub.promise)


def expose(drawer, pin, net=None):
    """Labels an instance's pin in the drawer's cell, under the parent net unless net is given."""
    dv.pin(drawer, pin.metal, pin.rect, net or pin.net)
    return pin.rect


# PROMISE
def block_promise(instances, rings=(), wells=(), split=(), units=None, dummies=()):
    """The block's own rings and wells plus those of its instances, in its coordinates and net names.

    A net that is no port of the instance keeps its name behind the instance's, as XP1.net.
    """
    names = [placed.name for placed in instances]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise ValueError(f"instance name {', '.join(twice)} used twice")
    promise = {"rings": [dict(r) for r in rings], "wells": [dict(w) for w in wells],
               "split": [list(pair) for pair in split], "units": {k: list(v) for k, v in (units or {}).items()},
               "dummies": [list(box) for box in dummies]}

    for placed in instances:
        sub = placed.promise
        if not isinstance(sub, dict) or not isinstance(sub.get("rings"), list):
            raise ValueError(f"{placed.name}: {placed.cell} promises nothing about its rings")

        def rename(net):
            return placed.nets.get(net, f"{placed.name}.{net}")

        try:
            for ring in sub["rings"]:
                promise["rings"].append({"kind": ring["kind"], "net": rename(ring["net"]),
                                         "outer": corners(placed.box(ring["outer"]))})
            for well in sub.get("wells", []):
                promise["wells"].append({"net": rename(well["net"]), "row": f"{placed.name}.{well.get('row', '')}",
                                         "box": corners(placed.box(well["box"]))})
            for a, b in sub.get("split", []):
                if rename(a) == rename(b):
                    raise ValueError(f"{placed.name} ties {a} and {b} to {rename(a)}, so their n-wells cannot be split")
                promise["split"].append([rename(a), rename(b)])
            for capacitor, centres in sub.get("units", {}).items():
                promise["units"].setdefault(f"{placed.name}.{capacitor}", []).extend(
                    placed.point(centre) for centre in centres)
            for box in sub.get("dummies", []):
                promise["dummies"].append(corners(placed.box(box)))
        except (KeyError, TypeError) as error:
            raise ValueError(f"{placed.name}: the promise of {placed.cell} is garbled ({error!r})") from None

    # Instances that share body nets repeat a split; the check needs each pair once.
    seen = set()
    unique = []
    for pair in promise["split"]:
        key = tuple(sorted(pair))
        if key not in seen:
            seen.add(key)
            unique.append(pair)
    promise["split"] = unique
    for key in ("units", "dummies"):
        if not promise[key]:
            del promise[key]
    return promise
