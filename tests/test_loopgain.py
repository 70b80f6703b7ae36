import math
import re
from pathlib import Path

import numpy as np
import pytest

from abode_tiles import loopgain, sim

BENCHES = Path(__file__).resolve().parents[1] / "benches" / "ota"
FREQUENCY = np.logspace(3, 9, 601)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    return gain / ((1 + s / (2 * math.pi * first_hz)) * (1 + s / (2 * math.pi * second_hz)))


def hand_margin(gain, first_hz, second_hz):
    """Unity frequency and phase margin of two_pole, solved by bisection on |T| = 1."""
    low, high = first_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first_hz) / math.hypot(1, middle / second_hz)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / first_hz) + math.atan(unity / second_hz))


def from_gain_phase(gain_db, phase_deg):
    return 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))


def write(path, frequency, loop):
    path.write_text("".join(f" {f:.8e} {t.real:.8e} {t.imag:.8e}\n" for f, t in zip(frequency, loop)))
    return path


# MARGINS
def test_two_pole_margin_matches_the_hand_value():
    found = loopgain.margins(FREQUENCY, two_pole(100, 10e3, 2e6))
    unity, margin = hand_margin(100, 10e3, 2e6)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert found["fu_hz"] == pytest.approx(unity, rel=0.01)
    assert found["crossings"] == 1
    assert found["gm_db"] is None
    assert found["t0_db"] == pytest.approx(40, abs=0.05)


def test_third_pole_gives_the_hand_gain_margin():
    s = 2j * math.pi * FREQUENCY
    pole = 2 * math.pi * 1e6
    loop = 10 / (1 + s / pole) ** 3
    # the phase reaches -180 degrees where each pole gives 60, at sqrt(3) times the pole frequency
    expected = -20 * math.log10(10 / 2 ** 3)
    assert loopgain.margins(FREQUENCY, loop)["gm_db"] == pytest.approx(expected, abs=0.05)


def test_least_margin_is_taken_whichever_crossing_comes_first():
    # gain and phase run straight in log f between one knot a decade, on ten points a decade
    knots = np.arange(3, 9)
    log_f = np.linspace(3, 8, 51)
    frequency = 10 ** log_f
    gain = np.interp(log_f, knots, [30, 10, -5, 5, -10, -20])
    late_worst = loopgain.margins(frequency, from_gain_phase(gain, np.interp(log_f, knots,
                                                                             [0, -90, -100, -190, -200, -210])))
    early_worst = loopgain.margins(frequency, from_gain_phase(gain, np.interp(log_f, knots,
                                                                              [0, -170, -200, -100, -110, -120])))
    assert late_worst["crossings"] == early_worst["crossings"] == 3
    assert late_worst["pm_deg"] == pytest.approx(-40 / 3)
    assert early_worst["pm_deg"] == pytest.approx(-10)
    assert late_worst["fu_hz"] > 1e6 > early_worst["fu_hz"]


def test_gain_back_above_unity_at_minus_180_is_a_negative_margin():
    s = 2j * math.pi * FREQUENCY
    smooth = two_pole(1000, 10e3, 50e6)
    resonance = 1 / (1 + s / (2 * math.pi * 30e6 / 0.05) + (s / (2 * math.pi * 30e6)) ** 2)
    found = loopgain.margins(FREQUENCY, smooth * resonance)
    assert found["crossings"] == 3
    assert found["pm_deg"] < 0
    assert found["gm_db"] < 0


def test_dc_gain_just_under_the_floor_fails_and_just_over_passes():
    shape = two_pole(1, 1e5, 1e9)
    over = 10 ** ((loopgain.MIN_DC_GAIN_DB + 0.1) / 20) / abs(shape[0])
    under = 10 ** ((loopgain.MIN_DC_GAIN_DB - 0.1) / 20) / abs(shape[0])
    assert loopgain.margins(FREQUENCY, over * shape)["t0_db"] > loopgain.MIN_DC_GAIN_DB
    with pytest.raises(loopgain.LoopError, match="does not regulate"):
        loopgain.margins(FREQUENCY, under * shape)


