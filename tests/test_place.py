import dataclasses
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abode_tiles import build, tech
from abode_tiles import devices as dv
from abode_tiles import place as pl
from abode_tiles.checks import structure
from abode_tiles.checks.layout import read_cell
from abode_tiles.devices import Rect

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES / "place"))
sys.path.insert(0, str(CASES / "checks"))
import pairs  # noqa: E402
import planted  # noqa: E402
import probes  # noqa: E402

ORIGIN = (10.0, 20.0)
PROBE_NETS = {"a": "na", "b": "nb"}


def fresh(name="top"):
    return build.new_layout(name)[2]


def corners(r):
    return [r.x1, r.y1, r.x2, r.y2]


def put(drawer, cell="probe", x=ORIGIN[0], y=ORIGIN[1], mirror=False, rotation=0, name="X1", nets=None):
    nets = dict(PROBE_NETS) if nets is None and cell in probes.CELLS else nets
    table = probes.CELLS if cell in probes.CELLS else build.CELLS
    return pl.place(drawer, cell, x, y, mirror=mirror, rotation=rotation, name=name, nets=nets, cells=table)


def pair_nets(**change):
    nets = {port: port for port in pairs.pair_cc.PORTS}
    nets.update(change)
    return nets


# ORIENTATIONS
# probe pin a is (1.0, 2.0) to (1.6, 2.2) in its cell; mirror flips y, then the rotation turns counter-clockwise
PROBE_A = {
    (False, 0): (11.0, 22.0, 11.6, 22.2),
    (False, 90): (7.8, 21.0, 8.0, 21.6),
    (False, 180): (8.4, 17.8, 9.0, 18.0),
    (False, 270): (12.0, 18.4, 12.2, 19.0),
    (True, 0): (11.0, 17.8, 11.6, 18.0),
    (True, 90): (12.0, 21.0, 12.2, 21.6),
    (True, 180): (8.4, 22.0, 9.0, 22.2),
    (True, 270): (7.8, 18.4, 8.0, 19.0),
}

# pair_cc's s pin: the strap end from 0.3 um left of the first source column (0.15 um into the Activ)
# to that column, 0.6 um below the row, 0.3 um wide, so (-0.15, -0.75) to (0.15, -0.45) in the cell
PAIR_S = {
    (False, 0): (9.85, 19.25, 10.15, 19.55),
    (False, 90): (10.45, 19.85, 10.75, 20.15),
    (False, 180): (9.85, 20.45, 10.15, 20.75),
    (False, 270): (9.25, 19.85, 9.55, 20.15),
    (True, 0): (9.85, 20.45, 10.15, 20.75),
    (True, 90): (9.25, 19.85, 9.55, 20.15),
    (True, 180): (9.85, 19.25, 10.15, 19.55),
    (True, 270): (10.45, 19.85, 10.75, 20.15),
}


def flat_pins(drawer, metal):
    index = drawer.layout.find_layer(metal.layer, tech.PIN_DATATYPE)
    return kdb.Region(drawer.cell.begin_shapes_rec(index))


@pytest.mark.parametrize("orientation", list(PROBE_A))
def test_probe_pin_in_every_orientation(orientation):
    drawer = fresh()
    mirror, rotation = orientation
    placed = put(drawer, mirror=mirror, rotation=rotation)
    pin = placed.pin("a")
    assert (pin.metal, pin.net) == (tech.METAL2, "na")
    assert corners(pin.rect) == pytest.approx(PROBE_A[orientation])
    box = pl.to_box(pin.rect)
    assert flat_pins(drawer, tech.METAL2).interacting(kdb.Region(box)).bbox() == box


def test_pair_source_pin_in_every_orientation():
    drawer = fresh()
    for n, (mirror, rotation) in enumerate(PAIR_S):
        placed = pl.place(drawer, "pair_cc", *ORIGIN, mirror=mirror, rotation=rotation, name=f"XP{n}",
                          nets=pair_nets(s="tail"), cells=build.CELLS)
        pin = placed.pin("s")
        assert (pin.metal, pin.net) == (tech.METAL2, "tail")
        assert corners(pin.rect) == pytest.approx(PAIR_S[(mirror, rotation)]), (mirror, rotation)


