import math
import os
import sys
from pathlib import Path

import numpy as np

from .sizing.qfg import MIN_TAIL_VSD_V

# The set loop regulates only with T0 well above 1. Below 15.1 dB, Gm*Rset = T0/(1 + T0) is under the
# 0.85 floor of the gm rows, so such a run has left the regulating operating point and is refused.
MIN_DC_GAIN_DB = 15.1
# T must start near 0 degrees: a loop whose low-frequency phase is near 180 degrees is positive feedback.
MAX_DC_PHASE_DEG = 30.0
# Neighbouring points further apart than this leave unwrap free to pick the wrong branch: a true step of 200
# degrees reads as 160 the other way.
MAX_PHASE_STEP_DEG = 90.0


class LoopError(ValueError):
    """A loop gain that cannot be judged."""


def read(path):
    """Frequency and complex loop gain from a wrdata file; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no loop gain written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise LoopError(f"{path}:{number}: expected frequency, real and imaginary, got {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LoopError(f"{path}:{number}: garbled line {line.strip()!r}") from None
    if len(rows) < 10:
        raise LoopError(f"{path}: {len(rows)} points, too few for margins")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_tails(path):
    """Tail VSD values that the bench wrote at its operating point (wrdata pairs of index and value)."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path}: no operating point written")
    fields = path.read_text().split()
    try:
        numbers = [float(field) for field in fields]
    except ValueError:
        raise LoopError(f"{path}: garbled operating point {' '.join(fields)!r}") from None
    if len(fields) != 4 or not all(math.isfinite(number) for number in numbers):
        raise LoopError(f"{path}: expected two tail VSD values, got {' '.join(fields)!r}")
    return numbers[1::2]


def check_tails(values, case):
    """An operating point with a tail under its headroom floor is the squeezed QFG state, not the settled one."""
    if not values or not all(math.isfinite(value) for value in values):
        raise LoopError(f"case {case}: tail VSD values {list(values)} are missing or not finite")
    least = min(values)
    if least < MIN_TAIL_VSD_V:
        raise LoopError(f"case {case}: tail VSD {least:.4f} V is under {MIN_TAIL_VSD_V} V, so the operating point "
                        "is not the settled QFG state")
    return least


def margins(frequency, loop):
    """Least phase margin over every unity crossing and least gain margin over every -180 degree crossing."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if np.any(loop == 0):
        raise LoopError("loop gain is zero at some frequency")
    gain_db = 20 * np.log10(np.abs(loop))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] < MIN_DC_GAIN_DB:
        raise LoopError(f"loop gain {gain_db[0]:.2f} dB at {frequency[0]:g} Hz is under {MIN_DC_GAIN_DB} dB: "
                        "the operating point does not regulate")
    if abs(phase_deg[0]) > MAX_DC_PHASE_DEG:
        raise LoopError(f"loop phase {phase_deg[0]:.1f} degrees at {frequency[0]:g} Hz: not negative feedback")
    if gain_db[-1] >= 0:
        raise LoopError(f"loop gain is still {gain_db[-1]:.2f} dB at {frequency[-1]:g} Hz, the end of the sweep, "
                        "so its last unity crossing lies beyond it")
    jumps = np.abs(np.diff(phase_deg))
    if np.any(jumps > MAX_PHASE_STEP_DEG):
        at = int(np.argmax(jumps))
        raise LoopError(f"loop phase moves {jumps[at]:.1f} degrees between {frequency[at]:g} and "
                        f"{frequency[at + 1]:g} Hz: the sweep is too coarse to tell the phase branch")
    log_f = np.log10(frequency)

    crossings = []
    for i in range(len(frequency) - 1):
        if (gain_db[i] >= 0) != (gain_db[i + 1] >= 0):
            share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
            unity = 10 ** (log_f[i] + share * (log_f[i + 1] - log_f[i]))
            phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
            crossings.append((unity, 180.0 + phase))
    for unity, margin in crossings:
        if not -180 <= margin <= 180:
            raise LoopError(f"phase margin {margin:.1f} degrees at {unity:g} Hz lies outside -180 to 180 degrees")

    gain_margins = []
    for i in range(len(frequency) - 1):
        low, high = sorted((phase_deg[i], phase_deg[i + 1]))
        for turn in range(math.ceil((low + 180) / 360), math.floor((high + 180) / 360) + 1):
            level = 360 * turn - 180
            if phase_deg[i] == phase_deg[i + 1] or not low <= level <= high:
                continue
            share = (phase_deg[i] - level) / (phase_deg[i] - phase_deg[i + 1])
            gain_margins.append(-(gain_db[i] + share * (gain_db[i + 1] - gain_db[i])))

    worst = min(crossings, key=lambda crossing: crossing[1])
    return {"pm_deg": worst[1], "fu_hz": worst[0], "first_fu_hz": crossings[0][0], "crossings": len(crossings),
            "gm_db": min(gain_margins) if gain_margins else None, "t0_db": float(gain_db[0])}


def report(cases):
    """Figure lines for {case: margins}; the overall figures are those of the case with the least phase margin."""
    if not cases:
        raise LoopError("no loop gain cases")
    lines = []
    for name, found in cases.items():
        lines += [f"pm_{name}_deg = {found['pm_deg']:.4g}", f"fu_{name}_mhz = {found['fu_hz'] / 1e6:.4g}",
                  f"t0_{name}_db = {found['t0_db']:.4g}"]
        if found["gm_db"] is not None:
            lines.append(f"gm_{name}_db = {found['gm_db']:.4g}")
    worst = min(cases, key=lambda name: cases[name]["pm_deg"])
    lines += [f"pm_deg = {cases[worst]['pm_deg']:.4g}", f"fu_mhz = {cases[worst]['fu_hz'] / 1e6:.4g}"]
    gains = [found["gm_db"] for found in cases.values() if found["gm_db"] is not None]
    if gains:
        lines.append(f"gm_db = {min(gains):.4g}")
    return lines


def main(argv=None):
    """python -m abode_tiles.loopgain CASE ... reads loop_CASE.txt and tails_CASE.txt from $SIGNOFF_DIR."""
    names = sys.argv[1:] if argv is None else argv
    if not names:
        print("usage: python -m abode_tiles.loopgain CASE ...", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tails = {name: check_tails(read_tails(folder / f"tails_{name}.txt"), name) for name in names}
        cases = {name: margins(*read(folder / f"loop_{name}.txt")) for name in names}
        lines = report(cases) + [f"tail_vsd_{name}_v = {value:.4g}" for name, value in tails.items()]
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
