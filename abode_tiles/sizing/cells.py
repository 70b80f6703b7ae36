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
    length = snap_size(l_um, "gate length")
    finger_w = snap_size(round(w / fingers, 6), "finger width")
    if abs(finger_w * fingers - w) > 1e-6:
        raise ValueError(f"{w} um does not split into {fingers} fingers on the 10 nm grid")
    return {"w": w, "l": length, "fingers": fingers, "finger_w": finger_w, "half_fingers": fingers // 2,
            "dummy_w": finger_w}


# CASCODE MIRRORS
# Candidates of the device sweep (mirror and cascode at 3 uA). They give 6 to 11 Mohm by
# Eq. 8, short of the 20 Mohm target, and are revisited when the transconductor is closed.
# The NMOS mirror is the ota's first-stage load; its mirror devices keep twice the width of the ota's
# M9 and M10 at twice their current, so the error and diode nodes sit together.
MIRROR = {
    "nmos": {"w": 16.0, "l": 2.0, "cascode_w": 4.0, "cascode_l": 1.0},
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


# MIM CAPACITORS
# cap_cmim in the kit's capacitors_mod.lib: CJ = cap_carea (1.5 fF/um2 at typ) and CJSW = 40 aF/um.
CMIM_AREA_FF_UM2 = 1.5
CMIM_PERIMETER_FF_UM = 0.04
CMIM_MAX_AREA_UM2 = 5625.0      # MIM.g
CMIM_MIN_AREA_UM2 = 1.30        # MIM.f
CMIM_MIN_SIDE_UM = 1.14         # MIM.a

BIQUAD_C_FF = 20000.0           # C1 and C2 of the biquad
BIQUAD_UNITS = 16               # units per capacitor
BIQUAD_ROWS = 4
CIN_FF = 100.0                  # QFG input capacitor of the transconductor
MILLER_FF = 2000.0              # set-loop compensation of the transconductor


def cmim_capacitance(w_um, l_um):
    """Typical cap_cmim value in fF from the kit's area and perimeter figures."""
    return CMIM_AREA_FF_UM2 * w_um * l_um + CMIM_PERIMETER_FF_UM * 2 * (w_um + l_um)


def cmim_side(c_ff):
    """Side of the square unit closest to c_ff, on the 10 nm grid."""
    if not isinstance(c_ff, (int, float)) or isinstance(c_ff, bool) or not c_ff > 0:
        raise ValueError(f"capacitance must be a positive number of fF, got {c_ff!r}")
    a, b = CMIM_AREA_FF_UM2, 4 * CMIM_PERIMETER_FF_UM
    exact = (-b + (b * b + 4 * a * c_ff) ** 0.5) / (2 * a)
    below = round(int(exact * 100) / 100, 2)
    candidates = [below, round(below + 0.01, 2)]
    return min(candidates, key=lambda side: abs(cmim_capacitance(side, side) - c_ff))


def cmim_unit(w_um, l_um=None):
    """One cap_cmim unit: sizes on the 10 nm grid, within MIM.a, MIM.f and MIM.g."""
    w = snap_size(w_um, "MIM width")
    length = snap_size(w_um if l_um is None else l_um, "MIM length")
    if min(w, length) + 1e-9 < CMIM_MIN_SIDE_UM:
        raise ValueError(f"MIM side {min(w, length)} um is below MIM.a ({CMIM_MIN_SIDE_UM} um)")
    area = round(w * length, 6)
    if area + 1e-9 < CMIM_MIN_AREA_UM2:
        raise ValueError(f"MIM area {area} um2 is below MIM.f ({CMIM_MIN_AREA_UM2} um2)")
    if area > CMIM_MAX_AREA_UM2 + 1e-9:
        raise ValueError(f"MIM area {area} um2 ({w} x {length} um) is above MIM.g ({CMIM_MAX_AREA_UM2} um2): "
                         "split it into units")
    return {"w": w, "l": length, "area": area, "c_ff": cmim_capacitance(w, length)}


def cmim_array(c_ff=BIQUAD_C_FF, units=BIQUAD_UNITS, rows=BIQUAD_ROWS):
    """Two equal capacitors of units each, ABBA columns of rows units, one ring of dummy units."""
    if not isinstance(units, int) or not isinstance(rows, int) or units < 1 or rows < 1 or units % rows:
        raise ValueError(f"{units!r} units per capacitor do not fill columns of {rows!r} units")
    columns = 2 * units // rows
    if columns % 4:
        raise ValueError(f"ABBA columns need a multiple of 4 columns, {units} units in {rows} rows give {columns}")
    unit = cmim_unit(cmim_side(c_ff / units))
    return {"unit": unit, "units": units, "rows": rows, "columns": columns, "c_ff": units * unit["c_ff"]}


def cmim_single(c_ff=CIN_FF):
    """One square unit for c_ff."""
    return {"unit": cmim_unit(cmim_side(c_ff)), "units": 1}


# QFG BIAS
# The sink carries only gate current: a PMOS with its gate on vss and source, drain and its own well on
# the QFG. Its tunnelling tracks the input device's over corners and temperature (QFG study note).
QFG_SINK = {"kind": "pmos", "connection": "channel", "well": "source", "w": 24.0, "l": 0.13, "fingers": 4,
            "stack": 1, "bottom": "vss"}
# The wake switch's well follows its gate: tied low it lowers the threshold, tied to VDD it leaves the
# switch fully off. Cold, it still stops tens of mV short of vq and cannot lift a gate from near vss.
QFG_SWITCH = {"kind": "pmos", "well": "gate", "w": 1.0, "l": 0.13, "to": "vq"}
QFG_INVERTER = {"pmos_w": 0.3, "pmos_l": 0.13, "nmos_w": 0.3, "nmos_l": 0.13}


def qfg_bias(sink=None, switch=None, inverter=None):
    """Sink stack, wake switch and its inverter for one QFG node, sizes on the 10 nm grid."""
    plan = {"sink": dict(QFG_SINK, **(sink or {})), "switch": dict(QFG_SWITCH, **(switch or {})),
            "inverter": dict(QFG_INVERTER, **(inverter or {}))}
    for group in plan.values():
        for key, value in group.items():
            if key in ("w", "l") or key.endswith(("_w", "_l")):
                group[key] = snap_size(value, f"qfg_bias {key}")
    return plan


# TRANSCONDUCTOR
# Plain kit devices of the ota around its primitives. Currents follow the bias diode M8 (1 uA from ibias through
# M13 and M7): each tail is TAIL_RATIO and each output source OUTPUT_RATIO copies of it.
OTA_BIAS_A = 1e-6
OTA_TAIL_RATIO = 6
OTA_OUTPUT_RATIO = 3
OTA_DEVICES = {
    "bias_n": {"kind": "nmos", "w": 2.0, "l": 2.0, "fingers": 1},            # M13, M7 and the vcp sink M16
    "bias_p": {"kind": "pmos", "w": 4.0, "l": 2.0, "fingers": 1},            # M8 and the vcn source M14
    "tail": {"kind": "pmos", "w": 24.0, "l": 2.0, "fingers": 12},             # M5, M6
    "source": {"kind": "pmos", "w": 12.0, "l": 2.0, "fingers": 6},            # M11, M12
    "source_cascode": {"kind": "pmos", "w": 24.0, "l": 4.0, "fingers": 12},  # M11c, M12c
    "sink": {"kind": "nmos", "w": 8.0, "l": 2.0, "fingers": 4},              # M9, M10, gates on the error node
    "set_cascode": {"kind": "nmos", "w": 8.0, "l": 2.0, "fingers": 4},       # M9c, inside the set loop
    "sink_cascode": {"kind": "nmos", "w": 24.0, "l": 6.0, "fingers": 12},    # M10c
    "cascode_bias_n": {"kind": "nmos", "w": 0.5, "l": 6.0, "fingers": 1},    # diode that sets vcn
    "cascode_bias_p": {"kind": "pmos", "w": 0.5, "l": 3.0, "fingers": 1},    # diode that sets vcp
}
OTA_COMPENSATION_UNITS = 1      # cmim_0p1 units from the error node to vss
# Nulling resistor in series with the Miller capacitor (cmim_2p) from setf to the error node
OTA_NULLING = {"w": 1.0, "l": 13.0}


def ota(devices=None, compensation_units=OTA_COMPENSATION_UNITS, nulling=None):
    """Plain devices of the transconductor, sizes on the 10 nm grid, and its compensation."""
    plan = {name: dict(device) for name, device in OTA_DEVICES.items()}
    for name, change in (devices or {}).items():
        if name not in plan:
            raise ValueError(f"ota has no device group {name!r}")
        plan[name].update(change)
    for name, device in plan.items():
        if device["kind"] not in ("nmos", "pmos"):
            raise ValueError(f"ota device {name} must be nmos or pmos, got {device['kind']!r}")
        if not isinstance(device["fingers"], int) or device["fingers"] < 1:
            raise ValueError(f"ota device {name} needs a whole number of fingers, got {device['fingers']!r}")
        device["w"] = snap_size(device["w"], f"ota {name} width")
        device["l"] = snap_size(device["l"], f"ota {name} length")
        device["model"] = f"sg13_lv_{device['kind']}"
    if not isinstance(compensation_units, int) or compensation_units < 0:
        raise ValueError(f"compensation needs a whole number of units, got {compensation_units!r}")
    nulling = dict(OTA_NULLING, **(nulling or {}))
    nulling = {key: snap_size(value, f"ota nulling resistor {key}") for key, value in nulling.items()}
    return {"devices": plan, "compensation_units": compensation_units, "nulling": nulling}


def ota_device(group, devices=None):
    """One device group of the transconductor as a finger row: its sizes and the width of each finger."""
    plan = ota(devices)["devices"]
    if group not in plan:
        raise ValueError(f"ota has no device group {group!r}")
    device = dict(plan[group])
    finger_w = snap_size(round(device["w"] / device["fingers"], 6), f"ota {group} finger width")
    if abs(finger_w * device["fingers"] - device["w"]) > 1e-6:
        raise ValueError(f"ota {group} width {device['w']} um does not split into {device['fingers']} fingers "
                         "on the 10 nm grid")
    device["finger_w"] = finger_w
    return device