def test_turns_past_a_full_circle_wrap():
    drawer = fresh()
    assert put(drawer, rotation=-90, name="X1").trans == put(drawer, rotation=270, name="X2").trans
    assert put(drawer, rotation=450, name="X3").trans == put(drawer, rotation=90, name="X4").trans


def test_mirror_and_half_turn_mirror_about_the_y_axis():
    drawer = fresh()
    pin = put(drawer, x=0, y=0, mirror=True, rotation=180).pin("a")
    assert corners(pin.rect) == pytest.approx([-1.6, 2.0, -1.0, 2.2])


def test_subcell_is_drawn_once_under_its_own_name():
    drawer = fresh()
    pl.place(drawer, "pair_cc", 0, 0, name="XP1", nets=pair_nets(), cells=build.CELLS)
    pl.place(drawer, "pair_cc", 40, 0, mirror=True, rotation=180, name="XP2", nets=pair_nets(), cells=build.CELLS)
    layout = drawer.layout
    assert sorted(cell.name for cell in layout.each_cell()) == ["pair_cc", "top"]
    assert [cell.name for cell in layout.top_cells()] == ["top"]
    assert drawer.cell.child_instances() == 2


# PLACEMENT FAILURES
def test_unknown_port_fails():
    with pytest.raises(ValueError, match="probe has no port x"):
        put(fresh(), nets={"a": "na", "b": "nb", "x": "nx"})


def test_unmapped_port_fails():
    with pytest.raises(ValueError, match="port b of probe not mapped"):
        put(fresh(), nets={"a": "na"})


def test_port_without_a_net_name_fails():
    with pytest.raises(ValueError, match="port b mapped to no net"):
        put(fresh(), nets={"a": "na", "b": ""})


def test_missing_pin_fails():
    with pytest.raises(ValueError, match="no pin shape for port b"):
        put(fresh(), "bare")


def test_unlabelled_pin_fails():
    with pytest.raises(ValueError, match="needs one label, has none"):
        put(fresh(), "unlabelled")


def test_pin_that_is_no_port_fails():
    with pytest.raises(ValueError, match="pin 'c' on Metal1 is not one of its ports"):
        put(fresh(), "stranger")


@pytest.mark.parametrize("rotation", [89, 91, 90.5, 45, -1, True, "90", float("nan")])
def test_rotation_off_a_right_angle_fails(rotation):
    with pytest.raises(ValueError, match="multiple of 90"):
        put(fresh(), rotation=rotation)


def test_mirror_that_is_no_bool_fails():
    with pytest.raises(ValueError, match="mirror must be True or False"):
        put(fresh(), mirror=1)


def test_off_grid_origin_fails():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        put(fresh(), x=10.0025)


def test_unknown_cell_and_unnamed_instance_fail():
    with pytest.raises(KeyError, match="unknown cell"):
        pl.place(fresh(), "no_such_cell", 0, 0, name="X1", nets={}, cells=build.CELLS)
    with pytest.raises(ValueError, match="needs a name"):
        pl.place(fresh(), "pair_cc", 0, 0, nets=pair_nets(), cells=build.CELLS)


def test_cell_name_taken_in_the_layout_fails():
    with pytest.raises(ValueError, match="already holds a cell named 'pair_cc'"):
        pl.place(fresh("pair_cc"), "pair_cc", 0, 0, name="XP1", nets=pair_nets(), cells=build.CELLS)


# TRACKS
@pytest.mark.parametrize("metal, width, pitch", [
    (tech.METAL1, 0.16, 0.56),       # landing 0.38 + M1.b
    (tech.METAL1, 0.40, 0.62),       # wide line + M1.e
    (tech.METAL2, 0.20, 0.59),       # landing 0.38 + Mn.b
    (tech.METAL2, 0.40, 0.64),       # wide line + Mn.e
    (tech.METAL5, 0.20, 0.83),       # TopVia1 landing 0.62 + Mn.b
    (tech.TOPMETAL1, 1.64, 3.28),    # TM1.a + TM1.b
])
def test_track_pitch_at_the_rule_passes_and_just_under_fails(metal, width, pitch):
    pl.Tracks(metal, "horizontal", width, {"a": 0.0, "b": pitch})
    with pytest.raises(ValueError, match="apart"):
        pl.Tracks(metal, "horizontal", width, {"a": 0.0, "b": pitch - 0.005})


