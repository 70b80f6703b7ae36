#!/usr/bin/env python3
import sys
import math
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from abode_tiles import sim
from abode_tiles.sizing.corners import Case, case_by_name

SINK = "XMS1 qfg vss qfg qfg sg13_lv_pmos w=24u l=0.13u ng=4 m=1"
INV = ["XMIP wakeb wake vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1",
       "XMIN wakeb wake vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1"]


def P(w, l, g="wakeb", b="wakeb", d="qfg", s="vq", name="XMW"):
    return f"{name} {d} {g} {s} {b} sg13_lv_pmos w={w}u l={l}u ng=1 m=1"


def N(w, l, g="wake", d="qfg", s="vq", name="XMN", b="vss"):
    return f"{name} {d} {g} {s} {b} sg13_lv_nmos w={w}u l={l}u ng=1 m=1"


def STACK(k, w, l):
    nodes = ["qfg"] + [f"m{i}" for i in range(1, k)] + ["vq"]
    return [N(w, l, d=a, s=b, name=f"XMN{i + 1}") for i, (a, b) in enumerate(zip(nodes, nodes[1:]))]


CANDIDATES = {
    "p1_wellgate": [P(1, 0.13)] + INV,                       # today
    "p1_wellvq": [P(1, 0.13, b="vq")] + INV,
    "p1_wellqfg": [P(1, 0.13, b="qfg")] + INV,
    "n015_1": [N(0.15, 1)],
    "n015_05": [N(0.15, 0.5)],
    "n03_1": [N(0.3, 1)],
    "n015_2": [N(0.15, 2)],
    "n015_1x2": [N(0.15, 1, s="m", name="XMN1"), N(0.15, 1, d="m", name="XMN2")],
    "tg_n015_1_p1vq": [N(0.15, 1), P(1, 0.13, b="vq")] + INV,
    "tg_n015_1_p03vq": [N(0.15, 1), P(0.3, 0.13, b="vq")] + INV,
    "n02_013": [N(0.2, 0.13)],
    "n02_013x2": STACK(2, 0.2, 0.13),
    "n02_013x3": STACK(3, 0.2, 0.13),
    "n02_013x4": STACK(4, 0.2, 0.13),
    "n03_013x3": STACK(3, 0.3, 0.13),
    "n03_013x5": STACK(5, 0.3, 0.13),
    "n03_013x4": STACK(4, 0.3, 0.13),
    "tg_n02x3_p015vq": STACK(3, 0.2, 0.13) + [P(0.15, 0.13, b="vq")] + INV,
}

EXTRA = {"ss_hot_0v76": Case("ss_hot_0v76", "ss", "wcs", "wcs", 85, 0.76)}
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_hot_0v76", "ss_passive_bcs_hot", "ff_hot_0v76"]


def corner(name):
    return EXTRA[name] if name in EXTRA else case_by_name(name)


def subckt(name, body):
    return "\n".join([f".subckt {name} qfg wake vq vdd vss", SINK, *body, f".ends {name}"])


def stage(tag, bias, vq, wake, node=None, cs="1"):
    """Input device on node qfg{tag} with its own tail and held drain; node: a source that holds the QFG."""
    q = f"qfg{tag}"
    lines = [f"ITAIL{tag} vdd s{tag} 3u",
             f"CCS{tag} s{tag} 0 {cs}",
             f"VDR{tag} d{tag} 0 0.3",
             f"XM1{tag} d{tag} {q} s{tag} in sg13_lv_pmos w=10u l=0.3u ng=4 m=1",
             f"XC1{tag} {q} in cap_cmim w=8.11u l=8.11u",
             f"XB{tag} {q} {wake} {vq} vdd 0 {bias}"]
    if node:
        lines.append(f"VX{tag} {q} 0 dc 0.2 ac 0")
    return lines


def head(case, body, title, options):
    return [f"{title} {case.name}",
            *sim.corner_libraries(mos=case.mos, cap=case.cap),
            f".temp {case.temp_c:g}",
            f".options {options}",
            subckt("cand", body), subckt("sinkonly", []),
            f"VDD vdd 0 {case.vdd_v}", f"VIN in 0 dc {case.vdd_v / 2:g}"]


