#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

from abode_tiles import sim
from abode_tiles.sizing import cells

KIT = "ihp-sg13g2"
REPO = Path(__file__).resolve().parents[2]
TABLE = REPO / "abode_tiles" / "sizing" / "device_table.csv"
RHIGH_TABLE = REPO / "abode_tiles" / "sizing" / "rhigh_table.csv"
COMMAND = "python benches/device_sweep/sweep.py"

# MOS CONDITIONS
# (MOS corner, temperature in C, VDD in V): the CI corners, the closure
# crossings that change one of the three, and tt at both temperature ends
CONDITIONS = [
    ("tt", 27, 0.80),
    ("ss", -40, 0.76),
    ("ff", 85, 0.84),
    ("ff", 85, 0.76),
    ("ss", -40, 0.80),
    ("ss", 85, 0.80),
    ("ff", -40, 0.80),
    ("ff", 85, 0.80),
    ("tt", -40, 0.80),
    ("tt", 85, 0.80),
]

# OPERATING POINTS
INPUT_W, INPUT_L, INPUT_ID = cells.INPUT_W_UM, cells.INPUT_L_UM, 3e-6
INPUT_DRAIN_V = 0.30
INPUT_GATE_V = [round(0.05 * k, 3) for k in range(9)]
SINKS = [(0.15, 1.0)]
SINK_VSG_V = [round(0.025 * k, 3) for k in range(21)]
MIRROR_ID = 3e-6
MIRROR_VDS = 0.15
OUTPUT_V = 0.40
NMOS_MIRROR = (cells.MIRROR["nmos"]["w"], cells.MIRROR["nmos"]["l"])
NMOS_CASCODE = (cells.MIRROR["nmos"]["cascode_w"], cells.MIRROR["nmos"]["cascode_l"])
PMOS_MIRROR = (cells.MIRROR["pmos"]["w"], cells.MIRROR["pmos"]["l"])
PMOS_CASCODE = (cells.MIRROR["pmos"]["cascode_w"], cells.MIRROR["pmos"]["cascode_l"])

COLUMNS = ["kit", "role", "device", "w_um", "l_um", "mos", "temp_c", "vdd_v",
           "vg_v", "vs_v", "vd_v", "vb_v", "id_a", "gm_s", "gmb_s", "gds_s",
           "ig_a", "cgg_f", "css_f"]
PARAMS = ["gm", "gmb", "gds", "cgg", "css"]


