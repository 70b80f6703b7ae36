import math
from pathlib import Path

import numpy as np
import pytest

from abode_tiles import sim

DECK = Path(__file__).resolve().parents[1] / "benches" / "ota" / "ota_kick.sp"
STEP_V = 1e-3
STEP_AT_S = 1e-6
BAND_V = 10e-6


def control():
    text = DECK.read_text()
    return text[text.index(".control"):]


def resonator(tmp_path, name, natural_hz, damping):
    """The kick's own control block on a series RLC from inp to setf, whose step response is known."""
    capacitance = 1e-12
    inductance = 1 / ((2 * math.pi * natural_hz) ** 2 * capacitance)
    resistance = 2 * damping * math.sqrt(inductance / capacitance)
    deck = "\n".join([
        "kick measurement on a known second-order step",
        f"VINP inp 0 dc 0 pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + 1e-9:g} {STEP_V:g})",
        f"R1 inp a {resistance:g}",
        f"L1 a setf {inductance:g}",
        f"C1 setf 0 {capacitance:g}",
        control()])
    return sim.figures(sim.run(tmp_path / name, "kick", deck))


def hand_settling(natural_hz, damping):
    """Last time the step response of the resonator lies more than BAND_V from its final level."""
    omega = 2 * math.pi * natural_hz
    damped = omega * math.sqrt(1 - damping ** 2)
    angle = math.acos(damping)
    time = np.linspace(0, 20e-6, 2_000_001)
    response = STEP_V * (1 - np.exp(-damping * omega * time) / math.sqrt(1 - damping ** 2)
                         * np.sin(damped * time + angle))
    outside = time[np.abs(response - STEP_V) > BAND_V]
    return outside[-1]


def test_settling_and_step_match_the_hand_values(tmp_path):
    natural_hz, damping = 2e6, 0.2
    found = resonator(tmp_path, "damped", natural_hz, damping)
    assert found["step_uv"] == pytest.approx(STEP_V * 1e6, rel=1e-3)
    assert found["settle_us"] == pytest.approx(hand_settling(natural_hz, damping) * 1e6, rel=0.03)
    assert found["ring_pp_uv"] < 0.1


def test_lasting_ringing_shows_in_the_last_window(tmp_path):
    natural_hz, damping = 2e6, 0.001
    found = resonator(tmp_path, "ringing", natural_hz, damping)
    # envelope over 15 to 20 us after the step, both swings
    decay = 2 * math.pi * natural_hz * damping
    expected = 2 * STEP_V * math.exp(-decay * 20e-6) * 1e6
    assert found["ring_pp_uv"] > expected
    assert found["ring_pp_uv"] < 2 * STEP_V * math.exp(-decay * 15e-6) * 1e6 * 1.01
    assert found["settle_us"] > 19
