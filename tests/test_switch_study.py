import math
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ladder"
sys.path.insert(0, str(BENCH))

import switch_study as study  # noqa: E402
from ngspice_run import run_deck  # noqa: E402
from abode_tiles.sizing import rset  # noqa: E402
from abode_tiles.sizing.corners import FF_HOT, SS_COLD  # noqa: E402

CHOSEN = study.Candidate(rset.SWITCH["kind"], None, rset.SWITCH["w"], rset.GROUP_SWITCH["w"], rset.SELECT_HIGH_V)
UNIT = CHOSEN._replace(tap=1.0, group=0.0)
TAG = study.tag_of(CHOSEN)
# The rows carry six digits, 1 uV at the bus level, so each step moves sets by a few hundred
# microvolts, still far below the 40 mV thermal scale of the channels.
SENSE_STEP_A = 50e-9
FORCE_STEP_A = 50e-9
OMEGA = 2 * math.pi * study.PHASE_FREQUENCY_HZ


# DECKS
class HeldDeck(study.Deck):
    """The study's deck with DC-only sources, so the selected tap is an AC ground."""

    def source(self, node, level, ac=False):
        return super().source(node, level)


def sense_steps(case):
    deck = HeldDeck(case)
    for tag, current in (("sense_plus", SENSE_STEP_A), ("sense_minus", -SENSE_STEP_A), ("sense_probe", 0.0)):
        study.sense_path(deck, tag, CHOSEN)
        # sets node from the load line
        out = deck.lines[-1].split()[1]
        deck.lines.append(f"i{tag} 0 {out} dc {current:g}")
        deck.measure(f"{tag}.out", f"v({out})")
    # AC probe on the last copy
    deck.lines[-1] += " ac 1"
    deck.measure("sense_probe.out_cap", f"imag(1/v({out}))/{OMEGA:.12g}", ac=True)
    return deck


def force_steps(case):
    """Force paths at both tap levels, their own sources at zero and a small step either way.

    The tap is held by a source, so the sets levels give the resistance without the study's
    current source or drop expression.
    """
    deck = study.Deck(case)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "FORCE_CURRENT_A", 0.0)
        for sign, side in ((1, "up"), (-1, "down")):
            for direction, current in (("plus", FORCE_STEP_A), ("minus", -FORCE_STEP_A)):
                tag = f"force_{side}_{direction}"
                study.force_path(deck, tag, CHOSEN, sign)
                # sets node from the source line
                out = deck.lines[-1].split()[2]
                deck.lines.append(f"i{tag} 0 {out} {current:g}")
                deck.measure(f"{tag}.out", f"v({out})")
    return deck


def run(deck, run_dir, stem):
    tags = [tag for tag, _ in deck.measures + deck.ac_measures]
    rows = run_deck(run_dir, stem, deck.text(), expected=tags)
    return {tag: values[0] for tag, values in rows.items()}


# FIXTURES
@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return tmp_path_factory.mktemp("switch_study")


@pytest.fixture(scope="module")
def results(run_root):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(study, "CANDIDATES", [CHOSEN])
        return {case.name: study.run_case(case, run_root) for case in (SS_COLD, FF_HOT)}


@pytest.fixture(scope="module")
def sense_second(run_root):
    rows = run(sense_steps(SS_COLD), run_root / "sense_steps", "sense_steps")
    shift = rows["sense_plus.out"] - rows["sense_minus.out"]
    return {"resistance": shift / (2 * SENSE_STEP_A), "capacitance": rows["sense_probe.out_cap"]}


@pytest.fixture(scope="module")
def force_second(run_root):
    rows = run(force_steps(FF_HOT), run_root / "force_steps", "force_steps")
    return {side: (rows[f"force_{side}_plus.out"] - rows[f"force_{side}_minus.out"]) / (2 * FORCE_STEP_A)
            for side in ("up", "down")}


# CHOSEN SWITCH
def test_study_sizes_are_the_chosen_switches():
    assert CHOSEN == study.CHOSEN
    assert CHOSEN in study.CANDIDATES and UNIT in study.UNITS
    for sizes, w in ((rset.SWITCH, CHOSEN.tap), (rset.GROUP_SWITCH, CHOSEN.group)):
        assert sizes == study.spec(CHOSEN, w)


# SENSE PHASE AGAINST THE PATH RC
def sets_capacitance(node_capacitance):
    """Load plus the eight group switches on sets, scaled by width from two open tap switches."""
    per_group_switch = node_capacitance / 2 * CHOSEN.group / CHOSEN.tap
    return study.SENSE_LOAD_F + (study.OFF_PER_BUS + 1) * per_group_switch


