import dataclasses
import math

import pytest

from abode_tiles.sizing.corners import ALL_CASES, FF_HOT, SS_COLD, TT
from abode_tiles.sizing.qfg import (
    MAX_CORNER_HZ, MIN_TAIL_VSD_V, balance_level, coupling_corner_hz, highest_corner, qfg_point,
    sink_resistance_ohm, tail_vsd_v, thermal_voltage_v, worst_tail)
from abode_tiles.sizing.tables import load_device_table


@pytest.fixture(scope="module")
def table():
    return load_device_table()


# HAND VALUES
def test_thermal_voltage_at_27_c():
    assert thermal_voltage_v(27) == pytest.approx(25.865e-3, rel=1e-4)


def test_coupling_corner_hand_value():
    # 5 pA / (2 pi 30 mV 0.1 pF)
    assert coupling_corner_hz(5e-12, 0.03, 0.1e-12) == pytest.approx(265.26, rel=1e-4)
    assert sink_resistance_ohm(5e-12, 0.03) == pytest.approx(6e9)


def test_tail_vsd_hand_value():
    assert tail_vsd_v(0.76, 0.27, 0.41) == pytest.approx(0.08)


def test_balance_on_an_exponential_sink():
    levels = [0.10, 0.15, 0.20, 0.25, 0.30]
    currents = [1e-12 * math.exp((v - 0.2) / 0.03) for v in levels]
    level, slope = balance_level(levels, currents, 1e-12)
    assert level == pytest.approx(0.2, abs=1e-9)
    assert slope == pytest.approx(0.03, rel=1e-9)
    level, _ = balance_level(list(reversed(levels)), list(reversed(currents)), 3e-12)
    assert level == pytest.approx(0.2 + 0.03 * math.log(3), abs=1e-9)


def test_balance_through_a_leaking_low_end():
    level, slope = balance_level([0.0, 0.1], [-1e-13, 1.9e-12], 0.9e-12)
    assert level == pytest.approx(0.05)
    assert slope > 0


def test_no_balance_inside_the_sweep_is_reported():
    with pytest.raises(ValueError, match="no DC balance"):
        balance_level([0.1, 0.2], [1e-12, 2e-12], 5e-12)
    with pytest.raises(ValueError, match="ig_a must be greater than zero"):
        balance_level([0.1, 0.2], [1e-12, 2e-12], -1e-12)


@pytest.mark.parametrize("call, message", [
    (lambda: coupling_corner_hz(5e-12, 0.03, 0.0), "ctot_f must be greater than zero"),
    (lambda: coupling_corner_hz(float("nan"), 0.03, 1e-13), "ig_a is NaN"),
    (lambda: tail_vsd_v(0.76, -0.1, 0.4), "qfg_v must be zero or more"),
    (lambda: thermal_voltage_v(-300), "below absolute zero"),
])
def test_bad_input_is_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()


# FROM THE DEVICE TABLE
def test_points_agree_with_their_own_formulas(table):
    for case in ALL_CASES:
        point = qfg_point(table, case)
        assert point.corner_hz == pytest.approx(point.ig_a / (2 * math.pi * point.slope_v * point.ctot_f))
        assert point.tail_vsd_v == pytest.approx(case.vdd_v - point.qfg_v - point.vsg_v)
        assert 0.0 < point.qfg_v < 0.5


def test_tt_balance_is_in_the_expected_band(table):
    point = qfg_point(table, TT)
    assert 1e-12 < point.ig_a < 10e-12
    assert 0.1 < point.qfg_v < 0.25
    assert 20 < point.gm_over_id < 30


def test_cold_sits_higher_and_hot_leaks_more(table):
    cold, hot = qfg_point(table, SS_COLD), qfg_point(table, FF_HOT)
    assert cold.qfg_v > hot.qfg_v
    assert hot.ig_a > cold.ig_a


def test_worst_tail_and_highest_corner_in_both_orders(table):
    base = qfg_point(table, TT)
    narrow = dataclasses.replace(base, case="narrow", tail_vsd_v=0.05, corner_hz=100.0)
    wide = dataclasses.replace(base, case="wide", tail_vsd_v=0.30, corner_hz=700.0)
    assert worst_tail([narrow, wide]) is narrow
    assert worst_tail([wide, narrow]) is narrow
    assert highest_corner([narrow, wide]) is wide
    assert highest_corner([wide, narrow]) is wide
    assert not narrow.ok and not wide.ok
    assert dataclasses.replace(base, tail_vsd_v=0.1, corner_hz=499.0).ok


# LIMITS OF A POINT
def test_corner_or_tail_just_past_its_limit_fails_alone(table):
    base = dataclasses.replace(qfg_point(table, TT), tail_vsd_v=MIN_TAIL_VSD_V, corner_hz=MAX_CORNER_HZ - 1e-3)
    high_corner = dataclasses.replace(base, case="high_corner", corner_hz=MAX_CORNER_HZ + 1e-3)
    low_tail = dataclasses.replace(base, case="low_tail", tail_vsd_v=MIN_TAIL_VSD_V - 1e-4)
    assert base.ok
    assert not high_corner.ok and not low_tail.ok
    for points in ([high_corner, low_tail], [low_tail, high_corner]):
        assert highest_corner(points) is high_corner
        assert worst_tail(points) is low_tail
        assert not all(point.ok for point in points)


def test_nothing_to_judge_fails():
    with pytest.raises(ValueError, match="no QFG points"):
        worst_tail([])
    with pytest.raises(ValueError, match="no QFG points"):
        highest_corner([])


# CONVERGENCE OF THE BALANCE
def test_one_iteration_is_refused(table):
    # one step from 0.15 V lands on 0.2812 V, 5 mV above the balance of 0.2761 V
    with pytest.raises(ValueError, match=r"QFG balance at ss_cold still moved 131 mV \(to 0.2812 V\) in iteration 1"):
        qfg_point(table, SS_COLD, iterations=1)


def test_balance_needs_its_fifth_iteration_at_ss_cold(table):
    # the fourth step at ss_cold moves the level by 9.89 uV
    with pytest.raises(ValueError, match="in iteration 4"):
        qfg_point(table, SS_COLD, iterations=4)
    assert qfg_point(table, SS_COLD, iterations=5) == qfg_point(table, SS_COLD)
    assert qfg_point(table, SS_COLD, iterations=4, tolerance_v=9.9e-6).qfg_v == pytest.approx(0.27612, abs=1e-5)
    with pytest.raises(ValueError, match="more than its 9.8 uV tolerance"):
        qfg_point(table, SS_COLD, iterations=4, tolerance_v=9.8e-6)


@pytest.mark.parametrize("options, message", [
    ({"iterations": 0}, "iterations must be a whole number"),
    ({"iterations": 2.5}, "iterations must be a whole number"),
    ({"iterations": True}, "iterations must be a whole number"),
    ({"tolerance_v": 0.0}, "tolerance_v must be greater than zero"),
    ({"tolerance_v": float("nan")}, "tolerance_v is NaN"),
])
def test_bad_iteration_settings_are_refused(table, options, message):
    with pytest.raises(ValueError, match=message):
        qfg_point(table, TT, **options)
