from abode_tiles.primitives import biquad

OTA_PINS = ["inp", "inn", "ref", "setf", "sets", "out", "wake", "ibias", "vq", "vdd", "vss"]
LADDER_PINS = ["ref", "setf", "sets"] + biquad.SELECTS + ["vss"]


def instances():
    found = {}
    for line in biquad.schematic().splitlines():
        if line and line[0] not in "*.":
            fields = line.split()
            found[fields[0]] = fields[1:]
    return found


def pins(fields, names):
    assert len(fields) == len(names) + 1
    return dict(zip(names, fields[:-1]))


def test_only_our_cells_and_no_ideal_elements():
    found = instances()
    assert set(found) == {"XG1", "XG2", "XR1", "XR2", "XC"}
    assert {fields[-1] for fields in found.values()} == {"ota", "rset_ladder", "cmim_20p"}
    assert not any("m=" in field for fields in found.values() for field in fields)


def test_transconductors_follow_fig_4():
    found = instances()
    gm1, gm2 = pins(found["XG1"], OTA_PINS), pins(found["XG2"], OTA_PINS)
    assert (gm1["inp"], gm1["inn"], gm1["out"]) == ("lp", "out", "v1")
    assert (gm2["inp"], gm2["inn"], gm2["out"]) == ("v1", "out", "out")
    for gm, index in ((gm1, 1), (gm2, 2)):
        assert (gm["ref"], gm["setf"], gm["sets"]) == ("vcm", f"setf{index}", f"sets{index}")
        assert (gm["wake"], gm["ibias"], gm["vq"], gm["vdd"], gm["vss"]) == ("wake", "ibias", "vq", "vdd", "vss")


def test_each_ladder_sets_its_own_transconductor_from_the_shared_code():
    found = instances()
    for name, index in (("XR1", 1), ("XR2", 2)):
        ladder = pins(found[name], LADDER_PINS)
        assert (ladder["ref"], ladder["setf"], ladder["sets"]) == ("vcm", f"setf{index}", f"sets{index}")
        assert [ladder[select] for select in biquad.SELECTS] == biquad.SELECTS


def test_bottom_plates_sit_on_the_driven_inputs():
    plates = pins(instances()["XC"], ["c1t", "c1b", "c2t", "c2b", "dum"])
    assert plates == {"c1t": "v1", "c1b": "bp", "c2t": "out", "c2b": "hp", "dum": "vss"}


def test_every_port_is_used():
    used = {net for fields in instances().values() for net in fields[:-1]}
    assert set(biquad.PORTS) <= used
