# Forward bias of the switch wells below vcm, set by the vbw generator against temperature.
# Cold needs the full 0.2 V to bring the PMOS on, hot needs almost none and must not get it,
# because the p+ to n-well junctions on every ladder node then draw nanoamperes.
COLD_C, HOT_C = -40.0, 85.0
COLD_OFFSET_V, HOT_OFFSET_V = 0.20, 0.05


def well_offset(temp_c):
    share = (min(max(temp_c, COLD_C), HOT_C) - COLD_C) / (HOT_C - COLD_C)
    return COLD_OFFSET_V + share * (HOT_OFFSET_V - COLD_OFFSET_V)


def vbw_level(vdd_v, temp_c):
    return vdd_v / 2 - well_offset(temp_c)
