import math
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abode_tiles import build
from abode_tiles import tech
from abode_tiles.checks import rules
from abode_tiles.checks.layout import dbu

sys.path.insert(0, str(Path(__file__).parent / "cases" / "checks"))
import planted  # noqa: E402

REPO = Path(__file__).resolve().parents[1]


def counts(out, name):
    result = rules.check_cell(out, name)
    assert not result.error, result.error
    return {count.rule: count.violations for count in result.counts}


def cli(out, *cells):
    return subprocess.run([sys.executable, "-m", "abode_tiles.checks", str(out), *cells, "--only", "rules"],
                          capture_output=True, text=True, cwd=REPO)


# CLEAN CELLS
def test_every_built_cell_passes(tmp_path):
    for name in build.CELLS:
        build.build(name, tmp_path)
    for name in build.CELLS:
        result = rules.check_cell(tmp_path, name)
        assert result.passed, "\n".join(result.lines())
    done = cli(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.count(" LU.b: pass, 0 violation(s)") == len(build.CELLS)


# WIDE METAL
# (metal, rule, width limit, space, run limit): each case sits just inside or just past one limit.
CLASSES = [
    (tech.METAL1, "M1.e", 0.30, 0.22, 1.0),
    (tech.METAL2, "Mn.e", 0.39, 0.24, 1.0),
    (tech.METAL5, "Mn.e", 0.39, 0.24, 1.0),
    (tech.METAL1, "M1.f", 10.0, 0.60, 10.0),
    (tech.METAL2, "Mn.f", 10.0, 0.60, 10.0),
    (tech.METAL5, "Mn.f", 10.0, 0.60, 10.0),
    (tech.TOPMETAL2, "TM2.bR", 5.0, 5.0, 50.0),
]
STEP = 0.01


@pytest.mark.parametrize("metal, rule, width, space, run", CLASSES)
def test_wide_line_spacing_limits(tmp_path, metal, rule, width, space, run):
    cases = {
        "violating": (width + STEP, space - STEP, run + STEP, 1),
        "space_at_limit": (width + STEP, space, run + STEP, 0),
        "width_at_limit": (width, space - STEP, run + STEP, 0),
        "run_at_limit": (width + STEP, space - STEP, run, 0),
        "run_short": (width + STEP, space - STEP, run - STEP, 0),
    }
    for case, (line_width, gap, length, expected) in cases.items():
        for wide_first in (True, False):
            name = f"{case}_{wide_first}"
            planted.wide_beside(tmp_path, name, metal, line_width, gap, length, wide_first)
            found = counts(tmp_path, name)
            assert found[rule] == expected, (case, wide_first, found)
            others = {key: value for key, value in found.items() if key != rule}
            assert not any(others.values()), (case, others)


def test_wide_rule_names_the_metal(tmp_path):
    planted.wide_beside(tmp_path, "metal3", tech.METAL3, 0.5, 0.2, 2.0)
    result = rules.check_cell(tmp_path, "metal3")
    line = next(line for line in result.lines() if " Mn.e:" in line)
    assert line.startswith("rules metal3 Mn.e: FAIL, 1 violation(s) (Metal2 -, Metal3 1, Metal4 -, Metal5 -)")


def test_violation_on_one_metal_is_kept_beside_a_clean_metal(tmp_path):
    cases = [
        ({tech.METAL2: 0.2, tech.METAL3: 0.3}, 1, "Metal2 1, Metal3 0, Metal4 -, Metal5 -"),
        ({tech.METAL2: 0.3, tech.METAL3: 0.2}, 1, "Metal2 0, Metal3 1, Metal4 -, Metal5 -"),
        ({tech.METAL2: 0.2, tech.METAL3: 0.2}, 2, "Metal2 1, Metal3 1, Metal4 -, Metal5 -"),
    ]
    for spaces, expected, detail in cases:
        planted.wide_on_metals(tmp_path, "two_metals", spaces)
        count = next(count for count in rules.check_cell(tmp_path, "two_metals").counts if count.rule == "Mn.e")
        assert (count.violations, count.detail) == (expected, detail)


@pytest.mark.parametrize("wide_rule", rules.WIDE_RULES, ids=lambda wide_rule: wide_rule.name)
def test_wide_parts_start_just_past_the_width_limit(wide_rule):
    length = dbu(3 * wide_rule.wider_than + 1)
    for width, kept in ((wide_rule.wider_than, False), (wide_rule.wider_than + 0.001, True)):
        for line in (kdb.Box(0, 0, dbu(width), length), kdb.Box(0, 0, length, dbu(width))):
            metal = kdb.Region(line)
            parts = rules.wide_parts(metal, wide_rule.wider_than)
            if kept:
                assert (parts ^ metal).is_empty(), (width, line)
            else:
                assert parts.is_empty(), (width, line)


@pytest.mark.parametrize("limit, message", [
    (0.301, "not an even number of database units"),
    (0.0, "must be positive"),
    (-0.3, "must be positive"),
])
def test_wide_parts_refuse_a_garbled_limit(limit, message):
    with pytest.raises(ValueError, match=message):
        rules.wide_parts(kdb.Region(kdb.Box(0, 0, 1000, 1000)), limit)


# PLACES LISTED
@pytest.mark.parametrize("metals", [[tech.METAL2] * 4, [tech.METAL2, tech.METAL3] * 2, [tech.METAL3] * 3])
def test_wide_rule_lists_three_places_at_most(tmp_path, metals):
    planted.wide_pairs(tmp_path, "pairs", metals)
    count = next(count for count in rules.check_cell(tmp_path, "pairs").counts if count.rule == "Mn.e")
    assert count.violations == len(metals)
    assert len(count.places) == min(len(metals), 3) == len(set(count.places))


@pytest.mark.parametrize("far", [3, 4])
def test_latchup_lists_three_places_at_most(tmp_path, far):
    nplus = [(40 * n, 0) for n in range(1, far + 1)]
    planted.substrate_ties(tmp_path, "far", nplus_at=nplus, ties_at=[(0, 0)])
    count = next(count for count in rules.check_cell(tmp_path, "far").counts if count.rule == "LU.b")
    assert count.violations == far
    assert len(count.places) == 3
    line = next(line for line in rules.check_cell(tmp_path, "far").lines() if " LU.b:" in line)
    assert line.count("; ") == 2


def test_notch_between_wide_arms_counts_once(tmp_path):
    planted.wide_notch(tmp_path, "notch", tech.METAL1, 0.5, 0.2, 5.0)
    assert counts(tmp_path, "notch")["M1.e"] == 1
    planted.wide_notch(tmp_path, "notch", tech.METAL1, 0.5, 0.22, 5.0)
    assert counts(tmp_path, "notch")["M1.e"] == 0


def test_violation_fails_the_command(tmp_path):
    planted.wide_beside(tmp_path, "metal1", tech.METAL1, 0.31, 0.21, 2.0)
    done = cli(tmp_path, "metal1")
    assert done.returncode == 1
    assert "rules metal1 M1.e: FAIL, 1 violation(s)" in done.stdout


# LU.B
def test_nplus_just_inside_and_past_twenty_um(tmp_path):
    for gap, expected in ((19.9, 0), (20.0, 0), (20.1, 1)):
        planted.substrate_ties(tmp_path, "lub", nplus_at=[(0, 0)], ties_at=[(gap, 0)])
        assert counts(tmp_path, "lub")["LU.b"] == expected, gap


def test_distance_is_euclidean_on_the_diagonal(tmp_path):
    # A tie sized by 20 um with cut corners would still reach 21 um at 22.5 degrees.
    for distance, expected in ((19.9, 0), (20.1, 1), (21.0, 1)):
        for degrees in (45.0, 22.5):
            dx = round(distance * math.cos(math.radians(degrees)), 3)
            dy = round(distance * math.sin(math.radians(degrees)), 3)
            planted.substrate_ties(tmp_path, "diagonal", nplus_at=[(0, 0)], ties_at=[(dx, dy)])
            assert counts(tmp_path, "diagonal")["LU.b"] == expected, (distance, degrees)


def test_nearest_tie_counts_in_either_order(tmp_path):
    near, far = (15.0, 0), (60.0, 0)
    for ties in ([near, far], [far, near]):
        planted.substrate_ties(tmp_path, "two_ties", nplus_at=[(0, 0)], ties_at=ties)
        assert counts(tmp_path, "two_ties")["LU.b"] == 0
    for nplus in ([(0, 0), (30, 0)], [(30, 0), (0, 0)]):
        planted.substrate_ties(tmp_path, "two_nplus", nplus_at=nplus, ties_at=[near])
        assert counts(tmp_path, "two_nplus")["LU.b"] == 0
        planted.substrate_ties(tmp_path, "two_nplus", nplus_at=nplus, ties_at=[(-18, 0)])
        assert counts(tmp_path, "two_nplus")["LU.b"] == 1


def test_every_point_of_a_long_nplus_region_counts(tmp_path):
    layout, drawer = planted._layout("long")
    drawer.box(tech.ACTIV, 0, 0, 22, 1)
    drawer.box(tech.ACTIV, -2, 0, -1, 1)
    drawer.box(tech.PSD, -2.03, -0.03, -0.97, 1.03)
    planted.write(tmp_path, "long", layout)
    assert counts(tmp_path, "long")["LU.b"] == 1


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    planted.substrate_ties(tmp_path, "in_well", nplus_at=[(0, 0)], ties_at=[], nwells=[(-1, -1, 2, 2)])
    assert counts(tmp_path, "in_well")["LU.b"] == 0


def test_tie_inside_an_nwell_is_no_substrate_tie(tmp_path):
    planted.substrate_ties(tmp_path, "well_tie", nplus_at=[(0, 0)], ties_at=[(5, 0)], nwells=[(4, -1, 7, 2)])
    result = rules.check_cell(tmp_path, "well_tie")
    assert "LU.b: FAIL, 1 violation(s) (N+ Activ outside n-well but no substrate tie at all)" in result.lines()[0]

    # One tie 4 um away and one 29 um away, either of them in an n-well, listed in either order.
    for ties in ([(5, 0), (30, 0)], [(30, 0), (5, 0)]):
        planted.substrate_ties(tmp_path, "well_tie", nplus_at=[(0, 0)], ties_at=ties, nwells=[(4, -1, 7, 2)])
        assert counts(tmp_path, "well_tie")["LU.b"] == 1, ties
        planted.substrate_ties(tmp_path, "well_tie", nplus_at=[(0, 0)], ties_at=ties, nwells=[(29, -1, 32, 2)])
        assert counts(tmp_path, "well_tie")["LU.b"] == 0, ties


def test_nplus_without_any_tie_fails(tmp_path):
    planted.substrate_ties(tmp_path, "no_tie", nplus_at=[(0, 0)], ties_at=[])
    result = rules.check_cell(tmp_path, "no_tie")
    assert not result.passed
    assert "rules no_tie LU.b: FAIL, 1 violation(s) (N+ Activ outside n-well but no substrate tie at all)" in \
        result.lines()[0]


# CELL LIST
def test_one_failing_cell_fails_the_run_in_either_order(tmp_path):
    planted.wide_beside(tmp_path, "clean", tech.METAL1, 0.31, 0.22, 2.0)
    planted.wide_beside(tmp_path, "violating", tech.METAL1, 0.31, 0.21, 2.0)
    assert rules.run(tmp_path, ["clean"], report=lambda line: None)
    for names in (["clean", "violating"], ["violating", "clean"]):
        assert not rules.run(tmp_path, names, report=lambda line: None), names


def test_empty_cell_list_fails(tmp_path):
    lines = []
    assert not rules.run(tmp_path, [], report=lines.append)
    assert lines == ["rules: FAIL no cells to check"]


# UNREADABLE INPUTS
def test_cell_on_an_unchecked_layer_fails(tmp_path):
    planted.unchecked_layer(tmp_path)
    result = rules.check_cell(tmp_path, "pair_cc")
    assert not result.passed and "has no shapes on the checked layers" in result.error
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and "rules pair_cc: FAIL" in done.stdout


def test_empty_layout_fails(tmp_path):
    planted.empty_layout(tmp_path)
    result = rules.check_cell(tmp_path, "empty")
    assert not result.passed and "has no shapes on the checked layers" in result.error


@pytest.mark.parametrize("case, message", [
    (planted.missing_gds, "pair_cc.gds is missing"),
    (planted.garbled_gds, "pair_cc.gds cannot be read as a layout"),
    (planted.wrong_top_cell, "must have the one top cell 'pair_cc', found pair_old"),
])
def test_unreadable_gds_fails(tmp_path, case, message):
    case(tmp_path)
    result = rules.check_cell(tmp_path, "pair_cc")
    assert not result.passed and message in result.error
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and message in done.stdout