# DECK
def build_deck(mos, temp, vdd):
    lines = [f"device sweep {mos} {temp} C {vdd} V",
             *sim.corner_libraries(mos),
             f".temp {temp}",
             f"vdd vdd 0 {vdd}",
             f"vcm vcm 0 {vdd / 2}",
             f"vout out 0 {OUTPUT_V}"]
    probes = []

    # input device, gate level swept, source fed by the tail current
    lines.append(f"vind ind 0 {INPUT_DRAIN_V}")
    for k, vg in enumerate(INPUT_GATE_V):
        name = f"xin{k}"
        lines += [f"vgin{k} gin{k} 0 {vg}",
                  f"iin{k} 0 sin{k} {INPUT_ID}",
                  f"{name} ind gin{k} sin{k} vcm sg13_lv_pmos w={INPUT_W}u l={INPUT_L}u ng=1 m=1"]
        probes.append(dict(role="input", device="sg13_lv_pmos", w=INPUT_W, l=INPUT_L, inst=name,
                           vg=f"v(gin{k})", vs=f"v(sin{k})", vd="v(ind)", vb="v(vcm)",
                           id=f"{INPUT_ID}", ig=f"i(vgin{k})"))

    # diode-connected sink, source on the QFG node, well at VDD
    for w, l in SINKS:
        for k, vsg in enumerate(SINK_VSG_V):
            tag = f"{k}_{int(w * 100)}_{int(l * 100)}"
            name = f"xsk{tag}"
            lines += [f"vsk{tag} qsk{tag} 0 {vsg}",
                      f"{name} 0 0 qsk{tag} vdd sg13_lv_pmos w={w}u l={l}u ng=1 m=1"]
            probes.append(dict(role="sink", device="sg13_lv_pmos", w=w, l=l, inst=name,
                               vg="0", vs=f"v(qsk{tag})", vd="0", vb="v(vdd)",
                               id=f"-i(vsk{tag})", ig="0"))

    # NMOS mirror and cascode, gates from diode replicas
    mirror_w, mirror_l = NMOS_MIRROR
    cascode_w, cascode_l = NMOS_CASCODE
    lines += [f"inm 0 gnm {MIRROR_ID}",
              f"xnmd gnm gnm 0 0 sg13_lv_nmos w={mirror_w}u l={mirror_l}u ng=1 m=1",
              f"vnmd dnm 0 {MIRROR_VDS}",
              f"xnm dnm gnm 0 0 sg13_lv_nmos w={mirror_w}u l={mirror_l}u ng=1 m=1",
              f"vncr rnc 0 {MIRROR_VDS}",
              f"inc 0 gnc {MIRROR_ID}",
              f"xncd gnc gnc rnc 0 sg13_lv_nmos w={cascode_w}u l={cascode_l}u ng=1 m=1",
              f"incs snc 0 {MIRROR_ID}",
              f"xnc out gnc snc 0 sg13_lv_nmos w={cascode_w}u l={cascode_l}u ng=1 m=1"]
    probes.append(dict(role="nmos_mirror", device="sg13_lv_nmos", w=mirror_w, l=mirror_l, inst="xnm",
                       vg="v(gnm)", vs="0", vd="v(dnm)", vb="0", id="-i(vnmd)", ig="0"))
    probes.append(dict(role="nmos_cascode", device="sg13_lv_nmos", w=cascode_w, l=cascode_l, inst="xnc",
                       vg="v(gnc)", vs="v(snc)", vd="v(out)", vb="0", id=f"{MIRROR_ID}", ig="0"))

    # PMOS mirror and cascode, wells at VDD
    mirror_w, mirror_l = PMOS_MIRROR
    cascode_w, cascode_l = PMOS_CASCODE
    lines += [f"ipm gpm 0 {MIRROR_ID}",
              f"xpmd gpm gpm vdd vdd sg13_lv_pmos w={mirror_w}u l={mirror_l}u ng=1 m=1",
              f"vpmd dpm 0 {vdd - MIRROR_VDS}",
              f"xpm dpm gpm vdd vdd sg13_lv_pmos w={mirror_w}u l={mirror_l}u ng=1 m=1",
              f"vpcr rpc 0 {vdd - MIRROR_VDS}",
              f"ipc gpc 0 {MIRROR_ID}",
              f"xpcd gpc gpc rpc vdd sg13_lv_pmos w={cascode_w}u l={cascode_l}u ng=1 m=1",
              f"ipcs 0 spc {MIRROR_ID}",
              f"xpc out gpc spc vdd sg13_lv_pmos w={cascode_w}u l={cascode_l}u ng=1 m=1"]
    probes.append(dict(role="pmos_mirror", device="sg13_lv_pmos", w=mirror_w, l=mirror_l, inst="xpm",
                       vg="v(gpm)", vs="v(vdd)", vd="v(dpm)", vb="v(vdd)", id="i(vpmd)", ig="0"))
    probes.append(dict(role="pmos_cascode", device="sg13_lv_pmos", w=cascode_w, l=cascode_l, inst="xpc",
                       vg="v(gpc)", vs="v(spc)", vd="v(out)", vb="v(vdd)", id=f"{MIRROR_ID}", ig="0"))

    # CONTROL
    lines += [".control", "set num_threads=1", "op"]
    for n, probe in enumerate(probes):
        values = []
        for key in ("vg", "vs", "vd", "vb", "id", "ig"):
            lines.append(f"let p{n}_{key} = {probe[key]}")
            values.append(f"$&p{n}_{key}")
        model = f"n.{probe['inst']}.n{probe['device']}"
        for param in PARAMS:
            lines.append(f"let p{n}_{param} = @{model}[{param}]")
            values.append(f"$&p{n}_{param}")
        lines.append(f"echo \"row {n} " + " ".join(values) + "\"")
    lines += [".endc", ".end", ""]
    return "\n".join(lines), probes


