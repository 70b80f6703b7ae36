import math

import pytest

from abode_tiles.sizing.equations import (
    bdqfg_gm_s, biquad_f0_hz, biquad_q, cascode_rout_ohm, coupling_ratio, effective_gm_s,
    lossy_biquad, rset_for_gm_ohm, vdd_min_v)


# TRANSCONDUCTOR
def test_effective_gm_hand_value():
    # 1/(1/70 uS + 265 kohm) = 1/279.2857 kohm
    assert effective_gm_s(70e-6, 265e3) == pytest.approx(3.58056e-6, rel=1e-5)


def test_effective_gm_ideal_when_gm_infinite():
    assert effective_gm_s(math.inf, 265e3) == pytest.approx(1 / 265e3, rel=1e-12)


def test_rset_for_gm_inverts_effective_gm():
    assert rset_for_gm_ohm(3.58056e-6, 70e-6) == pytest.approx(265e3, rel=1e-4)
    assert rset_for_gm_ohm(effective_gm_s(35.4e-6, 160e3), 35.4e-6) == pytest.approx(160e3, rel=1e-9)


def test_rset_for_gm_needs_gm_above_target():
    with pytest.raises(ValueError, match="needs gm above it"):
        rset_for_gm_ohm(80e-6, 70e-6)


def test_vdd_min_adds_vsg_and_vds():
    assert vdd_min_v(0.35, 0.1) == pytest.approx(0.45)


def test_cascode_rout_hand_value():
    # 1 uS * 1 uS / 60 uS + 2 uS * 0.5 uS / 50 uS = 3.6667e-8 S
    rout = cascode_rout_ohm(1e-6, 1e-6, 50e-6, 10e-6, 2e-6, 0.5e-6, 40e-6, 10e-6)
    assert rout == pytest.approx(27.2727e6, rel=1e-5)


def test_cascode_rout_halves_when_both_sides_equal_and_doubled_go():
    one = cascode_rout_ohm(1e-6, 1e-6, 50e-6, 0, 1e-6, 1e-6, 50e-6, 0)
    assert one == pytest.approx(25e6, rel=1e-9)
    assert cascode_rout_ohm(2e-6, 1e-6, 50e-6, 0, 2e-6, 1e-6, 50e-6, 0) == pytest.approx(one / 2)


def test_bdqfg_gm_hand_value():
    assert coupling_ratio(0.1e-12, 0.025e-12) == pytest.approx(0.8)
    assert bdqfg_gm_s(13e-6, 67e-6, 0.8) == pytest.approx(66.6e-6)


# BIQUAD
def test_paper_figure_at_265_kohm():
    gm = 1 / 265e3
    assert biquad_f0_hz(gm, gm, 20e-12, 20e-12) == pytest.approx(30029.2, rel=1e-5)
    assert biquad_q(gm, gm, 20e-12, 20e-12) == pytest.approx(1.0)


def test_f0_with_loop_gm_of_70_us():
    gm = effective_gm_s(70e-6, 265e3)
    assert biquad_f0_hz(gm, gm, 20e-12, 20e-12) == pytest.approx(28493, rel=1e-4)


def test_q_follows_gm1_over_gm2_in_both_orders():
    assert biquad_q(4e-6, 1e-6, 20e-12, 20e-12) == pytest.approx(2.0)
    assert biquad_q(1e-6, 4e-6, 20e-12, 20e-12) == pytest.approx(0.5)
    assert biquad_q(1e-6, 1e-6, 10e-12, 40e-12) == pytest.approx(2.0)
    assert biquad_q(1e-6, 1e-6, 40e-12, 10e-12) == pytest.approx(0.5)


def test_lossy_biquad_at_2_mohm():
    gm = 1 / 265e3
    lossy = lossy_biquad(gm, gm, 20e-12, 20e-12, 1 / 2e6, 1 / 2e6)
    one, s1, s0 = lossy.normalised(gm / 20e-12)
    assert (one, s1, s0) == pytest.approx((1.0, 1.265, 1.15006), rel=1e-5)
    assert lossy.q == pytest.approx(0.8478, abs=1e-4)
    assert lossy.f0_hz / biquad_f0_hz(gm, gm, 20e-12, 20e-12) == pytest.approx(1.0724, abs=1e-4)


def test_lossy_biquad_without_loss_matches_eq_10_and_11():
    lossy = lossy_biquad(3e-6, 5e-6, 20e-12, 30e-12)
    assert lossy.f0_hz == pytest.approx(biquad_f0_hz(3e-6, 5e-6, 20e-12, 30e-12))
    assert lossy.q == pytest.approx(biquad_q(3e-6, 5e-6, 20e-12, 30e-12))


def test_lossy_biquad_tells_go1_from_go2():
    # normalised Gm = C = 1, Go = 0.1 at one integrator only
    first = lossy_biquad(1, 1, 1, 1, go1_s=0.1)
    second = lossy_biquad(1, 1, 1, 1, go2_s=0.1)
    assert (first.s1, first.s0) == pytest.approx((1.1, 1.1))
    assert (second.s1, second.s0) == pytest.approx((1.1, 1.0))


# BAD INPUT
@pytest.mark.parametrize("call, message", [
    (lambda: effective_gm_s(-70e-6, 265e3), "gm_s must be greater than zero"),
    (lambda: effective_gm_s(70e-6, -1.0), "rset_ohm must be zero or more"),
    (lambda: effective_gm_s(float("nan"), 265e3), "gm_s is NaN"),
    (lambda: effective_gm_s("fast", 265e3), "gm_s must be a number"),
    (lambda: biquad_f0_hz(1e-6, 1e-6, 0.0, 20e-12), "c1_f must be greater than zero"),
    (lambda: biquad_q(1e-6, 1e-6, 20e-12, math.inf), "c2_f must be finite"),
    (lambda: lossy_biquad(1e-6, 1e-6, 20e-12, 20e-12, go1_s=-1e-9), "go1_s must be zero or more"),
    (lambda: cascode_rout_ohm(0, 1e-6, 50e-6, 0, 1e-6, 1e-6, 50e-6, 0), "go10_s must be greater than zero"),
    (lambda: vdd_min_v(0.35, float("nan")), "vds_bias_v is NaN"),
    (lambda: bdqfg_gm_s(13e-6, 67e-6, 1.2), "coupling ratio must not exceed 1"),
])
def test_bad_input_is_refused(call, message):
    with pytest.raises(ValueError, match=message):
        call()
