import klayout.db as kdb
import pytest

from abode_tiles import build, tech
from abode_tiles.checks import structure
from abode_tiles.checks.layout import read_cell
from abode_tiles.primitives import biquad

METALS = [tech.METAL1, tech.METAL2, tech.METAL3, tech.METAL4, tech.METAL5, tech.TOPMETAL1]
VIAS = [tech.VIA1, tech.VIA2, tech.VIA3, tech.VIA4, tech.TOPVIA1]
# Longest side of the top-level wiring of a set net. setf leaves the ota at its bottom, so its wires span the
# ota (135 um), the channel and the ladder rows above it; a ladder placed by the array would be 300 um away.
SET_SPAN = 200.0


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("biquad")
    build.build(biquad.NAME, out)
    return out


@pytest.fixture(scope="module")
def gds(built):
    return read_cell(built / "gds" / f"{biquad.NAME}.gds", biquad.NAME)


def instances(cell, name):
    layout = cell.layout()
    return [inst for inst in cell.each_inst() if layout.cell(inst.cell_index).name == name]


def test_biquad_places_two_integrators_two_ladders_and_the_array(gds):
    layout, cell = gds
    assert [top.name for top in layout.top_cells()] == [biquad.NAME]
    assert len(instances(cell, "ota")) == 2
    assert len(instances(cell, "rset_ladder")) == 2
    assert len(instances(cell, "cmim_20p")) == 1


def test_array_sits_between_the_integrators(gds):
    layout, cell = gds
    array = instances(cell, "cmim_20p")[0].dbbox()
    otas = sorted((inst.dbbox() for inst in instances(cell, "ota")), key=lambda box: box.left)
    assert otas[0].right < array.left and array.right < otas[1].left


def test_promise_passes_the_structure_check(built):
    result = structure.check_cell(built, biquad.NAME)
    assert result.passed, result.line()
    assert result.line().count("ptap ring vss closed, contacts on 4 sides") == 18


def test_every_port_is_labelled_in_the_top_cell(gds):
    layout, cell = gds
    labels = set()
    for metal in METALS:
        index = layout.find_layer(metal.layer, tech.LABEL_DATATYPE)
        if index is not None:
            labels |= {s.text.string for s in cell.shapes(index).each() if s.is_text()}
    assert labels == set(biquad.PORTS)


def top_nets(layout, cell):
    """Metal connectivity of the top cell's own wiring, instances left out."""
    shapes = kdb.RecursiveShapeIterator(layout, cell, [])
    shapes.max_depth = 0
    l2n = kdb.LayoutToNetlist(shapes)
    layers = {}
    for layer in METALS + VIAS:
        layers[layer] = l2n.make_layer(layout.layer(layer.layer, layer.datatype), layer.name)
        l2n.connect(layers[layer])
    for via, (below, above) in zip(VIAS, zip(METALS, METALS[1:])):
        l2n.connect(layers[below], layers[via])
        l2n.connect(layers[via], layers[above])
    for metal in METALS:
        labels = l2n.make_text_layer(layout.layer(metal.layer, tech.LABEL_DATATYPE), f"{metal.name}.label")
        l2n.connect(layers[metal], labels)
    l2n.extract_netlist()
    return l2n, layers


@pytest.mark.parametrize("ladder, port", [("XR1", "setf"), ("XR1", "sets"), ("XR2", "setf"), ("XR2", "sets")])
def test_set_nets_stay_short(ladder, port):
    layout, cell, drawer = build.new_layout("probe")
    placed, _ = biquad.draw(drawer)
    pin = placed[ladder].pin(port)
    l2n, layers = top_nets(layout, cell)
    net = l2n.probe_net(layers[pin.metal], kdb.DPoint(pin.rect.cx, pin.rect.cy))
    assert net is not None
    wires = kdb.Region()
    for metal in METALS:
        wires += l2n.shapes_of_net(net, layers[metal], True)
    box = wires.bbox()
    longest = max(box.width(), box.height()) * layout.dbu
    assert 10.0 < longest < SET_SPAN, f"{ladder}.{port} wiring spans {longest:.1f} um"
