import json
import subprocess
import sys
from pathlib import Path

import pytest

from abode_tiles import build
from abode_tiles import devices as dv
from abode_tiles.checks import __main__ as command
from abode_tiles.checks import rules, structure
from abode_tiles.checks.layout import CheckError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "checks"))
import planted  # noqa: E402

REPO = Path(__file__).resolve().parents[1]
NOTHING = {"rings": [], "split": []}


def failures(out, name="pair_cc", expected=None):
    result = structure.check_cell(out, name, expected)
    return result.failures


def cli(out, *cells, only=("--only", "structure")):
    return subprocess.run([sys.executable, "-m", "abode_tiles.checks", str(out), *cells, *only],
                          capture_output=True, text=True, cwd=REPO)


def edit_promise(out, change, name="pair_cc"):
    path = out / "promises" / f"{name}.json"
    promise = json.loads(path.read_text())
    change(promise)
    path.write_text(json.dumps(promise))


# CLEAN CELLS
@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("built")
    for name in build.CELLS:
        build.build(name, out)
    return out


def test_every_built_cell_passes(built):
    for name in build.CELLS:
        result = structure.check_cell(built, name)
        assert result.passed, result.line()


def test_every_promised_ring_and_split_is_reported(built):
    result = structure.check_cell(built, "pair_cc")
    assert "ptap ring vss closed, contacts on 4 sides" in result.line()
    assert "split ba/bb present" in result.line()


def test_command_passes_on_the_built_cells(built):
    done = cli(built)
    assert done.returncode == 0, done.stdout + done.stderr
    for name in build.CELLS:
        assert f"structure {name}: pass" in done.stdout


# RINGS
def test_ring_with_a_gap_fails(tmp_path):
    planted.ring_gap(tmp_path)
    found = failures(tmp_path)
    assert any("ptap ring vss: guard ring not closed: Activ" in f for f in found), found
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1
    assert "pair_cc" in done.stdout and "guard ring not closed" in done.stdout


def test_ntap_ring_passes_whole_and_fails_with_a_well_gap(tmp_path):
    expected = {"rings": [("ntap", "w")], "split": []}
    planted.ntap_ring(tmp_path)
    assert structure.check_cell(tmp_path, "ntap_ring", expected).line() == \
        "structure ntap_ring: pass, ntap ring w closed, contacts on 4 sides"
    planted.ntap_ring(tmp_path, well_gap=True)
    found = failures(tmp_path, "ntap_ring", expected)
    assert found == ["ntap ring w: guard ring not closed: NWell has 1 gap(s), first at (5.700, 1.900)"], found


def test_missing_ring_fails(tmp_path):
    planted.ring_missing(tmp_path)
    assert failures(tmp_path) == ["ptap ring vss: guard ring missing (no Activ in its annulus)"]
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and "guard ring missing" in done.stdout


def test_ring_side_without_contacts_fails(tmp_path):
    planted.ring_side_without_contacts(tmp_path)
    assert failures(tmp_path) == ["ptap ring vss: guard ring has no contacts on its left side(s)"]


# DECLARATION
def test_ring_dropped_with_its_promise_fails(tmp_path):
    planted.ring_missing(tmp_path, from_promise=True)
    assert failures(tmp_path) == ["ptap ring vss declared but not promised"]


def test_cell_that_declares_a_ring_but_promises_none_fails(tmp_path):
    planted.clean(tmp_path)
    edit_promise(tmp_path, lambda promise: promise.update(rings=[], split=[]))
    assert failures(tmp_path) == ["ptap ring vss declared but not promised", "split ba/bb declared but not promised"]


def test_promised_ring_and_split_that_are_not_declared_fail(tmp_path):
    planted.clean(tmp_path)
    assert failures(tmp_path, expected=NOTHING) == ["ptap ring vss promised but not declared",
                                                    "split ba/bb promised but not declared"]