def test_positive_feedback_at_dc_fails():
    loop = two_pole(100, 1e6, 1e8)
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(FREQUENCY, -loop)
    tilt = np.exp(1j * np.radians(loopgain.MAX_DC_PHASE_DEG + 1))
    with pytest.raises(loopgain.LoopError, match="not negative feedback"):
        loopgain.margins(FREQUENCY, loop * tilt)
    tilt = np.exp(1j * np.radians(loopgain.MAX_DC_PHASE_DEG - 1))
    assert loopgain.margins(FREQUENCY, loop * tilt)["crossings"] == 1


def test_loop_that_never_reaches_unity_fails():
    with pytest.raises(loopgain.LoopError, match="end of the sweep"):
        loopgain.margins(FREQUENCY[:200], two_pole(100, 10e3, 2e6, FREQUENCY[:200]))


def test_sweep_that_ends_above_unity_fails():
    # on the ota_loop grid this loop ends at +3.5 dB and -174 degrees; the post read pm 57.4 from it
    s = 2j * math.pi * FREQUENCY
    loop = 1000 / ((1 + s / (2 * math.pi * 10e3)) * (1 + s / (2 * math.pi * 300e6))) \
        - 1.5 * (s / (2 * math.pi * 100e6)) / (1 + s / (2 * math.pi * 100e6))
    assert 20 * math.log10(abs(loop[-1])) == pytest.approx(3.5, abs=0.1)
    with pytest.raises(loopgain.LoopError, match="end of the sweep"):
        loopgain.margins(FREQUENCY, loop)


def test_sweep_end_just_past_unity_either_way():
    unity, margin = hand_margin(100, 10e3, 2e6)
    for end, passed in ((unity * 1.001, True), (unity * 0.999, False)):
        frequency = np.logspace(3, math.log10(end), 400)
        loop = two_pole(100, 10e3, 2e6, frequency)
        if passed:
            assert loopgain.margins(frequency, loop)["pm_deg"] == pytest.approx(margin, abs=0.2)
        else:
            with pytest.raises(loopgain.LoopError, match="end of the sweep"):
                loopgain.margins(frequency, loop)


def test_phase_step_past_half_a_turn_fails():
    # 13 points, -100 to -300 degrees in one step before the crossing: unwrap reads +160, and 99ce803 gave pm 228
    frequency = np.logspace(3, 9, 13)
    gain = np.linspace(42, -18, 13)
    phase = [0, -20, -40, -60, -80, -100, -300, -305, -310, -315, -320, -325, -330]
    with pytest.raises(loopgain.LoopError, match="too coarse"):
        loopgain.margins(frequency, from_gain_phase(gain, phase))


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_just_past_the_limit_fails_either_way(sign):
    frequency = np.logspace(3, 9, 13)
    gain = np.linspace(42, -18, 13)
    for step, passed in ((loopgain.MAX_PHASE_STEP_DEG - 1, True), (loopgain.MAX_PHASE_STEP_DEG + 1, False)):
        phase = [0, -40, -80, -120, -160] + [-160 + sign * step - 2 * k for k in range(8)]
        loop = from_gain_phase(gain, phase)
        if passed:
            assert loopgain.margins(frequency, loop)["crossings"] == 1
        else:
            with pytest.raises(loopgain.LoopError, match="too coarse"):
                loopgain.margins(frequency, loop)


def test_margin_outside_half_a_turn_fails():
    log_f = np.linspace(3, 9, 121)
    gain = np.interp(log_f, [3, 9], [40, -20])
    for last, passed in ((-359.0, True), (-401.0, False)):
        # the crossing sits two thirds of the way along, where the phase is two thirds of the way to last
        phase = np.interp(log_f, [3, 9], [0, 1.5 * last])
        if passed:
            found = loopgain.margins(10 ** log_f, from_gain_phase(gain, phase))
            assert found["pm_deg"] == pytest.approx(180 + last, abs=0.01)
        else:
            with pytest.raises(loopgain.LoopError, match="outside -180 to 180"):
                loopgain.margins(10 ** log_f, from_gain_phase(gain, phase))


