import math
import numbers
import os
import sys
from pathlib import Path

import numpy as np

from .measure import BenchError, bandpass_f0_q
from .sizing.qfg import MIN_TAIL_VSD_V

RESPONSES = ("lp", "bp", "hp")
TAILS = 4                   # two per transconductor
MIN_POINTS = 20
HARMONICS = 10
MIN_SAMPLES_PER_PERIOD = 64
STEP_TOLERANCE = 1e-6     # relative, on every step of the judged window
USAGE = "ac [CODE ...] | thd FREQUENCY_HZ PERIODS | tails"


# READING
def read_columns(path, columns, what):
    """Rows of a wrdata file as an array; a missing, garbled or non-finite file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no {what} written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise BenchError(f"{path}:{number}: expected {columns} columns of {what}, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: garbled line {line.strip()[:80]!r}") from None
    data = np.array(rows)
    if not rows or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: empty, or holds a value that is not finite")
    return data


def read_response(path):
    """Frequency and complex response from a wrdata file of one complex vector."""
    data = read_columns(path, 3, "response")
    frequency = data[:, 0]
    if len(frequency) < MIN_POINTS:
        raise BenchError(f"{path}: {len(frequency)} points, fewer than {MIN_POINTS}")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_wave(path):
    """Time and value from a wrdata file of one real vector."""
    data = read_columns(path, 2, "waveform")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: times are not rising")
    return data[:, 0], data[:, 1]


def read_tails(path, count=TAILS):
    """Tail VSD values, one row for each point of the run, from a wrdata file of count vectors."""
    return read_columns(path, 2 * count, "tail VSD")[:, 1::2]


def check_tails(values):
    """The least tail VSD; under the headroom floor the operating point is the squeezed QFG state."""
    values = np.asarray(values, dtype=float)
    if not len(values):
        raise BenchError("no tail VSD values")
    if not np.all(np.isfinite(values)):
        raise BenchError(f"tail VSD values {values.tolist()} hold a value that is not finite")
    least = float(values.min())
    if least < MIN_TAIL_VSD_V:
        raise BenchError(f"tail VSD {least:.4f} V is under {MIN_TAIL_VSD_V} V, so the operating point is not "
                         "the settled QFG state")
    return least


def tail_figures(path, count=TAILS):
    """The least tail VSD at the operating point (the first row), which must be the settled QFG state, and for a
    transient the least over the run, which a large signal may take lower."""
    rows = read_tails(path, count)
    found = {"tail_vsd_v": check_tails(rows[0])}
    if len(rows) > 1:
        found["tail_vsd_run_v"] = float(rows.min())
    return found


# AC
def lowpass_dc_gain(frequency, response, f0_hz, q):
    """DC gain of LP from its first point, with the second-order roll-off at f0 and Q taken out."""
    first = abs(complex(response[0]))
    if not first > 0:
        raise BenchError(f"LP is zero at {frequency[0]:g} Hz, the first point of its sweep")
    if frequency[0] > f0_hz / 10:
        raise BenchError(f"LP sweep starts at {frequency[0]:g} Hz, less than a decade below f0 ({f0_hz:g} Hz)")
    x = frequency[0] / f0_hz
    return first * abs(1 - x * x + 1j * x / q)


def ac_figures(folder, codes=()):
    """f0 and Q of the BP response, DC gain of LP and the least tail VSD; f0 and Q at each further code."""
    folder = Path(folder)
    tails = tail_figures(folder / "tails.txt")
    traces = [read_response(folder / f"{name}.txt") for name in RESPONSES]
    frequency = traces[0][0]
    if any(len(other) != len(frequency) or not np.allclose(other, frequency) for other, _ in traces[1:]):
        raise BenchError("the LP, BP and HP sweeps have different frequencies")
    f0_hz, q = bandpass_f0_q(frequency, traces[1][1])
    found = {"f0_khz": f0_hz / 1e3, "q": q, "lp_dc_gain": lowpass_dc_gain(frequency, traces[0][1], f0_hz, q),
             "bp_peak": float(np.max(np.abs(traces[1][1])))}
    for code in codes:
        f0_hz, q = bandpass_f0_q(*read_response(folder / f"bp_code{code}.txt"))
        found[f"f0_code{code}_khz"] = f0_hz / 1e3
        found[f"q_code{code}"] = q
    return {**found, **tails}


# DISTORTION
def harmonics(time, value, fundamental_hz, periods, count=HARMONICS):
    """Complex amplitudes of harmonics 1 to count over the last whole periods of a uniform waveform."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    fundamental_hz = float(fundamental_hz)
    if not fundamental_hz > 0 or isinstance(periods, bool) or not isinstance(periods, numbers.Integral) \
            or periods < 1:
        raise BenchError(f"need a positive fundamental and a whole number of periods, got {fundamental_hz}, "
                         f"{periods!r}")
    periods = int(periods)
    window = periods / fundamental_hz
    if len(time) < 2:
        raise BenchError(f"waveform holds {len(time)} point(s)")
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise BenchError(f"waveform spans {time[-1] - time[0]:.4g} s, shorter than {periods} periods")

    # The window is counted from the last step and every step inside it is then held to the window's own
    # step with no absolute tolerance, because on a microsecond grid numpy's default of 10 ns hides a step
    # that is a few tenths of a percent off.
    samples = int(round(window / (time[-1] - time[-2])))
    if samples < periods * MIN_SAMPLES_PER_PERIOD or samples > len(time):
        raise BenchError(f"{samples} samples do not make {periods} whole periods of {MIN_SAMPLES_PER_PERIOD} "
                         "or more points")
    step = np.diff(time[-samples:])
    nominal = window / samples
    if np.any(np.abs(step - step.mean()) > STEP_TOLERANCE * step.mean()):
        raise BenchError("waveform is not on a uniform time step over the judged periods")
    if abs(step.mean() - nominal) > STEP_TOLERANCE * nominal:
        raise BenchError(f"{samples} samples of {step.mean():.6g} s do not make {periods} whole periods of "
                         f"{1 / fundamental_hz:.6g} s")
    tail = value[-samples:]
    spectrum = np.fft.rfft(tail) * 2 / samples
    if count * periods >= len(spectrum):
        raise BenchError(f"harmonic {count} lies above the Nyquist frequency")
    return np.array([spectrum[k * periods] for k in range(1, count + 1)])


