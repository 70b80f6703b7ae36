import math
from dataclasses import dataclass


# INPUT CHECKS
def _number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    return value


def positive(name, value, allow_inf=False):
    value = _number(name, value)
    if value <= 0:
        raise ValueError(f"{name} must be greater than zero, got {value!r}")
    if math.isinf(value) and not allow_inf:
        raise ValueError(f"{name} must be finite")
    return value


def non_negative(name, value):
    value = _number(name, value)
    if value < 0 or math.isinf(value):
        raise ValueError(f"{name} must be zero or more and finite, got {value!r}")
    return value


# TRANSCONDUCTOR
def effective_gm_s(gm_s, rset_ohm):
    """Gm = 1/(1/gm + Rset). gm may be infinite, which gives the ideal 1/Rset."""
    gm_s = positive("gm_s", gm_s, allow_inf=True)
    rset_ohm = non_negative("rset_ohm", rset_ohm)
    return 1.0 / (1.0 / gm_s + rset_ohm)


def rset_for_gm_ohm(target_gm_s, gm_s):
    target_gm_s = positive("target_gm_s", target_gm_s)
    gm_s = positive("gm_s", gm_s, allow_inf=True)
    if target_gm_s >= gm_s:
        raise ValueError(f"Gm of {target_gm_s:.4g} S needs gm above it, got gm = {gm_s:.4g} S")
    return 1.0 / target_gm_s - 1.0 / gm_s


def vdd_min_v(vsg_tail_v, vds_bias_v):
    return positive("vsg_tail_v", vsg_tail_v) + non_negative("vds_bias_v", vds_bias_v)


def cascode_rout_ohm(go10_s, go10c_s, gm10c_s, gmb10c_s, go12_s, go12c_s, gm12c_s, gmb12c_s):
    go10_s = positive("go10_s", go10_s)
    go10c_s = positive("go10c_s", go10c_s)
    go12_s = positive("go12_s", go12_s)
    go12c_s = positive("go12c_s", go12c_s)
    lower = positive("gm10c_s + gmb10c_s", positive("gm10c_s", gm10c_s) + non_negative("gmb10c_s", gmb10c_s))
    upper = positive("gm12c_s + gmb12c_s", positive("gm12c_s", gm12c_s) + non_negative("gmb12c_s", gmb12c_s))
    return 1.0 / (go10_s * go10c_s / lower + go12_s * go12c_s / upper)


def coupling_ratio(cin_f, cother_f):
    """k = Cin/(Cin + Cgs + Cgb + Cpseudo), with the last three summed in cother_f."""
    cin_f = positive("cin_f", cin_f)
    return cin_f / (cin_f + non_negative("cother_f", cother_f))


def bdqfg_gm_s(gmb_s, gm_s, coupling):
    coupling = non_negative("coupling", coupling)
    if coupling > 1:
        raise ValueError(f"coupling ratio must not exceed 1, got {coupling}")
    return non_negative("gmb_s", gmb_s) + coupling * non_negative("gm_s", gm_s)


# BIQUAD
@dataclass(frozen=True)
class Biquad:
    f0_hz: float
    q: float
    s2: float
    s1: float
    s0: float

    def normalised(self, omega_rad_s):
        """Denominator as (1, a1, a0) with s in units of omega_rad_s."""
        omega_rad_s = positive("omega_rad_s", omega_rad_s)
        return (1.0, self.s1 / (self.s2 * omega_rad_s), self.s0 / (self.s2 * omega_rad_s ** 2))


def biquad_f0_hz(gm1_s, gm2_s, c1_f, c2_f):
    gm1_s, gm2_s = positive("gm1_s", gm1_s), positive("gm2_s", gm2_s)
    c1_f, c2_f = positive("c1_f", c1_f), positive("c2_f", c2_f)
    return math.sqrt(gm1_s * gm2_s / (c1_f * c2_f)) / (2 * math.pi)


def biquad_q(gm1_s, gm2_s, c1_f, c2_f):
    gm1_s, gm2_s = positive("gm1_s", gm1_s), positive("gm2_s", gm2_s)
    c1_f, c2_f = positive("c1_f", c1_f), positive("c2_f", c2_f)
    return math.sqrt(gm1_s * c2_f / (gm2_s * c1_f))


def lossy_biquad(gm1_s, gm2_s, c1_f, c2_f, go1_s=0.0, go2_s=0.0):
    """Gm1 drives V1 into C1 from LP(+) and out(-), Gm2 drives out into C2 from V1(+) and
    out(-). Go1 and Go2 load V1 and out."""
    gm1_s, gm2_s = positive("gm1_s", gm1_s), positive("gm2_s", gm2_s)
    c1_f, c2_f = positive("c1_f", c1_f), positive("c2_f", c2_f)
    go1_s, go2_s = non_negative("go1_s", go1_s), non_negative("go2_s", go2_s)

    s2 = c1_f * c2_f
    s1 = c1_f * (gm2_s + go2_s) + c2_f * go1_s
    s0 = go1_s * (gm2_s + go2_s) + gm1_s * gm2_s
    return Biquad(f0_hz=math.sqrt(s0 / s2) / (2 * math.pi), q=math.sqrt(s0 * s2) / s1, s2=s2, s1=s1, s0=s0)
