#!/usr/bin/env python3
import argparse
import math
import sys
import tempfile
from pathlib import Path

import lcapy
import numpy as np
import sympy

from abode_tiles import biquad_bench, sim
from abode_tiles.primitives import cell_table, schematic_table
from abode_tiles.sizing.corners import TT

BENCHES = Path(__file__).resolve().parent
EQ9 = "(s**2*Vhp + s*(Gm2/C2)*Vbp + (Gm1*Gm2/(C1*C2))*Vlp)/(s**2 + s*Gm2/C2 + Gm1*Gm2/(C1*C2))"
INPUTS = {"lp": "Vlp", "bp": "Vbp", "hp": "Vhp"}
CAP_FREQUENCY_HZ = 30e3

# C1 and C2 of one cmim_20p, each from the AC current into one top plate with every other port at ground
CAP_DECK = """cmim_20p capacitances at 30 kHz
VC1 c1t 0 dc 0 ac 1
VC2 c2t 0 dc 0 ac 0
XC c1t 0 c2t 0 0 cmim_20p
.control
set num_threads=1
ac lin 1 30k 30k
let c1_pf = 1e12*imag(-i(VC1))/(2*pi*30e3)
echo "c1_pf = $&c1_pf"
alter @VC1[acmag] = 0
alter @VC2[acmag] = 1
ac lin 1 30k 30k
let c2_pf = 1e12*imag(-i(VC2))/(2*pi*30e3)
echo "c2_pf = $&c2_pf"
.endc
.end
"""

ProofError = sim.SimulationError


# NETLIST
def cells_netlist():
    """Every schematic of the library, as signoff supplies the cells to a deck."""
    parts = [entry[1]() for entry in cell_table().values()]
    parts += [entry[0]() for name, entry in schematic_table().items() if name not in cell_table()]
    return "\n".join(part.rstrip() + "\n" for part in parts)


def with_header(text, case):
    title, _, rest = text.partition("\n")
    header = [*sim.corner_libraries(case.mos, case.res, case.cap), f".temp {case.temp_c:g}",
              f".param vdd={case.vdd_v:g}", ".include cells.spice"]
    return "\n".join([title, *header, rest])


def run_deck(folder, name, text, case=TT):
    output = sim.run(folder, name, with_header(text, case), files={"cells.spice": cells_netlist()})
    return sim.figures(output, f"{folder}/{name}.log")


def bench_text(name):
    path = BENCHES / f"{name}.sp"
    if not path.is_file():
        raise ProofError(f"bench {name}.sp is missing")
    return path.read_text()


# RUNS
def simulate(folder, case=TT):
    """biquad_gm, biquad_ac and the cmim_20p deck at one corner, each in its own folder."""
    folder = Path(folder)
    found = {}
    found["gm"] = run_deck(folder / "gm", "biquad_gm", bench_text("biquad_gm"), case)
    frequency, gm = biquad_bench.read_response(folder / "gm" / "gm.txt")
    biquad_bench.tail_figures(folder / "gm" / "tails.txt", count=2)
    found["ac"] = run_deck(folder / "ac", "biquad_ac", bench_text("biquad_ac"), case)
    found["ac"].update(biquad_bench.ac_figures(folder / "ac"))
    responses = {}
    for name in biquad_bench.RESPONSES:
        measured_frequency, responses[name] = biquad_bench.read_response(folder / "ac" / f"{name}.txt")
        if len(measured_frequency) != len(frequency) or not np.allclose(measured_frequency, frequency):
            raise ProofError(f"{name} and the Gm sweep have different frequencies")
    caps = run_deck(folder / "cap", "cmim_c", CAP_DECK, case)
    sim.missing(caps, ["c1_pf", "c2_pf"], "cmim_c")
    return {"frequency": frequency, "gm": gm, "responses": responses, "c1_f": caps["c1_pf"] * 1e-12,
            "c2_f": caps["c2_pf"] * 1e-12, "figures": found}


# EQ. 9
def eq9_functions():
    """LP, BP and HP of Eq. 9 from lcapy, as numpy functions of (s, Gm1, Gm2, C1, C2)."""
    vout = lcapy.expr(EQ9)
    functions = {}
    for name, source in INPUTS.items():
        response = vout.subs({other: (1 if other == source else 0) for other in INPUTS.values()})
        symbols = response.symbols
        functions[name] = sympy.lambdify([symbols.get(key, sympy.Symbol(key)) for key in ("s", "Gm1", "Gm2", "C1",
                                                                                           "C2")],
                                         response.sympy, "numpy")
    return functions


def eq9(frequency, gm1, gm2, c1_f, c2_f):
    """Eq. 9 at each frequency with the measured complex Gm1 and Gm2 of that frequency."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    gm1 = np.asarray(gm1, dtype=complex) * np.ones_like(s)
    gm2 = np.asarray(gm2, dtype=complex) * np.ones_like(s)
    return {name: np.asarray(function(s, gm1, gm2, c1_f, c2_f), dtype=complex) * np.ones_like(s)
            for name, function in eq9_functions().items()}


def deviation(measured, model):
    """Largest distance between two complex responses, relative to the peak of the measured one."""
    measured, model = np.asarray(measured), np.asarray(model)
    return float(np.max(np.abs(measured - model)) / np.max(np.abs(measured)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Biquad responses against Eq. 9 with the measured Gm and C at tt.")
    parser.parse_args(argv)
    with tempfile.TemporaryDirectory() as folder:
        try:
            runs = simulate(folder)
        except ProofError as error:
            print(f"proof: {error}", file=sys.stderr)
            return 1
    model = eq9(runs["frequency"], runs["gm"], runs["gm"], runs["c1_f"], runs["c2_f"])
    print(f"C1 = {runs['c1_f'] * 1e12:.4f} pF, C2 = {runs['c2_f'] * 1e12:.4f} pF, f0 = "
          f"{runs['figures']['ac']['f0_khz']:.3f} kHz, Q = {runs['figures']['ac']['q']:.4f}")
    for name in biquad_bench.RESPONSES:
        print(f"{name}: largest deviation from Eq. 9 {100 * deviation(runs['responses'][name], model[name]):.2f}% "
              "of the peak")
    return 0


if __name__ == "__main__":
    sys.exit(main())