def test_ring_declared_twice_and_promised_once_fails(tmp_path):
    planted.clean(tmp_path)
    expected = {"rings": [("ptap", "vss"), ("ptap", "vss")], "split": [("ba", "bb")]}
    assert failures(tmp_path, expected=expected) == ["ptap ring vss declared but not promised"]


def test_rings_and_splits_match_in_either_order(tmp_path):
    planted.clean(tmp_path, "guard_ring")
    for rings in ([("ptap", "vss"), ("ntap", "vdd")], [("ntap", "vdd"), ("ptap", "vss")]):
        assert failures(tmp_path, "guard_ring", {"rings": rings, "split": []}) == [], rings
    swapped = failures(tmp_path, "guard_ring", {"rings": [("ptap", "vdd"), ("ntap", "vss")], "split": []})
    assert sorted(swapped) == ["ntap ring vdd promised but not declared", "ntap ring vss declared but not promised",
                               "ptap ring vdd declared but not promised", "ptap ring vss promised but not declared"]
    planted.clean(tmp_path)
    for split in ([("ba", "bb")], [("bb", "ba")]):
        assert failures(tmp_path, expected={"rings": [("ptap", "vss")], "split": split}) == [], split


def test_cell_without_a_declaration_fails(tmp_path):
    planted.ntap_ring(tmp_path)
    assert failures(tmp_path, "ntap_ring") == ["ntap_ring has no declaration of its rings and n-well splits in CELLS"]
    done = cli(tmp_path, "ntap_ring")
    assert done.returncode == 1 and "structure ntap_ring: FAIL" in done.stdout


@pytest.mark.parametrize("expected", [
    {"rings": [("xtap", "vss")], "split": []},
    {"rings": [("ptap", "")], "split": []},
    {"rings": [("ptap",)], "split": []},
    {"rings": ("ptap", "vss"), "split": []},
    {"rings": [("ptap", "vss")]},
    {"rings": [("ptap", "vss")], "split": [("ba", "ba")]},
    {"rings": [("ptap", "vss")], "split": ["ba/bb"]},
    {"rings": [("ptap", "vss")], "split": [("ba", "bb")], "wells": []},
    [("ptap", "vss")],
    {},
])
def test_garbled_declaration_fails(tmp_path, expected):
    planted.clean(tmp_path)
    found = failures(tmp_path, expected=expected)
    assert len(found) == 1 and "declar" in found[0], found


# WELLS
def test_well_box_just_past_its_nwell_fails(tmp_path):
    planted.lone_wells(tmp_path, [(0, 0, 5, 3)])
    assert failures(tmp_path, "wells", NOTHING) == []
    for box in ((0, 0, 5.001, 3), (-0.001, 0, 5, 3), (0, 0, 5, 3.001), (0, -0.001, 5, 3)):
        planted.lone_wells(tmp_path, [box])
        assert failures(tmp_path, "wells", NOTHING) == \
            ["n-well missing for net w0 (row 0): NWell does not cover its box"], box


def test_well_partly_outside_nwell_fails_in_either_order(tmp_path):
    inside, across = (1, 1, 2, 2), (4, 1, 6, 2)
    for boxes in ([inside, across], [across, inside]):
        planted.lone_wells(tmp_path, boxes)
        n = boxes.index(across)
        assert failures(tmp_path, "wells", NOTHING) == \
            [f"n-well missing for net w{n} (row {n}): NWell does not cover its box"], boxes


def test_merged_well_fails_naming_both_nets(tmp_path):
    planted.merged_well(tmp_path)
    found = failures(tmp_path)
    assert found == ["n-well split missing: nets ba and bb share one n-well (rows A1 and B)"], found
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and "n-well split missing" in done.stdout


