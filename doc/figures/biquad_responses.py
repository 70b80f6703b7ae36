#!/usr/bin/env python3
import argparse
import importlib.util
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from abode_tiles import biquad_bench

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("biquad_proof", HERE.parents[1] / "benches" / "biquad" / "proof.py")
proof = importlib.util.module_from_spec(spec)
spec.loader.exec_module(proof)
COLOURS = {"lp": "tab:blue", "bp": "tab:orange", "hp": "tab:green"}


def plot(runs, png):
    model = proof.eq9(runs["frequency"], runs["gm"], runs["gm"], runs["c1_f"], runs["c2_f"])
    frequency = runs["frequency"] / 1e3
    figure, axis = plt.subplots(figsize=(7, 4.2), dpi=100)
    for name in biquad_bench.RESPONSES:
        measured = 20 * np.log10(np.abs(runs["responses"][name]))
        axis.semilogx(frequency, 20 * np.log10(np.abs(model[name])), color=COLOURS[name], linewidth=1.2,
                      label=f"{name.upper()}, Eq. 9 (lcapy)")
        axis.semilogx(frequency[::4], measured[::4], "o", color=COLOURS[name], markersize=3.5,
                      label=f"{name.upper()}, biquad_ac")
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_ylim(-50, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Biquad at tt, code 33, schematic")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=3, loc="lower center")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    argparse.ArgumentParser(prog="biquad_responses.py").parse_args(argv)
    png = HERE / "biquad_responses.png"
    with tempfile.TemporaryDirectory() as folder:
        try:
            runs = proof.simulate(folder)
        except (proof.ProofError, biquad_bench.BenchError) as error:
            print(f"biquad_responses: {error}", file=sys.stderr)
            return 1
    plot(runs, png)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
