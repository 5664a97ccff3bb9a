#!/usr/bin/env python3
"""char/compare_extraction.py -- capacitance-only against extresist netlists of one cell.

What it is: the comparison behind `char extraction` in tech/vaskel.tcl.  For
one cell (vaskel_inv_x1 by default) it reads build/ext/<cell>.sim.spice
(devices and every coupling capacitance) and build/ext/<cell>.rc.spice (the
same plus extresist's resistors and sub-nodes), and prints
  1. each net's total capacitance (every capacitor touching the net or one of
     its sub-nodes, a coupling capacitor counted in both nets) and the sum of
     all capacitors, in each netlist;
  2. for each net of the rc netlist, its ground capacitance (to VNB) set
     against the .sim netlist's ground capacitance plus the net's coupling
     capacitors: the test of whether extresist adds the coupling a second time;
  3. delays and 20-80 % transitions at tt at every point of the slew and load
     indices (a few printed one by one), from ONE ngspice session, for three
     netlists: cap, rc, and "rc-R" (rc's resistors with the capacitors of the
     cap netlist), which tells what the resistors alone do;
  4. over all points, each figure's ratio to rc-R, and in one line how far
     cap's delays and transitions lie below rc-R's (least, mean, largest);
  5. at the datasheets' point, the input capacitance (the characteriser's
     rule: charge over the whole edge / VDD) and the internal energy of the
     output's rise (supply energy less C_load VDD^2) of each netlist, and
     rc's and rc-R's against cap's.
Writes build/char/extraction/report.txt and .json; the report's first line
names the commit it ran on ("with uncommitted changes" when so).
`make char-extraction-update` copies the report to char/extraction_report.txt,
whose figures char/extraction.md and `char extraction_why` quote.
What it is not: a gate; it only informs the choice written in tech/vaskel.tcl.

usage: compare_extraction.py [--cell CELL] [--build DIR]
"""
import argparse
import json

import numpy as np
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from characterise import crossing, integral, ramp_fraction  # noqa: E402

SHOWN = [(0.01, 0.0005), (0.08, 0.009), (0.5, 0.05), (1.5, 0.12)]  # (slew ns, load pF) printed one by one


def read_elems(path, cell):
    text = open(path).read().replace("\n+", " ")
    body, inside = [], False
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt" and w[1] == cell:
            inside = True
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(w)
    return body


def cap_value(s):
    m = re.match(r"^([0-9.eE+-]+)([fpna]?)$", s)
    if not m:
        raise common.CharError(f"capacitor value {s!r} not read")
    return float(m.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}[m.group(2)]


def net(n):
    return n.split(".")[0]


def caps(body):
    return [(w[1], w[2], cap_value(w[3])) for w in body if w[0][0] in "Cc"]


def totals(cs):
    t = defaultdict(float)
    for a, b, c in cs:
        t[net(a)] += c
        t[net(b)] += c
    return dict(t)


