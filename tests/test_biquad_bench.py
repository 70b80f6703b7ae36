import math

import numpy as np
import pytest

from abode_tiles import biquad_bench
from abode_tiles.biquad_bench import BenchError

FREQUENCY = np.logspace(3, math.log10(300e3), 124)
F0_HZ = 30e3


def bandpass(q, f0_hz=F0_HZ, frequency=FREQUENCY):
    s = 2j * math.pi * frequency
    omega = 2 * math.pi * f0_hz
    return s * omega / q / (s ** 2 + s * omega / q + omega ** 2)


def write_response(path, frequency, response):
    path.write_text("".join(f" {f:.8e} {h.real:.8e} {h.imag:.8e}\n" for f, h in zip(frequency, response)))
    return path


def write_tails(path, rows):
    path.write_text("".join(" ".join(f"0 {value:.6e}" for value in row) + "\n" for row in rows))
    return path


def sine_wave(fundamental_hz=1e3, periods=8, step_s=1e-6, levels=(50e-3, 0.0, 0.0)):
    time = np.arange(0, periods / fundamental_hz + step_s / 2, step_s)
    value = 0.4 + sum(level * np.sin(2 * math.pi * (k + 1) * fundamental_hz * time + 0.3 * k)
                      for k, level in enumerate(levels))
    return time, value


# BANDPASS F0 AND Q
@pytest.mark.parametrize("q", [0.5, 0.83, 1.0, 2.0])
def test_bandpass_reads_f0_and_q_of_an_ideal_biquad(q):
    f0, found = biquad_bench.bandpass_f0_q(FREQUENCY, bandpass(q))
    assert f0 == pytest.approx(F0_HZ, rel=0.003)
    assert found == pytest.approx(q, rel=0.005)


def test_bandpass_peak_at_the_sweep_end_fails():
    with pytest.raises(BenchError, match="end of the sweep"):
        biquad_bench.bandpass_f0_q(FREQUENCY, bandpass(1.0, f0_hz=400e3))


def test_bandpass_that_never_falls_3_db_fails():
    with pytest.raises(BenchError, match="3 dB"):
        biquad_bench.bandpass_f0_q(FREQUENCY, bandpass(0.05))


# FILES
def test_response_file_reads_back(tmp_path):
    frequency, response = biquad_bench.read_response(write_response(tmp_path / "bp.txt", FREQUENCY, bandpass(1.0)))
    assert np.allclose(frequency, FREQUENCY)
    assert np.allclose(response, bandpass(1.0), rtol=1e-7)


@pytest.mark.parametrize("text, message", [
    (None, "no response written"),
    ("", "empty"),
    (" 1e3 0.1 oops\n" * 30, "garbled"),
    (" 1e3 0.1\n" * 30, "expected 3 columns"),
    (" 1e3 nan 0\n" * 30, "not finite"),
    (" 1e3 0.1 0\n" * 5, "fewer than"),
    ("".join(f" {3e5 - k:g} 0.1 0\n" for k in range(30)), "not positive and rising"),
])
def test_missing_or_garbled_response_fails(tmp_path, text, message):
    path = tmp_path / "bp.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError, match=message):
        biquad_bench.read_response(path)


# TAILS
def test_tail_floor_is_a_pass_just_above_and_a_fail_just_below(tmp_path):
    assert biquad_bench.check_tails([0.1001, 0.3]) == pytest.approx(0.1001)
    with pytest.raises(BenchError, match="squeezed|settled"):
        biquad_bench.check_tails([0.3, 0.0999])


def test_least_tail_is_found_in_either_order(tmp_path):
    rows = [[0.28, 0.29, 0.13, 0.30], [0.27, 0.29, 0.12, 0.31]]
    for name, order in (("a.txt", rows), ("b.txt", rows[::-1])):
        found = biquad_bench.tail_figures(write_tails(tmp_path / name, order))
        assert found["tail_vsd_v"] == pytest.approx(min(order[0]))
        assert found["tail_vsd_run_v"] == pytest.approx(0.12)
    assert biquad_bench.check_tails([0.12, 0.27]) == biquad_bench.check_tails([0.27, 0.12]) == 0.12


def test_operating_point_decides_and_the_run_is_only_printed(tmp_path):
    swing = write_tails(tmp_path / "swing.txt", [[0.127, 0.131, 0.127, 0.131], [0.088, 0.13, 0.12, 0.13]])
    assert biquad_bench.tail_figures(swing) == pytest.approx({"tail_vsd_v": 0.127, "tail_vsd_run_v": 0.088})
    squeezed = write_tails(tmp_path / "squeezed.txt", [[0.030, 0.030, 0.029, 0.030], [0.2, 0.2, 0.2, 0.2]])
    with pytest.raises(BenchError, match="settled QFG state"):
        biquad_bench.tail_figures(squeezed)


def test_single_operating_point_has_no_run_figure(tmp_path):
    found = biquad_bench.tail_figures(write_tails(tmp_path / "op.txt", [[0.28, 0.29, 0.28, 0.29]]))
    assert found == {"tail_vsd_v": pytest.approx(0.28)}


