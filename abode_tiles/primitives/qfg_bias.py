from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..sizing import cells
from ..tech import rule
from . import rows
from .render import render

NAME = "qfg_bias"
PORTS = ["qfg", "wake", "vq", "vdd", "vss"]
CONNECTIONS = ("diode", "channel", "gate")


def schematic(sizes=None):
    sizes = sizes or cells.qfg_bias()
    sink = sizes["sink"]
    kind, connection, stack = sink["kind"], sink["connection"], sink["stack"]
    if kind not in ("pmos", "nmos") or connection not in CONNECTIONS:
        raise ValueError(f"qfg_bias sink must be a pmos or nmos in one of {CONNECTIONS}, got {sink!r}")
    if not isinstance(stack, int) or isinstance(stack, bool) or stack < 1:
        raise ValueError(f"qfg_bias sink stack must be a whole number of devices, got {stack!r}")

    # A diode stack conducts from each upper node to the next lower one, gate on the lower node (PMOS)
    # or the upper node (NMOS). A channel sink has its source, drain and well on the upper node and
    # its gate on the lower one, a gate sink the reverse, so both carry only gate current.
    nodes = ["qfg"] + [f"n{k}" for k in range(1, stack)] + [sink["bottom"]]
    devices = []
    for k, (upper, lower) in enumerate(zip(nodes, nodes[1:]), start=1):
        if connection == "channel":
            terminals = dict(d=upper, g=lower, s=upper, b=upper)
        elif connection == "gate":
            terminals = dict(d=lower, g=upper, s=lower, b=lower)
        elif kind == "pmos":
            terminals = dict(d=lower, g=lower, s=upper, b={"vdd": "vdd", "source": upper}[sink["well"]])
        else:
            terminals = dict(d=upper, g=upper, s=lower, b="vss")
        devices.append(dict(name=f"XMS{k}", model=f"sg13_lv_{kind}", w=sink["w"], l=sink["l"],
                            fingers=sink["fingers"], **terminals))

    about = (f"{stack} {kind} {connection} sink of {sink['w']:g}/{sink['l']:g} um from qfg to {sink['bottom']}, "
             f"wake switch to {sizes['switch']['to']}")
    return render("qfg_bias.spice.j2", name=NAME, ports=PORTS, about=about, sink=devices, switch=sizes["switch"],
                  inverter=sizes["inverter"])


# LAYOUT
ROW_GAP = 2.0           # n-wells of different nets, above NW.b1
SIDE = 0.60             # Metal3 jumpers beside each row
STRAPS = ("qfg", "vq", "wakeb", "vdd", "vss")


