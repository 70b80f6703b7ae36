import klayout.db as kdb

from abode_tiles import tech

METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5, tech.TOPMETAL1]
VIAS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4, tech.TOPVIA1]


def instances(cell, name):
    layout = cell.layout()
    return [inst for inst in cell.each_inst() if layout.cell(inst.cell_index).name == name]


def labels(layout, cell):
    found = set()
    for metal in METALS:
        index = layout.find_layer(metal.layer, tech.LABEL_DATATYPE)
        if index is not None:
            found |= {s.text.string for s in cell.shapes(index).each() if s.is_text()}
    return found


def connectivity(layout, cell, depth=None):
    """Metal connectivity of the cell, vias included, no devices; depth 0 keeps the instances out."""
    shapes = kdb.RecursiveShapeIterator(layout, cell, [])
    if depth is not None:
        shapes.max_depth = depth
    l2n = kdb.LayoutToNetlist(shapes)
    layers = {}
    for layer in METALS + VIAS:
        layers[layer] = l2n.make_layer(layout.layer(layer.layer, layer.datatype), layer.name)
        l2n.connect(layers[layer])
    for via, (below, above) in zip(VIAS, zip(METALS, METALS[1:])):
        l2n.connect(layers[below], layers[via])
        l2n.connect(layers[via], layers[above])
    for metal in METALS:
        text = l2n.make_text_layer(layout.layer(metal.layer, tech.LABEL_DATATYPE), f"{metal.name}.label")
        l2n.connect(layers[metal], text)
    l2n.extract_netlist()
    return l2n, layers
