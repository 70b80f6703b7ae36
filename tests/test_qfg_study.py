import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from abode_tiles import sim

REPO = Path(__file__).resolve().parents[1]
STUDY = REPO / "benches" / "qfg" / "study.py"
CANDIDATES = REPO / "benches" / "qfg" / "candidates.py"
CASES = Path(__file__).parent / "cases" / "qfg"
FIGURES = ("qfg_v", "ig_a", "corner_hz", "slope_v", "ctot_f", "tail_vsd_v", "drift_v")


@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("qfg_study")
    result = subprocess.run([sys.executable, str(STUDY), "--cases", "tt", "--run-dir", str(run_dir)],
                            cwd=REPO, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^tt\.(\w+) = (\S+)$", line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    assert not missing, f"study printed no usable {', '.join(missing)}:\n{result.stdout}"
    return found


def test_corner_matches_the_hand_value(tt):
    hand = tt["ig_a"] / (2 * math.pi * tt["slope_v"] * tt["ctot_f"])
    assert tt["corner_hz"] == pytest.approx(hand, rel=0.2)


def test_figures_are_physical(tt):
    assert 0.5e-12 < tt["ig_a"] < 20e-12
    assert 0.09e-12 < tt["ctot_f"] < 0.2e-12
    assert 0.0 < tt["qfg_v"] < 0.4
    assert 0.1 <= tt["tail_vsd_v"] < 0.8
    assert tt["corner_hz"] < 500


# SECOND REVIEW CASE S3
def _load(name, path):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _study():
    return _load("qfg_study", STUDY)


@pytest.mark.parametrize("sink, limit", [("chosen", 2e-3), ("trial", None)])
def test_swing_at_f0_leaves_the_qfg_mean_in_place(tmp_path, sink, limit):
    # The case gives about 19 mV of mean shift for an exponential sink; 2 mV is a tenth of it.
    study = _study()
    from abode_tiles.sizing import cells
    from abode_tiles.sizing.corners import case_by_name

    sizes = cells.qfg_bias(sink=study.TRIAL_SINK) if sink == "trial" else cells.qfg_bias()
    point = study.run_swing(case_by_name("tt"), sizes, study.input_device(), tmp_path / sink)
    shift = abs(point["swing_shift_v"])
    assert 0.03 < point["swing_peak_v"] < 0.07
    if limit is None:
        assert shift > 10e-3, "the trial diode should show the rectification that the case describes"
    else:
        assert shift < limit


# CROSSING
RAMP = [(1.0, 0.0), (10.0, 1.0), (100.0, 2.0)]


def test_crossing_interpolates_on_log_frequency():
    study = _study()
    assert study.crossing(RAMP, 1.5, lambda v: v) == pytest.approx(math.sqrt(1000))
    falling = [(f, -v) for f, v in RAMP]
    assert study.crossing(falling, -1.5, lambda v: v) == pytest.approx(math.sqrt(1000))
    assert study.crossing(RAMP, 0.5, lambda v: v) == pytest.approx(math.sqrt(10))


def test_crossing_takes_the_first_pass():
    study = _study()
    there_and_back = RAMP + [(1000.0, 1.0), (10000.0, 0.0)]
    assert study.crossing(there_and_back, 1.5, lambda v: v) == pytest.approx(math.sqrt(1000))
    back_and_there = [(f, 2.0 - v) for f, v in there_and_back]
    assert study.crossing(back_and_there, 1.5, lambda v: v) == pytest.approx(math.sqrt(10))


def test_crossing_at_the_last_point_passes_and_just_beyond_it_fails():
    study = _study()
    assert study.crossing(RAMP, 2.0, lambda v: v) == pytest.approx(100.0)
    with pytest.raises(sim.SimulationError, match="ramp never passes 2.001 between 1 Hz and 100 Hz"):
        study.crossing(RAMP, 2.001, lambda v: v, "ramp")
    with pytest.raises(sim.SimulationError, match="never passes -0.001"):
        study.crossing(RAMP, -0.001, lambda v: v)


def test_crossing_of_too_few_or_flat_points_fails():
    study = _study()
    with pytest.raises(sim.SimulationError, match="1 points, a crossing needs two"):
        study.crossing(RAMP[:1], 0.0, lambda v: v)
    with pytest.raises(sim.SimulationError, match="never passes"):
        study.crossing([(1.0, 1.0), (10.0, 1.0)], 1.0, lambda v: v)


# TRACES
def test_trace_of_a_run_reads_back():
    points = _study().read_trace(CASES / "tt" / "gm.txt")
    assert len(points) == 27
    assert points[0] == (0.01, complex(-1.18538629e-05, -2.16871335e-08))
    assert points[-1][0] == 30e3


def test_ten_points_pass_and_nine_fail():
    study = _study()
    assert len(study.read_trace(CASES / "traces" / "ten.txt")) == 10
    with pytest.raises(sim.SimulationError, match="short.txt: holds 9 points"):
        study.read_trace(CASES / "traces" / "short.txt")


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", r"garbled.txt:7: expected frequency, real and imaginary"),
    ("two_columns.txt", r"two_columns.txt:7: expected frequency, real and imaginary"),
    ("nan.txt", r"nan.txt:7: holds a value that is not finite"),
    ("inf.txt", r"inf.txt:7: holds a value that is not finite"),
    ("not_rising.txt", "frequencies are not positive and rising"),
    ("no_header.txt", "no wrdata header line"),
    ("absent.txt", "no trace written"),
])
def test_bad_trace_fails(name, message):
    with pytest.raises(sim.SimulationError, match=message):
        _study().read_trace(CASES / "traces" / name)


