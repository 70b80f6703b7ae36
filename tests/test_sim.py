import pytest

from abode_tiles import sim

GOOD = "title\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"gain = 2.5\"\necho \"row a 1 2\"\n.endc\n.end\n"


def test_figures_and_rows_of_a_run(tmp_path):
    text = sim.run(tmp_path, "good", GOOD)
    assert sim.figures(text) == {"gain": 2.5}
    assert sim.rows(text) == {"a": [1.0, 2.0]}


def test_missing_figure_fails():
    with pytest.raises(sim.SimulationError, match="1 of 2 figures missing"):
        sim.missing({"gain": 1.0}, ["gain", "phase"])


@pytest.mark.parametrize("line", ["gain = 2.5x", "gain = nan", "gain = inf"])
def test_garbled_or_nonfinite_figure_fails(line):
    with pytest.raises(sim.SimulationError, match="gain"):
        sim.figures(line)


@pytest.mark.parametrize("line", ["row a 1 two", "row a 1 nan"])
def test_garbled_row_fails(line):
    with pytest.raises(sim.SimulationError, match="row"):
        sim.rows(line)


def test_deck_with_an_error_fails(tmp_path):
    deck = "title\nX1 a b no_such_model\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimulationError, match="ngspice"):
        sim.run(tmp_path, "broken", deck)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(sim.SimulationError, match="PDK_ROOT"):
        sim.run(tmp_path, "good", GOOD)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimulationError, match="not on the PATH"):
        sim.run(tmp_path, "good", GOOD)


@pytest.mark.parametrize("line", ["row a 1 inf", "row a -inf 2", "row a 1 1e309"])
def test_infinite_row_fails(line):
    with pytest.raises(sim.SimulationError, match="row a is"):
        sim.rows(line)


def test_largest_double_passes_and_one_past_it_fails():
    assert sim.figures("gain = 1.7e308") == {"gain": 1.7e308}
    assert sim.rows("row a -1.7e308 1.7e308") == {"a": [-1.7e308, 1.7e308]}
    with pytest.raises(sim.SimulationError, match="figure gain is inf"):
        sim.figures("gain = 1e309")
    with pytest.raises(sim.SimulationError, match="row a is -inf"):
        sim.rows("row a -1e309")


def test_figures_and_rows_read_only_their_own_lines():
    text = "gain = 2.5\nrow a 1 2\nphase   =  3\nrow b"
    assert sim.figures(text) == {"gain": 2.5}
    assert sim.rows(text) == {"a": [1.0, 2.0]}


# CORNER LIBRARIES
def test_corner_libraries_in_kit_order():
    assert sim.corner_libraries("ss", "wcs", "bcs") == [
        ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_bcs"]
    assert sim.corner_libraries(cap="typ", mos="ff") == [".lib cornerMOSlv.lib mos_ff", ".lib cornerCAP.lib cap_typ"]
    assert sim.corner_libraries(mos="tt") == [".lib cornerMOSlv.lib mos_tt"]


def test_mismatch_libraries():
    assert sim.corner_libraries("tt", "typ", "wcs", mismatch=True) == [
        ".lib cornerMOSlv.lib mos_tt_mismatch", ".lib cornerRES.lib res_typ_mismatch",
        ".lib cornerCAP.lib cap_wcs_mismatch"]


@pytest.mark.parametrize("corners, message", [
    ({"mos": "slow"}, "unknown mos corner 'slow'"),
    ({"mos": "tt", "res": "tt"}, "unknown res corner 'tt'"),
    ({"cap": "ss"}, "unknown cap corner 'ss'"),
    ({}, "no corner given"),
])
def test_unknown_or_missing_corner_is_refused(corners, message):
    with pytest.raises(ValueError, match=message):
        sim.corner_libraries(**corners)


# KIT ROOT
def test_ngspice_folder_lies_under_the_kit_root(tmp_path, monkeypatch):
    init = tmp_path / "pdk" / sim.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert sim.kit_root() == tmp_path / "pdk"
    assert sim.ngspice_folder() == init.parent


def test_kit_without_its_spiceinit_fails(tmp_path, monkeypatch):
    (tmp_path / "pdk" / sim.KIT / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(sim.SimulationError, match="PDK_ROOT"):
        sim.ngspice_folder()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(sim.SimulationError, match="PDK_ROOT"):
        sim.kit_root()
