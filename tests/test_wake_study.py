import importlib.util
import math
from pathlib import Path

import pytest

from abode_tiles.sizing.corners import SS_COLD, TT

REPO = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wake_study", REPO / "benches" / "ota" / "wake_study.py")
wake = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake)

RSET_OHM = 265e3
# One millivolt at the input is this much output current through Gm = 1/Rset.
MV_A = 1e-3 / RSET_OHM


def op_point(tail1=0.27, tail2=0.27, levels=(0.150, 0.152, 0.154, 0.156)):
    found = {f"qfg{index}_v": level for index, level in enumerate(levels, 1)}
    found.update(tail1_vsd_v=tail1, tail2_vsd_v=tail2)
    return found


def currents(at_1m_mv, at_2m_mv, base_a=-20e-9):
    """Output currents of a run that sit the given input-referred amounts off base_a at 1 ms and 2 ms."""
    return {"iout_1m": base_a + at_1m_mv * MV_A, "iout_2m": base_a + at_2m_mv * MV_A}


# INPUT-REFERRED CONVERSION
def test_one_nanoampere_over_rset_is_265_microvolts():
    assert wake.input_referred_mv(-19e-9, -20e-9) == pytest.approx(0.265)
    assert wake.input_referred_mv(-21e-9, -20e-9) == pytest.approx(-0.265)
    assert wake.input_referred_mv(1e-9, 0.0, rset_ohm=160e3) == pytest.approx(0.160)


@pytest.mark.parametrize("current", [math.nan, math.inf, "1e-9", None, True])
def test_garbled_current_fails(current):
    with pytest.raises(wake.StudyError):
        wake.input_referred_mv(current, -20e-9)


def test_rset_must_be_positive():
    with pytest.raises(wake.StudyError):
        wake.input_referred_mv(1e-9, 0.0, rset_ohm=0.0)


# AGREEMENT OF THE TWO RUNS
def agreement(fine_mv):
    return {"agreement": wake.worst_difference(currents(*fine_mv), currents(0.0, 0.0))}


def test_agreement_just_inside_and_just_past_its_bound():
    assert wake.disagreements({"inside": agreement((0.199, 0.05)), "negative": agreement((0.05, -0.199))}) == []
    failed = wake.disagreements({"inside": agreement((0.199, 0.05)), "past": agreement((0.201, 0.05)),
                                 "past_negative": agreement((0.05, -0.201))})
    assert len(failed) == 2
    assert failed[0].startswith("past: ") and "+0.201 mV" in failed[0] and "at 1ms" in failed[0]
    assert failed[1].startswith("past_negative: ") and "-0.201 mV" in failed[1] and "at 2ms" in failed[1]


def test_non_finite_agreement_fails():
    assert wake.disagreements({"garbled": {"agreement": (1e-3, math.nan)}})


@pytest.mark.parametrize("fine, worst", [((0.15, -0.05), (1e-3, 0.15)), ((0.05, -0.15), (2e-3, -0.15)),
                                         ((-0.15, 0.05), (1e-3, -0.15)), ((-0.05, 0.15), (2e-3, 0.15))])
def test_worst_is_the_larger_difference_in_either_order(fine, worst):
    time_s, difference = wake.worst_difference(currents(*fine), currents(0.0, 0.0))
    assert time_s == worst[0]
    assert difference == pytest.approx(worst[1])


def test_worst_is_fine_minus_long():
    _, difference = wake.worst_difference(currents(0.0, 0.0), currents(0.1, 0.0))
    assert difference == pytest.approx(-0.1)


@pytest.mark.parametrize("broken", [{"iout_1m": -20e-9}, {"iout_1m": math.nan, "iout_2m": -20e-9},
                                    {"iout_1m": "-2e-8", "iout_2m": -20e-9}, {}])
def test_missing_or_garbled_figure_fails_the_comparison(broken):
    with pytest.raises(wake.StudyError):
        wake.worst_difference(broken, currents(0.0, 0.0))
    with pytest.raises(wake.StudyError):
        wake.worst_difference(currents(0.0, 0.0), broken)


# OPERATING POINT SCREEN
def test_screen_gives_the_mean_qfg_level():
    assert wake.screen_op(op_point()) == pytest.approx(0.153)


@pytest.mark.parametrize("tails", [(0.0999, 0.2), (0.2, 0.0999), (0.03, 0.03)])
def test_squeezed_tail_is_screened(tails):
    with pytest.raises(wake.StudyError, match="squeezed"):
        wake.screen_op(op_point(*tails))


def test_tail_at_the_floor_passes():
    assert wake.screen_op(op_point(0.1, 0.1)) == pytest.approx(0.153)


@pytest.mark.parametrize("name", ["qfg3_v", "tail2_vsd_v"])
def test_screen_fails_on_a_missing_figure(name):
    found = op_point()
    del found[name]
    with pytest.raises(wake.StudyError, match=name):
        wake.screen_op(found)


def test_transient_op_fallback_is_refused():
    fallback = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    assert not wake.newton_found(fallback)
    assert wake.newton_found("Doing analysis at TEMP = 27.000000\n")


