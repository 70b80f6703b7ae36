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
BALANCE_A = -20e-9
LEVELS_V = (0.150, 0.152, 0.154, 0.156)


def balanced(tail1=0.27, tail2=0.27, levels=LEVELS_V, iout_a=BALANCE_A):
    found = {f"qfg{index}_balance_v": level for index, level in enumerate(levels, 1)}
    found.update(tail1_vsd_v=tail1, tail2_vsd_v=tail2, balance_iout_a=iout_a, preset_iout_a=iout_a - 0.1 * MV_A,
                 vq_v=0.153)
    return found


def fine_run(offsets_mv=(5.0, 4.0, 3.0, 2.0, 1.0), errors_mv=(3.0, 2.0, 1.0, 4.0), vq_1m=0.153):
    found = balanced()
    found.update({f"iout_{wake.label(time_s)}": BALANCE_A + offset * MV_A
                  for time_s, offset in zip(wake.TIMES_S, offsets_mv)})
    found.update({f"{node}_1m": level + error * 1e-3
                  for node, level, error in zip(wake.QFG_NODES, LEVELS_V, errors_mv)})
    found["vq_1m"] = vq_1m
    return found


def long_run(at_250m_mv=0.1, at_300m_mv=0.05):
    found = balanced()
    found.update(iout_250m=BALANCE_A + at_250m_mv * MV_A, iout_300m=BALANCE_A + at_300m_mv * MV_A)
    found.update({f"{node}_300m": level + 1e-5 for node, level in zip(wake.QFG_NODES, LEVELS_V)})
    return found


def offsets(at_1m_mv, at_2m_mv):
    return {1e-3: at_1m_mv, 2e-3: at_2m_mv}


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


# BALANCE SCREEN
def test_balance_gives_current_levels_and_least_tail():
    found = wake.balance(balanced(0.27, 0.25))
    assert found["iout_a"] == BALANCE_A
    assert list(found["levels_v"].values()) == list(LEVELS_V)
    assert found["tail_vsd_v"] == 0.25
    assert wake.balance(balanced(0.25, 0.27))["tail_vsd_v"] == 0.25


@pytest.mark.parametrize("tails, side", [((0.0999, 0.2), 1), ((0.2, 0.0999), 2), ((0.03, 0.05), 1)])
def test_squeezed_tail_is_screened(tails, side):
    with pytest.raises(wake.StudyError, match=f"tail{side}_vsd_v is .*squeezed"):
        wake.balance(balanced(*tails))


def test_tail_at_the_floor_passes():
    assert wake.balance(balanced(0.1, 0.1))["tail_vsd_v"] == 0.1


@pytest.mark.parametrize("name", ["qfg3_balance_v", "tail2_vsd_v", "balance_iout_a"])
def test_balance_fails_on_a_missing_figure(name):
    found = balanced()
    del found[name]
    with pytest.raises(wake.StudyError, match=name):
        wake.balance(found)


@pytest.mark.parametrize("value", [math.nan, "0.27", None])
def test_balance_fails_on_a_garbled_figure(value):
    with pytest.raises(wake.StudyError, match="tail1_vsd_v"):
        wake.balance(dict(balanced(), tail1_vsd_v=value))


def test_transient_op_fallback_is_refused():
    fallback = ("Warning: source stepping failed\nNote: Transient op started\n"
                "Note: Transient op finished successfully\n")
    assert not wake.newton_found(fallback)
    assert wake.newton_found("Doing analysis at TEMP = 27.000000\n")


# GATE PATTERN
def test_pattern_is_e1_minus_e2_plus_e4_minus_e3():
    assert wake.pattern_mv(dict(zip(wake.QFG_NODES, (3.0, 2.0, 1.0, 4.0)))) == pytest.approx(4.0)
    assert wake.pattern_mv(dict(zip(wake.QFG_NODES, (2.0, 3.0, 4.0, 1.0)))) == pytest.approx(-4.0)


@pytest.mark.parametrize("errors", [{"qfg1": 1.0, "qfg2": 1.0, "qfg3": 1.0},
                                    {"qfg1": 1.0, "qfg2": math.nan, "qfg3": 1.0, "qfg4": 1.0}])
def test_pattern_of_a_missing_or_garbled_error_fails(errors):
    with pytest.raises(wake.StudyError):
        wake.pattern_mv(errors)