def dc_deck(case, body):
    """Balances by sweeping held QFG copies: a sink alone, b vq following the QFG, c vq at 0; then the node
    slope and Ctot of b with vq fixed at its balance."""
    nodesets = " ".join(f"v(s{t})={0.2 + 0.45 * case.vdd_v / 0.8:.3f}" for t in "abc")
    L = head(case, body, "wake switch dc", "abstol=1e-16 gmin=1e-15 reltol=1e-4 itl1=20000") + [
         "VW0 w0 0 0", "EQB vqb 0 qfgb 0 1", "VQF vqf 0 0.2", "VQC vqc 0 0",
         *stage("a", "sinkonly", "vqc", "w0", node=True),
         *stage("b", "cand", "vqb", "w0", node=True),
         *stage("c", "cand", "vqc", "w0", node=True),
         *stage("f", "cand", "vqf", "w0", node=True),
         f".nodeset {nodesets}",
         ".control", "set num_threads=1",
         "dc VXa -0.15 0.5 0.001",
         "meas dc bala when i(VXa)=0", "echo \"bal_sink_v = $&bala\"", "set la = $&bala",
         "dc VXb -0.15 0.5 0.001",
         "meas dc balb when i(VXb)=0", "echo \"bal_vq_v = $&balb\"", "set lb = $&balb",
         "dc VXc -0.15 0.5 0.001",
         "meas dc balc when i(VXc)=0", "echo \"bal_vq0_v = $&balc\"", "set lc = $&balc",
         # slope and Ctot at the balance, vq fixed there (f), and sink alone (a) for reference
         "alter VQF dc = $lb", "alter VXf dc = $lb", "alter VXa dc = $la", "alter VXc dc = $lc",
         "op",
         "let ta = v(vdd) - v(sa)", "let tf = v(vdd) - v(sf)", "let tc = v(vdd) - v(sc)",
         "echo \"tail_sink_v = $&ta\"", "echo \"tail_vq_v = $&tf\"", "echo \"tail_vq0_v = $&tc\"",
         "let iga = i(VDRa)", "echo \"id_check_a = $&iga\"",
         "alter @VXa[acmag] = 1", "alter @VXf[acmag] = 1", "alter @VXc[acmag] = 1",
         "ac dec 10 0.01 30k",
         "let n = length(frequency) - 1",
         "let ya = -i(VXa)", "let yf = -i(VXf)", "let yc = -i(VXc)",
         "let ga = real(ya[0])", "let gf = real(yf[0])", "let gc = real(yc[0])",
         "let ca = imag(ya[n])/(2*pi*frequency[n])", "let cf = imag(yf[n])/(2*pi*frequency[n])",
         "let cc = imag(yc[n])/(2*pi*frequency[n])",
         "let fa = ga/(2*pi*ca)", "let ff = gf/(2*pi*cf)", "let fc = gc/(2*pi*cc)",
         "echo \"fc_sink_hz = $&fa\"", "echo \"fc_vq_hz = $&ff\"", "echo \"fc_vq0_hz = $&fc\"",
         "echo \"ctot_f = $&cf\"", "echo \"ctot_sink_f = $&ca\"", "echo \"g_sink_s = $&ga\"",
         "echo \"g_vq_s = $&gf\"",
         "echo \"done = 1\"", ".endc", ".end", ""]
    return "\n".join(L)


