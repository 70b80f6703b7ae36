import math
import subprocess
import sys
from pathlib import Path

import pytest

from abode_tiles import build
from abode_tiles import tech
from abode_tiles.checks import rules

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
    planted.substrate_ties(tmp_path, "in_well", nplus_at=[(0, 0)], ties_at=[], nwell=(-1, -1, 2, 2))
    assert counts(tmp_path, "in_well")["LU.b"] == 0


def test_nplus_without_any_tie_fails(tmp_path):
    planted.substrate_ties(tmp_path, "no_tie", nplus_at=[(0, 0)], ties_at=[])
    result = rules.check_cell(tmp_path, "no_tie")
    assert not result.passed
    assert "rules no_tie LU.b: FAIL, 1 violation(s) (N+ Activ outside n-well but no substrate tie at all)" in \
        result.lines()[0]


# UNREADABLE INPUTS
def test_empty_layout_fails(tmp_path):
    planted.empty_layout(tmp_path)
    result = rules.check_cell(tmp_path, "empty")
    assert not result.passed and "has no shapes on any layer" in result.error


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
