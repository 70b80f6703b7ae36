"""Every module here that defines CELLS = {name: (layout, schematic, ports)} is built.

A module with SCHEMATICS = {name: (schematic, ports)} has its netlist built without a layout.
"""

import importlib
import pkgutil


def cell_table():
    table = {}
    for module in sorted(info.name for info in pkgutil.iter_modules(__path__)):
        cells = getattr(importlib.import_module(f"{__name__}.{module}"), "CELLS", {})
        for name, entry in cells.items():
            if name in table:
                raise ValueError(f"cell {name!r} is defined twice")
            table[name] = entry
    return table


def schematic_table():
    table = {}
    for module in sorted(info.name for info in pkgutil.iter_modules(__path__)):
        schematics = getattr(importlib.import_module(f"{__name__}.{module}"), "SCHEMATICS", {})
        for name, entry in schematics.items():
            if name in table:
                raise ValueError(f"schematic {name!r} is defined twice")
            table[name] = entry
    return table
