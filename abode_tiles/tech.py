from dataclasses import dataclass

KIT = "ihp-sg13g2"
DBU = 0.001          # um per database unit
GRID = 0.005         # manufacturing grid, um
SIZE_GRID = 0.01     # device widths and lengths snap here


@dataclass(frozen=True)
class Layer:
    name: str
    layer: int
    datatype: int = 0


# LAYERS
ACTIV = Layer("Activ", 1)
GATPOLY = Layer("GatPoly", 5)
CONT = Layer("Cont", 6)
NSD = Layer("nSD", 7)
METAL1 = Layer("Metal1", 8)
PSD = Layer("pSD", 14)
VIA1 = Layer("Via1", 19)
METAL2 = Layer("Metal2", 10)
RES = Layer("RES", 24)
SALBLOCK = Layer("SalBlock", 28)
VIA2 = Layer("Via2", 29)
METAL3 = Layer("Metal3", 30)
NWELL = Layer("NWell", 31)
MIM = Layer("MIM", 36)
THICKGATEOX = Layer("ThickGateOx", 44)
VIA3 = Layer("Via3", 49)
METAL4 = Layer("Metal4", 50)
VIA4 = Layer("Via4", 66)
METAL5 = Layer("Metal5", 67)
EXTBLOCK = Layer("EXTBlock", 111)
TOPVIA1 = Layer("TopVia1", 125)
TOPMETAL1 = Layer("TopMetal1", 126)
POLYRES = Layer("PolyRes", 128)
VMIM = Layer("Vmim", 129)
TOPVIA2 = Layer("TopVia2", 133)
TOPMETAL2 = Layer("TopMetal2", 134)

PIN_DATATYPE = 2
LABEL_DATATYPE = 25

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = {METAL1: VIA1, METAL2: VIA2, METAL3: VIA3, METAL4: VIA4}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


def _rule(name, value, text):
    return Rule(name, value, text)