# CASE RESULTS
def fine_run(offset_mv=(5.0, 4.0, 3.0, 2.0, 1.0), settled_a=-20e-9):
    found = {f"iout_{wake.label(time_s)}": settled_a + offset * MV_A
             for time_s, offset in zip(wake.TIMES_S, offset_mv)}
    found.update({f"{node}_1m": 0.157 for node in wake.QFG_NODES})
    return found


def long_run(settled_a=-20e-9, at_1m_mv=2.0, at_2m_mv=1.0):
    found = {"iout_1m": settled_a + at_1m_mv * MV_A, "iout_2m": settled_a + at_2m_mv * MV_A,
             "iout_200m": settled_a + 0.03 * MV_A, "iout_250m": settled_a + 0.01 * MV_A, "iout_300m": settled_a}
    for node in wake.QFG_NODES:
        found.update({f"{node}_1m": 0.1571, f"{node}_300m": 0.153})
    found.update(tail1_vsd_300m=0.28, tail2_vsd_300m=0.28)
    return found


def test_case_results_refer_every_time_to_300_ms():
    point = wake.results(fine_run(), long_run())
    assert [point["offsets_mv"][time_s] for time_s in wake.TIMES_S] == pytest.approx([5.0, 4.0, 3.0, 2.0, 1.0])
    assert point["qfg_moved_mv"]["qfg2"] == pytest.approx(4.0)
    assert point["late_drift_mv"] == pytest.approx(-0.01)
    # 0.03, 0.01 and 0 mV at 200, 250 and 300 ms halve their steps every 50 ms, so 0.01 mV remain beyond 300 ms
    beyond_mv, tau_s = point["beyond"]
    assert beyond_mv == pytest.approx(0.01)
    assert tau_s == pytest.approx(0.05 / math.log(2))
    assert point["agreement"][1] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("run, name", [("fine", "iout_500u"), ("fine", "qfg4_1m"), ("long", "iout_300m"),
                                       ("long", "tail1_vsd_300m")])
def test_case_results_fail_on_a_missing_figure(run, name):
    fine, long = fine_run(), long_run()
    del (fine if run == "fine" else long)[name]
    with pytest.raises(wake.StudyError, match=name):
        wake.results(fine, long)


def test_case_results_fail_on_a_squeezed_reference():
    long = long_run()
    long["tail2_vsd_300m"] = 0.05
    with pytest.raises(wake.StudyError, match="tail VSD"):
        wake.results(fine_run(), long)


# EXPONENTIAL TAIL
def test_tail_of_a_known_exponential():
    final, tau = -25e-9, 80e-3
    samples = [final + 10e-9 * math.exp(-time_s / tau) for time_s in (0.2, 0.25, 0.3)]
    fitted_final, spacings = wake.exponential_tail(*samples)
    assert fitted_final == pytest.approx(final, rel=1e-9, abs=0)
    assert spacings * 0.05 == pytest.approx(tau, rel=1e-9)


@pytest.mark.parametrize("samples", [(1.0, 1.0, 1.0), (1.0, 2.0, 4.0), (1.0, 2.0, 1.5), (1.0, 2.0, 3.0)])
def test_tail_that_does_not_decay_gives_none(samples):
    assert wake.exponential_tail(*(value * 1e-9 for value in samples)) is None


def test_tail_of_a_garbled_value_fails():
    with pytest.raises(wake.StudyError):
        wake.exponential_tail(1e-9, math.nan, 2e-9)


# DECKS AND LABELS
def test_labels():
    assert [wake.label(time_s) for time_s in (*wake.TIMES_S, 250e-3, 300e-3)] == \
        ["100u", "200u", "500u", "1m", "2m", "250m", "300m"]
    assert wake.label(200e-3) == "200m"
    with pytest.raises(ValueError):
        wake.label(1.5e-6)


def test_mismatch_header_takes_the_kit_libraries_and_the_seed():
    lines = wake.header(SS_COLD, seed=4)
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".option seed=4" in lines
    assert not any("seed" in line or "mismatch" in line for line in wake.header(TT))


def test_decks_measure_what_the_study_reads():
    for run in (wake.FINE, wake.LONG):
        deck = wake.wake_deck(TT, 0.153, run)
        for name in wake.expected(run):
            assert f"print {name}\n" in deck
        assert "set num_threads=1" in deck
        assert ("VGRID" in deck) == run.grid
    assert "tran 2e-05 0.3 0 5e-06" in wake.wake_deck(TT, 0.153, wake.LONG)


def test_op_deck_raises_the_iteration_limit_only_where_asked():
    assert "itl1=1000" in wake.op_deck(TT)
    assert "itl1=5000" in wake.op_deck(TT, 5000) and "itl1=1000" not in wake.op_deck(TT, 5000)


# TOOLS AND KIT
def test_missing_kit_fails_loudly(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert wake.main(["--corners", "tt", "--seeds", "--run-dir", str(tmp_path / "run")]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_missing_ngspice_fails_loudly(monkeypatch, tmp_path, capsys):
    wake.sim.kit_root()
    monkeypatch.setenv("PATH", str(tmp_path))
    assert wake.main(["--corners", "tt", "--seeds", "--run-dir", str(tmp_path / "run")]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err


def test_too_many_jobs_are_refused(capsys):
    assert wake.main(["--jobs", "4"]) == 1
    assert "--jobs" in capsys.readouterr().err
