import os
import re
import shutil
import subprocess
from collections import defaultdict
from pathlib import Path

import klayout.db as kdb
import pytest

from abode_tiles import build, mim, tech
from abode_tiles.primitives import cmim_array
from abode_tiles.sizing import cells

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/bdqfg.toml"
PLAN_C_FF = 20000.0
TOLERANCE = 0.02


def drawer(name="t"):
    return build.new_layout(name)[2]


def unit_ff(w_um, l_um):
    return cells.CMIM_AREA_FF_UM2 * w_um * l_um + cells.CMIM_PERIMETER_FF_UM * 2 * (w_um + l_um)


def um(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.eE+-]+)([unm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


# EXTRACTION
def extract(name, tmp_path):
    """Magic's netlist of a built cell, from signoff extract into build/extracted."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH; the extracted capacitance cannot be checked")
    gds = ROOT / "build" / "gds" / f"{name}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is missing; run python -m abode_tiles.build first")
    build.build(name, tmp_path)
    if (tmp_path / "gds" / f"{name}.gds").read_bytes() != gds.read_bytes():
        pytest.fail(f"{gds} is older than the generator; run python -m abode_tiles.build again")

    run = subprocess.run(["signoff", "extract", CONFIG, name], cwd=ROOT, capture_output=True, text=True,
                         env={**os.environ, "PDK": tech.KIT}, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    assert netlist.exists(), run.stdout + run.stderr
    return netlist.read_text()


def capacitance_by_pair(netlist):
    """Sum of the extracted cap_cmim devices per (top, bottom), in fF, from their w and l."""
    found = defaultdict(float)
    counts = defaultdict(int)
    for line in netlist.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0].upper().startswith("X") or words[3] != "cap_cmim":
            continue
        values = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        found[words[1], words[2]] += unit_ff(um(values["w"]), um(values["l"]))
        counts[words[1], words[2]] += 1
    return found, counts


def wiring_between(netlist, a, b):
    total = 0.0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("C") and {words[1], words[2]} == {a, b}:
            total += float(words[3]) * 1e15
    return total


def test_array_capacitors_match_the_hand_value(tmp_path):
    netlist = extract(cmim_array.ARRAY, tmp_path)
    sizes = cells.cmim_array()
    unit = sizes["unit"]
    hand = sizes["units"] * unit_ff(unit["w"], unit["l"])
    found, counts = capacitance_by_pair(netlist)

    for cap in ("c1", "c2"):
        pair = (f"{cap}t", f"{cap}b")
        assert counts[pair] == sizes["units"], f"{cap}: {counts[pair]} units extracted"
        extracted = found[pair]
        print(f"{cap}: extracted {extracted / 1000:.4f} pF, hand {hand / 1000:.4f} pF, plan {PLAN_C_FF / 1000:.1f} pF "
              f"({(extracted / PLAN_C_FF - 1) * 100:+.2f}%), plates' wiring {wiring_between(netlist, *pair):.1f} fF")
        assert extracted == pytest.approx(hand, rel=TOLERANCE)
        assert extracted == pytest.approx(PLAN_C_FF, rel=TOLERANCE)
        assert extracted + wiring_between(netlist, *pair) == pytest.approx(PLAN_C_FF, rel=TOLERANCE)

    assert set(found) == {("c1t", "c1b"), ("c2t", "c2b"), ("dum", "dum")}


@pytest.mark.parametrize("name", sorted(cmim_array.SINGLES))
def test_single_capacitors_match_the_hand_value(name, tmp_path):
    netlist = extract(name, tmp_path)
    found, counts = capacitance_by_pair(netlist)
    assert counts == {("t", "b"): 1}
    assert found["t", "b"] == pytest.approx(cmim_array.SINGLES[name], rel=TOLERANCE)


# PLACEMENT
def test_the_two_capacitors_share_their_centroid():
    units = cmim_array.placement()
    one, two = cmim_array.centroid(units, "c1"), cmim_array.centroid(units, "c2")
    assert one == pytest.approx(two, abs=tech.GRID)

    promise = cmim_array.array_layout(drawer())
    for axis in (0, 1):
        drawn = [sum(p[axis] for p in promise["units"][cap]) / len(promise["units"][cap]) for cap in ("c1", "c2")]
        assert drawn[0] == pytest.approx(drawn[1], abs=tech.GRID)


def test_every_unit_has_a_neighbour_on_all_sides():
    units = cmim_array.placement()
    at = {(row, column): role for row, column, role, _ in units}
    for (row, column), role in at.items():
        if role == "dummy":
            continue
        for dr in (-1, 0, 1):
            for dc in (-1, 0, 1):
                assert (row + dr, column + dc) in at
    sizes = cells.cmim_array()
    dummies = [unit for unit in units if unit[2] == "dummy"]
    assert len(dummies) == 2 * (sizes["rows"] + sizes["columns"]) + 4
    assert len(cmim_array.array_layout(drawer())["dummies"]) == len(dummies)


def test_array_layout_and_schematic_read_the_same_sizes(tmp_path):
    build.build(cmim_array.ARRAY, tmp_path)
    layout = kdb.Layout()
    layout.read(str(tmp_path / "gds" / f"{cmim_array.ARRAY}.gds"))
    cell = layout.top_cell()
    boxes = [shape.bbox() for shape in kdb.Region(cell.begin_shapes_rec(layout.layer(36, 0))).each()]
    drawn = {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3)) for box in boxes}

    text = (tmp_path / "spice" / f"{cmim_array.ARRAY}.spice").read_text()
    devices = re.findall(r"cap_cmim w=([\d.]+)u l=([\d.]+)u m=1", text)
    unit = cells.cmim_array()["unit"]
    assert len(boxes) == len(devices) == len(cmim_array.placement())
    assert drawn == {(round(unit["w"], 3), round(unit["l"], 3))} == {(float(w), float(l)) for w, l in devices}


def test_columns_must_come_in_fours():
    with pytest.raises(ValueError, match="multiple of 4"):
        cells.cmim_array(units=12, rows=4)
    with pytest.raises(ValueError, match="do not fill"):
        cells.cmim_array(units=16, rows=3)


# UNIT SIZES
@pytest.mark.parametrize("side, message", [(-28.9, "positive"), (0.0, "positive"), (28.905, "grid"),
                                           (80.0, "MIM.g"), (1.0, "MIM.a"), ("28.9u", "number")])
def test_bad_unit_size_fails(side, message):
    with pytest.raises(ValueError, match=message):
        cells.cmim_unit(side)
    with pytest.raises(ValueError, match=message):
        mim.cmim_unit(drawer(), 0.0, 0.0, side)


def test_unit_just_inside_mim_g_passes_and_just_past_fails():
    assert cells.cmim_unit(75.0)["area"] == pytest.approx(tech.rule("MIM.g"))
    mim.cmim_unit(drawer(), 0.0, 0.0, 75.0)
    with pytest.raises(ValueError, match="MIM.g"):
        cells.cmim_unit(75.0, 75.01)
    with pytest.raises(ValueError, match="MIM.g"):
        mim.cmim_unit(drawer(), 0.0, 0.0, 75.01)


def test_unit_sizes_land_on_their_targets():
    unit = cells.cmim_array()["unit"]
    assert unit["c_ff"] == pytest.approx(cells.BIQUAD_C_FF / cells.BIQUAD_UNITS, abs=1.0)
    assert unit["area"] < tech.rule("MIM.g")
    single = cells.cmim_single()["unit"]
    assert single["c_ff"] == pytest.approx(cells.CIN_FF, abs=0.2)
    miller = cells.cmim_single(cells.MILLER_FF)["unit"]
    assert miller["c_ff"] == pytest.approx(cells.MILLER_FF, abs=1.0)
    assert miller["area"] < tech.rule("MIM.g")


def test_capacitance_must_be_positive():
    with pytest.raises(ValueError, match="positive"):
        cells.cmim_side(-1.0)