@pytest.mark.parametrize("positions", [{"a": 0.0, "b": 0.585, "c": 2.0}, {"a": 0.0, "b": 1.415, "c": 2.0},
                                       {"c": 2.0, "a": 0.0, "b": 0.585}])
def test_closest_tracks_are_found_in_any_order(positions):
    with pytest.raises(ValueError, match="0.585 um apart|1.415 um apart"):
        pl.Tracks(tech.METAL2, "vertical", 0.2, positions)


@pytest.mark.parametrize("metal, width", [(tech.METAL1, 0.15), (tech.METAL2, 0.19), (tech.TOPMETAL1, 1.63)])
def test_track_under_the_width_rule_fails(metal, width):
    with pytest.raises(ValueError, match="is below"):
        pl.Tracks(metal, "horizontal", width, {"a": 0.0})


def test_garbled_tracks_fail():
    with pytest.raises(ValueError, match="at least one"):
        pl.Tracks(tech.METAL2, "horizontal", 0.2, {})
    with pytest.raises(ValueError, match="horizontal or vertical"):
        pl.Tracks(tech.METAL2, "diagonal", 0.2, {"a": 0.0})
    with pytest.raises(ValueError, match="no tracks on TopMetal2"):
        pl.Tracks(tech.TOPMETAL2, "horizontal", 2.0, {"a": 0.0})
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        pl.Tracks(tech.METAL2, "horizontal", 0.2, {"a": 0.0025})
    with pytest.raises(ValueError, match="half width"):
        pl.Tracks(tech.METAL2, "horizontal", 0.205, {"a": 0.0})
    with pytest.raises(KeyError, match="no track named 'b'"):
        pl.Tracks(tech.METAL2, "horizontal", 0.2, {"a": 0.0})["b"]


# VIA STACKS
CUT_RULES = {tech.VIA1: "V1.a", tech.VIA2: "Vn.a", tech.VIA3: "Vn.a", tech.VIA4: "Vn.a", tech.TOPVIA1: "TV1.a"}
ENCLOSURE = {tech.VIA1: ("V1.c1", "Mn.c1"), tech.VIA2: ("Vn.c1", "Mn.c1"), tech.VIA3: ("Vn.c1", "Mn.c1"),
             tech.VIA4: ("Vn.c1", "Mn.c1"), tech.TOPVIA1: ("TV1.c", "TV1.d")}


def shapes(drawer, layer):
    index = drawer.layout.find_layer(layer.layer, layer.datatype)
    return [] if index is None else [s.bbox() for s in drawer.cell.shapes(index).each()]


def test_via_stack_from_metal1_to_topmetal1_has_every_cut_and_landing():
    drawer = fresh()
    landings = dv.via_stack(drawer, 1.0, 1.0, tech.METAL1, tech.TOPMETAL1)
    sides = {tech.METAL1: 0.38, tech.METAL2: 0.38, tech.METAL3: 0.38, tech.METAL4: 0.38, tech.METAL5: 0.62,
             tech.TOPMETAL1: 1.64}
    assert set(landings) == set(sides)
    for metal, side in sides.items():
        drawn = shapes(drawer, metal)
        assert drawn == [pl.to_box(Rect(1.0 - side / 2, 1.0 - side / 2, 1.0 + side / 2, 1.0 + side / 2))], metal
    for n, (metal, (via, _)) in enumerate(dv.STACK.items()):
        cuts = shapes(drawer, via)
        assert len(cuts) == 1, via
        size = tech.rule(CUT_RULES[via]) / tech.DBU
        assert cuts[0].width() == cuts[0].height() == round(size), via
        below, above = shapes(drawer, metal)[0], shapes(drawer, dv.STACK_METALS[n + 1])[0]
        for pad, name in zip((below, above), ENCLOSURE[via]):
            assert pad.contains(cuts[0].p1) and pad.contains(cuts[0].p2)
            assert (pad.width() - cuts[0].width()) / 2 >= round(tech.rule(name) / tech.DBU), (via, name)
    assert shapes(drawer, tech.TOPVIA2) == []


def test_metal5_landing_widens_only_under_a_topvia1():
    drawer = fresh()
    assert dv.via_stack(drawer, 0, 0, tech.METAL2, tech.METAL5)[tech.METAL5].x2 == pytest.approx(0.19)
    assert dv.via_stack(drawer, 5, 0, tech.METAL5, tech.TOPMETAL1)[tech.METAL5].x2 == pytest.approx(5.31)


