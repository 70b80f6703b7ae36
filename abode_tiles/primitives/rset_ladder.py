"""Segmented rhigh ladder with two-level force and sense muxes at the selected tap."""

import math

from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..sizing import rset
from ..tech import rule
from . import rows
from .render import render

NAMES = {"slave": "rset_ladder", "master": "rset_ladder_m"}


def switch_devices(spec, gate):
    """The transistors of one switch: (tag, gate, body, model) for each."""
    devices = []
    if spec["kind"] in ("nmos", "tg"):
        devices.append({"tag": "N", "gate": gate, "body": "vss", "model": "sg13_lv_nmos"})
    if spec["kind"] in ("pmos", "tg"):
        devices.append({"tag": "P", "gate": gate + "b" if spec["kind"] == "tg" else gate, "body": spec["well"],
                        "model": "sg13_lv_pmos"})
    return devices


def schematic(variant="slave", sizes=None):
    sizes = sizes or rset.rset_ladder(variant)
    return render("rset_ladder.spice.j2", name=NAMES[sizes["variant"]], ports=rset.ports(sizes),
                  switch_devices=switch_devices, **sizes)


# LAYOUT
PORT = 0.30             # Metal1 node verticals, Metal2 straps and Metal3 tracks
NODE_GAP = 0.45         # node vertical centre to the nearest rhigh head
ISLAND_GAP = 0.50       # force island to sense island; their pSD boxes merge
TRACK_PITCH = 0.60
STRAP_PITCH = 0.60
RING_CLEARANCE = 0.60
EDGE_PITCH = 0.80       # Metal3 and Metal4 joins beyond the lines


def _island_length(fingers, l):
    return 2 * (rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")) + fingers * l + (fingers - 1) * (
        2 * rule("Cnt.f") + rule("Cnt.a"))


def _plan(fingers, outer, inner):
    return [outer if i % 2 == 0 else inner for i in range(fingers + 1)]


