import math
from dataclasses import dataclass, replace

import numpy as np

from ..measure import bandpass_f0_q
from .corners import CI_CORNERS
from .equations import Biquad, non_negative, positive
from .ladder import F0_HZ, slave_taps
from .tables import load_rhigh_table

C_NOMINAL_F = 20e-12
PAPER_RSET_OHM = 265e3
SWEEP_HZ = np.logspace(3, math.log10(300e3), 1001)
GM_RSET_POINTS_OHM = (160e3, 320e3)

# CMIM_20P PARASITICS
# From signoff extract signoff/bdqfg.toml cmim_20p. Each bottom plate has 129 fF to the substrate and each top
# plate 12 fF; the rest is plate to plate and to the dummies on vss.
PLATE_FF = 112.0                # top to bottom of one capacitor, in parallel with it
TOP_SUBSTRATE_FF = 12.0
V1_TO_DUMMY_FF = 41.7           # c1t to dum
OUT_TO_DUMMY_FF = 24.0          # c2t to dum
TOP_TO_OTHER_BOTTOM_FF = 5.3    # c1t to c2b and c2t to c1b
TOP_TO_TOP_FF = 41.9            # v1 to out, counted to ground at both nodes


@dataclass(frozen=True)
class OtaFigures:
    """Schematic figures of one transconductor at one corner."""
    gm_rset_160k: float         # Gm Rset at 1 kHz, gm_160k
    gm_rset_320k: float         # gm_320k
    cx_f: float                 # lead capacitance of Gm with the ladder at code 33, biquad_gm
    rout_ohm: float             # rout_1k
    gm_self_s: float            # ota_self_gm
    cin_f: float                # one input, biquad_gm
    cout_f: float               # out, biquad_gm


# MEASURED FIGURES
# cx_f is lead/(2 pi 30 kHz Rset) from lead_30k_mrad of biquad_gm, with Rset of code 33 at the corner's sheet:
# 111.1 mrad at 258.2 kohm (tt), 174.1 at 375.4 (ss_cold), 66.4 at 169.1 (ff_hot). It holds the Miller
# capacitor and the ladder's own lead.
MEASURED = {
    "tt": OtaFigures(1.016, 1.035, 2.283e-12, 16.1e6, 555e-6, 26.6e-15, 54.2e-15),
    "ss_cold": OtaFigures(1.024, 1.040, 2.460e-12, 17.7e6, 713e-6, 27.0e-15, 47.8e-15),
    "ff_hot": OtaFigures(1.001, 1.027, 2.083e-12, 13.8e6, 248e-6, 26.9e-15, 71.5e-15),
}


# NODES
def node_capacitances_f(figures):
    """Capacitance to ground on v1 and on out, beyond C1 and C2."""
    v1 = figures.cout_f + figures.cin_f \
        + 1e-15 * (TOP_SUBSTRATE_FF + V1_TO_DUMMY_FF + TOP_TO_OTHER_BOTTOM_FF + TOP_TO_TOP_FF)
    out = figures.cout_f + 2 * figures.cin_f \
        + 1e-15 * (TOP_SUBSTRATE_FF + OUT_TO_DUMMY_FF + TOP_TO_OTHER_BOTTOM_FF + TOP_TO_TOP_FF)
    return v1, out


def gm_rset(figures, rset_ohm):
    """Gm Rset at Rset, on the line through the 160 and 320 kohm points."""
    rset_ohm = positive("rset_ohm", rset_ohm)
    low, high = GM_RSET_POINTS_OHM
    slope = (figures.gm_rset_320k - figures.gm_rset_160k) / (high - low)
    return figures.gm_rset_160k + slope * (rset_ohm - low)