# FIGURES FROM A RUN
@pytest.fixture
def tt_found():
    return sim.figures((CASES / "tt" / "study.log").read_text())


def test_figures_of_a_run(tt_found):
    # The traces hold every tenth point of a tt run, which moves the corner 2% from the full trace.
    point = _study().figures(tt_found, CASES / "tt")
    assert point["corner_hz"] == pytest.approx(45.2, rel=1e-3)
    assert point["corner_hz"] == pytest.approx(point["hand_corner_hz"], rel=0.05)
    assert point["slope_v"] == pytest.approx(2.68873e-12 * 0.01 / (1.98778e-13 + 2.00986e-13))
    assert point["sink_slope_v"] == pytest.approx((2.5859e-12 + 2.79103e-12) / 2 * 0.01 / (2.79103e-12 - 2.5859e-12))


@pytest.mark.parametrize("low, high", [("node_low_a", "node_high_a"), ("sink_low_a", "sink_high_a")])
def test_dc_step_that_does_not_rise_fails(tt_found, low, high):
    study = _study()
    swapped = dict(tt_found, **{low: tt_found[high], high: tt_found[low]})
    with pytest.raises(sim.SimulationError, match="over the DC step"):
        study.figures(swapped, CASES / "tt")
    flat = dict(tt_found, **{high: tt_found[low]})
    with pytest.raises(sim.SimulationError, match="over the DC step"):
        study.figures(flat, CASES / "tt")
    barely = dict(tt_found, **{high: tt_found[low] + abs(tt_found[low]) * 1e-9})
    point = study.figures(barely, CASES / "tt")
    assert all(math.isfinite(value) for value in point.values())


def test_trace_that_never_couples_fails(tt_found):
    with pytest.raises(sim.SimulationError, match="coupled gm never passes"):
        _study().figures(tt_found, CASES / "flat")


def test_infinite_slope_fails(tt_found):
    with pytest.raises(sim.SimulationError, match="slope_v not finite"):
        _study().figures(dict(tt_found, ig_a=1e308), CASES / "tt")


def test_missing_trace_fails(tt_found, tmp_path):
    with pytest.raises(sim.SimulationError, match="gm.txt: no trace written"):
        _study().figures(tt_found, tmp_path)


# CANDIDATES
def _point(case, corner_hz, tail_vsd_v, drift_v):
    return {"case": case, "corner_hz": corner_hz, "tail_vsd_v": tail_vsd_v, "drift_v": drift_v}


def test_candidate_worst_figures_in_both_orders():
    candidates = _load("qfg_candidates", CANDIDATES)
    hot = _point("hot", 450.0, 0.30, 0.002)
    cold = _point("cold", 120.0, 0.09, -0.004)
    for points in ([hot, cold], [cold, hot]):
        corner, tail, drift = candidates.worst(points)
        assert corner is hot and tail is cold and drift == 0.004


@pytest.mark.parametrize("key", ["corner_hz", "tail_vsd_v", "drift_v"])
def test_candidate_with_a_nan_figure_fails(key):
    candidates = _load("qfg_candidates", CANDIDATES)
    good = _point("good", 120.0, 0.2, 0.001)
    bad = dict(_point("bad", 130.0, 0.25, 0.002), **{key: math.nan})
    for points in ([good, bad], [bad, good]):
        with pytest.raises(ValueError, match=f"bad: {key} is nan"):
            candidates.worst(points)
    with pytest.raises(ValueError, match="no cases"):
        candidates.worst([])


# COMMAND LINE
@pytest.mark.parametrize("script, name", [(STUDY, "study"), (CANDIDATES, "candidates")])
def test_missing_kit_fails_the_run(tmp_path, script, name):
    arguments = ["--cases", "tt"] if script == STUDY else ["sinks", "--cases", "tt"]
    result = subprocess.run([sys.executable, str(script), *arguments, "--run-dir", str(tmp_path)], cwd=REPO,
                            capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "nokit")))
    assert result.returncode == 1
    assert f"{name}: set PDK_ROOT" in result.stderr


def test_one_mismatch_sample_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(STUDY), "--mismatch", "1", "--run-dir", str(tmp_path)], cwd=REPO,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "two samples or more" in result.stderr