# RULES (SG13G2 layout rules, by rule name)
RULES = {r.name: r for r in [
    _rule("NW.a", 0.62, "min NWell width"),
    _rule("NW.b", 0.62, "min NWell space, same net"),
    _rule("NW.b1", 1.80, "min PWell width between NWell regions of different nets"),
    _rule("NW.c", 0.31, "min NWell enclosure of P+Activ"),
    _rule("NW.d", 0.31, "min NWell space to external N+Activ"),
    _rule("NW.e", 0.24, "min NWell enclosure of NWell tie in N+Activ"),
    _rule("NW.f", 0.24, "min NWell space to substrate tie in P+Activ"),
    _rule("Act.a", 0.15, "min Activ width"),
    _rule("Act.b", 0.21, "min Activ space"),
    _rule("Act.d", 0.122, "min Activ area, um2"),
    _rule("Gat.a", 0.13, "min GatPoly width"),
    _rule("Gat.b", 0.18, "min GatPoly space"),
    _rule("Gat.c", 0.18, "min GatPoly extension over Activ"),
    _rule("Gat.d", 0.07, "min GatPoly space to Activ"),
    _rule("Gat.e", 0.09, "min GatPoly area, um2"),
    _rule("pSD.a", 0.31, "min pSD width"),
    _rule("pSD.b", 0.31, "min pSD space"),
    _rule("pSD.c", 0.18, "min pSD enclosure of P+Activ in NWell"),
    _rule("pSD.c1", 0.03, "min pSD enclosure of P+Activ in PWell"),
    _rule("pSD.d", 0.18, "min pSD space to unrelated N+Activ in PWell"),
    _rule("pSD.d1", 0.03, "min pSD space to N+Activ in NWell"),
    _rule("pSD.i", 0.30, "min pSD enclosure of PFET gate"),
    _rule("pSD.j", 0.30, "min pSD space to NFET gate"),
    _rule("Cnt.a", 0.16, "Cont width"),
    _rule("Cnt.b", 0.18, "min Cont space"),
    _rule("Cnt.b1", 0.20, "min Cont space in arrays over 4 x 4"),
    _rule("Cnt.c", 0.07, "min Activ enclosure of Cont"),
    _rule("Cnt.d", 0.07, "min GatPoly enclosure of Cont"),
    _rule("Cnt.e", 0.14, "min Cont on GatPoly space to Activ"),
    _rule("Cnt.f", 0.11, "min Cont on Activ space to GatPoly"),
    _rule("Cnt.g1", 0.09, "min pSD space to Cont on nSD-Activ"),
    _rule("Cnt.g2", 0.09, "min pSD overlap of Cont on pSD-Activ"),
    _rule("M1.a", 0.16, "min Metal1 width"),
    _rule("M1.b", 0.18, "min Metal1 space"),
    _rule("M1.c1", 0.05, "min Metal1 endcap enclosure of Cont"),
    _rule("M1.d", 0.09, "min Metal1 area, um2"),
    _rule("M1.e", 0.22, "Metal1 space beside lines wider than 0.3 um over a run above 1 um"),
    _rule("M1.f", 0.60, "Metal1 space beside lines wider than 10 um over a run above 10 um"),
    _rule("V1.a", 0.19, "Via1 width"),
    _rule("V1.b", 0.22, "min Via1 space"),
    _rule("V1.c", 0.01, "min Metal1 enclosure of Via1"),
    _rule("V1.c1", 0.05, "min Metal1 endcap enclosure of Via1"),
    _rule("Mn.a", 0.20, "min Metal2 to Metal5 width"),
    _rule("Mn.b", 0.21, "min Metal2 to Metal5 space"),
    _rule("Mn.c", 0.005, "min MetalN enclosure of ViaN-1"),
    _rule("Mn.c1", 0.05, "min MetalN endcap enclosure of ViaN-1"),
    _rule("Mn.d", 0.144, "min Metal2 to Metal5 area, um2"),
    _rule("Mn.e", 0.24, "Metal2 to Metal5 space beside lines wider than 0.39 um over a run above 1 um"),
    _rule("Mn.f", 0.60, "Metal2 to Metal5 space beside lines wider than 10 um over a run above 10 um"),
    _rule("Vn.a", 0.19, "Via2 to Via4 width"),
    _rule("Vn.b", 0.22, "min Via2 to Via4 space"),
    _rule("Vn.c", 0.005, "min MetalN enclosure of ViaN"),
    _rule("Vn.c1", 0.05, "min MetalN endcap enclosure of ViaN"),
    _rule("TM2.bR", 5.0, "TopMetal2 space beside lines wider than 5 um over a run above 50 um"),
    _rule("Rhi.a", 0.50, "min rhigh width"),
    _rule("Rhi.c", 0.18, "min pSD and nSD enclosure of rhigh GatPoly"),
    _rule("Rhi.d", 0.20, "SalBlock space to Cont on rhigh, min and max"),
    _rule("Rhi.f", 0.50, "min SalBlock length on rhigh"),
    _rule("Sal.c", 0.20, "min SalBlock extension over GatPoly"),
    _rule("EXT.c", 0.31, "min EXTBlock space to pSD"),
    _rule("LU.a", 20.0, "max distance from P+Activ in NWell to an NWell tie"),
    _rule("LU.b", 20.0, "max distance from N+Activ in PWell to a substrate tie"),
    _rule("MIM.a", 1.14, "min MIM width"),
    _rule("MIM.b", 0.60, "min MIM space"),
    _rule("MIM.c", 0.60, "min Metal5 enclosure of MIM"),
    _rule("MIM.d", 0.36, "min MIM enclosure of TopVia1 and Vmim"),
    _rule("MIM.e", 0.60, "min TopMetal1 space to MIM"),
    _rule("MIM.f", 1.30, "min MIM area per MIM device, um2"),
    _rule("MIM.g", 5625.0, "max MIM area per MIM device, um2"),
    _rule("MIM.h", 1, "min TopVia1 or Vmim cuts over each MIM"),
    _rule("TV1.a", 0.42, "TopVia1 and Vmim width"),
    _rule("TV1.b", 0.42, "min TopVia1 space"),
    _rule("TV1.c", 0.10, "min Metal5 enclosure of TopVia1"),
    _rule("TV1.d", 0.42, "min TopMetal1 enclosure of TopVia1 and Vmim"),
    _rule("TM1.a", 1.64, "min TopMetal1 width"),
    _rule("TM1.b", 1.64, "min TopMetal1 space or notch"),
]}


def rule(name):
    """Value of a layout rule in um."""
    try:
        return RULES[name].value
    except KeyError:
        raise KeyError(f"no layout rule named {name!r}") from None


def check_kit(kit):
    if kit != KIT:
        raise ValueError(f"unknown kit {kit!r}: this library draws for {KIT} only")
    return kit


# WIDE-METAL SPACING
MN = [METAL2, METAL3, METAL4, METAL5]


@dataclass(frozen=True)
class WideRule:
    name: str
    metals: list
    wider_than: float
    run_above: float

    @property
    def space(self):
        return rule(self.name)


WIDE_RULES = [
    WideRule("M1.e", [METAL1], 0.30, 1.0),
    WideRule("M1.f", [METAL1], 10.0, 10.0),
    WideRule("Mn.e", MN, 0.39, 1.0),
    WideRule("Mn.f", MN, 10.0, 10.0),
    WideRule("TM2.bR", [TOPMETAL2], 5.0, 50.0),
]