def test_sense_phase_matches_the_path_rc(results, sense_second):
    # With the tap held, the admittance at sets weights the bus capacitance by (Rtap/R)^2 where
    # the phase weights it by Rtap/R, so the hand value comes out about 5% low. 15% leaves room
    # for that and still fails a factor of 2 in R or C. The hand capacitance treats the closed
    # group switch as an open one and leaves out the bus, which 20% covers.
    resistance, capacitance = sense_second["resistance"], sense_second["capacitance"]
    # path resistance from the unit switch at vcm
    unit = results[SS_COLD.name][study.tag_of(UNIT)]["unit_ron"]
    hand_resistance = unit / CHOSEN.tap + unit / CHOSEN.group
    assert 0.5 * hand_resistance < resistance < 2 * hand_resistance

    # capacitance on sets
    # approx adds an absolute 1e-12 unless told otherwise, more than any capacitance in farads
    hand_capacitance = sets_capacitance(results[SS_COLD.name][TAG]["tap_cap"])
    assert capacitance == pytest.approx(hand_capacitance, rel=0.2, abs=0)

    # phase and equivalent resistance
    lag = -results[SS_COLD.name][TAG]["sense_phase"]
    assert lag == pytest.approx(math.atan(OMEGA * resistance * capacitance), rel=0.15)
    row = study.figures(results, CHOSEN)
    assert row["r_sense"] == pytest.approx(resistance * capacitance / study.SENSE_LOAD_F, rel=0.15)


# FORCE DROP AGAINST THE SMALL-SIGNAL RESISTANCE
def test_force_drop_matches_the_small_signal_resistance(results, force_second):
    # ff_hot, because its drop of 1 to 2 mV is far below the 40 mV thermal scale of the channels,
    # so the path stays linear. At ss_cold the NMOS works near threshold, and with the tap 70 mV
    # above vcm its own drop cuts its gate drive further. The forced current lost to junctions
    # (under 0.01%) and the offset of the open switches (1 uV) leave 5% as margin.
    hot = results[FF_HOT.name][TAG]
    for side in ("up", "down"):
        assert 1e3 < force_second[side] < 10e3
        assert hot[f"drop_{side}"] == pytest.approx(force_second[side] * study.FORCE_CURRENT_A, rel=0.05)


# SIGNS
def test_drop_follows_the_current_and_sets_lags_the_tap(results, sense_second, force_second):
    # study rows
    for case in (SS_COLD, FF_HOT):
        figures = results[case.name][TAG]
        assert figures["drop_up"] > 0
        assert figures["drop_down"] > 0
        assert figures["sense_phase"] < 0

    # second method
    assert sense_second["resistance"] > 0
    assert min(force_second.values()) > 0

    # report
    row = study.figures(results, CHOSEN)
    assert row["drop"] > 0
    assert row["sense"] == pytest.approx(-results[SS_COLD.name][TAG]["sense_phase"])
    assert row["r_sense"] > 0


# REPORT LIMITS
def fabricated(cold=None, hot=None):
    """Study figures of the chosen switch at both report cases, with the cold ones meeting both targets."""
    base = {"unit_ron": 20e3, "drop_up": 0.02, "drop_down": 0.01, "loss_up": 1e-12, "loss_down": -2e-12,
            "sense_shift": 1e-6, "sense_phase": -0.005, "sense_gain": 1.0, "tap_cap": 2e-15, "tap_current": 1e-12}
    return {SS_COLD.name: {TAG: {**base, **(cold or {})}}, FF_HOT.name: {TAG: {**base, **(hot or {})}}}


@pytest.mark.parametrize("up, down", [(0.1001, 0.05), (0.05, 0.1001)])
def test_drop_just_past_its_bound_fails_in_either_direction(up, down):
    row = study.figures(fabricated({"drop_up": up, "drop_down": down}), CHOSEN)
    assert row["drop"] == 0.1001
    assert not row["ok"]


@pytest.mark.parametrize("up, down", [(0.0999, 0.05), (0.05, 0.0999)])
def test_drop_just_inside_its_bound_passes_in_either_direction(up, down):
    row = study.figures(fabricated({"drop_up": up, "drop_down": down}), CHOSEN)
    assert row["drop"] == 0.0999
    assert row["ok"]


@pytest.mark.parametrize("phase, ok", [(-0.01001, False), (-0.00999, True)])
def test_sense_phase_at_its_bound(phase, ok):
    row = study.figures(fabricated({"sense_phase": phase}), CHOSEN)
    assert row["sense"] == -phase
    assert row["ok"] is ok


def test_phase_and_drop_fail_each_alone():
    assert not study.figures(fabricated({"drop_up": 0.1001, "sense_phase": -0.00999}), CHOSEN)["ok"]
    assert not study.figures(fabricated({"drop_up": 0.0999, "sense_phase": -0.01001}), CHOSEN)["ok"]


@pytest.mark.parametrize("up, down", [(1e-12, -3e-12), (-3e-12, 1e-12)])
def test_largest_loss_is_taken_in_either_order(up, down):
    assert study.figures(fabricated(hot={"loss_up": up, "loss_down": down}), CHOSEN)["loss"] == -3e-12


@pytest.mark.parametrize("cold, hot", [({"drop_up": math.nan}, None), ({"drop_down": math.nan}, None),
                                       ({"sense_phase": math.inf}, None), (None, {"loss_down": math.nan})])
def test_non_finite_figure_fails(cold, hot):
    with pytest.raises(study.BenchError, match="is (nan|inf)"):
        study.figures(fabricated(cold, hot), CHOSEN)


def test_missing_case_or_figure_fails():
    results = fabricated()
    del results[FF_HOT.name]
    with pytest.raises(KeyError):
        study.figures(results, CHOSEN)
    results = fabricated()
    del results[SS_COLD.name][TAG]["drop_down"]
    with pytest.raises(KeyError):
        study.figures(results, CHOSEN)
