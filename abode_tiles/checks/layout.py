from pathlib import Path

import klayout.db as kdb

from .. import tech


class CheckError(Exception):
    """An input the checks cannot read; the cell fails."""


def gds_path(build, name):
    return Path(build) / "gds" / f"{name}.gds"


def read_cell(path, name):
    """The layout and its top cell, which must carry the cell's name."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path} is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} cannot be read as a layout: {str(error).splitlines()[0][:160]}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        found = ", ".join(tops) if tops else "none"
        raise CheckError(f"{path} must have the one top cell {name!r}, found {found}")
    if abs(layout.dbu - tech.DBU) > 1e-12:
        raise CheckError(f"{path} has a database unit of {layout.dbu} um, the checks expect {tech.DBU} um")
    return layout, layout.cell(name)


def region(layout, cell, layer):
    """Merged drawing shapes of one layer over the whole hierarchy (empty when the layer is absent)."""
    index = layout.find_layer(layer.layer, layer.datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def has_shapes(layout, cell, layers):
    """True when the cell draws on at least one of the given layers."""
    return any(not region(layout, cell, layer).is_empty() for layer in layers)


def dbu(value):
    return round(value / tech.DBU)


def um(value):
    return value * tech.DBU


def where(shape):
    """Lower left corner of a shape's bounding box in um, for messages."""
    box = shape.bbox()
    return f"({um(box.left):.3f}, {um(box.bottom):.3f})"
