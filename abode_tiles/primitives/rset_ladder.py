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
PORT = 0.30             # Metal2 straps and Metal3 tracks
NODE_GAP = 0.45         # node centre to the nearest rhigh head
ISLAND_GAP = 0.80       # force island to sense island, room for the node's via stack
TRACK_PITCH = 0.60
STRAP_PITCH = 0.60
RING_CLEARANCE = 0.60
EDGE_PITCH = 0.80       # Metal3 and Metal4 joins beyond the lines
HEAD_STEP = 0.60        # upper sub-row's gate head left of the lower one's
BUSES = ("fg", "sg", "setf", "sets", "tie")


def _plan(fingers, outer, inner):
    return [outer if i % 2 == 0 else inner for i in range(fingers + 1)]


def _kinds(spec):
    return {"nmos": ["nmos"], "pmos": ["pmos"], "tg": ["nmos", "pmos"]}[spec["kind"]]


class _Subrow:
    """Switch islands of one device kind with their straps on one side and their gate bar on the other."""

    def __init__(self, kind, tie, island_y, finger_w, upper):
        self.kind = kind
        self.tie = tie                  # net of the body ties
        self.island_y = island_y
        self.upper = upper              # straps above, gate bar below
        self.finger_w = finger_w
        if upper:
            self.bar_y = island_y - rows.BAR_GAP - rows.POLY_BAR / 2
            first = island_y + finger_w + STRAP_PITCH
            self.strap = {bus: first + k * STRAP_PITCH for k, bus in enumerate(BUSES)}
        else:
            self.bar_y = island_y + finger_w + rows.BAR_GAP + rows.POLY_BAR / 2
            self.strap = {bus: island_y - (len(BUSES) - k) * STRAP_PITCH for k, bus in enumerate(BUSES)}
        self.islands = []