class _Line:
    """One row of ladder nodes: straps, switch islands, gate tracks and rhigh strips, bottom to top."""

    def __init__(self, d, sizes, y0):
        self.d = d
        self.sizes = sizes
        self.spec = sizes["switch"]
        self.group_spec = sizes["group_switch"]
        self.kind = self.spec["kind"]
        self.y0 = y0
        self.strap = {"fg": y0, "sg": y0 + STRAP_PITCH, "setf": y0 + 2 * STRAP_PITCH, "sets": y0 + 3 * STRAP_PITCH,
                      "well": y0 + 4 * STRAP_PITCH}
        self.island_y = y0 + 4 * STRAP_PITCH + STRAP_PITCH
        fw = max(self.spec["finger_w"], self.group_spec["finger_w"])
        self.bar_y = self.island_y + fw + rows.BAR_GAP + rows.POLY_BAR / 2
        self.tap_bar_y = self.bar_y + 0.45
        self.track_y = [self.tap_bar_y + (k + 1) * TRACK_PITCH for k in range(sizes["per_group"])]
        self.strip_y = self.track_y[-1] + 0.75
        self.top = self.strip_y + sizes["width"] + rule("Sal.c")
        self.vias1 = []
        self.vias2 = []
        self.strap_spans = {}
        self.islands = []
        self.x_min = self.x_max = None
        self.well = None

    def _span(self, x1, x2):
        self.x_min = x1 if self.x_min is None else min(self.x_min, x1)
        self.x_max = x2 if self.x_max is None else max(self.x_max, x2)

    def _strap(self, key, x):
        a, b = self.strap_spans.get(key, (x, x))
        self.strap_spans[key] = (min(a, x), max(b, x))

    def _island(self, x0, spec, outer, inner, down):
        """Switch fingers from x0; nets in down go to their straps, the others up to the tap bar."""
        d = self.d
        row = dv.mos_row(d, spec["kind"], spec["finger_w"], spec["l"], ["g"] * spec["fingers"],
                         _plan(spec["fingers"], outer, inner), x0=x0, y0=self.island_y)
        for i, net in enumerate(row.column_nets):
            key = down.get(net)
            if key is not None:
                y = self.strap[key[0]]
                dv.sd_metal(d, row, i, y - rule("V1.a") / 2 - rule("V1.c1"), row.activ.y2)
                self.vias1.append((row.columns[i], y))
                self._strap(key, row.columns[i])
            else:
                dv.sd_metal(d, row, i, row.activ.y1, self.tap_bar_y + PORT / 2)
        for i in range(len(row.gates)):
            dv.gate_extension(d, row, i, self.bar_y)
        self.islands.append(row)
        return row

    def _gate(self, x_head, x_end, l):
        """Poly bar from the head at x_head over the fingers up to x_end, with its contact."""
        d = self.d
        half = rows.POLY_BAR / 2
        d.box(tech.GATPOLY, x_head - dv.GATE_HEAD / 2, self.bar_y - half, x_end, self.bar_y + half)
        dv.gate_head(d, x_head, self.bar_y)

    def _body_tap(self, x):
        """Well tie (PMOS) or substrate tie (NMOS) beside the islands, down to its strap."""
        tap = Rect(x, self.island_y, x + dv.TAP_WIDTH, self.island_y + self.spec["finger_w"])
        dv.tap(self.d, "ntap" if self.kind == "pmos" else "ptap", tap, well=False)
        y = self.strap["well"]
        self.d.box(tech.METAL1, tap.cx - 0.11, y - rule("V1.a") / 2 - rule("V1.c1"), tap.cx + 0.11, tap.y2)
        self.vias1.append((tap.cx, y))
        self._strap(("well", None), tap.cx)
        return tap

    def tap_column(self, x, group, select):
        """Force and sense switches of the tap whose node vertical stands at x."""
        spec = self.spec
        length = _island_length(spec["fingers"], spec["l"])
        force = self._island(x - ISLAND_GAP / 2 - length, spec, "fg", "t", {"fg": ("fg", group)})
        sense = self._island(x + ISLAND_GAP / 2, spec, "sg", "t", {"sg": ("sg", group)})
        inner = [c for row in (force, sense) for c, net in zip(row.columns, row.column_nets) if net == "t"]
        self.d.box(tech.METAL1, min(inner) - 0.11, self.tap_bar_y - PORT / 2, max(inner) + 0.11,
                   self.tap_bar_y + PORT / 2)
        x_head = force.activ.x1 - 0.45
        self._gate(x_head, sense.gates[-1] + spec["l"] / 2, spec["l"])
        track = self.track_y[select]
        self.d.box(tech.METAL1, x_head - 0.11, self.bar_y, x_head + 0.11, track + rule("V1.a") / 2 + rule("V1.c1"))
        self.vias2.append((x_head, track))
        tap = self._body_tap(sense.activ.x2 + 0.4)
        self._span(x_head - dv.GATE_HEAD / 2, tap.x2)
        return (x_head, track)

    def group_column(self, x_left, group):
        """Force and sense group switches from x_left; returns the gate head and the right edge."""
        spec = self.group_spec
        length = _island_length(spec["fingers"], spec["l"])
        x_head = x_left + dv.GATE_HEAD / 2
        force = self._island(x_head + 0.45, spec, "setf", "fg", {"setf": ("setf", None), "fg": ("fg", group)})
        sense = self._island(force.activ.x2 + ISLAND_GAP, spec, "sets", "sg", {"sets": ("sets", None), "sg": ("sg", group)})
        self._gate(x_head, sense.gates[-1] + spec["l"] / 2, spec["l"])
        tap = self._body_tap(sense.activ.x2 + 0.4)
        self._span(x_left, tap.x2)
        return (x_head, self.bar_y), tap.x2

    @staticmethod
    def group_width(spec):
        return dv.GATE_HEAD + 0.45 + 2 * _island_length(spec["fingers"], spec["l"]) + ISLAND_GAP + 0.4 + \
            dv.TAP_WIDTH + 1.0

    def node(self, x, top=None):
        """Metal1 node vertical from the tap bar (or the strip row alone) up to the strip row."""
        y1 = self.tap_bar_y - PORT / 2 if top is None else top
        self.d.box(tech.METAL1, x - PORT / 2, y1, x + PORT / 2, self.strip_y + self.sizes["width"])

    def strip(self, xa, xb, length):
        """rhigh strip between the node verticals at xa and xb, with Metal1 to both."""
        a, b = min(xa, xb), max(xa, xb)
        width = self.sizes["width"]
        strip = dv.rhigh_strip(self.d, a + NODE_GAP, self.strip_y, length, width, implants=False)
        if strip.right.x2 + NODE_GAP - PORT / 2 > b + 1e-9:
            raise ValueError(f"rhigh strip of {length} um does not fit between nodes {b - a:.2f} um apart")
        self.d.box(tech.METAL1, a, strip.left.y1, strip.left.x2, strip.left.y2)
        self.d.box(tech.METAL1, strip.right.x1, strip.right.y1, b, strip.right.y2)
        self._span(a - PORT / 2, b + PORT / 2)
        return strip

    def finish(self, x1, x2):
        """Straps, cuts, the rhigh implant box and, for PMOS switches, the n-well."""
        d = self.d
        for (bus, group), (a, b) in self.strap_spans.items():
            if group is None:
                a, b = min(a, x1), max(b, x2)
            y = self.strap[bus]
            d.box(tech.METAL2, a - 0.3, y - PORT / 2, b + 0.3, y + PORT / 2)
        cut = rule("V1.a") / 2
        for x, y in self.vias1:
            d.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
        for x, y in self.vias2:
            d.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
            d.box(tech.METAL2, x - dv.LANDING / 2, y - dv.LANDING / 2, x + dv.LANDING / 2, y + dv.LANDING / 2)
            d.box(tech.VIA2, x - cut, y - cut, x + cut, y + cut)
        implant = Rect(self.x_min, self.strip_y - rule("Sal.c"), self.x_max, self.top)
        dv.rhigh_implants(d, implant)
        if self.kind == "pmos":
            activ = [row.activ for row in self.islands]
            well = Rect(min(r.x1 for r in activ), self.island_y, max(r.x2 for r in activ) + 0.4 + dv.TAP_WIDTH,
                        self.island_y + max(r.y2 - r.y1 for r in activ)).grown(rule("NW.c"))
            d.box(tech.NWELL, well.x1, well.y1, well.x2, well.y2)
            self.well = well