def renamed(path, cell, new):
    text = open(path).read()
    text = re.sub(r"(?im)^(\.subckt\s+)%s\b" % re.escape(cell), r"\g<1>" + new, text)
    return text


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", default="vaskel_inv_x1")
    ap.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    a = ap.parse_args(argv)
    build, cell = os.path.abspath(a.build), a.cell
    N = common.numbers()
    sim = os.path.join(build, "ext", f"{cell}.sim.spice")
    rc = os.path.join(build, "ext", f"{cell}.rc.spice")
    ports = common.subckt_ports(sim, cell)
    if common.subckt_ports(rc, cell) != ports:
        raise common.CharError("the two netlists' ports differ")
    bs, br = read_elems(sim, cell), read_elems(rc, cell)
    cs, cr = caps(bs), caps(br)
    ts, tr = totals(cs), totals(cr)
    out = {"cell": cell, "commit": common.git_rev(), "nets": {}, "sum_fF": {}}
    lines = [f"extraction comparison of {cell} (commit {out['commit']})", "",
             "1. total capacitance per net, fF (a coupling capacitor counts in both nets)",
             f"   {'net':6s} {'cap':>8s} {'rc':>8s} {'rc/cap':>7s}"]
    for n in ports:
        out["nets"][n] = {"cap_fF": ts.get(n, 0) * 1e15, "rc_fF": tr.get(n, 0) * 1e15}
        lines.append(f"   {n:6s} {ts.get(n, 0) * 1e15:8.4f} {tr.get(n, 0) * 1e15:8.4f} "
                     f"{(tr.get(n, 0) / ts[n]) if ts.get(n) else float('nan'):7.3f}")
    out["sum_fF"] = {"cap": sum(c for *_, c in cs) * 1e15, "rc": sum(c for *_, c in cr) * 1e15}
    lines.append(f"   sum of all capacitors: cap {out['sum_fF']['cap']:.4f} fF, rc {out['sum_fF']['rc']:.4f} fF")
    rs = [(w[1], w[2], float(w[3])) for w in br if w[0][0] in "Rr"]
    if rs:
        subs = [r for a_, b_, r in rs if net(a_) == "VNB" or net(b_) == "VNB"]
        others = [r for a_, b_, r in rs if net(a_) != "VNB" and net(b_) != "VNB"]
        out["resistors_ohm"] = {"count": len(rs), "least_not_VNB": min(others) if others else None,
                                "largest_not_VNB": max(others) if others else None, "VNB": subs}
        lines.append(f"   rc's resistors: {len(rs)}; off the substrate net VNB from {min(others):.4g} to "
                     f"{max(others):.4g} ohm; on VNB: {', '.join(f'{r:.4g}' for r in subs)} ohm")
    sub = "VNB"
    lines += ["", f"2. ground capacitance (to {sub}) per net, fF: rc against cap's ground + cap's couplings",
              f"   {'net':6s} {'cap gnd':>8s} {'cap cpl':>8s} {'sum':>8s} {'rc gnd':>8s}"]
    for n in ports:
        if n == sub:
            continue
        g_s = sum(c for x, y, c in cs if {net(x), net(y)} == {n, sub})
        c_s = sum(c for x, y, c in cs if n in (net(x), net(y)) and sub not in (net(x), net(y)))
        g_r = sum(c for x, y, c in cr if {net(x), net(y)} == {n, sub})
        out["nets"][n].update({"cap_gnd_fF": g_s * 1e15, "cap_coupling_fF": c_s * 1e15, "rc_gnd_fF": g_r * 1e15})
        lines.append(f"   {n:6s} {g_s * 1e15:8.4f} {c_s * 1e15:8.4f} {(g_s + c_s) * 1e15:8.4f} {g_r * 1e15:8.4f}")

    # rc-R: rc's devices and resistors, cap's capacitors (on the nets' own names)
    work = os.path.join(build, "char", "extraction")
    os.makedirs(work, exist_ok=True)
    nets_txt = {}
    for tag, path in (("cap", sim), ("rc", rc)):
        nets_txt[tag] = renamed(path, cell, f"{cell}_{tag}")
    rr = [" ".join(w) for w in br if w[0][0] not in "Cc"] + [" ".join(w) for w in bs if w[0][0] in "Cc"]
    nets_txt["rcR"] = "\n".join([f".subckt {cell}_rcR {' '.join(ports)}"] + rr + [".ends", ""])
    for tag, txt in nets_txt.items():
        with open(os.path.join(work, f"{cell}_{tag}.spice"), "w") as f:
            f.write(txt)
    POINTS = [(s, c) for s in N.fl("char.slew_index") for c in N.fl("char.load_index")]
    POINT = (N.f("char.point_slew"), N.f("char.point_load"))
    cnr = common.corner("tt", N)
    vdd = cnr["vdd"]
    vth, vlo, vhi = (N.f(k) / 100 for k in ("char.delay_threshold", "char.slew_lower", "char.slew_upper"))
    t1, tw = 0.5e-9, N.f("char.edge_window") * 1e-9
    deck = [f"* extraction comparison of {cell}", f'.lib "{common.models(N)}" {cnr["process"]}',
            f".option gmin={N.s('char.gmin')}", f".temp {cnr['temp']}"]
    for tag in nets_txt:
        deck.append(f'.include "{os.path.join(work, cell + "_" + tag + ".spice")}"')
    save = []
    for tag in nets_txt:
        for k, (s, c) in enumerate(POINTS):
            ramp = s * 1e-9 / ramp_fraction(N)
            nm = f"{tag}{k}"
            conn = {"VPWR": f"p_{nm}", "VPB": f"p_{nm}", "VGND": "0", "VNB": "0", "A": f"in_{nm}", "Y": f"out_{nm}"}
            deck += [f"V{nm} p_{nm} 0 {vdd}",
                     f"Vin{nm} in_{nm} 0 PULSE(0 {vdd} {t1:.6e} {ramp:.6e} {ramp:.6e} {tw - ramp:.6e} {4 * tw:.6e})",
                     f"X{nm} {' '.join(conn[p] for p in ports)} {cell}_{tag}",
                     f"C{nm} out_{nm} 0 {c * 1e-12:.6e}"]
            save += [f"v(in_{nm})", f"v(out_{nm})"]
            if (s, c) == POINT:
                save += [f"i(vin{nm})", f"i(v{nm})"]
    ms = N.f("char.max_step")
    deck += [".control", "set filetype=binary", f"tran {ms:.3e} {t1 + 2 * tw:.6e} 0 {ms:.3e}",
             "write tran.raw " + " ".join(save), "quit", ".endc", ".end", ""]
    common.run_ngspice("\n".join(deck), work, "compare")
    w = common.read_raw(os.path.join(work, "tran.raw"))
    t = w["time"]
    lines += ["", "3. at tt: delay and 20-80 % transition, ps (cell_fall/fall_transition: input rising)",
              f"   {'slew ns':>7s} {'load pF':>7s} {'figure':16s} {'cap':>8s} {'rc':>8s} {'rc-R':>8s} {'rc/cap':>7s} {'rcR/cap':>7s}"]
    out["timing_ps"] = []
    for k, (s, c) in enumerate(POINTS):
        for edge, (w0, w1), odir in (("rise", (t1, t1 + tw), "fall"), ("fall", (t1 + tw, t1 + 2 * tw), "rise")):
            fig = {}
            for tag in nets_txt:
                vin, vo = w[f"v(in_{tag}{k})".lower()], w[f"v(out_{tag}{k})".lower()]
                up = odir == "rise"
                d = crossing(t, vo, vth * vdd, up, w0, w1) - crossing(t, vin, vth * vdd, edge == "rise", w0, w1)
                tr_ = abs(crossing(t, vo, vhi * vdd, up, w0, w1) - crossing(t, vo, vlo * vdd, up, w0, w1))
                fig[tag] = (d * 1e12, tr_ * 1e12)
            for i, name in enumerate((f"cell_{odir}", f"{odir}_transition")):
                row = {"slew_ns": s, "load_pF": c, "figure": name, **{tag: fig[tag][i] for tag in fig}}
                out["timing_ps"].append(row)
                if (s, c) in SHOWN:
                    lines.append(f"   {s:7.3g} {c:7.4g} {name:16s} {fig['cap'][i]:8.2f} {fig['rc'][i]:8.2f} "
                                 f"{fig['rcR'][i]:8.2f} {fig['rc'][i] / fig['cap'][i]:7.3f} {fig['rcR'][i] / fig['cap'][i]:7.3f}")
    lines += ["", f"4. over all {len(POINTS)} points of the slew and load indices: ratio to rc-R "
              "(rc's resistors, cap's capacitors), min / mean / max"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = [r for r in out["timing_ps"] if r["figure"] == name]
        for tag in ("cap", "rc"):
            q = [r[tag] / r["rcR"] for r in rows]
            lines.append(f"   {name:16s} {tag:4s} {min(q):6.3f} {sum(q) / len(q):6.3f} {max(q):6.3f}")
    q = []
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        q += [1 - r["cap"] / r["rcR"] for r in out["timing_ps"] if r["figure"] == name]
    out["cap_below_rcR"] = {"least": min(q), "mean": sum(q) / len(q), "largest": max(q)}
    lines.append(f"   cap below rc-R, the four figures at all points: least {min(q) * 100:.1f} %, "
                 f"mean {sum(q) / len(q) * 100:.1f} %, largest {max(q) * 100:.1f} %")
    k = POINTS.index(POINT)
    pre = N.f("char.cap_pre") * 1e-9
    out["point"] = {"slew_ns": POINT[0], "load_pF": POINT[1]}
    lines += ["", f"5. at the datasheets' point ({POINT[0]} ns, {POINT[1]} pF), tt: input capacitance (charge "
              "from cap_pre before each edge to its window's end / VDD) and internal energy of the output's "
              "rise (supply energy of its window less C_load VDD^2)",
              f"   {'figure':28s} {'cap':>9s} {'rc':>9s} {'rc-R':>9s} {'rc/cap':>7s} {'rcR/cap':>7s}"]
    fig5 = {}
    for tag in nets_txt:
        iin, isup = w[f"i(vin{tag}{k})".lower()], w[f"i(v{tag}{k})".lower()]
        vo = w[f"v(out_{tag}{k})".lower()]
        cin_r = -integral(t, iin, t1 - pre, t1 + tw) / vdd
        cin_f = integral(t, iin, t1 + tw - pre, t1 + 2 * tw) / vdd
        rise_win = (t1, t1 + tw) if vo[np.searchsorted(t, t1 + tw) - 1] > vdd / 2 else (t1 + tw, t1 + 2 * tw)
        e_rise = -vdd * integral(t, isup, *rise_win) - POINT[1] * 1e-12 * vdd ** 2
        fig5[tag] = {"cap_in_rise_fF": cin_r * 1e15, "cap_in_fall_fF": cin_f * 1e15, "rise_energy_fJ": e_rise * 1e15}
    out["at_point"] = fig5
    for f in ("cap_in_rise_fF", "cap_in_fall_fF", "rise_energy_fJ"):
        a, b, r_ = fig5["cap"][f], fig5["rc"][f], fig5["rcR"][f]
        lines.append(f"   {f:28s} {a:9.4f} {b:9.4f} {r_:9.4f} {b / a:7.3f} {r_ / a:7.3f}")
    os.remove(os.path.join(work, "tran.raw"))
    text = "\n".join(lines) + "\n"
    with open(os.path.join(work, "report.txt"), "w") as f:
        f.write(text)
    with open(os.path.join(work, "report.json"), "w") as f:
        json.dump(out, f, indent=1)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.CharError as e:
        print(f"compare_extraction: FAIL {e}", file=sys.stderr)
        sys.exit(1)