class _Line:
    """One row of ladder nodes: switch sub-rows, gate tracks and rhigh strips, bottom to top."""

    def __init__(self, drawer, sizes, y0):
        self.drawer = drawer
        self.sizes = sizes
        self.spec = sizes["switch"]
        self.group_spec = sizes["group_switch"]
        finger_w = max(self.spec["finger_w"], self.group_spec["finger_w"])
        kinds = _kinds(self.spec)
        well = self.spec.get("well", "vdd")
        ties = {"nmos": "vss", "pmos": well}
        lower_y = y0 + len(BUSES) * STRAP_PITCH
        self.subrows = [_Subrow(kinds[0], ties[kinds[0]], lower_y, finger_w, upper=False)]
        self.tap_bar_y = self.subrows[0].bar_y + 0.45
        top = self.tap_bar_y + PORT / 2
        if len(kinds) > 1:
            upper_y = self.tap_bar_y + 0.45 + rows.POLY_BAR / 2 + rows.BAR_GAP
            self.subrows.append(_Subrow(kinds[1], ties[kinds[1]], upper_y, finger_w, upper=True))
            top = self.subrows[1].strap["tie"] + PORT / 2
        count = sizes["per_group"] * len(kinds)
        self.track_y = [top + (k + 1) * TRACK_PITCH for k in range(count)]
        self.strip_y = self.track_y[-1] + 0.75
        self.top = self.strip_y + sizes["width"] + rule("Sal.c")
        self.vias1 = []
        self.vias2 = []
        self.strap_spans = {}
        self.x_min = self.x_max = None
        self.wells = []

    def _span(self, x1, x2):
        self.x_min = x1 if self.x_min is None else min(self.x_min, x1)
        self.x_max = x2 if self.x_max is None else max(self.x_max, x2)

    def _strap(self, key, x):
        a, b = self.strap_spans.get(key, (x, x))
        self.strap_spans[key] = (min(a, x), max(b, x))

    def _island(self, sub, x0, spec, outer, inner, buses):
        """Switch fingers from x0; nets in buses go to their straps, the others to the tap bar."""
        drawer = self.drawer
        row = dv.mos_row(drawer, sub.kind, spec["finger_w"], spec["l"], ["g"] * spec["fingers"],
                         _plan(spec["fingers"], outer, inner), x0=x0, y0=sub.island_y)
        for i, net in enumerate(row.column_nets):
            key = buses.get(net)
            if key is not None:
                y = sub.strap[key[0]]
                end = y + (1 if sub.upper else -1) * (rule("V1.a") / 2 + rule("V1.c1"))
                dv.sd_metal(drawer, row, i, min(end, row.activ.y1), max(end, row.activ.y2))
                self.vias1.append((row.columns[i], y))
                self._strap((sub.strap[key[0]], key[1], key[0]), row.columns[i])
            else:
                edge = self.tap_bar_y + (PORT / 2 if not sub.upper else -PORT / 2)
                dv.sd_metal(drawer, row, i, min(edge, row.activ.y1), max(edge, row.activ.y2))
        for i in range(len(row.gates)):
            dv.gate_extension(drawer, row, i, sub.bar_y)
        sub.islands.append(row)
        return row

    def _gate(self, sub, x_head, x_end):
        drawer = self.drawer
        half = rows.POLY_BAR / 2
        drawer.box(tech.GATPOLY, x_head - dv.GATE_HEAD / 2, sub.bar_y - half, x_end, sub.bar_y + half)
        dv.gate_head(drawer, x_head, sub.bar_y)

    def _body_tie(self, sub, x):
        tie = Rect(x, sub.island_y, x + dv.TAP_WIDTH, sub.island_y + sub.finger_w)
        dv.tap(self.drawer, "ntap" if sub.kind == "pmos" else "ptap", tie, well=False)
        y = sub.strap["tie"]
        end = y + (1 if sub.upper else -1) * (rule("V1.a") / 2 + rule("V1.c1"))
        self.drawer.box(tech.METAL1, tie.cx - 0.11, min(end, tie.y1), tie.cx + 0.11, max(end, tie.y2))
        self.vias1.append((tie.cx, y))
        self._strap((y, None, "tie"), tie.cx)
        return tie

    def _implant(self, sub, force, sense):
        """One pSD box over a PMOS pair of islands, so that the gap between them leaves no notch."""
        if sub.kind == "pmos":
            self.drawer.rect(tech.PSD, Rect(force.activ.x1, sub.island_y, sense.activ.x2,
                                            sub.island_y + sub.finger_w).grown(rule("pSD.i")))

    def _riser(self, x, y_from, track):
        self.drawer.box(tech.METAL1, x - 0.11, y_from, x + 0.11, track + rule("V1.a") / 2 + rule("V1.c1"))
        self.vias2.append((x, track))

    def tap_column(self, x, group, select):
        """Force and sense switches of the tap whose node stands at x, in every sub-row."""
        spec = self.spec
        length = rows.island_length(spec["fingers"], spec["l"])
        right = x
        for n, sub in enumerate(self.subrows):
            force = self._island(sub, x - ISLAND_GAP / 2 - length, spec, "fg", "t", {"fg": ("fg", group)})
            sense = self._island(sub, x + ISLAND_GAP / 2, spec, "sg", "t", {"sg": ("sg", group)})
            x_head = force.activ.x1 - 0.45 - n * HEAD_STEP
            self._gate(sub, x_head, sense.gates[-1] + spec["l"] / 2)
            self._riser(x_head, sub.bar_y, self.track_y[select + n * self.sizes["per_group"]])
            tie = self._body_tie(sub, sense.activ.x2 + 0.4)
            self._implant(sub, force, sense)
            self._span(x_head - dv.GATE_HEAD / 2, tie.x2)
            right = tie.x2
        inner = [c for sub in self.subrows for row in sub.islands[-2:] for c, net in zip(row.columns, row.column_nets)
                 if net == "t"]
        self.drawer.box(tech.METAL1, min(inner) - 0.11, self.tap_bar_y - PORT / 2, max(inner) + 0.11,
                   self.tap_bar_y + PORT / 2)
        return right

    def group_column(self, x_left, group):
        """Force and sense group switches from x_left; returns the gate heads and the right edge."""
        spec = self.group_spec
        heads = []
        right = x_left
        x_head0 = x_left + dv.GATE_HEAD / 2 + (len(self.subrows) - 1) * HEAD_STEP
        for n, sub in enumerate(self.subrows):
            x_head = x_head0 - n * HEAD_STEP
            force = self._island(sub, x_head0 + 0.45, spec, "setf", "fg",
                                 {"setf": ("setf", None), "fg": ("fg", group)})
            sense = self._island(sub, force.activ.x2 + ISLAND_GAP, spec, "sets", "sg",
                                 {"sets": ("sets", None), "sg": ("sg", group)})
            self._gate(sub, x_head, sense.gates[-1] + spec["l"] / 2)
            self._implant(sub, force, sense)
            heads.append((x_head, sub.bar_y))
            tie = self._body_tie(sub, sense.activ.x2 + 0.4)
            right = max(right, tie.x2)
        if len(self.subrows) > 1:
            for k, bus in enumerate(("fg", "sg")):
                xj = right + 0.6 + k * EDGE_PITCH
                ys = [sub.strap[bus] for sub in self.subrows]
                for y in ys:
                    self._strap((y, group, bus), xj + rows.JUMPER_W / 2)
                rows.jumper(self.drawer, xj, ys)
            right += 0.6 + EDGE_PITCH + rows.JUMPER_W
        self._span(x_left, right)
        return heads, right

    @staticmethod
    def group_width(spec, subrows):
        width = dv.GATE_HEAD + (subrows - 1) * HEAD_STEP + 0.45 + 2 * rows.island_length(spec["fingers"], spec["l"]) + \
            ISLAND_GAP + 0.4 + dv.TAP_WIDTH
        return width + (0.6 + EDGE_PITCH + rows.JUMPER_W if subrows > 1 else 0.0)

    def node(self, x):
        """Via stacks at the tap bar and at the strip row, joined on Metal4."""
        dv.via_stack(self.drawer, x, self.tap_bar_y, tech.METAL1, tech.METAL4)
        y1 = self.tap_bar_y
        y2 = self.strip_y + self.sizes["width"] / 2
        dv.via_stack(self.drawer, x, y2, tech.METAL1, tech.METAL4)
        self.drawer.box(tech.METAL4, x - PORT / 2, y1 - PORT / 2, x + PORT / 2, y2 + PORT / 2)

    def strip(self, xa, xb, length):
        """rhigh strip between the nodes at xa and xb, with Metal1 to both."""
        a, b = min(xa, xb), max(xa, xb)
        width = self.sizes["width"]
        strip = dv.rhigh_strip(self.drawer, a + NODE_GAP, self.strip_y, length, width, implants=False)
        if strip.right.x2 + NODE_GAP - PORT / 2 > b + 1e-9:
            raise ValueError(f"rhigh strip of {length} um does not fit between nodes {b - a:.2f} um apart")
        self.drawer.box(tech.METAL1, a - dv.LANDING / 2, strip.left.y1, strip.left.x2, strip.left.y2)
        self.drawer.box(tech.METAL1, strip.right.x1, strip.right.y1, b + dv.LANDING / 2, strip.right.y2)
        self._span(a - dv.LANDING / 2, b + dv.LANDING / 2)
        return strip

    def finish(self, x1, x2):
        """Straps, cuts, the rhigh implant box and the n-well of a PMOS sub-row."""
        drawer = self.drawer
        for (y, group, bus), (a, b) in self.strap_spans.items():
            if group is None:
                a, b = min(a, x1), max(b, x2)
            drawer.box(tech.METAL2, a - 0.3, y - PORT / 2, b + 0.3, y + PORT / 2)
        cut = rule("V1.a") / 2
        for x, y in self.vias1:
            drawer.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
        for x, y in self.vias2:
            drawer.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)
            drawer.box(tech.METAL2, x - dv.LANDING / 2, y - dv.LANDING / 2, x + dv.LANDING / 2, y + dv.LANDING / 2)
            drawer.box(tech.VIA2, x - cut, y - cut, x + cut, y + cut)
        dv.rhigh_implants(drawer, Rect(self.x_min, self.strip_y - rule("Sal.c"), self.x_max, self.top))
        for sub in self.subrows:
            if sub.kind != "pmos":
                continue
            activ = [row.activ for row in sub.islands]
            well = Rect(min(r.x1 for r in activ), sub.island_y, max(r.x2 for r in activ) + 0.4 + dv.TAP_WIDTH,
                        sub.island_y + sub.finger_w).grown(rule("NW.c"))
            drawer.box(tech.NWELL, well.x1, well.y1, well.x2, well.y2)
            self.wells.append((sub.tie, well))