def _extents(spec):
    length = _island_length(spec["fingers"], spec["l"])
    left = ISLAND_GAP / 2 + length + 0.45 + dv.GATE_HEAD / 2
    right = ISLAND_GAP / 2 + length + 0.4 + dv.TAP_WIDTH
    return left, right


def layout(d, sizes):
    if sizes["switch"]["kind"] == "tg" or sizes["group_switch"]["kind"] == "tg":
        raise NotImplementedError("the ladder layout draws NMOS or PMOS switches, not transmission gates")
    if sizes["switch"]["kind"] != sizes["group_switch"]["kind"]:
        raise NotImplementedError("tap and group switches must be of one kind in the ladder layout")
    per_group, groups = sizes["per_group"], sizes["groups"]
    taps = per_group * groups
    half = taps // 2
    left, right = _extents(sizes["switch"])
    longest = max(sizes["base"] + sizes["strips"])
    pitch = max(2 * NODE_GAP + 2 * dv.RHIGH_HEAD + longest + 0.1, left + right + 0.6)
    pitch = math.ceil(pitch / 0.1 - 1e-6) * 0.1
    group_width = _Line.group_width(sizes["group_switch"])

    # line A: base strips, then taps 0 to half - 1, left to right
    line_a = _Line(d, sizes, 0.0)
    nodes_a = ["ref"] + [f"b{k}" for k in range(1, len(sizes["base"]))] + [f"t{t}" for t in range(half)]
    lengths_a = sizes["base"] + sizes["strips"][:half - 1]
    x = 0.0
    places = {}
    gate_heads = {}
    for node in nodes_a:
        places[node] = x
        if node.startswith("t"):
            t = int(node[1:])
            line_a.tap_column(x, t // per_group, t % per_group)
            line_a.node(x)
            if t % per_group == per_group - 1:
                x_left = x + right + 0.6
                gate_heads[t // per_group], x_end = line_a.group_column(x_left, t // per_group)
                x = x_end + 0.6 + left
                continue
        else:
            line_a.node(x, top=line_a.strip_y)
        x += pitch
    for (na, nb), length in zip(zip(nodes_a, nodes_a[1:]), lengths_a):
        line_a.strip(places[na], places[nb], length)

    # line B: taps half to taps - 1, right to left above line A
    line_b = _Line(d, sizes, line_a.top + 1.0)
    nodes_b = [f"t{t}" for t in range(half - 1, taps)]
    lengths_b = sizes["strips"][half - 1:]
    x = places[f"t{half - 1}"]
    places_b = {}
    for node in nodes_b:
        t = int(node[1:])
        places_b[node] = x
        if t == half - 1:
            d.box(tech.METAL1, x - PORT / 2, line_a.strip_y, x + PORT / 2, line_b.strip_y + sizes["width"])
        else:
            line_b.tap_column(x, t // per_group, t % per_group)
            line_b.node(x)
            if t % per_group == per_group - 1:
                x_left = x - left - 0.6 - group_width
                gate_heads[t // per_group], _ = line_b.group_column(x_left, t // per_group)
                x = x_left - 0.6 - right
                continue
        x -= pitch
    for (na, nb), length in zip(zip(nodes_b, nodes_b[1:]), lengths_b):
        line_b.strip(places_b[na], places_b[nb], length)

    # straps, cuts, implants and wells
    x1 = min(line_a.x_min, line_b.x_min)
    x2 = max(line_a.x_max, line_b.x_max)
    for line in (line_a, line_b):
        line.finish(x1, x2)

    # joins between the lines
    cut = rule("V1.a") / 2
    joins = {}
    for n, bus in enumerate(("setf", "sets", "well")):
        xj = x2 + (n + 1) * EDGE_PITCH
        ys = [line.strap[bus] for line in (line_a, line_b)]
        for y in ys:
            d.box(tech.METAL2, x2, y - PORT / 2, xj + 0.25, y + PORT / 2)
        rows.jumper(d, xj, ys)
        joins[bus] = (xj, ys[0])
    for k in range(per_group):
        xj = x1 - (k + 1) * EDGE_PITCH
        ys = [line.track_y[k] for line in (line_a, line_b)]
        for line, y in zip((line_a, line_b), ys):
            xs = [x for x, yy in line.vias2 if abs(yy - y) < 1e-9]
            d.box(tech.METAL3, xj - 0.25, y - PORT / 2, max(xs) + 0.25, y + PORT / 2)
            d.box(tech.VIA3, xj - cut, y - cut, xj + cut, y + cut)
        d.box(tech.METAL4, xj - PORT / 2, ys[0] - PORT / 2, xj + PORT / 2, ys[1] + PORT / 2)
        joins[f"gl{k}"] = (xj, ys[0])

    # guard ring
    box = d.cell.dbbox()
    inner = Rect(box.left, box.bottom, box.right, box.top).grown(RING_CLEARANCE)
    outer = inner.grown(dv.TAP_WIDTH)
    dv.ring(d, "ptap", outer)
    well_net = "vss" if sizes["switch"]["kind"] == "nmos" else sizes["switch"]["well"]
    if well_net == "vss":
        y = line_a.strap["well"]
        d.box(tech.METAL2, outer.x1, y - PORT / 2, x1, y + PORT / 2)
        d.box(tech.VIA1, outer.x1 + dv.TAP_WIDTH / 2 - cut, y - cut, outer.x1 + dv.TAP_WIDTH / 2 + cut, y + cut)

    # pins
    half_port = PORT / 2
    dv.pin(d, tech.METAL1, Rect(places["ref"] - half_port, line_a.strip_y, places["ref"] + half_port,
                                line_a.strip_y + sizes["width"]), "ref")
    for net, bus in (("setf", "setf"), ("sets", "sets"), (well_net, "well")):
        if net == "vss":
            continue
        xj, y = joins[bus]
        dv.pin(d, tech.METAL3, Rect(xj - half_port, y - half_port, xj + half_port, y + half_port), net)
    for k in range(per_group):
        xj, y = joins[f"gl{k}"]
        dv.pin(d, tech.METAL4, Rect(xj - half_port, y - half_port, xj + half_port, y + half_port), f"gl{k}")
    for group, (xh, yh) in gate_heads.items():
        m = dv.HEAD_METAL / 2
        dv.pin(d, tech.METAL1, Rect(xh - m, yh - m, xh + m, yh + m), f"gh{group}")
    dv.pin(d, tech.METAL1, Rect(outer.x1, outer.y1, outer.x1 + dv.TAP_WIDTH, outer.y1 + dv.TAP_WIDTH), "vss")
    return {"rings": [{"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}],
            "wells": [{"net": well_net, "row": name, "box": [w.x1, w.y1, w.x2, w.y2]}
                      for name, w in (("A", line_a.well), ("B", line_b.well)) if w is not None],
            "split": []}


def _cell(variant):
    name = NAMES[variant]
    return name, (lambda d: layout(d, rset.rset_ladder(variant)), lambda: schematic(variant),
                  rset.ports(rset.rset_ladder(variant)))


CELLS = dict(_cell(variant) for variant in NAMES)