def test_merged_well_fails_with_the_split_nets_in_either_order(tmp_path):
    planted.merged_well(tmp_path)
    edit_promise(tmp_path, lambda promise: promise.update(split=[["bb", "ba"]]))
    assert failures(tmp_path) == ["n-well split missing: nets bb and ba share one n-well (rows B and A1)"]


def test_split_naming_a_net_without_a_well_fails(tmp_path):
    planted.clean(tmp_path)
    path = tmp_path / "promises" / "pair_cc.json"
    path.write_text(path.read_text().replace('"bb"\n', '"bc"\n'))
    assert failures(tmp_path) == ["pair_cc.json splits net 'bc', which has no promised well"]


# CAPACITOR UNITS
def test_mim_units_and_dummies_pass_when_drawn(tmp_path):
    planted.mim_units(tmp_path)
    assert structure.check_cell(tmp_path, "mim_units", NOTHING).line() == \
        "structure mim_units: pass, 2 MIM units and 1 dummies present"


@pytest.mark.parametrize("drop, message", [
    ("c2", "capacitor unit missing: no MIM under the c2 unit at (9.500, 2.500)"),
    ("dummy", "dummy unit missing: MIM does not cover the dummy at (14.000, 0.000)"),
])
def test_missing_mim_unit_fails(tmp_path, drop, message):
    planted.mim_units(tmp_path, drop=drop)
    assert failures(tmp_path, "mim_units", NOTHING) == [message]


@pytest.mark.parametrize("side", ["right", "top", "bottom"])
def test_unit_centre_just_off_its_mim_fails(tmp_path, side):
    for offset, passed in ((0.0, True), (0.001, True), (0.002, False), (0.5, False)):
        planted.mim_unit_beside(tmp_path, offset, side=side)
        assert structure.check_cell(tmp_path, "mim_unit", NOTHING).passed == passed, (side, offset)


# PROMISE FILE
TOO_SMALL = 2 * dv.TAP_WIDTH


def promise(**changes):
    """A valid promise with the given keys replaced, or dropped where the value is None."""
    data = {"rings": ring(), "wells": [{"net": "ba", "row": "A", "box": [1, 1, 3, 3]},
                                       {"net": "bb", "row": "B", "box": [5, 1, 7, 3]}],
            "split": [["ba", "bb"]], "units": {"c1": [[2, 2]]}, "dummies": [[0, 0, 1, 1]]}
    data.update(changes)
    return {key: value for key, value in data.items() if value is not None}


def ring(**fields):
    entry = {"kind": "ptap", "net": "vss", "outer": [0, 0, 10, 10]}
    entry.update(fields)
    return [{key: value for key, value in entry.items() if value is not None}]


def read_promise(tmp_path, data):
    path = tmp_path / "pair_cc.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return structure.read_promise(path)


def test_promise_is_read_as_written(tmp_path):
    found = read_promise(tmp_path, promise())
    assert [(kind, net, outer.width(), outer.height()) for kind, net, outer in found["rings"]] == \
        [("ptap", "vss", 10000, 10000)]
    assert [(net, row) for net, row, _ in found["wells"]] == [("ba", "A"), ("bb", "B")]
    assert found["split"] == [("ba", "bb")]
    assert [(capacitor, centre.x, centre.y) for capacitor, centre in found["units"]] == [("c1", 2000, 2000)]
    assert len(found["dummies"]) == 1


def test_ring_just_wider_than_two_taps_is_read(tmp_path):
    for outer in ([0, 0, TOO_SMALL + 0.001, 10], [0, 0, 10, TOO_SMALL + 0.001]):
        assert len(read_promise(tmp_path, promise(rings=ring(outer=outer)))["rings"]) == 1, outer