def thd_pct(amplitudes):
    amplitudes = np.abs(np.asarray(amplitudes))
    if len(amplitudes) < 2 or amplitudes[0] <= 0:
        raise BenchError("THD needs a fundamental and one harmonic or more")
    return 100 * math.sqrt(float(np.sum(amplitudes[1:] ** 2))) / amplitudes[0]


def thd_figures(folder, fundamental_hz, periods):
    tails = tail_figures(Path(folder) / "tails.txt")
    amplitudes = harmonics(*read_wave(Path(folder) / "out_wave.txt"), fundamental_hz, periods)
    return {"thd_pct": thd_pct(amplitudes), "out_fundamental_mv": 1e3 * abs(amplitudes[0]),
            "hd2_pct": 100 * abs(amplitudes[1]) / abs(amplitudes[0]),
            "hd3_pct": 100 * abs(amplitudes[2]) / abs(amplitudes[0]), **tails}


# COMMAND LINE
def main(argv=None):
    """Figures of one bench run from its files in $SIGNOFF_DIR."""
    args = sys.argv[1:] if argv is None else argv
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args[:1] == ["ac"]:
            try:
                codes = [int(code) for code in args[1:]]
            except ValueError:
                raise BenchError(f"ac takes whole ladder codes, got {args[1:]}") from None
            found = ac_figures(folder, codes)
        elif len(args) == 3 and args[0] == "thd":
            try:
                fundamental_hz, periods = float(args[1]), int(args[2])
            except ValueError:
                raise BenchError(f"thd needs a frequency and a whole number of periods, got {args[1:]}") from None
            found = thd_figures(folder, fundamental_hz, periods)
        elif args == ["tails"]:
            found = tail_figures(folder / "tails.txt")
        else:
            print(f"usage: python -m abode_tiles.biquad_bench {USAGE}", file=sys.stderr)
            return 2
    except BenchError as error:
        print(f"biquad_bench: {error}", file=sys.stderr)
        return 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in found.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