@pytest.mark.parametrize("text", [None, "0 0.3 0 0.3\n", "0 0.3 0 x 0 0.3 0 0.3\n"])
def test_missing_short_or_garbled_tails_fail(tmp_path, text):
    path = tmp_path / "tails.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(BenchError):
        biquad_bench.tail_figures(path)


def test_no_tails_fails():
    with pytest.raises(BenchError):
        biquad_bench.check_tails([])


@pytest.mark.parametrize("values", [[math.nan, 0.3], [0.3, math.nan], [0.3, math.inf]])
def test_tail_that_is_not_finite_fails_in_either_order(values):
    with pytest.raises(BenchError, match="not finite"):
        biquad_bench.check_tails(values)


# DISTORTION
def test_thd_of_a_known_waveform():
    time, value = sine_wave(levels=(50e-3, 0.5e-3, 0.2e-3))
    amplitudes = biquad_bench.harmonics(time, value, 1e3, 5)
    assert abs(amplitudes[0]) == pytest.approx(50e-3, rel=1e-6)
    assert biquad_bench.thd_pct(amplitudes) == pytest.approx(100 * math.hypot(0.5, 0.2) / 50, rel=1e-4)


def test_thd_of_a_pure_sine_is_nil():
    time, value = sine_wave()
    assert biquad_bench.thd_pct(biquad_bench.harmonics(time, value, 1e3, 5)) < 1e-6


@pytest.mark.parametrize("periods, message", [(9, "shorter than"), (0, "whole number"), (2.5, "whole number")])
def test_thd_window_must_fit_the_waveform(periods, message):
    time, value = sine_wave()
    with pytest.raises(BenchError, match=message):
        biquad_bench.harmonics(time, value, 1e3, periods)


@pytest.mark.parametrize("points", [0, 1])
def test_thd_of_a_waveform_without_steps_fails(points):
    time, value = sine_wave()
    with pytest.raises(BenchError, match="point"):
        biquad_bench.harmonics(time[:points], value[:points], 1e3, 4)


def test_thd_whole_periods_must_be_a_whole_number_type():
    time, value = sine_wave()
    with pytest.raises(BenchError, match="whole number of periods"):
        biquad_bench.harmonics(time, value, 1e3, 4.0)
    with pytest.raises(BenchError, match="whole number of periods"):
        biquad_bench.harmonics(time, value, 1e3, True)
    assert len(biquad_bench.harmonics(time, value, 1e3, np.int64(4))) == biquad_bench.HARMONICS


def test_thd_refuses_later_steps_a_quarter_percent_long():
    # a first step of 4 us and every later one 4.0099 us: with numpy's default atol 99ce803 read 0.21% THD
    steps = np.full(1300, 4.0099e-6)
    steps[0] = 4e-6
    time = np.concatenate([[0.0], np.cumsum(steps)])
    value = 0.4 + 50e-3 * np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(BenchError, match="whole periods"):
        biquad_bench.harmonics(time, value, 1e3, 4)


@pytest.mark.parametrize("first_s", [56e-9, 74e-9])
def test_thd_refuses_a_grid_that_makes_no_whole_periods(first_s):
    # 65 ns does not divide 1 ms; with numpy's default atol 99ce803 read 18.5% THD after a 74 ns first step
    steps = np.full(int(4.2e-3 / 65e-9), 65e-9)
    steps[0] = first_s
    time = np.concatenate([[0.0], np.cumsum(steps)])
    value = 0.4 + 50e-3 * np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(BenchError, match="whole periods"):
        biquad_bench.harmonics(time, value, 1e3, 4)


def test_thd_reads_the_window_it_judges_when_only_the_first_step_is_off():
    steps = np.full(1300, 4e-6)
    steps[0] = 4.0099e-6
    time = np.concatenate([[0.0], np.cumsum(steps)])
    value = 0.4 + 50e-3 * np.sin(2 * math.pi * 1e3 * time)
    assert biquad_bench.thd_pct(biquad_bench.harmonics(time, value, 1e3, 4)) < 1e-6


@pytest.mark.parametrize("error, passed", [(0.5e-6, True), (2e-6, False)])
def test_thd_step_tolerance_inside_the_window(error, passed):
    time, value = sine_wave(step_s=4e-6)
    time = time.copy()
    time[-10] += error * 4e-6
    if passed:
        assert biquad_bench.thd_pct(biquad_bench.harmonics(time, value, 1e3, 4)) < 1e-6
    else:
        with pytest.raises(BenchError, match="uniform"):
            biquad_bench.harmonics(time, value, 1e3, 4)


def test_thd_needs_a_uniform_step():
    time, value = sine_wave()
    time = time.copy()
    time[-100] += 2e-7
    with pytest.raises(BenchError, match="uniform"):
        biquad_bench.harmonics(time, value, 1e3, 5)


def test_thd_needs_enough_points_a_period():
    time, value = sine_wave(fundamental_hz=1e3, step_s=50e-6)
    with pytest.raises(BenchError, match="whole periods"):
        biquad_bench.harmonics(time, value, 1e3, 5)


