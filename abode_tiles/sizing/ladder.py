import math
from dataclasses import dataclass

from .corners import ALL_CASES
from .equations import non_negative, positive
from .tables import load_rhigh_table

TAPS = 64
LOW_SQUARES = 100.0
HIGH_SQUARES = 340.0
F0_HZ = 30e3
C_NOMINAL_F = 20e-12
C_PARASITIC_F = 0.3e-12
INVERSE_GM_OHM = (10e3, 25e3)
MIN_MARGIN_STEPS = 1.0

# The subcircuit narrows the drawn width by 0.04 um and the model's xw by another
# 0.04 um, so a drawn rhigh segment has L/(W - 0.08 um) electrical squares.
RHIGH_WIDTH_LOSS_UM = 0.08


# TAP TABLES
def tap_squares(low=LOW_SQUARES, high=HIGH_SQUARES, taps=TAPS, offset_steps=0.0):
    low, high = positive("low", low), positive("high", high)
    if high <= low:
        raise ValueError(f"high end {high} must lie above low end {low}")
    if int(taps) != taps or taps < 2:
        raise ValueError(f"taps must be a whole number of 2 or more, got {taps}")
    offset_steps = non_negative("offset_steps", offset_steps)
    ratio = (high / low) ** (1.0 / (taps - 1))
    return [low * ratio ** (k + offset_steps) for k in range(int(taps))]


def slave_taps():
    return tap_squares()


def master_taps():
    return tap_squares(offset_steps=0.5)


def step_ratio(table):
    if len(table) < 2:
        raise ValueError("a tap table needs two taps or more")
    return (table[-1] / table[0]) ** (1.0 / (len(table) - 1))


def segment_squares(table):
    """Squares between neighbouring taps, the first segment running from ref."""
    return [table[0]] + [table[k + 1] - table[k] for k in range(len(table) - 1)]


def rhigh_length_um(squares, width_um):
    width_um = positive("width_um", width_um)
    if width_um <= RHIGH_WIDTH_LOSS_UM:
        raise ValueError(f"rhigh width {width_um} um is not above the {RHIGH_WIDTH_LOSS_UM} um width loss")
    return positive("squares", squares) * (width_um - RHIGH_WIDTH_LOSS_UM)


# SQUARES NEEDED
def squares_needed(sheet_ohm_sq, cap_factor, inverse_gm_ohm, f0_hz=F0_HZ,
                   c_nominal_f=C_NOMINAL_F, c_parasitic_f=C_PARASITIC_F):
    """Rset in squares that puts f0 on target with Gm1 = Gm2 and C1 = C2."""
    sheet_ohm_sq = positive("sheet_ohm_sq", sheet_ohm_sq)
    capacitance = positive("cap_factor", cap_factor) * positive("c_nominal_f", c_nominal_f) \
        + non_negative("c_parasitic_f", c_parasitic_f)
    gm_target = 2 * math.pi * positive("f0_hz", f0_hz) * capacitance
    rset = 1.0 / gm_target - non_negative("inverse_gm_ohm", inverse_gm_ohm)
    if rset <= 0:
        raise ValueError(f"1/gm of {inverse_gm_ohm:.4g} ohm leaves no room for Rset at {f0_hz:.4g} Hz")
    return rset / sheet_ohm_sq


@dataclass(frozen=True)
class LadderCase:
    name: str
    sheet_ohm_sq: float
    capacitance_f: float
    least_squares: float
    greatest_squares: float
    low_margin_steps: float
    high_margin_steps: float

    @property
    def margin_steps(self):
        return min(self.low_margin_steps, self.high_margin_steps)

    @property
    def ok(self):
        return self.margin_steps >= MIN_MARGIN_STEPS - 1e-9


def check_case(table, case, rhigh):
    sheet = rhigh[case.res].sheet_ohm_sq(case.temp_c)
    needs = [squares_needed(sheet, case.cap_factor, inverse) for inverse in INVERSE_GM_OHM]
    least, greatest = min(needs), max(needs)
    step = math.log(step_ratio(table))
    return LadderCase(
        name=case.name,
        sheet_ohm_sq=sheet,
        capacitance_f=case.cap_factor * C_NOMINAL_F + C_PARASITIC_F,
        least_squares=least,
        greatest_squares=greatest,
        low_margin_steps=math.log(least / table[0]) / step,
        high_margin_steps=math.log(table[-1] / greatest) / step,
    )


def check_range(table, cases=ALL_CASES, rhigh=None):
    rhigh = load_rhigh_table() if rhigh is None else rhigh
    return [check_case(table, case, rhigh) for case in cases]


def worst_case(results):
    if not results:
        raise ValueError("no ladder cases to judge")
    return min(results, key=lambda result: result.margin_steps)


def range_ok(results):
    return all(result.ok for result in results)
