from .render import render

NAME = "biquad"
SELECTS = [f"gl{k}" for k in range(8)] + [f"gh{k}" for k in range(8)]
PORTS = ["lp", "bp", "hp", "out", "v1", "vcm", *SELECTS, "wake", "vq", "ibias", "vdd", "vss"]


def schematic():
    return render("biquad.spice.j2", name=NAME, ports=PORTS, selects=SELECTS)


# The layout follows in a later change, so the build writes the netlist alone.
SCHEMATICS = {NAME: (schematic, PORTS)}