def run_condition(run_dir, mos, temp, vdd):
    deck, probes = build_deck(mos, temp, vdd)
    stem = f"sweep_{mos}_{temp}_{int(round(vdd * 100))}".replace("-", "m")
    try:
        text = sim.run(run_dir, stem, deck, timeout=300)
        found = {int(key): values for key, values in sim.rows(text, run_dir / f"{stem}.log").items()}
        sim.missing(found, range(len(probes)), run_dir / f"{stem}.log")
    except sim.SimulationError as error:
        sys.exit(str(error))

    rows = []
    for n, probe in enumerate(probes):
        vg, vs, vd, vb, current, gate_current, gm, gmb, gds, cgg, css = found[n]
        rows.append([KIT, probe["role"], probe["device"], f"{probe['w']:g}", f"{probe['l']:g}",
                     mos, f"{temp:g}", f"{vdd:.2f}"]
                    + [f"{x:.6g}" for x in (vg, vs, vd, vb, current, abs(gm), abs(gmb), abs(gds),
                                            gate_current, abs(cgg), abs(css))])
    return rows


# RHIGH KIT VALUES
def rhigh_values():
    models = sim.ngspice_folder() / "models"
    corners = {}
    text = (models / "cornerRES.lib").read_text()
    for match in re.finditer(r"^\.LIB\s+res_(typ|wcs|bcs)\s*$(.*?)^\.ENDL", text, re.M | re.S | re.I):
        rsh = re.search(r"rsh_rhigh\s*=\s*([0-9.eE+-]+)", match.group(2))
        corners[match.group(1).lower()] = float(rsh.group(1))
    model = (models / "resistors_mod.lib").read_text()
    block = re.search(r"\.model\s+rmod_rhigh\s+r3_cmc(.*?)(?:^\s*$|^\.ends)", model, re.M | re.S)
    tc1 = float(re.search(r"\btc1\s*=\s*([0-9.eE+-]+)", block.group(1)).group(1))
    tc2 = float(re.search(r"\btc2\s*=\s*([0-9.eE+-]+)", block.group(1)).group(1))
    if set(corners) != {"typ", "wcs", "bcs"}:
        sys.exit(f"rhigh corners not found in cornerRES.lib: {sorted(corners)}")
    return [[KIT, name, f"{corners[name]:g}", f"{tc1:g}", f"{tc2:g}", "27"]
            for name in ("typ", "wcs", "bcs")]


def write_table(path, header, columns, rows):
    with open(path, "w") as out:
        for line in header:
            out.write(f"# {line}\n")
        out.write(",".join(columns) + "\n")
        for row in rows:
            out.write(",".join(row) + "\n")


def main():
    parser = argparse.ArgumentParser(description="Sweep the kit's MOS devices at the sizing operating points.")
    parser.add_argument("--run-dir", default="build/device_sweep", help="folder for decks and logs")
    parser.add_argument("--table-dir", default=str(TABLE.parent), help="folder for the two tables")
    args = parser.parse_args()

    try:
        sim.kit_root()
    except sim.SimulationError as error:
        sys.exit(str(error))
    run_dir = Path(args.run_dir).resolve()
    rows = []
    for mos, temp, vdd in CONDITIONS:
        rows += run_condition(run_dir, mos, temp, vdd)

    table_dir = Path(args.table_dir)
    table_dir.mkdir(parents=True, exist_ok=True)
    write_table(table_dir / TABLE.name, [
        f"Generated by `{COMMAND}` from the repository root with ngspice and $PDK_ROOT/{KIT}. Do not edit.",
        "Input rows: tail current fed into the source, bulk at VDD/2, drain held, gate level swept.",
        "Sink rows: diode-connected PMOS, gate and drain at VSS, well at VDD, source level swept.",
        "Units are SI. ig_a is the current leaving the gate terminal.",
    ], COLUMNS, rows)
    write_table(table_dir / RHIGH_TABLE.name, [
        f"Generated by `{COMMAND}` from $PDK_ROOT/{KIT}/libs.tech/ngspice/models. Do not edit.",
        "rsh from cornerRES.lib (res_typ, res_wcs, res_bcs), tc1 and tc2 from model rmod_rhigh in resistors_mod.lib.",
    ], ["kit", "corner", "rsh_ohm_sq", "tc1_per_k", "tc2_per_k2", "tnom_c"], rhigh_values())
    print(f"wrote {len(rows)} device rows and the rhigh values to {table_dir}")


if __name__ == "__main__":
    main()
