"""Sizes that the schematics and layouts of the primitives read."""

from ..devices import snap_size

# INPUT PAIR
# Trial input device of the plan's transconductor section (10/0.3 um at 3 uA), until the
# QFG study picks the final size.
INPUT_W_UM = 10.0
INPUT_L_UM = 0.3
INPUT_FINGERS = 4           # per device, split over the two halves of the ABBA row


def pair_cc(w_um=INPUT_W_UM, l_um=INPUT_L_UM, fingers=INPUT_FINGERS):
    """Finger plan of the common-centroid input pair: two halves per device, an even count in each."""
    if not isinstance(fingers, int) or fingers < 4 or fingers % 4:
        raise ValueError(f"pair_cc needs a multiple of 4 fingers per device, got {fingers!r}")
    w = snap_size(w_um, "device width")
    l = snap_size(l_um, "gate length")
    finger_w = snap_size(round(w / fingers, 6), "finger width")
    if abs(finger_w * fingers - w) > 1e-6:
        raise ValueError(f"{w} um does not split into {fingers} fingers on the 10 nm grid")
    return {"w": w, "l": l, "fingers": fingers, "finger_w": finger_w, "half_fingers": fingers // 2,
            "dummy_w": finger_w}


# CASCODE MIRRORS
# Candidates of the device sweep (mirror and cascode at 3 uA). They give 6 to 11 Mohm by
# Eq. 8, short of the 20 Mohm target, and are revisited when the transconductor is closed.
MIRROR = {
    "nmos": {"w": 4.0, "l": 2.0, "cascode_w": 4.0, "cascode_l": 1.0},
    "pmos": {"w": 8.0, "l": 2.0, "cascode_w": 8.0, "cascode_l": 1.0},
}
MIRROR_UNITS_IN = 2         # input device units, two fingers each, placed symmetrically


def mirror_cas(kind, ratio=1):
    """Unit plan of a cascode mirror with ratio output units per input unit."""
    if kind not in MIRROR:
        raise ValueError(f"mirror kind must be nmos or pmos, got {kind!r}")
    if not isinstance(ratio, int) or isinstance(ratio, bool) or not 1 <= ratio <= 8:
        raise ValueError(f"mirror ratio must be a whole number from 1 to 8, got {ratio!r}")
    sizes = MIRROR[kind]
    fingers = 2 * MIRROR_UNITS_IN
    plan = {"kind": kind, "ratio": ratio, "units_in": MIRROR_UNITS_IN, "units_out": MIRROR_UNITS_IN * ratio}
    for name, w_key, l_key in (("mirror", "w", "l"), ("cascode", "cascode_w", "cascode_l")):
        w = snap_size(sizes[w_key], f"{name} width")
        finger_w = snap_size(round(w / fingers, 6), f"{name} finger width")
        if abs(finger_w * fingers - w) > 1e-6:
            raise ValueError(f"{name} width {w} um does not split into {fingers} fingers on the 10 nm grid")
        plan[name] = {"w": w, "l": snap_size(sizes[l_key], f"{name} length"), "finger_w": finger_w}
    return plan
