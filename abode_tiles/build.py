import argparse
import json
import sys
from pathlib import Path

import klayout.db as kdb

from . import devices as dv
from . import tech
from .primitives import cell_table, schematic_table

CELLS = cell_table()
SCHEMATICS = schematic_table()


def new_layout(name):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    return layout, cell, dv.Drawer(layout, cell)


def write_gds(layout, path):
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def write_schematic(name, out):
    spice = out / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(SCHEMATICS[name][0]())


def build(name, out, cells=None):
    cells = CELLS if cells is None else cells
    if name in SCHEMATICS and name not in cells:
        write_schematic(name, out)
        return
    if name not in cells:
        raise KeyError(f"unknown cell {name!r}; cells are {', '.join(cells)}")
    draw, netlist = cells[name][:2]
    layout, cell, drawer = new_layout(name)
    promise = draw(drawer)

    # A subcell drawn but never placed would be a second top cell, which the checks refuse.
    tops = [top.name for top in layout.top_cells()]
    if tops != [name]:
        raise ValueError(f"{name} leaves the top cells {', '.join(tops)}; {name} must be the only one")
    write_gds(layout, out / "gds" / f"{name}.gds")
    spice = out / "spice" / f"{name}.spice"
    spice.parent.mkdir(parents=True, exist_ok=True)
    spice.write_text(netlist())
    promises = out / "promises" / f"{name}.json"
    promises.parent.mkdir(parents=True, exist_ok=True)
    promises.write_text(json.dumps(promise or {}, indent=1, sort_keys=True) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abode_tiles.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--kit", default=tech.KIT, help="process kit (only ihp-sg13g2 is drawn)")
    args = parser.parse_args(argv)
    try:
        tech.check_kit(args.kit)
    except ValueError as error:
        parser.error(str(error))
    out = Path(args.out)
    known = list(dict.fromkeys(list(CELLS) + list(SCHEMATICS)))
    for name in args.cells or known:
        if name not in known:
            parser.error(f"unknown cell {name!r}; cells are {', '.join(known)}")
        build(name, out)
        print(f"built {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
