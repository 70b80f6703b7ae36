from dataclasses import dataclass, field

from .. import devices as dv
from .. import tech
from ..devices import Rect
from ..tech import rule

STRAP_W = 0.30          # Metal2 strap width, below Mn.e's 0.39 um wide-line class
STRAP_PITCH = 0.60
JUMPER_W = 0.30         # Metal3 jumper between straps of one net
BAR_GAP = 0.20          # Activ to gate bar, for Cnt.e and the Metal1 gap to the drain columns
POLY_BAR = rule("Cnt.a") + 2 * rule("Cnt.d")
BAR_METAL = rule("Cnt.a") + 2 * rule("M1.c1")
TAP_GAP = 0.90          # gate bar to tap, room for the gate riser's via
RISER_W = 0.22
SHORT_BAR = 0.36        # shortest gate bar Metal1


@dataclass
class Row:
    kind: str
    islands: list                     # one MosRow per Activ
    well: Rect
    tap: Rect
    bar_y: float                      # centre of the gate bar
    riser_top: float
    extent: Rect
    vias: list = field(default_factory=list)

    @property
    def mos(self):
        return self.islands[0]

    @property
    def columns(self):
        return [x for island in self.islands for x in island.columns]


def island_length(fingers, length):
    end = rule("Cnt.c") + rule("Cnt.a") + rule("Cnt.f")
    return 2 * end + fingers * length + (fingers - 1) * (2 * rule("Cnt.f") + rule("Cnt.a"))


