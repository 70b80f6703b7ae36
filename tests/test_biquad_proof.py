import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from abode_tiles import biquad_bench, sim

REPO = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("biquad_proof", REPO / "benches" / "biquad" / "proof.py")
proof = importlib.util.module_from_spec(spec)
spec.loader.exec_module(proof)

# Eq. 9 leaves out the output conductance of each transconductor (Rset/Rout = 258 kohm/16.1 Mohm, 1.6% of Gm at
# each integrator) and the 0.1 to 0.2 pF that the ota inputs and outputs and the cmim_20p plates hang on v1 and
# out, about 1% of C. Near f0 these move the responses by 2.4 to 3.2% of their peak at tt. We accept 5% of the
# peak at every frequency; a doubled C or a halved Gm moves f0 by a factor of 1.41 and misses by far more.
TOLERANCE = 0.05
LOWEST_HZ, HIGHEST_HZ = 1e3, 300e3
FOURIER_THD = re.compile(r"THD:\s*(\S+)\s*%")


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    try:
        return proof.simulate(tmp_path_factory.mktemp("biquad_proof"))
    except (proof.ProofError, biquad_bench.BenchError) as error:
        return error


def runs_of(outcome):
    if isinstance(outcome, Exception):
        pytest.fail(f"proof runs failed: {outcome}")
    return outcome


def model_of(runs, gm_scale=1.0, c_scale=1.0):
    gm = gm_scale * runs["gm"]
    return proof.eq9(runs["frequency"], gm, gm, c_scale * runs["c1_f"], c_scale * runs["c2_f"])


# SWEEP
def test_sweep_covers_1_to_300_khz_with_20_points_or_more(outcome):
    runs = runs_of(outcome)
    frequency = runs["frequency"]
    assert len(frequency) >= 20
    assert frequency[0] == pytest.approx(LOWEST_HZ) and frequency[-1] == pytest.approx(HIGHEST_HZ)


def test_measured_capacitors_are_20_pf(outcome):
    runs = runs_of(outcome)
    assert runs["c1_f"] == pytest.approx(20e-12, rel=0.01, abs=0)
    assert runs["c2_f"] == pytest.approx(20e-12, rel=0.01, abs=0)


# EQ. 9 AGAINST BIQUAD_AC
@pytest.mark.parametrize("name", biquad_bench.RESPONSES)
def test_response_follows_eq9(outcome, name):
    runs = runs_of(outcome)
    assert proof.deviation(runs["responses"][name], model_of(runs)[name]) < TOLERANCE


@pytest.mark.parametrize("change", [{"c_scale": 2.0}, {"gm_scale": 0.5}])
def test_doubled_c_or_halved_gm_fails_the_comparison(outcome, change):
    runs = runs_of(outcome)
    model = model_of(runs, **change)
    for name in biquad_bench.RESPONSES:
        assert proof.deviation(runs["responses"][name], model[name]) >= TOLERANCE, name


def test_swapped_bp_and_hp_fail_the_comparison(outcome):
    runs = runs_of(outcome)
    model = model_of(runs)
    assert proof.deviation(runs["responses"]["bp"], model["hp"]) >= TOLERANCE
    assert proof.deviation(runs["responses"]["hp"], model["bp"]) >= TOLERANCE


def test_eq9_from_lcapy_is_the_ideal_biquad():
    g, c = 1 / 265e3, 20e-12
    f0 = g / (2 * np.pi * c)
    model = proof.eq9([f0], g, g, c, c)
    assert model["lp"][0] == pytest.approx(-1j, abs=1e-9)
    assert model["bp"][0] == pytest.approx(1, abs=1e-9)
    assert model["hp"][0] == pytest.approx(1j, abs=1e-9)


def test_deviation_of_unequal_responses_in_either_order():
    one, two = np.array([1.0, 2.0, 0.5]), np.array([1.0, 1.9, 0.5])
    assert proof.deviation(one, two) == pytest.approx(0.05)
    assert proof.deviation(two, one) == pytest.approx(0.1 / 1.9)


def test_bench_figures_are_those_of_the_post(outcome):
    runs = runs_of(outcome)
    ac = runs["figures"]["ac"]
    assert 29e3 < 1e3 * ac["f0_khz"] < 31e3
    assert ac["tail_vsd_v"] > 0.1


# DISTORTION, SECOND METHOD
@pytest.fixture(scope="module")
def thd_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lp_thd")
    try:
        proof.run_deck(folder, "lp_thd", proof.bench_text("lp_thd"))
    except sim.SimulationError as error:
        return error
    return folder


def test_lp_thd_agrees_with_ngspice_fourier(thd_run):
    if isinstance(thd_run, Exception):
        pytest.fail(f"lp_thd failed: {thd_run}")
    found = biquad_bench.thd_figures(thd_run, 1e3, 4)
    match = FOURIER_THD.search((thd_run / "lp_thd.log").read_text())
    assert match, "ngspice printed no fourier THD"
    fourier = float(match.group(1))
    # The post takes four periods on the 4 us grid, fourier the last period on its own 200-point grid. At tt
    # they differ by 12% (0.122% and 0.109%), likely from the QFG drift after the wake pulse inside the four periods.
    # 20% still catches a factor of 2 in either.
    assert found["thd_pct"] == pytest.approx(fourier, rel=0.2)
    assert found["thd_pct"] < 2.0