# REPORT
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_report_takes_the_case_with_the_least_margin_in_either_order(order):
    found = {"a": {"pm_deg": 62.0, "fu_hz": 3e6, "t0_db": 30.0, "gm_db": 8.0},
             "b": {"pm_deg": 48.0, "fu_hz": 5e6, "t0_db": 40.0, "gm_db": 11.0}}
    lines = loopgain.report({name: found[name] for name in order})
    figures = sim.figures("\n".join(lines))
    assert figures["pm_deg"] == 48.0
    assert figures["fu_mhz"] == 5.0
    assert figures["gm_db"] == 8.0
    assert figures["pm_a_deg"] == 62.0 and figures["pm_b_deg"] == 48.0


def test_report_of_nothing_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.report({})


# FILES
def test_written_file_reads_back(tmp_path):
    loop = two_pole(100, 10e3, 2e6)
    frequency, read = loopgain.read(write(tmp_path / "loop_a.txt", FREQUENCY, loop))
    assert np.allclose(read, loop, rtol=1e-6)
    assert np.allclose(frequency, FREQUENCY, rtol=1e-6)


@pytest.mark.parametrize("reader, text, message", [
    (loopgain.read, None, "no loop gain written"),
    (loopgain.read, "", "too few"),
    (loopgain.read, " 1e3 1 2\n" * 3, "too few"),
    (loopgain.read, " 1e3 1\n" * 20, "expected frequency"),
    (loopgain.read, "".join(f" {1e3 * (k + 1)} 1 x\n" for k in range(20)), "garbled"),
    (loopgain.read, "".join(f" {1e3 * (k + 1)} nan 0\n" for k in range(20)), "not finite"),
    (loopgain.read, "".join(f" {1e3 * (20 - k)} 1 0\n" for k in range(20)), "rising"),
    (loopgain.read_tails, None, "no operating point"),
    (loopgain.read_tails, "", "expected two"),
    (loopgain.read_tails, " 0 0.3 0 x\n", "garbled"),
    (loopgain.read_tails, " 0 0.3\n", "expected two"),
    (loopgain.read_tails, " 0 0.3 0 nan\n", "expected two"),
    (loopgain.read_tails, " 0 0.3 x 0.3\n", "garbled"),
    (loopgain.read_tails, " x 0.3 0 0.3\n", "garbled"),
])
def test_missing_or_garbled_file_fails(tmp_path, reader, text, message):
    path = tmp_path / "written.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(loopgain.LoopError, match=message):
        reader(path)


def test_garbled_line_is_named_by_its_number(tmp_path):
    lines = [f" {1e3 * (k + 1)} 1 0\n" for k in range(20)]
    lines[2] = " 3e3 1 x\n"
    path = tmp_path / "loop_a.txt"
    path.write_text("".join(lines))
    with pytest.raises(loopgain.LoopError, match=r"loop_a.txt:3: garbled"):
        loopgain.read(path)


@pytest.mark.parametrize("values", [[math.nan, 0.3], [0.3, math.nan], []])
def test_tails_that_are_missing_or_not_finite_fail_in_either_order(values):
    with pytest.raises(loopgain.LoopError, match="missing or not finite"):
        loopgain.check_tails(values, "a")


def write_tails(path, first, second):
    path.write_text(f" 0.00000000e+00  {first:.8e}  0.00000000e+00  {second:.8e} \n")
    return path


# OPERATING POINT SCREEN
@pytest.mark.parametrize("pair", [(0.30, loopgain.MIN_TAIL_VSD_V + 0.001), (loopgain.MIN_TAIL_VSD_V + 0.001, 0.30)])
def test_tails_just_over_the_floor_pass_in_either_order(tmp_path, pair):
    values = loopgain.read_tails(write_tails(tmp_path / "tails_a.txt", *pair))
    assert loopgain.check_tails(values, "a") == pytest.approx(loopgain.MIN_TAIL_VSD_V + 0.001)


