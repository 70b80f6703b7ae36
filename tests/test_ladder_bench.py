import math
import sys
from pathlib import Path

import pytest

BENCH = Path(__file__).resolve().parents[1] / "benches" / "ladder"
sys.path.insert(0, str(BENCH))

import ngspice_run  # noqa: E402
import rset_bench  # noqa: E402
from abode_tiles.primitives import rset_ladder  # noqa: E402
from abode_tiles.sizing import ladder, rset  # noqa: E402
from abode_tiles.sizing.corners import TT  # noqa: E402
from abode_tiles.sizing.tables import load_rhigh_table  # noqa: E402

CODES = (0, 30, 31, 63)
TYPICAL_OHM_SQ = 1360.0


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    path = tmp_path_factory.mktemp("ladder") / "rset_ladder.spice"
    path.write_text(rset_ladder.schematic("slave"))
    return path


@pytest.fixture(scope="module")
def run_root(tmp_path_factory):
    return tmp_path_factory.mktemp("run")


@pytest.fixture(scope="module")
def tt_result(netlist, run_root):
    return rset_bench.run_case(TT, "slave", netlist, run_root, codes=CODES)


# MEASURED AGAINST HAND VALUES
def test_code_31_matches_its_squares_at_tt(tt_result):
    # The strips are shortened by their two 80 ohm ends at 1360 ohm/sq, so at tt the tap holds
    # exactly its squares times the sheet. Snapping lengths to 10 nm and the switch leakage stay
    # below 0.1%, and a neighbouring tap lies 1.96% away, so 0.5% catches a wrong tap.
    sizes = rset.rset_ladder("slave")
    strips = rset.BASE_STRIPS + 31
    hand = (sizes["taps_squares"][31] - 2 * strips * rset.end_squares()) * TYPICAL_OHM_SQ \
        + 2 * strips * rset.RHIGH_END_OHM_UM / rset.STRIP_W_UM
    measured = {row["code"]: row["rset_ohm"] for row in tt_result["rows"]}
    assert hand == pytest.approx(248.35e3, rel=1e-3)
    assert measured[31] == pytest.approx(hand, rel=5e-3)
    assert measured[30] / measured[31] == pytest.approx(1 / 1.019615, rel=5e-3)


def test_every_code_lies_on_the_table_at_tt(tt_result):
    for row in tt_result["rows"]:
        assert abs(row["deviation"]) < 5e-3, row


def test_rset_leads_at_every_code(tt_result):
    # node and sets capacitance can only make 1/Rset lead
    for row in tt_result["rows"]:
        assert row["lead_rad"] > 0, row


# SELECT LEVELS
def test_closed_switches_take_the_select_level():
    sizes = rset.rset_ladder("slave")
    kinds = rset_bench.port_kinds(rset.ports(sizes), sizes)
    levels = rset_bench.gate_levels(rset.tap_of(3, 5), sizes, kinds, TT.vdd_v)
    closed = {name: level for name, level in levels.items() if level != 0.0}
    assert closed == {"gl5": rset.SELECT_HIGH_V, "gh3": rset.SELECT_HIGH_V}
    assert set(levels) == {f"gl{k}" for k in range(8)} | {f"gh{g}" for g in range(8)}


def test_deck_drives_no_well_without_a_well_port(netlist):
    deck = rset_bench.build_deck(TT, "slave", netlist.read_text(), (0,), rset_bench.TEST_CURRENT_A)
    assert not any(line.split()[:1] == ["vbw"] for line in deck.splitlines())


def test_table_is_written(tt_result, run_root):
    lines = (run_root / "tt" / "rset_slave.csv").read_text().splitlines()
    assert lines[0].startswith("code,rset_ohm,table_ohm")
    assert [int(line.split(",")[0]) for line in lines[1:]] == list(CODES)


# FAILURES
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ngspice_run.BenchError, match="missing"):
        rset_bench.run_case(TT, "slave", tmp_path / "absent.spice", tmp_path, codes=(0,))


def test_garbled_output_fails(tmp_path):
    deck = "garbled\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"row 0 nonsense\"\n.endc\n.end\n"
    with pytest.raises(ngspice_run.BenchError, match="garbled"):
        ngspice_run.run_deck(tmp_path, "garbled", deck, expected=["0"])


