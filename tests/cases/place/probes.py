from abode_tiles import devices as dv
from abode_tiles import place
from abode_tiles import tech
from abode_tiles.devices import Rect

PIN_A = Rect(1.0, 2.0, 1.6, 2.2)
PIN_B = Rect(0.0, 0.0, 0.3, 0.3)
NOTHING = {"rings": [], "split": []}


def probe(drawer):
    drawer.rect(tech.METAL2, PIN_A)
    dv.pin(drawer, tech.METAL2, PIN_A, "a")
    drawer.rect(tech.METAL1, PIN_B)
    dv.pin(drawer, tech.METAL1, PIN_B, "b")
    return {"rings": [{"kind": "ptap", "net": "b", "outer": [0.0, 0.0, 2.0, 3.0]}],
            "wells": [{"net": "a", "row": "r", "box": [1.0, 2.0, 1.6, 2.2]},
                      {"net": "inner", "row": "q", "box": [0.0, 0.0, 0.5, 1.0]}],
            "split": [["a", "inner"]],
            "units": {"c": [[1.0, 2.0]]},
            "dummies": [[1.0, 2.0, 1.6, 2.2]]}


def bare(drawer):
    dv.pin(drawer, tech.METAL2, PIN_A, "a")
    return {"rings": []}


def unlabelled(drawer):
    drawer.rect(tech.METAL2, PIN_A, tech.PIN_DATATYPE)
    dv.pin(drawer, tech.METAL1, PIN_B, "b")
    return {"rings": []}


def stranger(drawer):
    dv.pin(drawer, tech.METAL2, PIN_A, "a")
    dv.pin(drawer, tech.METAL1, PIN_B, "c")
    return {"rings": []}


def silent(drawer):
    dv.pin(drawer, tech.METAL2, PIN_A, "a")
    dv.pin(drawer, tech.METAL1, PIN_B, "b")
    return {"wells": []}


def stray(drawer):
    place.subcell(drawer, "probe", CELLS)
    return {"rings": []}


def schematic():
    return ".subckt probe a b\n.ends\n"


CELLS = {name: (draw, schematic, ["a", "b"], NOTHING)
         for name, draw in (("probe", probe), ("bare", bare), ("unlabelled", unlabelled), ("stranger", stranger),
                            ("silent", silent), ("stray", stray))}