def tran_deck(case, body, vq, wake_s=60e-6, edge_s=1e-6, reltol=1e-4, step=20e-9, start_hi=0.35,
              abstol=1e-14):
    vdd = case.vdd_v
    stop = wake_s + edge_s + 20e-6
    s0 = 0.2 + 0.45 * vdd / 0.8
    L = head(case, body, "wake switch tran",
             f"abstol={abstol:g} gmin=1e-15 reltol={reltol:g} method=gear itl1=20000") + [
         f"VWT wt 0 pwl(0 {vdd} {wake_s:g} {vdd} {wake_s + edge_s:g} 0)",
         f"VQT vqt 0 {vq:.6f}",
         *stage("d", "cand", "vqt", "wt", cs="1e-15"),
         *stage("e", "cand", "vqt", "wt", cs="1e-15"),
         f".ic v(qfgd)={start_hi:g} v(qfge)=0 v(sd)={start_hi + 0.43:.3f} v(se)={0.43:.3f}",
         ".control", "set num_threads=1",
         f"tran 0.1u {stop:g} 0 {step:g}",
         "meas tran d50 find v(qfgd) at=50u", "meas tran e50 find v(qfge) at=50u",
         "meas tran d30 find v(qfgd) at=30u", "meas tran e30 find v(qfge) at=30u",
         f"meas tran d60 find v(qfgd) at={wake_s - 0.5e-6:g}", f"meas tran e60 find v(qfge) at={wake_s - 0.5e-6:g}",
         f"meas tran d65 find v(qfgd) at={wake_s + edge_s + 4e-6:g}",
         f"meas tran d80 find v(qfgd) at={stop - 0.5e-6:g}",
         f"let err_hi_50 = d50 - {vq:.6f}", f"let err_lo_50 = e50 - {vq:.6f}",
         f"let err_hi_30 = d30 - {vq:.6f}", f"let err_lo_30 = e30 - {vq:.6f}",
         f"let err_hi_60 = d60 - {vq:.6f}", f"let err_lo_60 = e60 - {vq:.6f}",
         "let step = d65 - d60", "let drift15 = d80 - d65",
         *[f"echo \"{v} = $&{v}\"" for v in ("err_hi_30", "err_lo_30", "err_hi_50", "err_lo_50",
                                              "err_hi_60", "err_lo_60", "step", "drift15")],
         "wrdata tran.txt v(qfgd) v(qfge)",
         "echo \"done = 1\"", ".endc", ".end", ""]
    return "\n".join(L)


def ngrun(folder, stem, text, need):
    out = sim.run(folder, stem, text, timeout=3600)
    log = Path(folder) / f"{stem}.log"
    found = sim.figures(out, log)
    if stem != "dc" and "Transient op" in log.read_text():
        raise sim.SimulationError(f"{log}: transient op fallback")
    sim.missing(found, need, log)
    return found


def run(cand, cname, root, **kw):
    case = corner(cname)
    folder = Path(root) / cand / cname
    found = ngrun(folder, "dc", dc_deck(case, CANDIDATES[cand]), ["done", "bal_vq_v", "fc_vq_hz"])
    found.update(ngrun(folder, "tran", tran_deck(case, CANDIDATES[cand], found["bal_vq_v"], **kw),
                       ["done", "err_lo_50", "step"]))
    found.update(cand=cand, corner=cname)
    return found


def main():
    import argparse
    ap = argparse.ArgumentParser()
    ap.add_argument("--cands", nargs="*", default=list(CANDIDATES))
    ap.add_argument("--corners", nargs="*", default=CORNERS)
    ap.add_argument("--root", default="build/qfg_switch")
    ap.add_argument("--reltol", type=float, default=1e-4)
    ap.add_argument("--step", type=float, default=20e-9)
    ap.add_argument("--jobs", type=int, default=2)
    a = ap.parse_args()
    jobs = [(c, k) for c in a.cands for k in a.corners]
    with ThreadPoolExecutor(max_workers=min(2, a.jobs)) as pool:
        futs = [pool.submit(run, c, k, a.root, reltol=a.reltol, step=a.step) for c, k in jobs]
        res = []
        failed = 0
        # A failed case is reported and the others still run; the exit status says that one failed.
        for f in futs:
            try:
                res.append(f.result())
            except Exception as e:
                failed += 1
                print("FAIL", e, file=sys.stderr)
    out = Path(a.root) / "results.jsonl"
    with out.open("a") as fh:
        for r in res:
            fh.write(json.dumps(r) + "\n")
    for r in res:
        print(f"{r['cand']:18s} {r['corner']:19s} hi50 {r['err_hi_50']*1e3:+8.3f} lo50 {r['err_lo_50']*1e3:+8.3f} "
              f"hi60 {r['err_hi_60']*1e3:+8.3f} lo60 {r['err_lo_60']*1e3:+8.3f} mV | sink {r['bal_sink_v']:.4f} "
              f"vq {r['bal_vq_v']:.4f} vq0 {r['bal_vq0_v']:.4f} | fc {r['fc_sink_hz']:.0f}/{r['fc_vq_hz']:.0f}/"
              f"{r['fc_vq0_hz']:.0f} Hz | step {r['step']*1e3:+.3f} mV drift15 {r['drift15']*1e3:+.3f} | "
              f"tail {r['tail_vq_v']:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
