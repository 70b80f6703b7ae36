import math
from dataclasses import dataclass

from .equations import bdqfg_gm_s, coupling_ratio, non_negative, positive
from .tables import interpolate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CIN_F = 0.1e-12
SINK_SIZE_UM = (0.15, 1.0)
MAX_CORNER_HZ = 500.0
MIN_TAIL_VSD_V = 0.1


def thermal_voltage_v(temp_c):
    kelvin = float(temp_c) + 273.15
    if not kelvin > 0:
        raise ValueError(f"temperature {temp_c} C lies below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def coupling_corner_hz(ig_a, slope_v, ctot_f):
    """Ig/(2 pi n Vt Ctot), with slope_v = n Vt of the subthreshold sink."""
    return positive("ig_a", ig_a) / (2 * math.pi * positive("slope_v", slope_v) * positive("ctot_f", ctot_f))


def sink_resistance_ohm(ig_a, slope_v):
    return positive("slope_v", slope_v) / positive("ig_a", ig_a)


def tail_vsd_v(vdd_v, qfg_v, vsg_v):
    return positive("vdd_v", vdd_v) - non_negative("qfg_v", qfg_v) - positive("vsg_v", vsg_v)


def balance_level(levels_v, sink_a, ig_a):
    """QFG level at which the sink carries ig_a, and the sink's n Vt there.

    levels_v and sink_a are the swept sink source levels and the net current that
    leaves the QFG node through the sink. The net current is negative at the
    lowest levels when the well junction leaks more than the channel carries.
    """
    ig_a = positive("ig_a", ig_a)
    if len(levels_v) != len(sink_a) or len(levels_v) < 2:
        raise ValueError("sink sweep needs two points or more, levels and currents of equal length")
    pairs = sorted(zip(levels_v, sink_a))
    for (v0, i0), (v1, i1) in zip(pairs, pairs[1:]):
        if i0 < ig_a <= i1:
            if i0 > 0:
                fraction = math.log(ig_a / i0) / math.log(i1 / i0)
                level = v0 + fraction * (v1 - v0)
                slope = (v1 - v0) / math.log(i1 / i0)
            else:
                level = v0 + (ig_a - i0) / (i1 - i0) * (v1 - v0)
                slope = (v1 - v0) / math.log(i1 / ig_a)
            return level, slope
    raise ValueError(f"sink current never reaches {ig_a:.3g} A between {pairs[0][0]:.3g} V and "
                     f"{pairs[-1][0]:.3g} V, so the QFG node has no DC balance in the sweep")


@dataclass(frozen=True)
class QfgPoint:
    case: str
    qfg_v: float
    ig_a: float
    slope_v: float
    ctot_f: float
    corner_hz: float
    tau_s: float
    vsg_v: float
    tail_vsd_v: float
    gm_s: float
    gmb_s: float
    gm_over_id: float
    coupling: float
    bdqfg_gm_s: float

    @property
    def ok(self):
        return self.corner_hz < MAX_CORNER_HZ and self.tail_vsd_v >= MIN_TAIL_VSD_V


def qfg_point(table, case, sink_size_um=SINK_SIZE_UM, cin_f=CIN_F, iterations=20, tolerance_v=1e-6):
    """Balance of the input device's gate tunnelling against the sink at one case."""
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise ValueError(f"iterations must be a whole number of 1 or more, got {iterations!r}")
    tolerance_v = positive("tolerance_v", tolerance_v)
    sink_rows = [row for row in table.select("sink", case.mos, case.temp_c, case.vdd_v)
                 if math.isclose(row.w_um, sink_size_um[0]) and math.isclose(row.l_um, sink_size_um[1])]
    if not sink_rows:
        raise ValueError(f"no sink rows of {sink_size_um[0]}/{sink_size_um[1]} um at {case.name}")
    sink_rows.sort(key=lambda row: row.vs_v)
    levels = [row.vs_v for row in sink_rows]
    currents = [row.id_a for row in sink_rows]

    # Ig depends weakly on the gate level, so iterate from mid-range
    level = 0.15
    for _ in range(iterations):
        device = table.input_at(case.mos, case.temp_c, case.vdd_v, level)
        new_level, slope = balance_level(levels, currents, device.ig_a)
        change = abs(new_level - level)
        level = new_level
        if change < tolerance_v:
            break
    else:
        raise ValueError(f"QFG balance at {case.name} still moved {change * 1e3:.3g} mV (to {level:.4f} V) in "
                         f"iteration {iterations}, more than its {tolerance_v * 1e6:g} uV tolerance")
    device = table.input_at(case.mos, case.temp_c, case.vdd_v, level)
    sink_capacitance = interpolate(level, levels, [row.css_f for row in sink_rows])

    cin = cin_f * case.cap_factor
    ctot = cin + device.cgg_f + sink_capacitance
    coupling = coupling_ratio(cin, device.cgg_f + sink_capacitance)
    corner = coupling_corner_hz(device.ig_a, slope, ctot)
    return QfgPoint(
        case=case.name,
        qfg_v=level,
        ig_a=device.ig_a,
        slope_v=slope,
        ctot_f=ctot,
        corner_hz=corner,
        tau_s=1 / (2 * math.pi * corner),
        vsg_v=device.vsg_v,
        tail_vsd_v=tail_vsd_v(case.vdd_v, level, device.vsg_v),
        gm_s=device.gm_s,
        gmb_s=device.gmb_s,
        gm_over_id=device.gm_over_id,
        coupling=coupling,
        bdqfg_gm_s=bdqfg_gm_s(device.gmb_s, device.gm_s, coupling),
    )


def worst_tail(points):
    if not points:
        raise ValueError("no QFG points to judge")
    return min(points, key=lambda point: point.tail_vsd_v)


def highest_corner(points):
    if not points:
        raise ValueError("no QFG points to judge")
    return max(points, key=lambda point: point.corner_hz)
