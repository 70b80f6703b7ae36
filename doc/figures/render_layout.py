#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

from abode_tiles.sim import SimulationError, kit_root
from abode_tiles.tech import KIT

HERE = Path(__file__).resolve().parent
LAYER_PROPERTIES = Path("libs.tech") / "klayout" / "tech" / "sg13g2.lyp"


def render(gds, png, width, height):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is missing; run make first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kit_root() / KIT / LAYER_PROPERTIES))

    # Drawing layers only: pin and label purposes would hide the devices at this scale.
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="render_layout.py")
    parser.add_argument("cell", help="cell whose GDS in build/gds is drawn")
    parser.add_argument("--build", default="build")
    parser.add_argument("--size", type=int, nargs=2, default=(900, 700), metavar=("WIDTH", "HEIGHT"))
    args = parser.parse_args(argv)
    try:
        render(Path(args.build) / "gds" / f"{args.cell}.gds", HERE / f"{args.cell}_layout.png", *args.size)
    except (FileNotFoundError, SimulationError) as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 1
    print(f"wrote {HERE / f'{args.cell}_layout.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
