import argparse

from .biquad import biquad_lines as measured_biquad_lines
from .corners import ALL_CASES
from .equations import biquad_f0_hz, biquad_q, cascode_rout_ohm, effective_gm_s, lossy_biquad
from .ladder import INVERSE_GM_OHM, check_range, master_taps, range_ok, slave_taps, step_ratio, worst_case
from .qfg import MAX_CORNER_HZ, MIN_TAIL_VSD_V, qfg_point
from .tables import load_device_table, load_rhigh_table

RSET_OHM = 265e3
C_F = 20e-12
GM_LOOP_S = 70e-6
ROUT_OHM = (2e6, 20e6)


# BIQUAD
def biquad_lines():
    ideal = 1 / RSET_OHM
    lines = ["BIQUAD (C1 = C2 = 20 pF, Rset1 = Rset2 = 265 kohm)",
             f"  Gm = 1/Rset:            f0 = {biquad_f0_hz(ideal, ideal, C_F, C_F) / 1e3:.2f} kHz, "
             f"Q = {biquad_q(ideal, ideal, C_F, C_F):.3f}"]
    real = effective_gm_s(GM_LOOP_S, RSET_OHM)
    lines.append(f"  Gm = 1/(1/gm + Rset), gm = {GM_LOOP_S * 1e6:.0f} uS: f0 = "
                 f"{biquad_f0_hz(real, real, C_F, C_F) / 1e3:.2f} kHz, Q = {biquad_q(real, real, C_F, C_F):.3f}")
    reference = lossy_biquad(ideal, ideal, C_F, C_F)
    for rout in ROUT_OHM:
        lossy = lossy_biquad(ideal, ideal, C_F, C_F, 1 / rout, 1 / rout)
        _, s1, s0 = lossy.normalised(ideal / C_F)
        lines.append(f"  Gm = 1/Rset, Rout = {rout / 1e6:.0f} Mohm: s^2 + {s1:.4f} s + {s0:.4f}, "
                     f"Q = {lossy.q:.3f}, f0 = {lossy.f0_hz / 1e3:.2f} kHz "
                     f"({100 * (lossy.f0_hz / reference.f0_hz - 1):+.1f}%)")
    return lines


# LADDER
def ladder_lines():
    lines = []
    rhigh = load_rhigh_table()
    lines.append("RHIGH (kit values)")
    for corner, row in rhigh.items():
        lines.append(f"  {corner}: {row.rsh_ohm_sq:g} ohm/sq at {row.tnom_c:g} C, "
                     f"{row.sheet_ohm_sq(-40):.0f} at -40 C, {row.sheet_ohm_sq(85):.0f} at 85 C, "
                     f"tc1 = {row.tc1_per_k * 1e6:g} ppm/K, tc2 = {row.tc2_per_k2 * 1e6:g} ppm/K2")
    for name, table in (("slave", slave_taps()), ("master", master_taps())):
        results = check_range(table, rhigh=rhigh)
        lines.append(f"LADDER {name}: {len(table)} taps, {table[0]:.1f} to {table[-1]:.1f} squares, "
                     f"step {100 * (step_ratio(table) - 1):.2f}%, 1/gm {INVERSE_GM_OHM[0] / 1e3:g} to "
                     f"{INVERSE_GM_OHM[1] / 1e3:g} kohm")
        lines.append(f"  {'case':22s} {'ohm/sq':>7s} {'C pF':>6s} {'squares':>15s} {'low':>6s} {'high':>6s}")
        for result in results:
            lines.append(f"  {result.name:22s} {result.sheet_ohm_sq:7.1f} {result.capacitance_f * 1e12:6.2f} "
                         f"{result.least_squares:7.1f} {result.greatest_squares:7.1f} "
                         f"{result.low_margin_steps:6.2f} {result.high_margin_steps:6.2f}"
                         f"{'' if result.ok else '  FAIL'}")
        worst = worst_case(results)
        lines.append(f"  range check {'passes' if range_ok(results) else 'FAILS'}, least margin "
                     f"{worst.margin_steps:.2f} steps at {worst.name}")
    return lines


# DEVICES
def device_lines():
    table = load_device_table()
    lines = ["INPUT DEVICE 10/0.3 um at 3 uA, QFG at the balance of its gate current against a 0.15/1 um sink",
             f"  {'case':22s} {'QFG V':>6s} {'Ig pA':>6s} {'corner':>7s} {'VSG V':>6s} {'tail V':>6s} "
             f"{'gm uS':>6s} {'gm/Id':>6s} {'gmb/gm':>6s} {'k':>5s} {'gmBDQFG':>7s}"]
    for case in ALL_CASES:
        point = qfg_point(table, case)
        flags = []
        if point.corner_hz >= MAX_CORNER_HZ:
            flags.append("corner")
        if point.tail_vsd_v < MIN_TAIL_VSD_V:
            flags.append("tail")
        lines.append(f"  {case.name:22s} {point.qfg_v:6.3f} {point.ig_a * 1e12:6.2f} {point.corner_hz:5.0f}Hz "
                     f"{point.vsg_v:6.3f} {point.tail_vsd_v:6.3f} {point.gm_s * 1e6:6.1f} {point.gm_over_id:6.1f} "
                     f"{point.gmb_s / point.gm_s:6.3f} {point.coupling:5.3f} {point.bdqfg_gm_s * 1e6:7.1f}"
                     + (f"  FAIL {' '.join(flags)}" if flags else ""))

    sizes = {row.role: f"{row.w_um:g}/{row.l_um:g}" for row in table.rows}
    lines.append(f"OUTPUT CASCODES at 3 uA, Eq. 8 (NMOS {sizes['nmos_mirror']} with {sizes['nmos_cascode']} "
                 f"cascode, PMOS {sizes['pmos_mirror']} with {sizes['pmos_cascode']} cascode)")
    seen = set()
    for case in ALL_CASES:
        key = (case.mos, case.temp_c, case.vdd_v)
        if key in seen:
            continue
        seen.add(key)
        rows = {role: table.one(role, *key) for role in ("nmos_mirror", "nmos_cascode", "pmos_mirror", "pmos_cascode")}
        rout = cascode_rout_ohm(rows["nmos_mirror"].gds_s, rows["nmos_cascode"].gds_s,
                                rows["nmos_cascode"].gm_s, rows["nmos_cascode"].gmb_s,
                                rows["pmos_mirror"].gds_s, rows["pmos_cascode"].gds_s,
                                rows["pmos_cascode"].gm_s, rows["pmos_cascode"].gmb_s)
        lines.append(f"  {case.mos} {case.temp_c:g} C {case.vdd_v:.2f} V: Rout = {rout / 1e6:.1f} Mohm, "
                     f"mirror currents {rows['nmos_mirror'].id_a * 1e6:.2f} uA (NMOS), "
                     f"{rows['pmos_mirror'].id_a * 1e6:.2f} uA (PMOS)")
    return lines


def report_lines():
    return biquad_lines() + [""] + measured_biquad_lines() + [""] + ladder_lines() + [""] + device_lines()


def main(argv=None):
    argparse.ArgumentParser(description="Print the sizing figures of the filter tile.").parse_args(argv)
    print("\n".join(report_lines()))


if __name__ == "__main__":
    main()
