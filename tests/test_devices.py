import math

import klayout.db as kdb
import pytest

from abode_tiles import devices as dv
from abode_tiles import tech
from abode_tiles.devices import Rect


def drawer():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("t")
    return dv.Drawer(layout, cell)


# SIZES
def test_size_on_grid_is_kept():
    assert dv.snap_size(2.5) == pytest.approx(2.5)
    assert dv.snap_size(0.13) == pytest.approx(0.13)


@pytest.mark.parametrize("value", [-1.0, 0.0, -0.01])
def test_negative_or_zero_size_fails(value):
    with pytest.raises(ValueError, match="positive"):
        dv.snap_size(value)


@pytest.mark.parametrize("value", [0.305, 1.001, 2.5049])
def test_off_grid_size_fails(value):
    with pytest.raises(ValueError, match="grid"):
        dv.snap_size(value)


@pytest.mark.parametrize("value", ["2u", None, math.nan, True])
def test_garbled_size_fails(value):
    with pytest.raises(ValueError, match="number"):
        dv.snap_size(value)


# FINGER ROWS
def test_narrowest_contacted_finger_passes():
    row = dv.mos_row(drawer(), "pmos", 0.30, 0.13, ["g"], ["s", "d"])
    assert row.activ.y2 - row.activ.y1 == pytest.approx(0.30)


def test_finger_one_step_too_narrow_fails():
    with pytest.raises(ValueError, match="finger width 0.29"):
        dv.mos_row(drawer(), "pmos", 0.29, 0.13, ["g"], ["s", "d"])


def test_gate_one_step_too_short_fails():
    with pytest.raises(ValueError, match="Gat.a"):
        dv.mos_row(drawer(), "nmos", 1.0, 0.12, ["g"], ["s", "d"])


def test_unknown_device_kind_fails():
    with pytest.raises(ValueError, match="unknown MOS kind"):
        dv.mos_row(drawer(), "npn", 1.0, 0.13, ["g"], ["s", "d"])


def test_row_needs_one_more_diffusion_than_gates():
    with pytest.raises(ValueError, match="n \\+ 1"):
        dv.mos_row(drawer(), "nmos", 1.0, 0.13, ["g", "g"], ["s", "d"])


def test_finger_pitch_keeps_contact_to_gate_space():
    row = dv.mos_row(drawer(), "nmos", 1.0, 0.13, ["g", "g"], ["s", "d", "s"])
    gap = row.columns[1] - row.gates[0] - 0.13 / 2 - tech.rule("Cnt.a") / 2
    assert gap == pytest.approx(tech.rule("Cnt.f"))


# TAPS, RINGS, WIRES AND VIAS
def test_tap_one_step_too_narrow_fails():
    with pytest.raises(ValueError, match="narrower"):
        dv.tap(drawer(), "ptap", Rect(0, 0, 0.29, 2.0))


def test_unknown_tap_kind_fails():
    with pytest.raises(ValueError, match="unknown tap kind"):
        dv.tap(drawer(), "ptap1", Rect(0, 0, 0.3, 2.0))


def test_ring_is_one_closed_polygon_per_layer():
    d = drawer()
    dv.ring(d, "ptap", Rect(0, 0, 10, 6))
    activ = kdb.Region(d.cell.begin_shapes_rec(d.index(tech.ACTIV))).merged()
    assert activ.count() == 1
    assert next(iter(activ)).holes() == 1


def test_ring_too_small_fails():
    with pytest.raises(ValueError, match="too small"):
        dv.ring(drawer(), "ntap", Rect(0, 0, 0.6, 5))


def test_wire_one_step_too_narrow_fails():
    dv.wire(drawer(), tech.METAL2, 0, 0, 5, 0, 0.20)
    with pytest.raises(ValueError, match="narrower"):
        dv.wire(drawer(), tech.METAL2, 0, 0, 5, 0, 0.19)


def test_diagonal_wire_fails():
    with pytest.raises(ValueError, match="straight"):
        dv.wire(drawer(), tech.METAL1, 0, 0, 5, 5, 0.2)


def test_via_stack_must_go_up():
    with pytest.raises(ValueError, match="no via stack"):
        dv.via_stack(drawer(), 0, 0, tech.METAL3, tech.METAL2)


def test_via_landing_meets_metal_area():
    assert dv.LANDING ** 2 >= tech.rule("Mn.d")


# KIT
def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        tech.check_kit("nokit")


def test_unknown_rule_fails():
    with pytest.raises(KeyError, match="no layout rule"):
        tech.rule("Xyz.q")


def test_rect_union_takes_the_outer_edges_in_both_orders():
    small, large = Rect(1, 2, 3, 4), Rect(0, 3, 5, 6)
    assert small.union(large) == large.union(small) == Rect(0, 2, 5, 6)
