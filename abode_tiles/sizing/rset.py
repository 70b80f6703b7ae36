from ..devices import snap_size
from . import ladder

STRIP_W_UM = 1.0            # rhigh strip width
BASE_STRIPS = 16            # strips in series from ref to the first tap
GROUPS = 8                  # second mux level
PER_GROUP = 8               # first mux level
RHIGH_TYP_OHM_SQ = 1360.0

# The kit's rhigh adds rzspec/w (80 ohm um) at each end of every strip. Strip lengths are
# shortened by that much at the typical sheet resistance, so the taps keep their squares at tt.
RHIGH_END_OHM_UM = 80.0

# Tap and group switches: single NMOS devices, body on vss (ladder note).
SWITCH = {"kind": "nmos", "w": 1.0, "l": 0.13, "fingers": 1}
GROUP_SWITCH = {"kind": "nmos", "w": 2.0, "l": 0.13, "fingers": 1}

# Closed select level; open is 0 V. The selects come from a charge pump above VDD, because at
# 0.76 V and -40 C a gate at VDD leaves the switches in weak inversion. 1.1 V keeps 0.1 V of
# margin to the 1.2 V rating of the sg13_lv devices.
SELECT_HIGH_V = 1.1
SWITCH_KINDS = ("nmos", "pmos", "tg")


def end_squares(width_um=STRIP_W_UM):
    return RHIGH_END_OHM_UM / width_um / RHIGH_TYP_OHM_SQ


def body_length_um(squares, width_um=STRIP_W_UM):
    """Drawn body length of one strip carrying squares between its two contact heads."""
    body = squares - 2 * end_squares(width_um)
    if body <= 0:
        raise ValueError(f"{squares:.3f} squares are less than the strip's own end resistance")
    return snap_size(round(ladder.rhigh_length_um(body, width_um), 2), "rhigh body length")


def _switch(spec, name):
    if spec["kind"] not in SWITCH_KINDS:
        raise ValueError(f"{name} kind must be one of {', '.join(SWITCH_KINDS)}, got {spec['kind']!r}")
    fingers = spec["fingers"]
    if not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"{name} needs a whole number of fingers, got {fingers!r}")
    w = snap_size(spec["w"], f"{name} width")
    finger_w = snap_size(round(w / fingers, 6), f"{name} finger width")
    if abs(finger_w * fingers - w) > 1e-6:
        raise ValueError(f"{name} width {w} um does not split into {fingers} fingers on the 10 nm grid")
    if spec["kind"] != "nmos" and spec.get("well") not in ("vdd", "vbw"):
        raise ValueError(f"{name} well must be vdd or vbw, got {spec.get('well')!r}")
    return {**spec, "w": w, "l": snap_size(spec["l"], f"{name} length"), "finger_w": finger_w}


def rset_ladder(variant="slave", switch=None, group_switch=None):
    """Taps, strip lengths and switch sizes of the slave ladder or the master's, offset half a step."""
    if variant == "slave":
        taps = ladder.slave_taps()
    elif variant == "master":
        taps = ladder.master_taps()
    else:
        raise ValueError(f"ladder variant must be slave or master, got {variant!r}")
    if len(taps) != GROUPS * PER_GROUP:
        raise ValueError(f"{len(taps)} taps do not fill {GROUPS} groups of {PER_GROUP}")
    segments = ladder.segment_squares(taps)
    base = [body_length_um(segments[0] / BASE_STRIPS)] * BASE_STRIPS
    strips = [body_length_um(squares) for squares in segments[1:]]
    return {
        "variant": variant,
        "taps_squares": taps,
        "width": STRIP_W_UM,
        "base": base,
        "strips": strips,
        "groups": GROUPS,
        "per_group": PER_GROUP,
        "switch": _switch(switch or SWITCH, "tap switch"),
        "group_switch": _switch(group_switch or GROUP_SWITCH, "group switch"),
    }


def tap_of(group, select):
    """Tap reached with group switch group and tap switch select closed."""
    if not (0 <= group < GROUPS and 0 <= select < PER_GROUP):
        raise ValueError(f"no tap at group {group}, select {select}")
    return group * PER_GROUP + select


def ports(sizes):
    """ref, the force and sense outputs, the select gates, the PMOS well nets and vss."""
    specs = (sizes["switch"], sizes["group_switch"])
    names = ["ref", "setf", "sets"]
    names += [f"gl{j}" for j in range(sizes["per_group"])] + [f"gh{g}" for g in range(sizes["groups"])]
    if any(spec["kind"] == "tg" for spec in specs):
        names += [f"gl{j}b" for j in range(sizes["per_group"])] + [f"gh{g}b" for g in range(sizes["groups"])]
    wells = {spec["well"] for spec in specs if spec["kind"] != "nmos"}
    names += [well for well in ("vbw", "vdd") if well in wells]
    return names + ["vss"]