def layout(drawer, sizes=None):
    sizes = sizes or cells.qfg_bias()
    sink, switch, inverter = sizes["sink"], sizes["switch"], sizes["inverter"]
    if sink["connection"] != "channel" or sink["stack"] != 1 or sink["kind"] != "pmos":
        raise NotImplementedError("the qfg_bias layout draws one PMOS channel sink")
    if switch.get("kind", "pmos") != "pmos":
        raise NotImplementedError("the qfg_bias layout draws a PMOS wake switch")
    switch_body = "wakeb" if switch.get("well") == "gate" else "vdd"
    strap_y = {net: -(k + 1) * rows.STRAP_PITCH for k, net in enumerate(STRAPS)}
    finger = dv.snap_size(round(sink["w"] / sink["fingers"], 6), "sink finger width")

    # rows: (kind, finger width, length, gate, body, plan)
    specs = [
        ("pmos", finger, sink["l"], "vss", "qfg", ["qfg"] * (sink["fingers"] + 1)),
        ("pmos", switch["w"], switch["l"], "wakeb", switch_body, ["vq", "qfg"]),
        ("pmos", inverter["pmos_w"], inverter["pmos_l"], "wake", "vdd", ["vdd", "wakeb"]),
        ("nmos", inverter["nmos_w"], inverter["nmos_l"], "wake", "vss", ["vss", "wakeb"]),
    ]
    x = 0.0
    drawn = []
    stubs = []
    for kind, width, length, gate, body, plan in specs:
        row = rows.well_row(drawer, kind, x + SIDE, width, length, gate, body, plan, strap_y, dummies=False)
        drawn.append((row, gate, body))
        left, right = row.extent.x1 - SIDE, row.extent.x2 + SIDE
        gate_x, gate_y = row.vias[-1][0], row.vias[-1][1]
        if gate in strap_y:
            stubs.append((gate, left, gate_x, gate_y))
        stubs.append((body, row.tap.cx, right, row.tap.cy))
        x = right + (ROW_GAP if kind == "pmos" else 1.0)

    # straps below, stubs above, Metal3 jumpers at the row sides
    vias = [v for row, _, _ in drawn for v in row.vias[:-1]]
    spans = {}
    for vx, vy, net in vias:
        spans.setdefault(net, []).append(vx)
    for net, a, b, y in stubs:
        spans.setdefault(net, []).append(a if a < b else b)
    jumpers = {}
    for net, a, b, y in stubs:
        end = a if a < b else b
        drawer.box(tech.METAL2, min(a, b) - rows.STRAP_W / 2, y - rows.STRAP_W / 2, max(a, b) + rows.STRAP_W / 2,
              y + rows.STRAP_W / 2)
        jumpers.setdefault((net, end), []).append(y)
    for net, xs in spans.items():
        y = strap_y[net]
        drawer.box(tech.METAL2, min(xs) - 0.3, y - rows.STRAP_W / 2, max(xs) + 0.3, y + rows.STRAP_W / 2)
    cut = rule("V1.a") / 2
    for vx, vy, net in vias + [(row.vias[-1][0], row.vias[-1][1], gate) for row, gate, _ in drawn] + \
            [(row.tap.cx, row.tap.cy, body) for row, _, body in drawn]:
        drawer.box(tech.VIA1, vx - cut, vy - cut, vx + cut, vy + cut)
    for (net, jx), ys in jumpers.items():
        rows.jumper(drawer, jx, ys + [strap_y[net]])

    # inverter input across both gates
    (p_row, _, _), (n_row, _, _) = drawn[2], drawn[3]
    if abs(p_row.vias[-1][1] - n_row.vias[-1][1]) > 1e-9:
        raise ValueError("inverter gates must share one height")
    gate_y = p_row.vias[-1][1]
    drawer.box(tech.METAL2, p_row.vias[-1][0] - rows.STRAP_W / 2, gate_y - rows.STRAP_W / 2,
          n_row.vias[-1][0] + rows.STRAP_W / 2, gate_y + rows.STRAP_W / 2)

    # guard ring
    box = drawer.cell.dbbox()
    inner = Rect(box.left, box.bottom, box.right, box.top).grown(0.6)
    outer = inner.grown(dv.TAP_WIDTH)
    dv.ring(drawer, "ptap", outer)
    y = strap_y["vss"]
    drawer.box(tech.METAL2, outer.x1, y - rows.STRAP_W / 2, min(spans["vss"]), y + rows.STRAP_W / 2)
    drawer.box(tech.VIA1, outer.x1 + dv.TAP_WIDTH / 2 - cut, y - cut, outer.x1 + dv.TAP_WIDTH / 2 + cut, y + cut)

    # pins
    half = rows.STRAP_W / 2
    for net in ("qfg", "vq", "vdd"):
        x0 = min(spans[net]) - 0.3
        dv.pin(drawer, tech.METAL2, Rect(x0, strap_y[net] - half, x0 + rows.STRAP_W, strap_y[net] + half), net)
    inverter_row = drawn[2][0]
    gate_x, gate_y = inverter_row.vias[-1][0], inverter_row.vias[-1][1]
    dv.pin(drawer, tech.METAL2, Rect(gate_x - half, gate_y - half, gate_x + half, gate_y + half), "wake")
    dv.pin(drawer, tech.METAL1, Rect(outer.x1, outer.y1, outer.x1 + dv.TAP_WIDTH, outer.y1 + dv.TAP_WIDTH), "vss")

    wells = [{"net": body, "row": name, "box": [row.well.x1, row.well.y1, row.well.x2, row.well.y2]}
             for name, (row, _, body) in zip(("sink", "switch", "inverter"), drawn[:3])]
    return {"rings": [{"kind": "ptap", "net": "vss", "outer": [outer.x1, outer.y1, outer.x2, outer.y2]}],
            "wells": wells, "split": [["qfg", switch_body]] if switch_body != "vdd" else [["qfg", "vdd"]]}


CELLS = {NAME: (layout, schematic, PORTS, {"rings": [("ptap", "vss")], "split": [("qfg", "wakeb")]})}
