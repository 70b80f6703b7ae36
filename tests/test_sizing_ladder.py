import math

import pytest

from abode_tiles.sizing import ladder
from abode_tiles.sizing.corners import ALL_CASES, FF_HOT, SS_COLD, Case
from abode_tiles.sizing.ladder import (
    LadderCase, check_case, check_range, master_taps, range_ok, rhigh_length_um, segment_squares,
    slave_taps, squares_needed, step_ratio, tap_squares, worst_case)
from abode_tiles.sizing.tables import load_rhigh_table


@pytest.fixture(scope="module")
def rhigh():
    return load_rhigh_table()


# TAP TABLES
def test_slave_table_spans_100_to_340_squares():
    table = slave_taps()
    assert len(table) == 64
    assert table[0] == pytest.approx(100.0)
    assert table[-1] == pytest.approx(340.0)
    assert step_ratio(table) == pytest.approx(1.019615, rel=1e-6)


def test_master_table_sits_half_a_step_above():
    slave, master = slave_taps(), master_taps()
    ratio = step_ratio(slave)
    for low, high in zip(slave, master):
        assert high / low == pytest.approx(math.sqrt(ratio), rel=1e-12)


def test_segments_add_up_to_each_tap():
    table = slave_taps()
    assert sum(segment_squares(table)) == pytest.approx(table[-1])
    assert sum(segment_squares(table)[:10]) == pytest.approx(table[9])


def test_rhigh_length_counts_the_width_loss():
    assert rhigh_length_um(100, 0.5) == pytest.approx(42.0)
    with pytest.raises(ValueError, match="width loss"):
        rhigh_length_um(100, 0.08)


# KIT VALUES
def test_sheet_resistance_at_temperature_ends(rhigh):
    assert rhigh["wcs"].sheet_ohm_sq(27) == pytest.approx(1700)
    assert rhigh["wcs"].sheet_ohm_sq(-40) == pytest.approx(1978.0, abs=0.5)
    assert rhigh["bcs"].sheet_ohm_sq(85) == pytest.approx(891.1, abs=0.5)
    assert rhigh["typ"].tc1_per_k == pytest.approx(-2300e-6)


# SQUARES NEEDED
def test_squares_needed_hand_value():
    # 1/(2 pi 30 kHz 20.3 pF) = 261.338 kohm at 1000 ohm/sq, no 1/gm
    assert squares_needed(1000.0, 1.0, 0.0) == pytest.approx(261.338, rel=1e-5)
    assert squares_needed(1000.0, 1.0, 10e3) == pytest.approx(251.338, rel=1e-5)


def test_squares_needed_refuses_bad_input():
    with pytest.raises(ValueError, match="sheet_ohm_sq must be greater than zero"):
        squares_needed(-1360.0, 1.0, 10e3)
    with pytest.raises(ValueError, match="leaves no room for Rset"):
        squares_needed(1360.0, 1.0, 300e3)


# RANGE CHECK
def test_committed_tables_pass_with_a_step_to_spare(rhigh):
    for table in (slave_taps(), master_taps()):
        results = check_range(table, rhigh=rhigh)
        assert [result.name for result in results] == [case.name for case in ALL_CASES]
        assert range_ok(results)
        assert worst_case(results).margin_steps >= 1.0


def _table_around(least, greatest, low_margin, high_margin, taps=64):
    # geometric table whose ends sit the given numbers of steps outside least and greatest
    ratio = (greatest / least) ** (1.0 / (taps - 1 - low_margin - high_margin))
    low = least / ratio ** low_margin
    return [low * ratio ** k for k in range(taps)]


@pytest.mark.parametrize("case", [SS_COLD, FF_HOT])
def test_exactly_one_step_inside_passes(rhigh, case):
    probe = check_case(slave_taps(), case, rhigh)
    table = _table_around(probe.least_squares, probe.greatest_squares, 1.0, 1.0)
    result = check_case(table, case, rhigh)
    assert result.low_margin_steps == pytest.approx(1.0, abs=1e-9)
    assert result.high_margin_steps == pytest.approx(1.0, abs=1e-9)
    assert result.ok


@pytest.mark.parametrize("low_margin, high_margin", [(0.0, 1.0), (1.0, 0.0), (0.98, 3.0), (3.0, 0.98), (-1.0, 2.0)])
def test_short_of_one_step_fails(rhigh, low_margin, high_margin):
    probe = check_case(slave_taps(), SS_COLD, rhigh)
    table = _table_around(probe.least_squares, probe.greatest_squares, low_margin, high_margin)
    result = check_case(table, SS_COLD, rhigh)
    assert not result.ok
    assert not range_ok([check_case(slave_taps(), FF_HOT, rhigh), result])


def test_ladder_one_step_short_of_ss_cold_fails(rhigh):
    probe = check_case(slave_taps(), SS_COLD, rhigh)
    ratio = step_ratio(slave_taps())
    table = tap_squares(low=probe.least_squares, high=probe.least_squares * ratio ** 63)
    assert check_case(table, SS_COLD, rhigh).low_margin_steps == pytest.approx(0.0, abs=1e-9)
    assert not range_ok(check_range(table, rhigh=rhigh))


def test_worst_case_picks_least_margin_in_both_orders():
    small = LadderCase("small", 1000, 20e-12, 100, 110, 2.0, 9.0)
    large = LadderCase("large", 1000, 20e-12, 100, 110, 7.0, 5.0)
    assert worst_case([small, large]) is small
    assert worst_case([large, small]) is small
    low_side = LadderCase("low", 1000, 20e-12, 100, 110, 1.5, 8.0)
    high_side = LadderCase("high", 1000, 20e-12, 100, 110, 8.0, 1.2)
    assert worst_case([low_side, high_side]) is high_side
    assert worst_case([high_side, low_side]) is high_side


@pytest.mark.parametrize("inverse_gm_ohm", [(10e3, 25e3), (25e3, 10e3)])
def test_least_and_greatest_squares_in_both_orders(rhigh, monkeypatch, inverse_gm_ohm):
    # the largest 1/gm leaves the least room for Rset, so it sets the least squares
    monkeypatch.setattr(ladder, "INVERSE_GM_OHM", inverse_gm_ohm)
    cold = check_case(slave_taps(), SS_COLD, rhigh)
    hot = check_case(slave_taps(), FF_HOT, rhigh)
    sheet = rhigh[SS_COLD.res].sheet_ohm_sq(SS_COLD.temp_c)
    assert cold.least_squares == pytest.approx(squares_needed(sheet, SS_COLD.cap_factor, 25e3), rel=1e-12)
    assert cold.greatest_squares == pytest.approx(squares_needed(sheet, SS_COLD.cap_factor, 10e3), rel=1e-12)
    # a hot, fast passive case needs more squares than a cold, slow one
    assert cold.least_squares < cold.greatest_squares < hot.least_squares
    assert worst_case([cold, hot]).name == worst_case([hot, cold]).name == "ss_cold"


def test_unknown_corner_is_refused():
    with pytest.raises(ValueError, match="unknown rhigh corner"):
        Case("odd", "tt", "fast", "typ", 27, 0.8)
    with pytest.raises(ValueError, match="no ladder cases"):
        worst_case([])