@pytest.mark.parametrize("changes, message", [
    ({"rings": None}, "does not list the cell's rings"),
    ({"rings": {"kind": "ptap"}}, "rings must be a list"),
    ({"rings": ["ptap"]}, "ring 0 must be an object"),
    ({"rings": ring(kind="xtap")}, "ring 0 has kind 'xtap', not ptap or ntap"),
    ({"rings": ring(kind=None)}, "ring 0 has kind None, not ptap or ntap"),
    ({"rings": ring(net=None)}, "ring 0 has no net name"),
    ({"rings": ring(net="")}, "ring 0 has no net name"),
    ({"rings": ring(outer=[10, 0, 0, 10])}, "ring 0 outer [10, 0, 0, 10] is empty or reversed"),
    ({"rings": ring(outer=[0, 10, 10, 0])}, "ring 0 outer [0, 10, 10, 0] is empty or reversed"),
    ({"rings": ring(outer=[0, 0, 10])}, "ring 0 outer must be [x1, y1, x2, y2] in um"),
    ({"rings": ring(outer=[0, 0, float("inf"), 10])}, "ring 0 outer must be [x1, y1, x2, y2] in um"),
    ({"rings": ring(outer=[0, 0, TOO_SMALL, 10])}, "ring 0 outer is too small"),
    ({"rings": ring(outer=[0, 0, 10, TOO_SMALL])}, "ring 0 outer is too small"),
    ({"wells": [{"row": "A", "box": [1, 1, 3, 3]}]}, "well 0 has no net name"),
    ({"wells": [{"net": "ba", "row": "A", "box": [3, 1, 1, 3]}]}, "well 0 box [3, 1, 1, 3] is empty or reversed"),
    ({"split": [["ba"]]}, "split entry ['ba'] must name two different nets"),
    ({"split": [["ba", "ba"]]}, "split entry ['ba', 'ba'] must name two different nets"),
    ({"split": ["ba/bb"]}, "split entry 'ba/bb' must name two different nets"),
    ({"split": [["ba", 3]]}, "split entry ['ba', 3] must name two different nets"),
    ({"split": [["ba", "bc"]]}, "splits net 'bc', which has no promised well"),
    ({"split": [["bc", "ba"]]}, "splits net 'bc', which has no promised well"),
    ({"units": [[2, 2]]}, "units must map each capacitor to its unit centres"),
    ({"units": {"c1": []}}, "units of c1 must be a list of [x, y]"),
    ({"units": {"c1": {"x": 2}}}, "units of c1 must be a list of [x, y]"),
    ({"units": {"c1": [2, 2]}}, "unit of c1 must be [x, y] in um, got 2"),
    ({"units": {"c1": [[2]]}}, "unit of c1 must be [x, y] in um, got [2]"),
    ({"units": {"c1": [[True, 2]]}}, "unit of c1 must be [x, y] in um, got [True, 2]"),
    ({"units": {"c1": [["2", 2]]}}, "unit of c1 must be [x, y] in um, got ['2', 2]"),
    ({"units": {"c1": [[float("nan"), 2]]}}, "unit of c1 must be [x, y] in um, got [nan, 2]"),
    ({"dummies": [[1, 1, 0, 0]]}, "dummy 0 [1, 1, 0, 0] is empty or reversed"),
    ({"guards": []}, "keys this check cannot judge: guards"),
])
def test_malformed_promise_fails(tmp_path, changes, message):
    with pytest.raises(CheckError) as error:
        read_promise(tmp_path, promise(**changes))
    assert message in str(error.value)


@pytest.mark.parametrize("text, message", [
    ("", "is not JSON"),
    ('{"rings": [', "is not JSON"),
    ("[]", "must hold an object, not list"),
    ('"rings"', "must hold an object, not str"),
])
def test_garbled_promise_text_fails(tmp_path, text, message):
    with pytest.raises(CheckError, match=message):
        read_promise(tmp_path, text)


# LAYOUT FILE
def test_database_unit_other_than_one_nm_fails(tmp_path):
    planted.database_unit(tmp_path, 0.001)
    assert failures(tmp_path) == []
    for value in (0.0005, 0.0010001, 0.01):
        planted.database_unit(tmp_path, value)
        found = failures(tmp_path)
        assert len(found) == 1 and f"has a database unit of {value} um, the checks expect 0.001 um" in found[0], found


