import importlib.util
import stat
from pathlib import Path

import pytest

from abode_tiles.sizing.equations import effective_gm_s

REPO = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ota_proof", REPO / "benches" / "ota" / "proof.py")
proof = importlib.util.module_from_spec(spec)
spec.loader.exec_module(proof)

# BANDS
GM_BAND = 0.0075
COPY_BAND = 0.002
ROUT_RANGE = (1.0, 1.10)
NOISE_BAND = 0.15


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    try:
        return proof.simulate(tmp_path_factory.mktemp("ota_proof"))
    except proof.ProofError as error:
        return error


def figures(outcome):
    # The check sits in each test rather than in a fixture, so a failed run reports every proof as failed.
    if isinstance(outcome, Exception):
        pytest.fail(f"proof runs failed: {outcome}")
    return outcome


# GM AGAINST 1/RSET
def test_gm_follows_eq6_at_every_rset(outcome):
    runs = figures(outcome)
    # Eq. 6 is the loop alone. The set branch's own output resistance shunts Rset, so the set branch carries
    # Rset/Rout_set more than the resistor (Rout_set from M9, M9c, M11 and M11c at the operating point), and out
    # copies it by gm10/gm9 (M9 and M10 sit at drain voltages some 20 mV apart). This share is taken off before
    # the band. What stays is a gain residual of +0.20% to +0.25% that does not change with Rset. The band of
    # 0.75% covers it with margin, and a doubled gm moves the 80 kohm point by 1.1% and a halved one by 2.2%.
    points = proof.gm_points(runs)
    assert [point["rset_ohm"] for point in points] == list(range(80_000, 320_001, 40_000))
    for point in points:
        assert abs(point["error"] - point["copy_share"]) < GM_BAND, point
        assert point["gm_s"] == pytest.approx(1 / point["rset_ohm"], rel=0.1), point


def test_gm_band_rejects_a_factor_of_two(outcome):
    runs = figures(outcome)
    gm_s = runs["self_gm"]["gm_self_us"] * 1e-6
    points = proof.gm_points(runs)
    for scale in (0.5, 2.0):
        misses = [point for point in points
                  if abs(point["gm_s"] / effective_gm_s(scale * gm_s, point["rset_ohm"]) - 1 - point["copy_share"])
                  >= GM_BAND]
        assert misses, f"a gm {scale} times the measured one stays inside the band"
        wrong_gm = [point for point in points
                    if abs(scale * point["gm_s"] / point["hand_s"] - 1 - point["copy_share"]) >= GM_BAND]
        assert len(wrong_gm) == len(points)


def test_copy_ratio_is_the_copy_share(outcome):
    runs = figures(outcome)
    for point in proof.gm_points(runs):
        assert point["copy_ratio"] - 1 == pytest.approx(point["copy_share"], abs=COPY_BAND), point


# ROUT AGAINST EQ. 8
def test_rout_follows_eq8(outcome):
    runs = figures(outcome)
    # Eq. 8 keeps only the gain term of each cascode and drops ro + ro_c, so it reads low by about 1/A of the
    # weaker cascode (A = (gm + gmb)/gds is 39 for M10c and 111 for M12c), 5% here. The full two-device
    # expression lands within 0.2% of the measurement (next test), so the capacitance on out adds nothing at
    # 1 kHz. We accept Rout from Eq. 8 to 10% above it, twice the dropped terms.
    rout = proof.rout_comparison(runs)
    low, high = ROUT_RANGE
    assert low * rout["hand_ohm"] <= rout["measured_ohm"] <= high * rout["hand_ohm"], rout


def test_rout_excess_is_the_dropped_terms(outcome):
    runs = figures(outcome)
    operating = runs["self_gm"]
    full_ohm = proof.branch_rout_ohm(operating, "m10", "m10c", "m12", "m12c")
    assert runs["rout"]["rout_1k_mohm"] * 1e6 == pytest.approx(full_ohm, rel=0.02)


# NOISE AGAINST THE HAND ESTIMATE
def test_noise_follows_the_hand_estimate(outcome):
    runs = figures(outcome)
    # The hand estimate has the shot noise of the gate currents on each QFG node over Ctot, referred by
    # gm/(gmb + k gm), and the current noise of M9 to M12 times Rset. It leaves out the QFG corner, which
    # makes it a few percent high in power, and the channel noise of the input devices and loads, a few
    # percent low. A band of 15% on the rms value covers these, and fails if either group is left out.
    noise = proof.noise_comparison(runs)
    measured, hand = noise["measured_uvrms"], noise["hand_uvrms"]
    assert measured == pytest.approx(hand, rel=NOISE_BAND), noise
    for part in ("qfg_uvrms", "branch_uvrms"):
        without = (hand ** 2 - noise[part] ** 2) ** 0.5
        assert measured != pytest.approx(without, rel=NOISE_BAND), part
    for scale in (0.5, 2.0):
        assert measured != pytest.approx(scale * hand, rel=NOISE_BAND)


def test_qfg_nodes_match_the_design_note(outcome):
    runs = figures(outcome)
    for node, node_figures in proof.noise_comparison(runs)["nodes"].items():
        assert 130e-15 < node_figures["ctot_f"] < 160e-15, node
        assert 0.6 < node_figures["coupling"] < 0.8, node
        assert 2e-12 < node_figures["gate_current_a"] < 20e-12, node


# FAILURES OF THE RUN
@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    init = tmp_path / "pdk" / proof.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return tmp_path


def fake_ngspice(folder, monkeypatch, output):
    bin_dir = folder / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'EOF'\n{output}\nEOF\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", str(bin_dir))


@pytest.mark.parametrize("output", ["gm_s = 1.2.3", "gm_s = nan", "gm = 1e-5", "Error: no such vector"])
def test_bad_output_fails(fake_kit, monkeypatch, output):
    fake_ngspice(fake_kit, monkeypatch, output)
    with pytest.raises(proof.ProofError):
        proof.run(fake_kit / "run", "deck", "title\n.end\n", proof.TT, "", ("gm_s",))


def test_missing_simulator_fails(fake_kit, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_kit / "empty"))
    with pytest.raises(proof.ProofError, match="ngspice"):
        proof.run(fake_kit / "run", "deck", "title\n.end\n", proof.TT, "", ("gm_s",))
