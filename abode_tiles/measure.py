import math

import numpy as np


class BenchError(ValueError):
    """A bench output that cannot be judged."""


# BANDPASS
def bandpass_f0_q(frequency, response):
    """f0 at the BP peak (a parabola through the three points around it, in log f and log |H|) and Q as f0 over
    the bandwidth between the two points 3 dB under the peak."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(magnitude) - 1:
        raise BenchError(f"BP peak lies at the end of the sweep ({frequency[peak]:g} Hz)")
    x = np.log(frequency[peak - 1: peak + 2])
    y = np.log(magnitude[peak - 1: peak + 2])
    curve = np.polyfit(x, y, 2)
    top_log_f = -curve[1] / (2 * curve[0])
    f0 = math.exp(top_log_f)
    level = math.exp(np.polyval(curve, top_log_f)) / math.sqrt(2)
    below = np.nonzero(magnitude[:peak] < level)[0]
    above = np.nonzero(magnitude[peak:] < level)[0]
    if not len(below) or not len(above):
        raise BenchError("BP does not fall 3 dB under its peak on both sides within the sweep")
    low_index, high_index = below[-1], peak + above[0]
    log_f = np.log(frequency)
    low = math.exp(np.interp(level, magnitude[low_index: low_index + 2], log_f[low_index: low_index + 2]))
    high = math.exp(np.interp(-level, -magnitude[high_index - 1: high_index + 1],
                              log_f[high_index - 1: high_index + 1]))
    return f0, f0 / (high - low)