def test_missing_rows_fail(tmp_path):
    deck = "short\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"row 0 1.0\"\n.endc\n.end\n"
    with pytest.raises(ngspice_run.BenchError, match="missing"):
        ngspice_run.run_deck(tmp_path, "short", deck, expected=["0", "1"])


def test_netlist_without_the_ladder_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(ngspice_run.BenchError, match="no .subckt rset_ladder"):
        rset_bench.run_case(TT, "slave", path, tmp_path, codes=(0,))


# WORST ROW
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    rows = [{"code": 3, "deviation": 0.002}, {"code": 7, "deviation": -0.004}]
    assert rset_bench.worst([rows[k] for k in order], "deviation")["code"] == 7
    rows = [{"code": 3, "deviation": 0.0041}, {"code": 7, "deviation": -0.004}]
    assert rset_bench.worst([rows[k] for k in order], "deviation")["code"] == 3


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_worst_of_a_non_finite_row_fails(value):
    rows = [{"code": 3, "deviation": 0.002}, {"code": 7, "deviation": value}]
    for ordered in (rows, rows[::-1]):
        with pytest.raises(ngspice_run.BenchError, match="code 7: deviation is"):
            rset_bench.worst(ordered, "deviation")
    with pytest.raises(ngspice_run.BenchError, match="no rows"):
        rset_bench.worst([], "deviation")


# RANGE CHECK ON MEASURED RSET
def measured_around(case, rhigh, low_margin, high_margin):
    """Rset of a geometric 64-code ladder whose ends lie the given steps outside the case's needs."""
    probe = ladder.check_case(ladder.slave_taps(), case, rhigh)
    ratio = (probe.greatest_squares / probe.least_squares) ** (1.0 / (63 - low_margin - high_margin))
    low = probe.least_squares / ratio ** low_margin
    sheet = rhigh[case.res].sheet_ohm_sq(case.temp_c)
    return [low * ratio ** code * sheet for code in range(64)]


@pytest.fixture(scope="module")
def rhigh():
    return load_rhigh_table()


def test_one_step_of_margin_passes(rhigh):
    check = rset_bench.check_measured(measured_around(TT, rhigh, 1.0, 1.0), TT, rhigh)
    assert check.low_margin_steps == pytest.approx(1.0, abs=1e-9)
    assert check.high_margin_steps == pytest.approx(1.0, abs=1e-9)
    assert check.ok


@pytest.mark.parametrize("low_margin, high_margin", [(0.99, 1.0), (1.0, 0.99)])
def test_just_short_of_one_step_fails(rhigh, low_margin, high_margin):
    assert not rset_bench.check_measured(measured_around(TT, rhigh, low_margin, high_margin), TT, rhigh).ok


def test_measured_rset_must_rise_with_the_code(rhigh):
    rising = measured_around(TT, rhigh, 1.0, 1.0)
    with pytest.raises(ngspice_run.BenchError, match="Rset falls from code 0 to code 1"):
        rset_bench.check_measured(rising[::-1], TT, rhigh)
    swapped = rising[:40] + [rising[41], rising[40]] + rising[42:]
    with pytest.raises(ngspice_run.BenchError, match="Rset falls from code 40 to code 41"):
        rset_bench.check_measured(swapped, TT, rhigh)


@pytest.mark.parametrize("value, message", [(math.nan, "code 5 gives Rset nan"), (math.inf, "code 5 gives Rset inf"),
                                            (0.0, "code 5 gives Rset 0.0"), (-1e3, "code 5 gives Rset -1000.0")])
def test_bad_measured_rset_fails(rhigh, value, message):
    measured = measured_around(TT, rhigh, 1.0, 1.0)
    measured[5] = value
    with pytest.raises(ngspice_run.BenchError, match=message):
        rset_bench.check_measured(measured, TT, rhigh)


def test_too_few_measured_codes_fail(rhigh):
    with pytest.raises(ngspice_run.BenchError, match="1 measured codes"):
        rset_bench.check_measured([250e3], TT, rhigh)