@pytest.mark.parametrize("bottom, top", [(tech.METAL2, tech.METAL2), (tech.METAL3, tech.METAL2),
                                         (tech.METAL1, tech.TOPMETAL2)])
def test_via_stack_that_goes_nowhere_fails(bottom, top):
    with pytest.raises(ValueError, match="no via stack"):
        dv.via_stack(fresh(), 0, 0, bottom, top)


def test_via_stack_off_the_grid_fails():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        dv.via_stack(fresh(), 0.0025, 0, tech.METAL1, tech.METAL2)


# ROUTES
def test_route_across_to_a_vertical_track():
    drawer = fresh()
    pin = put(drawer).pin("a")
    tracks = pl.Tracks(tech.METAL3, "vertical", 0.3, {"t": 5.0})
    done = pl.route(drawer, pin, tracks, "t")
    assert done.metal == tech.METAL2
    assert corners(done.wire) == pytest.approx([4.9, 22.0, 11.4, 22.2])
    assert done.vias == [(5.0, 22.1, tech.METAL2, tech.METAL3)]
    assert shapes(drawer, tech.VIA2) == [pl.to_box(Rect(4.905, 22.005, 5.095, 22.195))]


def test_route_on_another_metal_has_stacks_at_both_ends():
    drawer = fresh()
    pin = put(drawer).pin("a")
    tracks = pl.Tracks(tech.METAL3, "horizontal", 0.3, {"t": 30.0})
    done = pl.route(drawer, pin, tracks, "t", metal=tech.METAL4, width=0.3, at=11.1)
    assert corners(done.wire) == pytest.approx([10.95, 21.95, 11.25, 30.15])
    assert done.vias == [(11.1, 22.1, tech.METAL2, tech.METAL4), (11.1, 30.0, tech.METAL3, tech.METAL4)]


@pytest.mark.parametrize("at, fits", [(11.0, True), (10.995, False), (11.6, True), (11.605, False)])
def test_route_must_leave_from_the_pin(at, fits):
    drawer = fresh()
    pin = put(drawer).pin("a")
    tracks = pl.Tracks(tech.METAL3, "horizontal", 0.3, {"t": 30.0})
    if fits:
        pl.route(drawer, pin, tracks, "t", at=at)
    else:
        with pytest.raises(ValueError, match="off the a pin"):
            pl.route(drawer, pin, tracks, "t", at=at)


def test_narrow_wire_fails():
    drawer = fresh()
    pin = put(drawer).pin("a")
    with pytest.raises(ValueError, match="below Mn.a"):
        pl.route(drawer, pin, pl.Tracks(tech.METAL3, "vertical", 0.3, {"t": 5.0}), "t", width=0.19)


def test_tracks_cross_only_across_metals():
    across = pl.Tracks(tech.METAL4, "horizontal", 0.3, {"h": 1.0})
    down = pl.Tracks(tech.METAL3, "vertical", 0.3, {"v": 2.0})
    landings = pl.cross(fresh(), across, "h", down, "v")
    assert set(landings) == {tech.METAL3, tech.METAL4}
    assert (landings[tech.METAL3].cx, landings[tech.METAL3].cy) == pytest.approx((2.0, 1.0))
    with pytest.raises(ValueError, match="only a horizontal and a vertical"):
        pl.cross(fresh(), across, "h", across, "h")
    with pytest.raises(ValueError, match="both on Metal3"):
        pl.cross(fresh(), pl.Tracks(tech.METAL3, "horizontal", 0.3, {"h": 1.0}), "h", down, "v")


# PROMISE
def test_promise_moves_and_renames_instance_rings_and_wells():
    drawer = fresh()
    placed = put(drawer, mirror=True)
    own = {"kind": "ntap", "net": "vdd", "outer": [0.0, 0.0, 30.0, 30.0]}
    promise = pl.block_promise([placed], rings=[own])
    assert promise["rings"] == [own, {"kind": "ptap", "net": "nb", "outer": pytest.approx([10.0, 17.0, 12.0, 20.0])}]
    assert promise["wells"] == [{"net": "na", "row": "X1.r", "box": pytest.approx([11.0, 17.8, 11.6, 18.0])},
                                {"net": "X1.inner", "row": "X1.q", "box": pytest.approx([10.0, 19.0, 10.5, 20.0])}]
    assert promise["split"] == [["na", "X1.inner"]]
    assert promise["units"] == {"X1.c": [pytest.approx([11.0, 18.0])]}
    assert promise["dummies"] == [pytest.approx([11.0, 17.8, 11.6, 18.0])]


