import math

import pytest

from abode_tiles.sizing import biquad
from abode_tiles.sizing.corners import CI_CORNERS, SS_COLD, TT
from abode_tiles.sizing.equations import biquad_f0_hz, biquad_q, lossy_biquad

G_S = 1 / 265e3
C_F = 20e-12


# LOADED BIQUAD
def test_ideal_case_is_eq_10_and_11():
    for g1, g2, c1, c2 in ((G_S, G_S, C_F, C_F), (1.2 * G_S, 0.9 * G_S, C_F, 1.3 * C_F)):
        found = biquad.Loaded(g1, g2, c1, c2).pole()
        assert found.f0_hz == pytest.approx(biquad_f0_hz(g1, g2, c1, c2), rel=1e-12)
        assert found.q == pytest.approx(biquad_q(g1, g2, c1, c2), rel=1e-12)


def test_output_conductance_matches_the_lossy_biquad():
    go = 1 / 16e6
    found = biquad.Loaded(G_S, G_S, C_F, C_F, go1_s=go, go2_s=go / 2).pole()
    lossy = lossy_biquad(G_S, G_S, C_F, C_F, go, go / 2)
    assert (found.f0_hz, found.q) == pytest.approx((lossy.f0_hz, lossy.q), rel=1e-12)


def test_lead_capacitance_gives_the_hand_q():
    # Gm = G + s Cx with C1 = C2 = C gives Q = sqrt(1 + x + x^2)/(1 + 2x), x = Cx/C (transconductor note)
    x = 0.1
    found = biquad.Loaded(G_S, G_S, C_F, C_F, x * C_F, x * C_F).pole()
    assert found.q == pytest.approx(math.sqrt(1 + x + x * x) / (1 + 2 * x), rel=1e-12)


def test_responses_of_the_ideal_case_meet_at_f0():
    loaded = biquad.Loaded(G_S, G_S, C_F, C_F)
    f0 = loaded.pole().f0_hz
    found = loaded.responses([f0])
    assert found["lp"][0] == pytest.approx(-1j, abs=1e-9)
    assert found["bp"][0] == pytest.approx(1, abs=1e-9)
    assert found["hp"][0] == pytest.approx(1j, abs=1e-9)
    assert loaded.bandpass() == pytest.approx((f0, 1.0), rel=0.003)


@pytest.mark.parametrize("field", ["g1_s", "c2_f", "cx1_f", "go2_s", "cout_f"])
def test_negative_or_garbled_value_fails(field):
    values = dict(g1_s=G_S, g2_s=G_S, c1_f=C_F, c2_f=C_F)
    for bad in (-1e-12, "x", float("nan")):
        with pytest.raises(ValueError):
            biquad.Loaded(**{**values, field: bad})


# MEASURED STEPS
def test_paper_step_is_30_khz_and_q_of_1():
    for case in CI_CORNERS:
        first = biquad.paper_steps(biquad.MEASURED[case.name])[0]
        assert first.f0_hz == pytest.approx(30.03e3, rel=1e-3)
        assert first.q == pytest.approx(1.0)


def test_lead_and_rout_lower_q_to_about_085():
    for case in CI_CORNERS:
        last = biquad.paper_steps(biquad.MEASURED[case.name])[-1]
        assert 0.8 < last.q < 0.88
        assert 27e3 < last.f0_hz < 31e3


# CODE NEAREST 30 KHZ
def test_corner_codes():
    assert [biquad.nearest_code(case)[0] for case in CI_CORNERS] == [33, 9, 59]


def test_nearest_code_picks_the_least_distance_in_either_order():
    # a made-up table whose f0 runs up or down with the code; the nearest entry must win either way
    rising = [200e3 * 1.02 ** k for k in range(8)]
    falling = rising[::-1]
    code_up, *_ = biquad.nearest_code(TT, taps=[rset / 1360 for rset in rising])
    code_down, *_ = biquad.nearest_code(TT, taps=[rset / 1360 for rset in falling])
    assert code_up + code_down == len(rising) - 1
    f0 = {code: biquad.corner_biquad(TT, code, taps=[rset / 1360 for rset in rising])[1].bandpass()[0]
          for code in range(len(rising))}
    assert code_up == min(f0, key=lambda code: abs(math.log(f0[code] / 30e3)))


def test_code_outside_the_ladder_fails():
    for code in (-1, 64):
        with pytest.raises(ValueError, match="no ladder code"):
            biquad.corner_biquad(SS_COLD, code)


def test_report_lines_name_every_corner_code():
    text = "\n".join(biquad.biquad_lines())
    for case, code in zip(CI_CORNERS, (33, 9, 59)):
        assert f"{case.name:8s} code {code:2d}" in text


# C2/C1 FOR Q = 1
def test_unit_split_for_q_of_1():
    for case, code in zip(CI_CORNERS, (33, 9, 59)):
        c1_units, c2_units, _, q = biquad.unit_split(case, code)
        assert (c1_units, c2_units) == (12, 20)
        assert q == pytest.approx(1.0, abs=0.02)


def test_unit_split_picks_the_nearest_q_from_either_side():
    low = biquad.unit_split(TT, 33, target_q=0.9)
    high = biquad.unit_split(TT, 33, target_q=1.1)
    assert low[0] > high[0]
    assert abs(low[3] - 0.9) < 0.03 and abs(high[3] - 1.1) < 0.03


@pytest.mark.parametrize("units", [1, 2, 3, 2.5, 4.0, True, "x"])
def test_unit_split_needs_whole_units(units):
    with pytest.raises(ValueError, match="whole number of 4 or more"):
        biquad.unit_split(TT, 33, units=units)


def test_unit_split_of_four_units_gives_both_capacitors_some():
    c1_units, c2_units, f0, q = biquad.unit_split(TT, 33, units=4)
    assert c1_units >= 1 and c2_units >= 1 and c1_units + c2_units == 4
    assert f0 > 0 and q > 0


# NODE CAPACITANCES
def test_node_capacitances_are_the_hand_sums():
    # tt: v1 = 54.2 + 26.6 + 12 + 41.7 + 5.3 + 41.9 = 181.7 fF, out = 54.2 + 2 x 26.6 + 12 + 24 + 5.3 + 41.9 = 190.6 fF
    v1, out = biquad.node_capacitances_f(biquad.MEASURED["tt"])
    assert v1 == pytest.approx(181.7e-15, rel=1e-9, abs=0)
    assert out == pytest.approx(190.6e-15, rel=1e-9, abs=0)
