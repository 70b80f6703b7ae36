import tomllib
from pathlib import Path

from abode_tiles import build

ROOT = Path(__file__).resolve().parent.parent


def test_every_built_cell_is_signed_off_with_its_port_order():
    config = tomllib.loads((ROOT / "signoff" / "bdqfg.toml").read_text())
    listed = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    assert set(listed) == set(build.CELLS) | set(build.SCHEMATICS)
    for name, entry in build.CELLS.items():
        assert listed[name] == list(entry[2]), name
    for name, (_, ports) in build.SCHEMATICS.items():
        assert listed[name] == list(ports), name


def test_schematic_ports_follow_the_port_order(tmp_path):
    for name, entry in build.CELLS.items():
        build.build(name, tmp_path)
        header = next(line for line in (tmp_path / "spice" / f"{name}.spice").read_text().splitlines()
                      if line.startswith(".subckt"))
        assert header.split()[2:] == list(entry[2]), name
    for name, (_, ports) in build.SCHEMATICS.items():
        build.build(name, tmp_path)
        header = next(line for line in (tmp_path / "spice" / f"{name}.spice").read_text().splitlines()
                      if line.startswith(".subckt"))
        assert header.split()[2:] == list(ports), name
