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


# CELLS (layout, schematic, ports, declared rings and splits) AND SCHEMATICS (schematic, ports)
def cell_table():
    return _collect("CELLS")


def schematic_table():
    return _collect("SCHEMATICS")
