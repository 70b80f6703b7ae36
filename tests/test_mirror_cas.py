import pytest

from abode_tiles import build
from abode_tiles.primitives import mirror_cas
from abode_tiles.sizing import cells

from test_build import gates, schematic_devices


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_mirror_row_is_common_centroid(ratio):
    order = mirror_cas.sequence(ratio)
    assert order == order[::-1]
    for unit, count in (("A", 2), ("B", 2 * ratio)):
        places = [i for i, name in enumerate(order) if name == unit]
        assert len(places) == count
        assert sum(places) / count == pytest.approx((len(order) - 1) / 2)


def test_mirror_row_interdigitates_at_ratio_one():
    assert mirror_cas.sequence(1) == ["A", "B", "B", "A"]


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
@pytest.mark.parametrize("ratio", [1, 3])
def test_layout_and_schematic_hold_the_same_gates(tmp_path, kind, ratio):
    sizes = cells.mirror_cas(kind, ratio)
    layout, cell, drawer = build.new_layout("m")
    mirror_cas.layout(drawer, sizes)
    build.write_gds(layout, tmp_path / "m.gds")
    drawn = gates(tmp_path / "m.gds")
    devices = schematic_devices(mirror_cas.schematic("m", sizes))
    assert len(drawn) == sum(ng for _, _, ng in devices)
    assert sum(w for w, _ in drawn) == pytest.approx(sum(w for w, _, _ in devices))
    output = [d for d in devices if d[2] == 4 * ratio and d[1] == sizes["mirror"]["l"]]
    assert output and output[0][0] == pytest.approx(ratio * sizes["mirror"]["w"])


@pytest.mark.parametrize("ratio", [0, 9, 1.5, True, "2"])
def test_ratio_out_of_range_fails(ratio):
    with pytest.raises(ValueError, match="ratio"):
        cells.mirror_cas("nmos", ratio)


def test_unknown_mirror_kind_fails():
    with pytest.raises(ValueError, match="nmos or pmos"):
        cells.mirror_cas("npn")


def test_pmos_mirror_promises_its_wells_and_ring():
    layout, cell, drawer = build.new_layout("m")
    promise = mirror_cas.layout(drawer, cells.mirror_cas("pmos"))
    assert [ring["kind"] for ring in promise["rings"]] == ["ptap"]
    assert {well["net"] for well in promise["wells"]} == {"vdd"}
