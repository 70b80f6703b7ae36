import klayout.db as kdb
import pytest

from abode_tiles import build, tech
from abode_tiles.checks import structure
from abode_tiles.checks.layout import read_cell
from abode_tiles.primitives import ota
from layout_nets import METALS, connectivity, instances, labels

QFG_NETS = {"XB1": "qfg1", "XB2": "qfg2", "XB3": "qfg3", "XB4": "qfg4"}
CLEARANCE = 5.0         # um from any QFG wire to an out wire


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota")
    build.build(ota.NAME, out)
    return out


@pytest.fixture(scope="module")
def gds(built):
    return read_cell(built / "gds" / f"{ota.NAME}.gds", ota.NAME)


def test_ota_builds_one_top_cell(gds):
    layout, cell = gds
    assert [top.name for top in layout.top_cells()] == [ota.NAME]
    assert len(instances(cell, "pair_cc")) == 2
    assert len(instances(cell, "qfg_bias")) == 4
    assert len(instances(cell, "cmim_0p1")) == 5


def test_ota_promise_passes_the_structure_check(built):
    result = structure.check_cell(built, ota.NAME)
    assert result.passed, result.line()
    line = result.line()
    assert line.count("ptap ring vss closed, contacts on 4 sides") == 8
    assert "split sets/inp present" in line and "split ref/inn present" in line


def test_every_port_is_labelled_in_the_top_cell(gds):
    layout, cell = gds
    assert labels(layout, cell) == set(ota.PORTS)


@pytest.mark.parametrize("cell_name", ["pair_cc", "qfg_bias"])
def test_left_and_right_cells_mirror_about_the_axis(gds, cell_name):
    _, cell = gds
    placed = [inst.trans for inst in instances(cell, cell_name)]
    left = [t for t in placed if t.disp.x < 0]
    right = {str(t) for t in placed if t.disp.x > 0}
    assert len(left) == len(right) == len(placed) // 2
    for trans in left:
        assert str(kdb.Trans(kdb.Trans.M90) * trans) in right


def net_region(l2n, layers, net, metals):
    region = kdb.Region()
    for metal in metals:
        region += l2n.shapes_of_net(net, layers[metal], True)
    return region.merged()


def test_qfg_nets_keep_clear_of_the_out_net(gds):
    layout, cell = gds
    l2n, layers = connectivity(layout, cell)
    out = next(n for n in l2n.netlist().top_circuit().each_net() if n.name == "out")
    out_wires = net_region(l2n, layers, out, [tech.METAL3, tech.METAL4])
    assert not out_wires.is_empty()

    # Each QFG net is found from its qfg_bias pin: the first strap's pin box in the instance.
    sub = layout.cell("qfg_bias")
    pin_box = next(s.bbox() for s in sub.shapes(layout.find_layer(tech.METAL2.layer, tech.PIN_DATATYPE)).each()
                   if any(t.text.string == "qfg" and s.bbox().contains(kdb.Point(t.text.x, t.text.y))
                          for t in sub.shapes(layout.find_layer(tech.METAL2.layer, tech.LABEL_DATATYPE)).each()))
    found = 0
    for inst in instances(cell, "qfg_bias"):
        centre = pin_box.transformed(inst.trans).center()
        net = l2n.probe_net(layers[tech.METAL2], kdb.DPoint(centre.x * layout.dbu, centre.y * layout.dbu))
        assert net is not None
        qfg = net_region(l2n, layers, net, METALS)
        assert qfg.area() > out_wires.area() / 100
        near = qfg.sized(round(CLEARANCE / layout.dbu)) & out_wires
        assert near.is_empty(), f"out wires within {CLEARANCE} um of the QFG net at {near.bbox()}"
        found += 1
    assert found == len(QFG_NETS)
