import re

import pytest

from abode_tiles import build
from abode_tiles.checks import structure
from abode_tiles.primitives import ota_devices
from abode_tiles.sizing import cells

from test_build import gates, read

NAMES = [f"ota_{group}" for group in cells.OTA_DEVICES]


def main_device(text):
    line = next(line for line in text.splitlines() if line.startswith("XM "))
    values = dict(re.findall(r"(\w+)=([\w.]+)", line))
    return line.split()[1:6], float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"])


def drawn(tmp_path, sizes):
    layout, cell, drawer = build.new_layout("d")
    ota_devices.layout(drawer, sizes)
    build.write_gds(layout, tmp_path / "d.gds")
    return gates(tmp_path / "d.gds")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("ota_devices")
    for name in NAMES:
        build.build(name, out)
    return out


# CELLS
def test_every_group_has_a_cell():
    assert set(NAMES) == set(ota_devices.CELLS)
    for name in NAMES:
        assert ota_devices.CELLS[name][2] == ["d", "g", "s", "b"]


@pytest.mark.parametrize("name", NAMES)
def test_cell_builds_and_keeps_its_promise(built, name):
    result = structure.check_cell(built, name)
    assert result.passed, result.line()
    layout, cell = read(built / "gds" / f"{name}.gds")
    box = cell.dbbox()
    assert (box.left, box.bottom) == (0, 0)


@pytest.mark.parametrize("group", list(cells.OTA_DEVICES))
def test_schematic_and_layout_follow_the_sizing_table(built, group):
    sizes = cells.OTA_DEVICES[group]
    name = f"ota_{group}"
    nets, w, length, ng = main_device((built / "spice" / f"{name}.spice").read_text())
    assert nets == ["d", "g", "s", "b", f"sg13_lv_{sizes['kind']}"]
    assert (w, length, ng) == (pytest.approx(sizes["w"]), pytest.approx(sizes["l"]), sizes["fingers"])
    fingers = gates(built / "gds" / f"{name}.gds")
    assert len(fingers) == sizes["fingers"] + 2
    assert {l for _, l in fingers} == {sizes["l"]}
    assert sum(w for w, _ in fingers) == pytest.approx(sizes["w"] * (sizes["fingers"] + 2) / sizes["fingers"])


def test_dummies_are_shorted_to_the_diffusion_beside_them():
    even = ota_devices.schematic("t", cells.ota_device("tail"))
    odd = ota_devices.schematic("t", cells.ota_device("bias_n"))
    assert "XMDL s b s b" in even and "XMDR s b s b" in even
    assert "XMDL s b s b" in odd and "XMDR d b d b" in odd
    assert all(" m=1" in line for line in even.splitlines() if line.startswith("X"))


def test_changed_sizes_change_the_drawing(tmp_path):
    sizes = cells.ota_device("tail", {"tail": {"w": 9.0, "l": 1.5, "fingers": 3}})
    fingers = drawn(tmp_path, sizes)
    assert len(fingers) == 5 and {w for w, _ in fingers} == {3.0} and {l for _, l in fingers} == {1.5}
    _, w, length, ng = main_device(ota_devices.schematic("t", sizes))
    assert (w, length, ng) == (9.0, 1.5, 3)


def test_narrowest_finger_builds_and_one_step_below_fails(tmp_path):
    sizes = cells.ota_device("bias_n", {"bias_n": {"w": 0.6, "fingers": 2}})
    assert len(drawn(tmp_path, sizes)) == 4
    with pytest.raises(ValueError, match="finger width 0.29"):
        drawn(tmp_path, cells.ota_device("bias_n", {"bias_n": {"w": 0.58, "fingers": 2}}))


# REFUSED SIZES
def test_unknown_group_fails():
    with pytest.raises(ValueError, match="no device group"):
        cells.ota_device("tail2")
    with pytest.raises(ValueError, match="no device group"):
        cells.ota_device("tail", {"tial": {"w": 2.0}})


@pytest.mark.parametrize("kind", ["npn", "PMOS", None])
def test_kind_other_than_pmos_or_nmos_fails(kind):
    with pytest.raises(ValueError, match="nmos or pmos"):
        cells.ota_device("sink", {"sink": {"kind": kind}})


@pytest.mark.parametrize("change", [{"w": "8u"}, {"l": None}, {"fingers": 0}, {"fingers": 2.0}, {"w": -8.0}])
def test_garbled_group_fails(change):
    with pytest.raises(ValueError):
        cells.ota_device("sink", {"sink": change})


def test_width_that_does_not_split_fails():
    with pytest.raises(ValueError, match="grid|split"):
        cells.ota_device("sink", {"sink": {"w": 8.01, "fingers": 4}})