def test_shared_split_is_promised_once():
    drawer = fresh()
    one = pl.place(drawer, "pair_cc", 0, 0, name="XP1", nets=pair_nets(), cells=build.CELLS)
    two = pl.place(drawer, "pair_cc", 40, 0, name="XP2", nets=pair_nets(), cells=build.CELLS)
    assert pl.block_promise([one, two])["split"] == [["ba", "bb"]]
    assert len(pl.block_promise([one, two])["rings"]) == 2


def test_split_nets_tied_together_fail():
    placed = pl.place(fresh(), "pair_cc", 0, 0, name="XP1", nets=pair_nets(ba="body", bb="body"), cells=build.CELLS)
    with pytest.raises(ValueError, match="ties ba and bb to body"):
        pl.block_promise([placed])


def test_promise_without_rings_fails():
    with pytest.raises(ValueError, match="promises nothing about its rings"):
        pl.block_promise([put(fresh(), "silent")])


def test_garbled_instance_promise_fails():
    placed = dataclasses.replace(put(fresh()), promise={"rings": [{"kind": "ptap", "net": "b"}]})
    with pytest.raises(ValueError, match="garbled"):
        pl.block_promise([placed])


def test_instance_name_used_twice_fails():
    drawer = fresh()
    with pytest.raises(ValueError, match="X1 used twice"):
        pl.block_promise([put(drawer), put(drawer, x=20)])


# BLOCK OF TWO PAIRS
@pytest.fixture(scope="module")
def block(tmp_path_factory):
    out = tmp_path_factory.mktemp("block")
    build.build(pairs.NAME, out, cells=pairs.CELLS)
    return out


def test_block_passes_the_structure_check(block):
    result = structure.check_cell(block, pairs.NAME, pairs.DECLARATION)
    assert result.passed, result.line()
    line = result.line()
    assert line.count("ptap ring vss closed, contacts on 4 sides") == 3
    for well in ("ba1 (XP1.A1)", "bb1 (XP1.B)", "ba1 (XP1.A2)", "ba2 (XP2.A1)", "bb2 (XP2.B)", "ba2 (XP2.A2)"):
        assert well in line
    assert "split ba1/bb1 present" in line and "split ba2/bb2 present" in line


def test_block_gds_holds_its_pairs_under_one_top_cell(block):
    layout, cell = read_cell(block / "gds" / f"{pairs.NAME}.gds", pairs.NAME)
    assert sorted(c.name for c in layout.each_cell()) == ["pair_cc", pairs.NAME]
    assert sorted(str(inst.trans).split()[0] for inst in cell.each_inst()) == ["m90", "r0"]


def test_block_labels_every_port_in_its_top_cell(block):
    layout, cell = read_cell(block / "gds" / f"{pairs.NAME}.gds", pairs.NAME)
    labels = set()
    for metal in tech.METALS:
        index = layout.find_layer(metal.layer, tech.LABEL_DATATYPE)
        if index is not None:
            labels |= {s.text.string for s in cell.shapes(index).each() if s.is_text()}
    assert labels == set(pairs.PORTS)


def test_ring_gap_inside_the_subcell_fails_both_instance_rings(block, tmp_path):
    path = block / "gds" / f"{pairs.NAME}.gds"
    layout, _ = read_cell(path, pairs.NAME)
    planted.cut(layout, layout.cell("pair_cc"), (-1.3, 1.0, -0.8, 1.5))
    build.write_gds(layout, tmp_path / "gds" / f"{pairs.NAME}.gds")
    promises = tmp_path / "promises"
    promises.mkdir()
    (promises / f"{pairs.NAME}.json").write_text((block / "promises" / f"{pairs.NAME}.json").read_text())
    found = structure.check_cell(tmp_path, pairs.NAME, pairs.DECLARATION).failures
    gaps = [f for f in found if "ptap ring vss: guard ring not closed: Activ" in f]
    assert len(gaps) == 2, found


def test_build_refuses_a_subcell_left_unplaced(tmp_path):
    with pytest.raises(ValueError, match="stray must be the only one"):
        build.build("stray", tmp_path, cells=probes.CELLS)
