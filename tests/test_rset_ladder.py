import re

import klayout.db as kdb
import pytest

from abode_tiles import build
from abode_tiles.primitives import rset_ladder
from abode_tiles.sizing import ladder, rset
from abode_tiles.sizing.corners import ALL_CASES

from test_build import gates, schematic_devices


def bodies(path):
    layout = kdb.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    region = kdb.Region(cell.begin_shapes_rec(layout.layer(128, 0))).merged()
    return sorted(round(polygon.bbox().width() * layout.dbu, 3) for polygon in region.each())


def resistors(text):
    return sorted(float(values["l"].rstrip("u")) for line in text.splitlines() if line.startswith("XR")
                  for values in [dict(re.findall(r"(\w+)=([\w.]+)", line))])


@pytest.mark.parametrize("variant", ["slave", "master"])
def test_layout_and_schematic_hold_the_same_strips_and_switches(tmp_path, variant):
    name = rset_ladder.NAMES[variant]
    build.build(name, tmp_path)
    text = (tmp_path / "spice" / f"{name}.spice").read_text()
    assert bodies(tmp_path / "gds" / f"{name}.gds") == pytest.approx(resistors(text))
    drawn = gates(tmp_path / "gds" / f"{name}.gds")
    devices = schematic_devices(text)
    assert len(drawn) == sum(ng for _, _, ng in devices)
    assert sum(w for w, _ in drawn) == pytest.approx(sum(w for w, _, _ in devices))


def test_strip_count_and_base_split():
    sizes = rset.rset_ladder()
    assert len(sizes["base"]) == rset.BASE_STRIPS
    assert len(sizes["strips"]) == 63


def test_body_length_takes_off_both_ends_at_typ():
    # 2 squares at 1 um: 80 ohm um at each end is 0.0588 squares, the rest is drawn on 0.92 um of width
    assert rset.body_length_um(2.0) == pytest.approx((2.0 - 2 * 80 / 1360) * 0.92, abs=0.006)


def test_strip_shorter_than_its_ends_fails():
    with pytest.raises(ValueError, match="end resistance"):
        rset.body_length_um(0.1)


def test_drawn_taps_land_on_the_table_at_typ():
    sizes = rset.rset_ladder()
    per_strip_end = rset.end_squares()
    base = sum(length / (sizes["width"] - ladder.RHIGH_WIDTH_LOSS_UM) + 2 * per_strip_end for length in sizes["base"])
    assert base == pytest.approx(sizes["taps_squares"][0], abs=0.2)
    tap = base
    for k, length in enumerate(sizes["strips"], start=1):
        tap += length / (sizes["width"] - ladder.RHIGH_WIDTH_LOSS_UM) + 2 * per_strip_end
        assert tap == pytest.approx(sizes["taps_squares"][k], abs=0.2), k


def test_master_taps_sit_half_a_step_above_the_slave():
    slave, master = rset.rset_ladder("slave")["taps_squares"], rset.rset_ladder("master")["taps_squares"]
    ratio = ladder.step_ratio(slave)
    for s, m in zip(slave, master):
        assert m / s == pytest.approx(ratio ** 0.5)


def test_tap_of_group_and_select():
    assert rset.tap_of(0, 0) == 0
    assert rset.tap_of(3, 5) == 29
    assert rset.tap_of(7, 7) == 63
    with pytest.raises(ValueError, match="no tap"):
        rset.tap_of(8, 0)


@pytest.mark.parametrize("variant", ["", "masters", None])
def test_unknown_variant_fails(variant):
    with pytest.raises(ValueError, match="slave or master"):
        rset.rset_ladder(variant)


def test_unknown_switch_kind_fails():
    with pytest.raises(ValueError, match="kind"):
        rset.rset_ladder(switch={**rset.SWITCH, "kind": "npn"})


def test_pmos_switch_needs_a_known_well():
    with pytest.raises(ValueError, match="well"):
        rset.rset_ladder(switch={**rset.SWITCH, "kind": "pmos", "well": "vcm"})


@pytest.mark.parametrize("variant", ["slave", "master"])
def test_switches_are_single_nmos_on_vss(variant):
    sizes = rset.rset_ladder(variant)
    assert rset.ports(sizes) == ["ref", "setf", "sets"] + [f"gl{k}" for k in range(8)] + \
        [f"gh{g}" for g in range(8)] + ["vss"]
    switches = [line.split() for line in rset_ladder.schematic(variant).splitlines() if line.startswith(("XS", "XG"))]
    assert len(switches) == 2 * 64 + 2 * 8
    for fields in switches:
        assert fields[4:6] == ["vss", "sg13_lv_nmos"], fields
        assert "ng=1" in fields, fields


def test_select_level_lies_above_every_supply_and_under_the_device_rating():
    # sg13_lv devices are rated for 1.2 V; the pump's level keeps 0.1 V from it
    assert max(case.vdd_v for case in ALL_CASES) < rset.SELECT_HIGH_V
    assert rset.SELECT_HIGH_V + 0.1 <= 1.2 + 1e-9


def test_ports_follow_the_switch_kind():
    nmos = {"kind": "nmos", "w": 8.0, "l": 0.13, "fingers": 4}
    assert "vbw" not in rset.ports(rset.rset_ladder(switch=nmos, group_switch=nmos))
    tg = {"kind": "tg", "w": 8.0, "l": 0.13, "fingers": 4, "well": "vdd"}
    names = rset.ports(rset.rset_ladder(switch=tg, group_switch=tg))
    assert "gl0b" in names and "gh7b" in names and "vdd" in names
