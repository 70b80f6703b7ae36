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
