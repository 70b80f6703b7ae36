import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from abode_tiles import build
from abode_tiles.primitives import pair_cc
from abode_tiles.sizing import cells


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def gates(path):
    """Gate rectangles (GatPoly over Activ) of a built cell, as (width, length) in um."""
    layout, cell = read(path)
    poly = kdb.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    activ = kdb.Region(cell.begin_shapes_rec(layout.layer(1, 0)))
    found = []
    for gate in (poly & activ).merged().each():
        box = gate.bbox()
        found.append((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return found


def schematic_devices(text):
    devices = []
    for line in text.splitlines():
        if line.startswith("X") and " sg13_lv_" in line:
            values = dict(re.findall(r"(\w+)=([\w.]+)", line))
            devices.append((float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"])))
    return devices


# DETERMINISM
def test_two_builds_give_the_same_gds(tmp_path):
    for name in build.CELLS:
        build.build(name, tmp_path / "one")
        build.build(name, tmp_path / "two")
        one = (tmp_path / "one" / "gds" / f"{name}.gds").read_bytes()
        two = (tmp_path / "two" / "gds" / f"{name}.gds").read_bytes()
        assert one == two, name


# LAYOUT AND SCHEMATIC SHARE SIZES
def test_pair_layout_and_schematic_read_the_same_sizes(tmp_path):
    build.build("pair_cc", tmp_path)
    sizes = cells.pair_cc()
    drawn = gates(tmp_path / "gds" / "pair_cc.gds")
    devices = schematic_devices((tmp_path / "spice" / "pair_cc.spice").read_text())
    assert len(drawn) == sum(ng for _, _, ng in devices)
    assert sum(w for w, _ in drawn) == pytest.approx(sum(w for w, _, _ in devices))
    assert {l for _, l in drawn} == {sizes["l"]} == {l for _, l, _ in devices}


def test_size_change_reaches_layout_and_schematic(tmp_path):
    sizes = cells.pair_cc(w_um=8.0, l_um=0.5)
    layout, cell, drawer = build.new_layout("pair_cc")
    pair_cc.layout(drawer, sizes)
    build.write_gds(layout, tmp_path / "pair.gds")
    drawn = gates(tmp_path / "pair.gds")
    assert {w for w, _ in drawn} == {2.0} and {l for _, l in drawn} == {0.5}
    devices = schematic_devices(pair_cc.schematic(sizes))
    assert devices[0] == (4.0, 0.5, 2)


def test_pair_wells_are_split_by_nw_b1():
    layout, cell, drawer = build.new_layout("pair_cc")
    promise = pair_cc.layout(drawer)
    wells = sorted(promise["wells"], key=lambda well: well["box"][0])
    assert [well["net"] for well in wells] == ["ba", "bb", "ba"]
    for left, right in zip(wells, wells[1:]):
        assert right["box"][0] - left["box"][2] >= 1.8 - 1e-9


@pytest.mark.parametrize("fingers", [2, 6, 3])
def test_pair_finger_count_must_split_into_even_halves(fingers):
    with pytest.raises(ValueError, match="multiple of 4"):
        cells.pair_cc(fingers=fingers)


def test_pair_width_that_does_not_split_fails():
    with pytest.raises(ValueError, match="grid|split"):
        cells.pair_cc(w_um=10.02)


# COMMAND
def test_build_refuses_an_unknown_kit(tmp_path):
    run = subprocess.run([sys.executable, "-m", "abode_tiles.build", "--kit", "nokit", "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "nokit" in run.stderr


def test_build_refuses_an_unknown_cell(tmp_path):
    run = subprocess.run([sys.executable, "-m", "abode_tiles.build", "no_such_cell", "--out", str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown cell" in run.stderr
