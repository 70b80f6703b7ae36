from dataclasses import dataclass

# cap_cpara of cap_typ, cap_wcs and cap_bcs in the kit's cornerCAP.lib
CAP_FACTOR = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}
MOS_CORNERS = ("tt", "ss", "ff")
RES_CORNERS = ("typ", "wcs", "bcs")


@dataclass(frozen=True)
class Case:
    name: str
    mos: str
    res: str
    cap: str
    temp_c: float
    vdd_v: float
    closure: bool = False

    def __post_init__(self):
        if self.mos not in MOS_CORNERS:
            raise ValueError(f"case {self.name}: unknown MOS corner {self.mos!r}")
        if self.res not in RES_CORNERS:
            raise ValueError(f"case {self.name}: unknown rhigh corner {self.res!r}")
        if self.cap not in CAP_FACTOR:
            raise ValueError(f"case {self.name}: unknown cap corner {self.cap!r}")

    @property
    def cap_factor(self):
        return CAP_FACTOR[self.cap]


# CI CORNERS
TT = Case("tt", "tt", "typ", "typ", 27, 0.80)
SS_COLD = Case("ss_cold", "ss", "wcs", "wcs", -40, 0.76)
FF_HOT = Case("ff_hot", "ff", "bcs", "bcs", 85, 0.84)
CI_CORNERS = (TT, SS_COLD, FF_HOT)

# CLOSURE CROSSINGS
# ss_cold already runs at 0.76 V, so its 0.76 V crossing repeats it and is kept
# as its own row to show that the case was looked at.
CLOSURE_CROSSINGS = (
    Case("ss_cold_0v76", "ss", "wcs", "wcs", -40, 0.76, closure=True),
    Case("ff_hot_0v76", "ff", "bcs", "bcs", 85, 0.76, closure=True),
    Case("ss_passive_bcs_cold", "ss", "bcs", "bcs", -40, 0.80, closure=True),
    Case("ss_passive_bcs_hot", "ss", "bcs", "bcs", 85, 0.80, closure=True),
    Case("ff_passive_wcs_cold", "ff", "wcs", "wcs", -40, 0.80, closure=True),
    Case("ff_passive_wcs_hot", "ff", "wcs", "wcs", 85, 0.80, closure=True),
)

ALL_CASES = CI_CORNERS + CLOSURE_CROSSINGS


def case_by_name(name):
    for case in ALL_CASES:
        if case.name == name:
            return case
    raise ValueError(f"no corner or crossing named {name!r}")