def _extents(spec, subrows):
    length = rows.island_length(spec["fingers"], spec["l"])
    left = ISLAND_GAP / 2 + length + 0.45 + (subrows - 1) * HEAD_STEP + dv.GATE_HEAD / 2
    right = ISLAND_GAP / 2 + length + 0.4 + dv.TAP_WIDTH
    return left, right


def layout(drawer, sizes):
    if sizes["switch"]["kind"] != sizes["group_switch"]["kind"]:
        raise NotImplementedError("tap and group switches must be of one kind in the ladder layout")
    per_group = sizes["per_group"]
    taps = per_group * sizes["groups"]
    half = taps // 2
    subrows = len(_kinds(sizes["switch"]))
    left, right = _extents(sizes["switch"], subrows)
    longest = max(sizes["base"] + sizes["strips"])
    pitch = max(2 * NODE_GAP + 2 * dv.RHIGH_HEAD + longest + 0.1, left + right + 0.6)
    pitch = math.ceil(pitch / 0.1 - 1e-6) * 0.1
    group_width = _Line.group_width(sizes["group_switch"], subrows)
    gate_heads = {}

    # line A: base strips, then taps 0 to half - 1, left to right
    line_a = _Line(drawer, sizes, 0.0)
    nodes_a = ["ref"] + [f"b{k}" for k in range(1, len(sizes["base"]))] + [f"t{t}" for t in range(half)]
    lengths_a = sizes["base"] + sizes["strips"][:half - 1]
    x = 0.0
    places = {}
    for node in nodes_a:
        places[node] = x
        if node.startswith("t"):
            t = int(node[1:])
            line_a.tap_column(x, t // per_group, t % per_group)
            line_a.node(x)
            if t % per_group == per_group - 1:
                gate_heads[t // per_group], x_end = line_a.group_column(x + right + 0.6, t // per_group)
                x = x_end + 0.6 + left
                continue
        x += pitch
    for (na, nb), length in zip(zip(nodes_a, nodes_a[1:]), lengths_a):
        line_a.strip(places[na], places[nb], length)

    # line B: taps half to taps - 1, right to left above line A
    line_b = _Line(drawer, sizes, line_a.top + 1.0)
    nodes_b = [f"t{t}" for t in range(half - 1, taps)]
    lengths_b = sizes["strips"][half - 1:]
    x = places[f"t{half - 1}"]
    places_b = {}
    for node in nodes_b:
        t = int(node[1:])
        places_b[node] = x
        if t == half - 1:
            dv.via_stack(drawer, x, line_b.strip_y + sizes["width"] / 2, tech.METAL1, tech.METAL4)
            drawer.box(tech.METAL4, x - PORT / 2, line_a.strip_y, x + PORT / 2, line_b.strip_y + sizes["width"])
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
    edge = [("setf", "setf"), ("sets", "sets")] + [(sub.tie, ("tie", n)) for n, sub in enumerate(line_a.subrows)]
    for n, (net, bus) in enumerate(edge):
        xj = x2 + 0.3 + (n + 1) * EDGE_PITCH
        ys = []
        for line in (line_a, line_b):
            for sub in line.subrows:
                if isinstance(bus, tuple) and sub is not line.subrows[bus[1]]:
                    continue
                y = sub.strap[bus[0] if isinstance(bus, tuple) else bus]
                drawer.box(tech.METAL2, x2, y - PORT / 2, xj + 0.25, y + PORT / 2)
                ys.append(y)
        rows.jumper(drawer, xj, ys)
        joins[net] = (xj, min(ys))
    for k, track in enumerate(line_a.track_y):
        xj = x1 - (k + 1) * EDGE_PITCH
        ys = [line.track_y[k] for line in (line_a, line_b)]
        for line, y in zip((line_a, line_b), ys):
            xs = [x for x, yy in line.vias2 if abs(yy - y) < 1e-9]
            drawer.box(tech.METAL3, xj - 0.25, y - PORT / 2, max(xs) + 0.25, y + PORT / 2)
            drawer.box(tech.VIA3, xj - cut, y - cut, xj + cut, y + cut)
        drawer.box(tech.METAL4, xj - PORT / 2, ys[0] - PORT / 2, xj + PORT / 2, ys[1] + PORT / 2)
        suffix = "b" if k >= per_group else ""
        joins[f"gl{k % per_group}{suffix}"] = (xj, ys[0])

    # guard ring
    box = drawer.cell.dbbox()
    inner = Rect(box.left, box.bottom, box.right, box.top).grown(RING_CLEARANCE)
    outer = inner.grown(dv.TAP_WIDTH)
    dv.ring(drawer, "ptap", outer)
    if "vss" in joins:
        xj, y = joins["vss"]
        drawer.box(tech.METAL2, outer.x1, y - PORT / 2, x1, y + PORT / 2)
        drawer.box(tech.VIA1, outer.x1 + dv.TAP_WIDTH / 2 - cut, y - cut, outer.x1 + dv.TAP_WIDTH / 2 + cut, y + cut)

    # pins
    half_port = PORT / 2
    dv.pin(drawer, tech.METAL1, Rect(places["ref"] - half_port, line_a.strip_y + 0.1, places["ref"] + half_port,
                                line_a.strip_y + sizes["width"] - 0.1), "ref")
    for net, (xj, y) in joins.items():
        if net == "vss":
            continue
        metal = tech.METAL4 if net.startswith("gl") else tech.METAL3
        dv.pin(drawer, metal, Rect(xj - half_port, y - half_port, xj + half_port, y + half_port), net)
    for group, heads in gate_heads.items():
        for n, (xh, yh) in enumerate(heads):
            m = dv.HEAD_METAL / 2
            dv.pin(drawer, tech.METAL1, Rect(xh - m, yh - m, xh + m, yh + m), f"gh{group}{'b' if n else ''}")
    dv.pin(drawer, tech.METAL1, Rect(outer.x1, outer.y1, outer.x1 + dv.TAP_WIDTH, outer.y1 + dv.TAP_WIDTH), "vss")
    wells = [{"net": net, "row": name, "box": [w.x1, w.y1, w.x2, w.y2]}
             for name, line in (("A", line_a), ("B", line_b)) for net, w in line.wells]
    return {"rings": [{"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}],
            "wells": wells, "split": []}


def _cell(variant):
    name = NAMES[variant]
    return name, (lambda drawer: layout(drawer, rset.rset_ladder(variant)), lambda: schematic(variant),
                  rset.ports(rset.rset_ladder(variant)), {"rings": [("ptap", "vss")], "split": []})


CELLS = dict(_cell(variant) for variant in NAMES)
