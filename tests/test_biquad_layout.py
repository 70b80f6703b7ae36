import klayout.db as kdb
import pytest

from abode_tiles import build
from abode_tiles.checks import structure
from abode_tiles.checks.layout import read_cell
from abode_tiles.primitives import biquad
from layout_nets import METALS, connectivity, instances, labels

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
    assert labels(layout, cell) == set(biquad.PORTS)


@pytest.mark.parametrize("ladder, port", [("XR1", "setf"), ("XR1", "sets"), ("XR2", "setf"), ("XR2", "sets")])
def test_set_nets_stay_short(ladder, port):
    layout, cell, drawer = build.new_layout("probe")
    placed, _ = biquad.draw(drawer)
    pin = placed[ladder].pin(port)
    l2n, layers = connectivity(layout, cell, depth=0)
    net = l2n.probe_net(layers[pin.metal], kdb.DPoint(pin.rect.cx, pin.rect.cy))
    assert net is not None
    wires = kdb.Region()
    for metal in METALS:
        wires += l2n.shapes_of_net(net, layers[metal], True)
    box = wires.bbox()
    longest = max(box.width(), box.height()) * layout.dbu
    assert 10.0 < longest < SET_SPAN, f"{ladder}.{port} wiring spans {longest:.1f} um"