# LOADED BIQUAD
@dataclass(frozen=True)
class Loaded:
    """Gm1 = G1 + s Cx1 drives v1 from lp (+) and out (-), Gm2 = G2 + s Cx2 drives out from v1 (+) and out (-).
    C1 runs from v1 to bp and C2 from out to hp; v1 also carries Go1 and Cv1 to ground, out Go2 and Cout."""
    g1_s: float
    g2_s: float
    c1_f: float
    c2_f: float
    cx1_f: float = 0.0
    cx2_f: float = 0.0
    go1_s: float = 0.0
    go2_s: float = 0.0
    cv1_f: float = 0.0
    cout_f: float = 0.0

    def __post_init__(self):
        for name in ("g1_s", "g2_s", "c1_f", "c2_f"):
            positive(name, getattr(self, name))
        for name in ("cx1_f", "cx2_f", "go1_s", "go2_s", "cv1_f", "cout_f"):
            non_negative(name, getattr(self, name))

    def denominator(self):
        """(s2, s1, s0) of D = (s C1' + Go1)(s C2' + Go2 + Gm2) + Gm1 Gm2, with C1' = C1 + Cv1, C2' = C2 + Cout."""
        c1, c2 = self.c1_f + self.cv1_f, self.c2_f + self.cout_f
        s2 = c1 * (c2 + self.cx2_f) + self.cx1_f * self.cx2_f
        s1 = c1 * (self.go2_s + self.g2_s) + self.go1_s * (c2 + self.cx2_f) + self.g1_s * self.cx2_f \
            + self.g2_s * self.cx1_f
        s0 = self.go1_s * (self.go2_s + self.g2_s) + self.g1_s * self.g2_s
        return s2, s1, s0

    def pole(self):
        s2, s1, s0 = self.denominator()
        return Biquad(f0_hz=math.sqrt(s0 / s2) / (2 * math.pi), q=math.sqrt(s0 * s2) / s1, s2=s2, s1=s1, s0=s0)

    def responses(self, frequency_hz):
        """LP, BP and HP at the frequencies given."""
        s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
        s2, s1, s0 = self.denominator()
        denominator = s2 * s ** 2 + s1 * s + s0
        gm1, gm2 = self.g1_s + s * self.cx1_f, self.g2_s + s * self.cx2_f
        return {"lp": gm1 * gm2 / denominator, "bp": s * self.c1_f * gm2 / denominator,
                "hp": s * self.c2_f * (s * self.c1_f + self.go1_s + s * self.cv1_f) / denominator}

    def bandpass(self, frequency_hz=SWEEP_HZ):
        """f0 and Q as biquad_ac reads them from the BP response."""
        return bandpass_f0_q(frequency_hz, self.responses(frequency_hz)["bp"])


@dataclass(frozen=True)
class Step:
    label: str
    f0_hz: float
    q: float


def paper_steps(figures, rset_ohm=PAPER_RSET_OHM, c_f=C_NOMINAL_F):
    """Pole f0 and Q at one Rset as the measured effects are added one by one; the last step also as biquad_ac
    reads them from the BP response."""
    ideal = 1 / positive("rset_ohm", rset_ohm)
    gm = 1 / (1 / figures.gm_self_s + rset_ohm)
    measured = gm_rset(figures, rset_ohm) / rset_ohm
    go = 1 / figures.rout_ohm
    cv1, cout = node_capacitances_f(figures)
    cx = figures.cx_f
    c_plate = c_f + 1e-15 * PLATE_FF
    cases = [
        ("Gm = 1/Rset (paper)", Loaded(ideal, ideal, c_f, c_f)),
        ("Gm = 1/(1/gm + Rset)", Loaded(gm, gm, c_f, c_f)),
        ("measured Gm at 1 kHz", Loaded(measured, measured, c_f, c_f)),
        ("and Rout", Loaded(measured, measured, c_f, c_f, go1_s=go, go2_s=go)),
        ("and the lead of Gm", Loaded(measured, measured, c_f, c_f, cx, cx, go, go)),
        ("and the node capacitances", Loaded(measured, measured, c_plate, c_plate, cx, cx, go, go, cv1, cout)),
    ]
    steps = [Step(label, found.pole().f0_hz, found.pole().q) for label, found in cases]
    return steps + [Step("read from BP as biquad_ac does", *cases[-1][1].bandpass())]