# SETTLING AGAINST THE BALANCE
def test_offsets_and_errors_refer_to_the_balance_of_the_same_deck():
    point = wake.settling(fine_run())
    assert [point["offsets_mv"][time_s] for time_s in wake.TIMES_S] == pytest.approx([5.0, 4.0, 3.0, 2.0, 1.0])
    assert [point["errors_mv"][node] for node in wake.QFG_NODES] == pytest.approx([3.0, 2.0, 1.0, 4.0])
    assert point["pattern_mv"] == pytest.approx(4.0)
    assert point["balance_mv"] == pytest.approx(-20e-9 * RSET_OHM * 1e3)
    assert point["vq_shift_mv"] == pytest.approx(0.1)
    assert point["tail_vsd_v"] == 0.27


@pytest.mark.parametrize("name", ["iout_500u", "qfg4_1m", "vq_1m", "preset_iout_a", "qfg2_balance_v"])
def test_settling_fails_on_a_missing_figure(name):
    found = fine_run()
    del found[name]
    with pytest.raises(wake.StudyError, match=name):
        wake.settling(found)


def test_settling_fails_on_a_garbled_current():
    with pytest.raises(wake.StudyError, match="iout_2m"):
        wake.settling(dict(fine_run(), iout_2m=math.inf))


def test_settling_fails_on_a_squeezed_balance():
    with pytest.raises(wake.StudyError, match="squeezed"):
        wake.settling(dict(fine_run(), tail2_vsd_v=0.05))


@pytest.mark.parametrize("vq_1m", [0.153 + 1.01e-6, 0.153 - 1.01e-6])
def test_vq_that_the_transient_did_not_take_fails(vq_1m):
    with pytest.raises(wake.StudyError, match="vq"):
        wake.settling(fine_run(vq_1m=vq_1m))


def test_vq_within_its_tolerance_passes():
    assert wake.settling(fine_run(vq_1m=0.153 + 0.99e-6))["vq_v"] == 0.153


# TWO STEPS
@pytest.mark.parametrize("coarse, worst", [((0.15, -0.05), (1e-3, 0.15)), ((0.05, -0.15), (2e-3, -0.15)),
                                           ((-0.15, 0.05), (1e-3, -0.15)), ((-0.05, 0.15), (2e-3, 0.15))])
def test_worst_is_the_larger_difference_in_either_order(coarse, worst):
    time_s, difference = wake.step_difference(offsets(*coarse), offsets(0.0, 0.0), times=(1e-3, 2e-3))
    assert time_s == worst[0]
    assert difference == pytest.approx(worst[1])


def test_difference_is_coarse_minus_fine():
    _, difference = wake.step_difference(offsets(0.0, 0.0), offsets(0.1, 0.0), times=(1e-3, 2e-3))
    assert difference == pytest.approx(-0.1)


@pytest.mark.parametrize("broken", [{1e-3: 0.0}, {1e-3: math.nan, 2e-3: 0.0}, {1e-3: "0.1", 2e-3: 0.0}, {}])
def test_missing_or_garbled_offset_fails_the_comparison(broken):
    with pytest.raises(wake.StudyError):
        wake.step_difference(broken, offsets(0.0, 0.0), times=(1e-3, 2e-3))
    with pytest.raises(wake.StudyError):
        wake.step_difference(offsets(0.0, 0.0), broken, times=(1e-3, 2e-3))


def test_no_times_fails_the_comparison():
    with pytest.raises(wake.StudyError):
        wake.step_difference(offsets(0.0, 0.0), offsets(0.0, 0.0), times=())


# LONG RUN
def test_long_run_ends_against_its_balance():
    point = wake.settled(long_run(0.1, 0.05))
    assert point["offset_mv"] == pytest.approx(0.05)
    assert point["drift_mv"] == pytest.approx(-0.05)
    assert point["errors_mv"]["qfg3"] == pytest.approx(0.01)


@pytest.mark.parametrize("name", ["iout_300m", "iout_250m", "qfg1_300m", "tail1_vsd_v", "balance_iout_a"])
def test_long_run_fails_on_a_missing_figure(name):
    found = long_run()
    del found[name]
    with pytest.raises(wake.StudyError, match=name):
        wake.settled(found)


def test_long_run_fails_on_a_garbled_figure():
    with pytest.raises(wake.StudyError, match="iout_300m"):
        wake.settled(dict(long_run(), iout_300m=math.nan))


