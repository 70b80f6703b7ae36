from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..tech import rule
from .render import render

DEVICE_W = 1.0
DEVICE_L = 0.3
FINGERS = 2
HEAD_Y = 0.45       # gate head above the Activ


def device(drawer, kind, pins=True):
    width, length = DEVICE_W, DEVICE_L
    row = dv.mos_row(drawer, kind, width, length, ["g"] * FINGERS, ["s", "d", "s"])
    bar_y0 = width + HEAD_Y - dv.GATE_HEAD / 2
    for i in range(FINGERS):
        dv.gate_extension(drawer, row, i, bar_y0 + dv.GATE_HEAD / 2)
    drawer.box(tech.GATPOLY, row.gates[0] - length / 2, bar_y0, row.gates[-1] + length / 2, bar_y0 + dv.GATE_HEAD)
    head_x = row.columns[1]
    dv.gate_head(drawer, head_x, width + HEAD_Y)

    # sources joined below the Activ
    source_y = -0.6
    for i in (0, 2):
        dv.sd_metal(drawer, row, i, source_y - 0.15, width)
    drawer.box(tech.METAL1, row.columns[0] - dv.SD_COLUMN_M1 / 2, source_y - 0.15, row.columns[2] + dv.SD_COLUMN_M1 / 2,
          source_y + 0.15)
    dv.sd_metal(drawer, row, 1, 0, width)

    # body tap beside the row
    tap_x = row.activ.x2 + (rule("pSD.i") + rule("pSD.d1") + 0.07 if kind == "pmos" else rule("pSD.d") + 0.12)
    tap = Rect(tap_x, 0, tap_x + dv.TAP_WIDTH, width)
    dv.tap(drawer, "ntap" if kind == "pmos" else "ptap", tap, well=False)
    if kind == "pmos":
        well = row.activ.grown(rule("NW.c")).union(tap.grown(rule("NW.e")))
        drawer.box(tech.NWELL, well.x1, well.y1, well.x2, well.y2)

    terminals = {"g": (head_x, width + HEAD_Y), "d": (row.columns[1], width / 2), "s": (row.columns[0], source_y),
                 "b": (tap.cx, tap.cy)}
    if pins:
        m = dv.SD_COLUMN_M1 / 2
        for net, (x, y) in terminals.items():
            dv.pin(drawer, tech.METAL1, Rect(x - m, y - m, x + m, y + m), net)
    return {"rings": [], "wells": [], "terminals": terminals}


def pmos_layout(drawer):
    promise = device(drawer, "pmos")
    promise.pop("terminals")
    return promise


def nmos_layout(drawer):
    promise = device(drawer, "nmos")
    promise.pop("terminals")
    return promise


def _schematic(name, model):
    return render("device.spice.j2", name=name, model=model, w=DEVICE_W * FINGERS, l=DEVICE_L, ng=FINGERS)


def pmos_schematic():
    return _schematic("dev_pmos", "sg13_lv_pmos")


def nmos_schematic():
    return _schematic("dev_nmos", "sg13_lv_nmos")


# VIAS
VIA_METALS = {"d": tech.METAL2, "s": tech.METAL3, "b": tech.METAL4, "g": tech.METAL5}


def via_layout(drawer):
    """An NMOS whose terminals are brought up through Via1 to Via4, one metal each."""
    promise = device(drawer, "nmos", pins=False)
    for net, (x, y) in promise.pop("terminals").items():
        metal = VIA_METALS[net]
        dv.via_stack(drawer, x, y, tech.METAL1, metal)
        m = dv.LANDING / 2
        dv.pin(drawer, metal, Rect(x - m, y - m, x + m, y + m), net)
    return promise


def via_schematic():
    return render("device.spice.j2", name="dev_via", model="sg13_lv_nmos", w=DEVICE_W * FINGERS, l=DEVICE_L,
                  ng=FINGERS)


CELLS = {
    "dev_pmos": (pmos_layout, pmos_schematic, ["d", "g", "s", "b"], {"rings": [], "split": []}),
    "dev_nmos": (nmos_layout, nmos_schematic, ["d", "g", "s", "b"], {"rings": [], "split": []}),
    "dev_via": (via_layout, via_schematic, ["d", "g", "s", "b"], {"rings": [], "split": []}),
}


# RHIGH
RHIGH_L = 5.0
RHIGH_W = 1.0


def rhigh_layout(drawer):
    strip = dv.rhigh_strip(drawer, 0.0, 0.0, RHIGH_L, RHIGH_W)
    tap = Rect(strip.outline.x1, strip.outline.y2 + 0.6, strip.outline.x2, strip.outline.y2 + 0.6 + dv.TAP_WIDTH)
    dv.tap(drawer, "ptap", tap)
    dv.pin(drawer, tech.METAL1, strip.left, "a")
    dv.pin(drawer, tech.METAL1, strip.right, "b")
    dv.pin(drawer, tech.METAL1, tap, "vss")
    return {"rings": [], "wells": []}


def rhigh_schematic():
    return render("rhigh.spice.j2", name="dev_rhigh", w=RHIGH_W, l=RHIGH_L)


CELLS["dev_rhigh"] = (rhigh_layout, rhigh_schematic, ["a", "b", "vss"], {"rings": [], "split": []})