# CODE FOR 30 KHZ
def corner_biquad(case, code, figures=None, rhigh=None, taps=None):
    """Rset and the loaded biquad at one corner and ladder code, C1 = C2 = 20 pF times the cap corner."""
    figures = figures or MEASURED[case.name]
    rhigh = load_rhigh_table() if rhigh is None else rhigh
    taps = slave_taps() if taps is None else taps
    if not 0 <= code < len(taps):
        raise ValueError(f"no ladder code {code}; codes run from 0 to {len(taps) - 1}")
    rset = taps[code] * rhigh[case.res].sheet_ohm_sq(case.temp_c)
    g = gm_rset(figures, rset) / rset
    c = case.cap_factor * C_NOMINAL_F + 1e-15 * PLATE_FF
    go = 1 / figures.rout_ohm
    cv1, cout = node_capacitances_f(figures)
    return rset, Loaded(g, g, c, c, figures.cx_f, figures.cx_f, go, go, cv1, cout)


def nearest_code(case, target_hz=F0_HZ, figures=None, rhigh=None, taps=None):
    """The code whose BP f0 lies nearest target_hz (in ratio), with its Rset, f0 and Q."""
    rhigh = load_rhigh_table() if rhigh is None else rhigh
    taps = slave_taps() if taps is None else taps
    target_hz = positive("target_hz", target_hz)
    best = None
    for code in range(len(taps)):
        rset, found = corner_biquad(case, code, figures, rhigh, taps)
        f0, q = found.bandpass()
        distance = abs(math.log(f0 / target_hz))
        if best is None or distance < best[0]:
            best = (distance, code, rset, f0, q)
    return best[1:]


# C2/C1 FOR Q = 1
def unit_split(case, code, units=32, target_q=1.0, figures=None):
    """C1 and C2 units (of the cmim_20p's 32) whose BP Q lies nearest target_q, with f0 and Q. Splits beyond 1:3
    are left out, because their BP is too wide to read within the sweep."""
    # The splits run from units // 4 to units - units // 4, so below 4 units one capacitor gets none.
    if isinstance(units, bool) or not isinstance(units, int) or units < 4:
        raise ValueError(f"units must be a whole number of 4 or more, got {units!r}")
    _, loaded = corner_biquad(case, code, figures)
    unit_f = (loaded.c1_f + loaded.c2_f) / units
    best = None
    for c1_units in range(units // 4, units - units // 4 + 1):
        split = replace(loaded, c1_f=c1_units * unit_f, c2_f=(units - c1_units) * unit_f)
        f0, q = split.bandpass()
        if best is None or abs(q - target_q) < best[0]:
            best = (abs(q - target_q), c1_units, units - c1_units, f0, q)
    return best[1:]


def biquad_lines(cases=CI_CORNERS):
    lines = [f"BIQUAD FROM MEASURED FIGURES (C1 = C2 = 20 pF, Rset = {PAPER_RSET_OHM / 1e3:g} kohm, schematic)",
             f"  {'step':32s} " + " ".join(f"{case.name:>16s}" for case in cases)]
    steps = {case.name: paper_steps(MEASURED[case.name]) for case in cases}
    for index, step in enumerate(steps[cases[0].name]):
        cells = [f"{steps[case.name][index].f0_hz / 1e3:7.2f} kHz {steps[case.name][index].q:5.3f}"
                 for case in cases]
        lines.append(f"  {step.label:32s} " + " ".join(f"{cell:>16s}" for cell in cells))
    lines.append(f"CODE NEAREST {F0_HZ / 1e3:g} KHZ, f0 and Q from BP (cap corner on C1 and C2)")
    for case in cases:
        code, rset, f0, q = nearest_code(case)
        lines.append(f"  {case.name:8s} code {code:2d} (group {code // 8}, select {code % 8}), Rset "
                     f"{rset / 1e3:6.1f} kohm: f0 = {f0 / 1e3:.2f} kHz, Q = {q:.3f}")
    lines.append("UNITS OF C1 AND C2 FOR Q = 1 at those codes, 32 units of the cmim_20p")
    for case in cases:
        code = nearest_code(case)[0]
        c1_units, c2_units, f0, q = unit_split(case, code)
        lines.append(f"  {case.name:8s} {c1_units} and {c2_units} units: f0 = {f0 / 1e3:.2f} kHz, Q = {q:.3f}")
    return lines
