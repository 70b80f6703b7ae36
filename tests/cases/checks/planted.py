import json
import random

import klayout.db as kdb

from abode_tiles import build
from abode_tiles import devices as dv
from abode_tiles import tech
from abode_tiles.devices import Rect


def write(out, name, layout, promise=None):
    build.write_gds(layout, out / "gds" / f"{name}.gds")
    path = out / "promises" / f"{name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(promise or {}, indent=1) + "\n")


def drawn(name):
    """A built cell drawn in memory: layout, top cell and its promise."""
    layout, cell, drawer = build.new_layout(name)
    promise = build.CELLS[name][0](drawer) or {}
    return layout, cell, promise


def cut(layout, cell, box, layers=(tech.ACTIV, tech.PSD, tech.NWELL, tech.METAL1)):
    """Remove everything of the given layers inside box (um), and every contact touching it."""
    hole = kdb.Region(kdb.DBox(*box).to_itype(layout.dbu))
    for layer in layers:
        index = layout.layer(layer.layer, layer.datatype)
        kept = kdb.Region(cell.shapes(index)) - hole
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    index = layout.layer(tech.CONT.layer, tech.CONT.datatype)
    kept = kdb.Region(cell.shapes(index)).not_interacting(hole)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


# STRUCTURE CASES
def clean(out, name="pair_cc"):
    layout, cell, promise = drawn(name)
    write(out, name, layout, promise)


def ring_gap(out, name="pair_cc", ring=0):
    """A 0.2 um gap across the middle of the ring's bottom side, on every layer of the ring."""
    layout, cell, promise = drawn(name)
    x1, y1, x2, y2 = promise["rings"][ring]["outer"]
    middle = (x1 + x2) / 2
    cut(layout, cell, (middle - 0.1, y1 - 0.5, middle + 0.1, y1 + dv.TAP_WIDTH + 0.05))
    write(out, name, layout, promise)


def ntap_ring(out, name="ntap_ring", well_gap=False):
    """A lone n+ ring, optionally with its NWell cut across the right side."""
    layout, cell, drawer = build.new_layout(name)
    outer = Rect(0, 0, 6, 4)
    dv.ring(drawer, "ntap", outer)
    if well_gap:
        cut(layout, cell, (outer.x2 - 1, 1.9, outer.x2 + 1, 2.1), layers=(tech.NWELL,))
    write(out, name, layout, {"rings": [{"kind": "ntap", "net": "w", "outer": [0, 0, 6, 4]}]})


def ring_missing(out, name="pair_cc", ring=0, from_promise=False):
    """The ring's annulus emptied on every layer, and the ring also dropped from the promise if asked."""
    layout, cell, promise = drawn(name)
    x1, y1, x2, y2 = promise["rings"][ring]["outer"]
    margin = dv.TAP_WIDTH + 0.05
    for box in ((x1 - 0.05, y1 - 0.05, x2 + 0.05, y1 + margin), (x1 - 0.05, y2 - margin, x2 + 0.05, y2 + 0.05),
                (x1 - 0.05, y1 - 0.05, x1 + margin, y2 + 0.05), (x2 - margin, y1 - 0.05, x2 + 0.05, y2 + 0.05)):
        cut(layout, cell, box)
    if from_promise:
        del promise["rings"][ring]
    write(out, name, layout, promise)


def ring_side_without_contacts(out, name="pair_cc", ring=0):
    """Only the contacts of the ring's left side removed; the ring is otherwise whole."""
    layout, cell, promise = drawn(name)
    x1, y1, x2, y2 = promise["rings"][ring]["outer"]
    side = (x1 + 0.01, y1 + dv.TAP_WIDTH + 0.01, x1 + dv.TAP_WIDTH - 0.01, y2 - dv.TAP_WIDTH - 0.01)
    cut(layout, cell, side, layers=())
    write(out, name, layout, promise)


def merged_well(out, name="pair_cc"):
    """An NWell bridge that joins the first ba well to the bb well."""
    layout, cell, promise = drawn(name)
    ba = next(w for w in promise["wells"] if w["net"] == "ba")["box"]
    bb = next(w for w in promise["wells"] if w["net"] == "bb")["box"]
    left, right = sorted((ba, bb), key=lambda box: box[0])
    bottom = max(left[1], right[1])
    drawer = dv.Drawer(layout, cell)
    drawer.box(tech.NWELL, left[2] - 0.1, bottom, right[0] + 0.1, bottom + 1.0)
    write(out, name, layout, promise)


def mim_units(out, name="mim_units", drop=None):
    """Two MIM units and one dummy, drawn as promised except for the one named in drop."""
    layout, cell, drawer = build.new_layout(name)
    boxes = {"c1": (0, 0, 5, 5), "c2": (7, 0, 12, 5), "dummy": (14, 0, 19, 5)}
    for role, box in boxes.items():
        if role != drop:
            drawer.box(tech.MIM, *box)
    promise = {"rings": [], "units": {"c1": [[2.5, 2.5]], "c2": [[9.5, 2.5]]}, "dummies": [list(boxes["dummy"])]}
    write(out, name, layout, promise)