def test_hierarchical_cell_is_read_through_its_instance(tmp_path):
    flat = tmp_path / "flat"
    planted.clean(flat)
    planted.hierarchical(tmp_path)
    assert structure.check_cell(tmp_path, "pair_cc").line() == structure.check_cell(flat, "pair_cc").line()
    assert rules.check_cell(tmp_path, "pair_cc").passed
    planted.hierarchical(tmp_path, shift=1.0)
    assert any(found.startswith("ptap ring vss: guard ring") for found in failures(tmp_path))


def test_second_top_cell_fails(tmp_path):
    planted.two_top_cells(tmp_path)
    found = failures(tmp_path)
    assert len(found) == 1 and "must have the one top cell 'pair_cc', found" in found[0], found
    assert "stray" in found[0]


# UNREADABLE INPUTS
def test_cell_on_an_unchecked_layer_with_an_empty_promise_fails(tmp_path):
    planted.unchecked_layer(tmp_path)
    assert failures(tmp_path) == [f"{tmp_path / 'gds' / 'pair_cc.gds'} has no shapes on the checked layers"]
    done = cli(tmp_path, "pair_cc", only=())
    assert done.returncode == 1, done.stdout
    assert "structure pair_cc: FAIL" in done.stdout and "rules pair_cc: FAIL" in done.stdout
    assert "check-layout: FAIL (1 cells: pair_cc)" in done.stdout


def test_promise_that_lists_nothing_fails(tmp_path):
    planted.clean(tmp_path, "dev_pmos")
    (tmp_path / "promises" / "dev_pmos.json").write_text("{}\n")
    found = failures(tmp_path, "dev_pmos")
    assert len(found) == 1 and "does not list the cell's rings" in found[0], found


@pytest.mark.parametrize("case, message", [
    (planted.missing_gds, "pair_cc.gds is missing"),
    (planted.garbled_gds, "pair_cc.gds cannot be read as a layout"),
    (planted.wrong_top_cell, "must have the one top cell 'pair_cc', found pair_old"),
    (planted.missing_promise, "pair_cc.json is missing"),
    (planted.garbled_promise, "pair_cc.json is not JSON"),
])
def test_unreadable_input_fails(tmp_path, case, message):
    case(tmp_path)
    found = failures(tmp_path)
    assert len(found) == 1 and message in found[0], found
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and message in done.stdout


def test_unknown_promise_key_fails(tmp_path):
    planted.clean(tmp_path)
    path = tmp_path / "promises" / "pair_cc.json"
    path.write_text(path.read_text().replace('"rings"', '"guards"', 1))
    assert "keys this check cannot judge: guards" in failures(tmp_path)[0]


def test_empty_build_folder_fails(tmp_path):
    done = cli(tmp_path)
    assert done.returncode == 1 and "gds/pair_cc.gds is missing" in done.stdout


# CELL LIST
def test_one_failing_cell_fails_the_run_in_either_order(tmp_path):
    planted.clean(tmp_path)
    planted.missing_gds(tmp_path, "dev_nmos")
    assert structure.run(tmp_path, ["pair_cc"], report=lambda line: None)
    for names in (["pair_cc", "dev_nmos"], ["dev_nmos", "pair_cc"]):
        assert not structure.run(tmp_path, names, report=lambda line: None), names


def test_empty_cell_list_fails(tmp_path, monkeypatch, capsys):
    planted.clean(tmp_path)
    lines = []
    assert not structure.run(tmp_path, [], report=lines.append)
    assert lines == ["structure: FAIL no cells to check"]
    monkeypatch.setattr(build, "CELLS", {})
    assert command.main([str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "structure: FAIL no cells to check" in out and "check-layout: FAIL (0 cells: )" in out