def well_row(drawer, kind, x0, finger_w, length, gate_net, body_net, plan, strap_y, riser_y=None, y0=0.0, starts=None,
             dummies=True):
    """MOS fingers on one or more Activ islands, with a gate bar and a tap along the top.

    plan lists the net of every source and drain column; a list of such lists draws one
    island each, starting at x0 and then Act.b apart, or at the x of each in starts. With dummies, the row ends
    get a dummy finger whose outer diffusion takes the net of the column beside it and whose
    gate goes to the body net. strap_y maps column nets to the y of their Metal2 strap
    below the row. riser_y, if given, lifts the gate bar's Metal1 to a Via1 at that height.
    A PMOS row gets its own n-well around the islands and the tap.
    """
    plans = [list(plan)] if plan and isinstance(plan[0], str) else [list(p) for p in plan]
    if not plans or any(len(p) < 2 for p in plans):
        raise ValueError("each island needs at least one finger")
    if dummies:
        plans[0] = [plans[0][0]] + plans[0]
        plans[-1] = plans[-1] + [plans[-1][-1]]

    if starts is not None and len(starts) != len(plans):
        raise ValueError("one start per island")
    islands = []
    x = x0
    for n, columns in enumerate(plans):
        if starts is not None:
            if islands and starts[n] + 1e-9 < islands[-1].activ.x2 + rule("Act.b"):
                raise ValueError(f"island {n} starts less than Act.b from the one before")
            x = starts[n]
        gates = [gate_net] * (len(columns) - 1)
        if dummies and n == 0:
            gates[0] = body_net
        if dummies and n == len(plans) - 1:
            gates[-1] = body_net
        island = dv.mos_row(drawer, kind, finger_w, length, gates, columns, x0=x, y0=y0)
        islands.append(island)
        x = island.activ.x2 + rule("Act.b")
    w = islands[0].width
    top = y0 + w
    activ = Rect(islands[0].activ.x1, y0, islands[-1].activ.x2, top)

    # source and drain columns down to their straps
    vias = []
    for island in islands:
        for i, net in enumerate(island.column_nets):
            if net not in strap_y:
                raise ValueError(f"no strap for net {net!r}")
            y = strap_y[net]
            dv.sd_metal(drawer, island, i, y - rule("V1.a") / 2 - rule("V1.c1"), top)
            vias.append((island.columns[i], y, net))

    # gate bar over the active fingers
    bar_y0 = top + BAR_GAP
    bar_y = bar_y0 + POLY_BAR / 2
    active = [(island, i) for island in islands for i, net in enumerate(island.gate_nets) if net == gate_net]
    if not active:
        raise ValueError("row has no active finger")
    first, last = active[0][0].gates[active[0][1]], active[-1][0].gates[active[-1][1]]
    reach = max(length / 2, POLY_BAR / 2)
    drawer.box(tech.GATPOLY, first - reach, bar_y0, last + reach, bar_y0 + POLY_BAR)
    c = rule("Cnt.a") / 2
    for island, i in active:
        g = island.gates[i]
        dv.gate_extension(drawer, island, i, bar_y0 + POLY_BAR / 2)
        drawer.box(tech.CONT, g - c, bar_y - c, g + c, bar_y + c)
    # A short bar is widened so that it keeps M1.d's area and the Via1 endcap.
    bar_x1, bar_x2 = first - c - rule("M1.c1"), last + c + rule("M1.c1")
    short = max(0.0, SHORT_BAR - (bar_x2 - bar_x1)) / 2
    drawer.box(tech.METAL1, bar_x1 - short, bar_y - BAR_METAL / 2, bar_x2 + short, bar_y + BAR_METAL / 2)

    # tap along the top
    tap_y0 = bar_y0 + POLY_BAR + TAP_GAP
    tap = Rect(activ.x1, tap_y0, activ.x2, tap_y0 + dv.TAP_WIDTH)
    dv.tap(drawer, "ntap" if kind == "pmos" else "ptap", tap, well=False)

    # dummy gates to the tap
    if dummies:
        for island, i in ((islands[0], 0), (islands[-1], len(islands[-1].gates) - 1)):
            g = island.gates[i]
            dv.gate_extension(drawer, island, i, bar_y)
            dv.gate_head(drawer, g, bar_y)
            drawer.box(tech.METAL1, g - RISER_W / 2, bar_y, g + RISER_W / 2, tap.y1 + 0.1)

    # gate riser to a Via1
    riser_top = bar_y
    middle = (first + last) / 2
    middle = min((x for x in (islands[len(islands) // 2].columns + islands[len(islands) // 2].gates)),
                 key=lambda x: abs(x - middle))
    if riser_y is not None:
        riser_top = riser_y + rule("V1.a") / 2 + rule("V1.c1")
        if riser_top + rule("M1.b") > tap.y1:
            raise ValueError("gate riser runs into the tap")
        drawer.box(tech.METAL1, middle - RISER_W / 2, bar_y, middle + RISER_W / 2, riser_top)
        vias.append((middle, riser_y, gate_net))
    else:
        vias.append((middle, bar_y, gate_net))

    well = activ.grown(rule("NW.c")).union(tap.grown(rule("NW.e")))
    if kind == "pmos":
        drawer.box(tech.NWELL, well.x1, well.y1, well.x2, well.y2)
    else:
        well = activ.union(tap)
    bottom = min(strap_y.values()) - rule("V1.a") / 2 - rule("V1.c1")
    extent = Rect(min(well.x1, activ.x1 - 0.3), bottom, max(well.x2, activ.x2 + 0.3), max(well.y2, tap.y2))
    return Row(kind, islands, well, tap, bar_y, riser_top, extent, vias)


def straps(drawer, nets_y, x1, x2, vias):
    """Horizontal Metal2 straps and the Via1 cuts that land on them.

    x1 and x2 are the default ends; a net may map to (y, x1, x2) for its own ends.
    """
    for net, place in nets_y.items():
        y, a, b = place if isinstance(place, tuple) else (place, x1, x2)
        xs = [x for x, vy, n in vias if n == net and abs(vy - y) < 1e-9]
        if not xs:
            continue
        drawer.box(tech.METAL2, a, y - STRAP_W / 2, b, y + STRAP_W / 2)
    cut = rule("V1.a") / 2
    for x, y, net in vias:
        drawer.box(tech.VIA1, x - cut, y - cut, x + cut, y + cut)


def jumper(drawer, x, ys):
    """Metal3 from the lowest to the highest strap at x, with a Via2 on each."""
    lo, hi = min(ys), max(ys)
    drawer.box(tech.METAL3, x - JUMPER_W / 2, lo - JUMPER_W / 2, x + JUMPER_W / 2, hi + JUMPER_W / 2)
    cut = rule("Vn.a") / 2
    for y in ys:
        drawer.box(tech.VIA2, x - cut, y - cut, x + cut, y + cut)
