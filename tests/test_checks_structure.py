import json
import subprocess
import sys
from pathlib import Path

import pytest

from abode_tiles import build
from abode_tiles.checks import structure

sys.path.insert(0, str(Path(__file__).parent / "cases" / "checks"))
import planted  # noqa: E402

REPO = Path(__file__).resolve().parents[1]


def failures(out, name="pair_cc"):
    result = structure.check_cell(out, name)
    return result.failures


def cli(out, *cells):
    return subprocess.run([sys.executable, "-m", "abode_tiles.checks", str(out), *cells, "--only", "structure"],
                          capture_output=True, text=True, cwd=REPO)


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
    planted.ntap_ring(tmp_path)
    assert structure.check_cell(tmp_path, "ntap_ring").line() == \
        "structure ntap_ring: pass, ntap ring w closed, contacts on 4 sides"
    planted.ntap_ring(tmp_path, well_gap=True)
    found = failures(tmp_path, "ntap_ring")
    assert found == ["ntap ring w: guard ring not closed: NWell has 1 gap(s), first at (5.700, 1.900)"], found


def test_missing_ring_fails(tmp_path):
    planted.ring_missing(tmp_path)
    assert failures(tmp_path) == ["ptap ring vss: guard ring missing (no Activ in its annulus)"]
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and "guard ring missing" in done.stdout


def test_ring_side_without_contacts_fails(tmp_path):
    planted.ring_side_without_contacts(tmp_path)
    assert failures(tmp_path) == ["ptap ring vss: guard ring has no contacts on its left side(s)"]


# WELLS
def test_merged_well_fails_naming_both_nets(tmp_path):
    planted.merged_well(tmp_path)
    found = failures(tmp_path)
    assert found == ["n-well split missing: nets ba and bb share one n-well (rows A1 and B)"], found
    done = cli(tmp_path, "pair_cc")
    assert done.returncode == 1 and "n-well split missing" in done.stdout


def test_merged_well_fails_with_the_split_nets_in_either_order(tmp_path):
    planted.merged_well(tmp_path)
    path = tmp_path / "promises" / "pair_cc.json"
    promise = json.loads(path.read_text())
    promise["split"] = [["bb", "ba"]]
    path.write_text(json.dumps(promise))
    assert failures(tmp_path) == ["n-well split missing: nets bb and ba share one n-well (rows B and A1)"]


def test_split_naming_a_net_without_a_well_fails(tmp_path):
    planted.clean(tmp_path)
    path = tmp_path / "promises" / "pair_cc.json"
    path.write_text(path.read_text().replace('"bb"\n', '"bc"\n'))
    assert failures(tmp_path) == ["pair_cc.json splits net 'bc', which has no promised well"]


# CAPACITOR UNITS
def test_mim_units_and_dummies_pass_when_drawn(tmp_path):
    planted.mim_units(tmp_path)
    assert structure.check_cell(tmp_path, "mim_units").line() == \
        "structure mim_units: pass, 2 MIM units and 1 dummies present"


@pytest.mark.parametrize("drop, message", [
    ("c2", "capacitor unit missing: no MIM under the c2 unit at (9.500, 2.500)"),
    ("dummy", "dummy unit missing: MIM does not cover the dummy at (14.000, 0.000)"),
])
def test_missing_mim_unit_fails(tmp_path, drop, message):
    planted.mim_units(tmp_path, drop=drop)
    assert failures(tmp_path, "mim_units") == [message]


# UNREADABLE INPUTS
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