# BOUNDS
def sample(difference_mv, time_s=1e-3):
    return {"steps": (time_s, difference_mv)}


def ending(offset_mv):
    return {"name": "tt", "offset_mv": offset_mv}


def test_steps_just_inside_and_just_past_their_bound():
    inside = {"inside": sample(0.199), "negative": sample(-0.199, 2e-3)}
    assert wake.failures(inside, ending(0.0)) == []
    failed = wake.failures({"inside": sample(0.199), "past": sample(0.201),
                            "past_negative": sample(-0.201, 2e-3)}, ending(0.0))
    assert len(failed) == 2
    assert failed[0].startswith("past: ") and "+0.201 mV" in failed[0] and "at 1ms" in failed[0]
    assert failed[1].startswith("past_negative: ") and "-0.201 mV" in failed[1] and "at 2ms" in failed[1]


@pytest.mark.parametrize("offset", [0.499, -0.499])
def test_long_run_just_inside_its_bound_passes(offset):
    assert wake.failures({}, ending(offset)) == []


@pytest.mark.parametrize("offset", [0.501, -0.501])
def test_long_run_just_past_its_bound_fails(offset):
    failed = wake.failures({}, ending(offset))
    assert len(failed) == 1 and failed[0].startswith("tt: the long run ends") and f"{offset:+.3f} mV" in failed[0]


def test_non_finite_figures_fail_the_bounds():
    assert wake.failures({"garbled": sample(math.nan)}, ending(0.0))
    assert wake.failures({}, ending(math.nan))


# DECKS AND LABELS
def test_labels():
    assert [wake.label(time_s) for time_s in (*wake.TIMES_S, 250e-3, 300e-3)] == \
        ["100u", "200u", "500u", "1m", "2m", "250m", "300m"]
    assert [wake.label(step) for step in (100e-9, 10e-9)] == ["100n", "10n"]
    assert wake.label(1.5e-6) == "1500n"
    with pytest.raises(ValueError):
        wake.label(1.25e-9)


def test_mismatch_header_takes_the_kit_libraries_and_the_seed():
    lines = wake.header(SS_COLD, seed=4)
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib cornerCAP.lib cap_wcs_mismatch" in lines
    assert ".option seed=4" in lines
    assert not any("seed" in line or "mismatch" in line for line in wake.header(TT))


def test_decks_print_what_the_study_reads():
    for run in (wake.fine_run(10e-9), wake.LONG):
        deck = wake.wake_deck(TT, run)
        for name in wake.expected(run):
            assert f"print {name}\n" in deck
        assert "set num_threads=1" in deck
        assert ("VGRID" in deck) == run.grid
    assert "tran 1e-07 0.0021 0 1e-08\n" in wake.wake_deck(TT, wake.fine_run(10e-9))
    assert "tran 2e-05 0.3 0 5e-06\n" in wake.wake_deck(TT, wake.LONG)


def test_deck_solves_the_balance_at_the_transient_vq_before_the_transient():
    deck = wake.wake_deck(SS_COLD, wake.fine_run(100e-9), seed=2)
    assert "VWAKE wake 0 dc 0 pwl(0 0 1e-07 0.76 6e-05 0.76 6.1e-05 0)" in deck
    assert "VCM vcm 0 dc 0.38 pwl(0 0 5e-06 0.38)" in deck
    assert "IBIAS 0 ibias dc 1e-06 pwl(0 0 5e-06 1e-06)" in deck
    assert "RSET setf ref 265000" in deck
    first = deck.index("\nop\n")
    alter = deck.index("alter VQ dc = vq_v")
    second = deck.index("\nop\n", first + 1)
    assert first < alter < second < deck.index("let balance_iout_a") < deck.index("\ntran ")


# TOOLS, KIT AND OPTIONS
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


@pytest.mark.parametrize("steps", [["1e-8", "1e-8"], ["2e-7", "1e-8"], ["1e-7", "5e-10"], ["1e-7", "1.25e-8"]])
def test_unusable_steps_are_refused(steps, capsys):
    assert wake.main(["--steps", *steps]) == 1
    assert "wake study:" in capsys.readouterr().err


def test_unknown_long_corner_is_refused(capsys):
    assert wake.main(["--long-corner", "typical"]) == 1
    assert "typical" in capsys.readouterr().err