def test_thd_without_a_fundamental_fails():
    with pytest.raises(BenchError):
        biquad_bench.thd_pct([0.0, 1e-3])


# LP DC GAIN
def lowpass(gain, q, f0_hz=F0_HZ, frequency=FREQUENCY):
    x = frequency / f0_hz
    return gain / (1 - x * x + 1j * x / q)


@pytest.mark.parametrize("gain, q", [(0.93, 0.8), (1.2, 1.3)])
def test_lp_dc_gain_takes_the_roll_off_out_of_the_first_point(gain, q):
    found = biquad_bench.lowpass_dc_gain(FREQUENCY, lowpass(gain, q), F0_HZ, q)
    assert found == pytest.approx(gain, rel=1e-9)
    assert abs(lowpass(gain, q)[0]) != pytest.approx(gain, rel=1e-4)


def test_lp_that_is_zero_fails():
    with pytest.raises(BenchError, match="LP is zero"):
        biquad_bench.lowpass_dc_gain(FREQUENCY, np.zeros(len(FREQUENCY)), F0_HZ, 1.0)


def test_lp_sweep_that_starts_near_f0_fails():
    for start, passed in ((2.99e3, True), (3.01e3, False)):
        frequency = np.logspace(math.log10(start), math.log10(300e3), 124)
        if passed:
            assert biquad_bench.lowpass_dc_gain(frequency, lowpass(1.0, 1.0, frequency=frequency), F0_HZ, 1.0) \
                == pytest.approx(1.0, rel=1e-9)
        else:
            with pytest.raises(BenchError, match="decade below f0"):
                biquad_bench.lowpass_dc_gain(frequency, lowpass(1.0, 1.0, frequency=frequency), F0_HZ, 1.0)


# COMMAND LINE
def test_ac_post_prints_figures_and_refuses_a_squeezed_state(tmp_path, monkeypatch, capsys):
    for name, response in (("lp", bandpass(1.0) / (2j * math.pi * FREQUENCY / (2 * math.pi * F0_HZ))),
                           ("bp", bandpass(1.0)), ("hp", bandpass(1.0)), ("bp_code9", bandpass(0.9, 29e3))):
        write_response(tmp_path / f"{name}.txt", FREQUENCY, response)
    write_tails(tmp_path / "tails.txt", [[0.28, 0.29, 0.28, 0.29]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad_bench.main(["ac", "9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f0_khz"]) == pytest.approx(30.0, rel=0.003)
    assert float(printed["q"]) == pytest.approx(1.0, rel=0.005)
    assert float(printed["q_code9"]) == pytest.approx(0.9, rel=0.005)
    write_tails(tmp_path / "tails.txt", [[0.28, 0.05, 0.28, 0.29]])
    assert biquad_bench.main(["ac", "9"]) == 1
    assert "settled QFG state" in capsys.readouterr().err


def test_ac_post_refuses_an_lp_file_of_zeros(tmp_path, monkeypatch, capsys):
    write_response(tmp_path / "lp.txt", FREQUENCY, np.zeros(len(FREQUENCY)))
    for name in ("bp", "hp"):
        write_response(tmp_path / f"{name}.txt", FREQUENCY, bandpass(1.0))
    write_tails(tmp_path / "tails.txt", [[0.28, 0.29, 0.28, 0.29]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad_bench.main(["ac"]) == 1
    assert "LP is zero" in capsys.readouterr().err


def test_thd_post_on_written_files(tmp_path, monkeypatch, capsys):
    # 50 mV at 1 kHz with 1 mV at 2 kHz and 0.5 mV at 3 kHz: THD = 100 sqrt(1 + 0.25)/50 = 2.2361%
    time, value = sine_wave(periods=5, step_s=4e-6, levels=(50e-3, 1e-3, 0.5e-3))
    (tmp_path / "out_wave.txt").write_text("".join(f" {t:.8e} {v:.8e}\n" for t, v in zip(time, value)))
    write_tails(tmp_path / "tails.txt", [[0.28, 0.29, 0.28, 0.29], [0.25, 0.29, 0.27, 0.29]])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad_bench.main(["thd", "1000", "4"]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["thd_pct"] == pytest.approx(2.2361, rel=1e-4)
    assert printed["hd2_pct"] == pytest.approx(2.0, rel=1e-4)
    assert printed["hd3_pct"] == pytest.approx(1.0, rel=1e-4)
    assert printed["out_fundamental_mv"] == pytest.approx(50.0, rel=1e-5)
    assert printed["tail_vsd_v"] == pytest.approx(0.28) and printed["tail_vsd_run_v"] == pytest.approx(0.25)


@pytest.mark.parametrize("args", [[], ["thd"], ["thd", "1k", "5"], ["ac", "x"], ["noise"]])
def test_bad_command_line_fails(tmp_path, monkeypatch, args):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert biquad_bench.main(args) != 0


def test_post_without_its_files_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for args in (["ac"], ["thd", "1000", "5"], ["tails"]):
        assert biquad_bench.main(args) == 1
