from dataclasses import dataclass

from . import devices as dv
from . import tech
from .devices import Rect
from .sizing import cells
from .tech import rule

# The kit's cmim PCell spaces Vmim at 0.84 um, twice TV1.b. The deck checks no Vmim space, so keep the
# kit's figure rather than the tighter TopVia1 one.
VMIM_SPACE = 0.84

TIE_VIA_GAP = 1.2       # TopVia1 of a tie to its own MIM, clear of MIM.d and Magic's 0.81 um via-to-MIM rule
TIE_WIDTH = rule("TM1.a")


@dataclass
class MimUnit:
    mim: Rect
    bottom: Rect
    top: Rect
    cuts: int

    @property
    def box(self):
        return [self.mim.x1, self.mim.y1, self.mim.x2, self.mim.y2]


def check_size(w, length):
    """The unit's MIM sizes, refused when off the grid or outside MIM.a, MIM.f and MIM.g."""
    unit = cells.cmim_unit(w, length)
    return unit["w"], unit["l"]


# UNIT
def cmim_unit(drawer, cx, cy, w, length=None):
    """A cap_cmim centred at (cx, cy): MIM of w x length, Metal5 around it by MIM.c, Vmim cuts under a TopMetal1
    plate the size of the MIM.

    The plate stays inside the MIM so that no TopMetal1 edge runs beside it (MIM.e); the cuts sit TV1.d in
    from the plate edge, which also keeps MIM.d.
    """
    w, length = check_size(w, w if length is None else length)
    mim = Rect(cx - w / 2, cy - length / 2, cx + w / 2, cy + length / 2)
    drawer.rect(tech.MIM, mim)
    bottom = mim.grown(rule("MIM.c"))
    drawer.rect(tech.METAL5, bottom)
    top = mim
    drawer.rect(tech.TOPMETAL1, top)
    inset = max(rule("TV1.d"), rule("MIM.d"))
    cuts = dv.cut_array(drawer, tech.VMIM, mim.grown(-inset), rule("TV1.a"), VMIM_SPACE)
    return MimUnit(mim, bottom, top, cuts)


# TIES
OUTWARD = {"left": (-1, 0), "right": (1, 0), "down": (0, -1), "up": (0, 1)}


def tie_reach():
    """How far a tie reaches beyond its MIM edge."""
    return TIE_VIA_GAP + rule("TV1.a") + rule("TV1.d")


def tie(drawer, unit, side):
    """Short a unit's plates: TopMetal1 and Metal5 tabs out of one side and a TopVia1 between them.

    Returns the tab's box beyond the Metal5 plate and the via centre.
    """
    if side not in OUTWARD:
        raise ValueError(f"unknown tie side {side!r}")
    dx, dy = OUTWARD[side]
    m = unit.mim
    reach = tie_reach()
    half = TIE_WIDTH / 2
    centre = TIE_VIA_GAP + rule("TV1.a") / 2
    if dx:
        edge = m.x2 if dx > 0 else m.x1
        tab = Rect(edge, m.cy - half, edge + dx * reach, m.cy + half)
        via = (edge + dx * centre, m.cy)
    else:
        edge = m.y2 if dy > 0 else m.y1
        tab = Rect(m.cx - half, edge, m.cx + half, edge + dy * reach)
        via = (m.cx, edge + dy * centre)
    tab = Rect(min(tab.x1, tab.x2), min(tab.y1, tab.y2), max(tab.x1, tab.x2), max(tab.y1, tab.y2))
    drawer.rect(tech.TOPMETAL1, tab)
    drawer.rect(tech.METAL5, tab)
    c = rule("TV1.a") / 2
    drawer.box(tech.TOPVIA1, via[0] - c, via[1] - c, via[0] + c, via[1] + c)
    return tab, via