def mim_unit_beside(out, offset, name="mim_unit", side="right"):
    """One 5 um MIM unit whose promised centre lies offset um outside its right, top or bottom edge."""
    layout, cell, drawer = build.new_layout(name)
    drawer.box(tech.MIM, 0, 0, 5, 5)
    centre = {"right": [5 + offset, 2.5], "top": [2.5, 5 + offset], "bottom": [2.5, -offset]}[side]
    write(out, name, layout, {"rings": [], "units": {"c1": [centre]}})


def lone_wells(out, boxes, name="wells", nwell=(0, 0, 5, 3)):
    """One NWell box and a promised well at each of the given boxes (um), each on its own net."""
    layout, cell, drawer = build.new_layout(name)
    drawer.box(tech.NWELL, *nwell)
    wells = [{"net": f"w{n}", "row": str(n), "box": list(box)} for n, box in enumerate(boxes)]
    write(out, name, layout, {"rings": [], "wells": wells})


def unchecked_layer(out, name="pair_cc"):
    """One box on layer 999, which no check reads, with an empty promise."""
    layout, cell, drawer = build.new_layout(name)
    cell.shapes(layout.layer(999, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    write(out, name, layout, {})


def hierarchical(out, name="pair_cc", shift=0.0):
    """The built cell drawn one level down, placed once in a top cell of the same name."""
    layout, cell, promise = drawn(name)
    cell.name = f"{name}_core"
    top = layout.create_cell(name)
    top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(round(shift / layout.dbu), 0)))
    write(out, name, layout, promise)


def two_top_cells(out, name="pair_cc"):
    layout, cell, promise = drawn(name)
    stray = layout.create_cell("stray")
    stray.shapes(layout.layer(tech.METAL1.layer, tech.METAL1.datatype)).insert(kdb.Box(0, 0, 1000, 1000))
    write(out, name, layout, promise)


def database_unit(out, value, name="pair_cc"):
    layout, cell, promise = drawn(name)
    layout.dbu = value
    write(out, name, layout, promise)


def missing_gds(out, name="pair_cc"):
    clean(out, name)
    (out / "gds" / f"{name}.gds").unlink()


def garbled_gds(out, name="pair_cc"):
    clean(out, name)
    (out / "gds" / f"{name}.gds").write_bytes(random.Random(7).randbytes(4096))


def garbled_promise(out, name="pair_cc"):
    clean(out, name)
    (out / "promises" / f"{name}.json").write_text('{"rings": [{"kind": "ptap", "net": "vss", "outer": [0, 0,\n')


def missing_promise(out, name="pair_cc"):
    clean(out, name)
    (out / "promises" / f"{name}.json").unlink()


def wrong_top_cell(out, name="pair_cc"):
    layout, cell, promise = drawn(name)
    cell.name = "pair_old"
    write(out, name, layout, promise)


# RULE CASES
NARROW = 0.2


def _layout(name):
    layout, cell, drawer = build.new_layout(name)
    return layout, drawer


def _wide_pair(drawer, metal, width, space, run, wide_first=True, x0=0.0):
    lines = [(width, 0.0, 2 * run + 10), (NARROW, run / 2, run)]
    if not wide_first:
        lines.reverse()
    x = x0
    for line_width, y0, length in lines:
        drawer.box(metal, x, y0, x + line_width, y0 + length)
        x += line_width + space


def wide_beside(out, name, metal, width, space, run, wide_first=True):
    """A wide line and a 0.2 um neighbour beside it, facing it over the given run (um)."""
    layout, drawer = _layout(name)
    _wide_pair(drawer, metal, width, space, run, wide_first)
    write(out, name, layout)


def wide_on_metals(out, name, spaces, width=0.5, run=2.0):
    """The wide_beside pair on each metal of spaces, at that metal's own space (um)."""
    layout, drawer = _layout(name)
    for metal, space in spaces.items():
        _wide_pair(drawer, metal, width, space, run)
    write(out, name, layout)


def wide_pairs(out, name, metals, width=0.5, space=0.2, run=2.0, pitch=10.0):
    """One violating wide_beside pair for each entry of metals, side by side at the given pitch (um)."""
    layout, drawer = _layout(name)
    for n, metal in enumerate(metals):
        _wide_pair(drawer, metal, width, space, run, x0=n * pitch)
    write(out, name, layout)


def wide_notch(out, name, metal, width, space, length):
    """One U-shaped polygon whose two wide arms face each other across a notch."""
    layout, drawer = _layout(name)
    drawer.box(metal, 0, 0, width, length)
    drawer.box(metal, width + space, 0, 2 * width + space, length)
    drawer.box(metal, 0, -width, 2 * width + space, 0)
    write(out, name, layout)


def substrate_ties(out, name, nplus_at, ties_at, nwells=()):
    """1 um N+ Activ squares and 1 um ptap squares at the given lower left corners (um), and NWell boxes."""
    layout, drawer = _layout(name)
    for x, y in nplus_at:
        drawer.box(tech.ACTIV, x, y, x + 1, y + 1)
    for x, y in ties_at:
        drawer.box(tech.ACTIV, x, y, x + 1, y + 1)
        drawer.box(tech.PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    for box in nwells:
        drawer.box(tech.NWELL, *box)
    write(out, name, layout)


def empty_layout(out, name="empty"):
    layout, _ = _layout(name)
    write(out, name, layout)