@pytest.mark.parametrize("pair", [(0.30, loopgain.MIN_TAIL_VSD_V - 0.001), (loopgain.MIN_TAIL_VSD_V - 0.001, 0.30)])
def test_a_tail_just_under_the_floor_fails_in_either_order(tmp_path, pair):
    values = loopgain.read_tails(write_tails(tmp_path / "tails_a.txt", *pair))
    with pytest.raises(loopgain.LoopError, match="not the settled QFG state"):
        loopgain.check_tails(values, "a")


def test_command_prints_figures_and_fails_on_a_missing_case(tmp_path, monkeypatch, capsys):
    write(tmp_path / "loop_a.txt", FREQUENCY, two_pole(100, 10e3, 2e6))
    write_tails(tmp_path / "tails_a.txt", 0.2, 0.21)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loopgain.main(["a"]) == 0
    assert "pm_deg" in sim.figures(capsys.readouterr().out)
    assert loopgain.main(["a", "b"]) == 1
    assert "tails_b.txt" in capsys.readouterr().err
    write_tails(tmp_path / "tails_b.txt", 0.2, 0.21)
    assert loopgain.main(["a", "b"]) == 1
    assert "loop_b.txt" in capsys.readouterr().err
    write_tails(tmp_path / "tails_a.txt", 0.2, 0.05)
    assert loopgain.main(["a"]) == 1
    assert "settled QFG state" in capsys.readouterr().err
    assert loopgain.main([]) == 2


# DOUBLE INJECTION AGAINST A KNOWN LOOP
def bench_formula():
    """The first case's injection lines of ota_loop.sp, as the bench runs them."""
    text = (BENCHES / "ota_loop.sp").read_text()
    case = text[text.index("* BENCH RESISTOR"):]
    case = case[:case.index("wrdata loop_")]
    lines = [line for line in case.splitlines() if re.match(r"^(ac |let (tv|ti|tloop) |alter @)", line)]
    assert len(lines) == 7, lines
    return lines


def test_double_injection_recovers_a_loop_with_loaded_break(tmp_path):
    """An inverting loop of gain A with output resistance ro at lsets and input resistance ri at sets.

    Its return ratio at the break is A ri/(ri + ro) with two poles; neither the voltage nor the current
    injection alone gives it, because both sides of the break carry finite impedance.
    """
    gain, ro, ri, first_hz, second_hz = 300.0, 40e3, 60e3, 20e3, 5e6
    c1 = 1 / (2 * math.pi * 1e3 * first_hz)
    c2 = 1 / (2 * math.pi * 1e3 * second_hz)
    deck = "\n".join([
        "double injection on a known loop",
        f"RIN sets 0 {ri:g}",
        "G1 0 n1 sets 0 1m",
        f"R1 n1 0 1k",
        f"C1 n1 0 {c1:g}",
        "G2 0 n2 n1 0 1m",
        f"R2 n2 0 1k",
        f"C2 n2 0 {c2:g}",
        f"E3 n3 0 n2 0 {-gain:g}",
        f"RO n3 lsets {ro:g}",
        "VZ sets lsets dc 0 ac 1",
        "IZ 0 sets dc 0 ac 0",
        ".control",
        *bench_formula(),
        "wrdata loop_known.txt tloop",
        ".endc",
        ".end",
        ""])
    deck = deck.replace("ac dec 100 1k 1g", "ac dec 100 1k 100meg")
    sim.run(tmp_path, "known", deck)
    frequency, measured = loopgain.read(tmp_path / "loop_known.txt")
    expected = gain * ri / (ri + ro) / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    assert np.allclose(measured, expected, rtol=2e-3)
    unity, margin = hand_margin(gain * ri / (ri + ro), first_hz, second_hz)
    found = loopgain.margins(frequency, measured)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.3)
    assert found["fu_hz"] == pytest.approx(unity, rel=0.01)
