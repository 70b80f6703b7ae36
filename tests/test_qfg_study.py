import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
STUDY = REPO / "benches" / "qfg" / "study.py"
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
def _study():
    import importlib.util
    spec = importlib.util.spec_from_file_location("qfg_study", STUDY)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
