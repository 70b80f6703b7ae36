"""Every module here that defines CELLS = {name: (layout, schematic, ports)} is built.

A module with SCHEMATICS = {name: (schematic, ports)} has its netlist built without a layout.
"""

import importlib
import pkgutil


def _collect(attribute):
    table = {}
    for module in sorted(info.name for info in pkgutil.iter_modules(__path__)):
        entries = getattr(importlib.import_module(f"{__name__}.{module}"), attribute, {})
        for name, entry in entries.items():
            if name in table:
                raise ValueError(f"cell {name!r} is defined twice")
            table[name] = entry
    return table


def cell_table():
    return _collect("CELLS")


def schematic_table():
    return _collect("SCHEMATICS")
