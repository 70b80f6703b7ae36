from ..sizing import cells
from .render import render

NAME = "ota"
PORTS = ["inp", "inn", "ref", "setf", "sets", "out", "wake", "ibias", "vq", "vdd", "vss"]


def schematic(sizes=None):
    sizes = sizes or cells.ota()
    return render("ota.spice.j2", name=NAME, ports=PORTS, **sizes)


# no layout yet, so the build writes the netlist alone
SCHEMATICS = {NAME: (schematic, PORTS)}
