#!/usr/bin/env python3
"""char/compare_extraction.py -- the three extracted netlists of a cell, side by side.

What it is: the comparison behind `char extraction` in tech/vaskel.tcl.  For
each cell given (vaskel_inv_x1 if none; `make char-extraction` gives the
inverter and the buffer) it reads build/ext/<cell>.sim.spice ("cap": devices
and every capacitor), build/ext/<cell>.rc.spice ("rc": extresist's, with
resistors and sub-nodes) and build/ext/<cell>.rc1.spice ("rc1": rc's devices
and resistors with cap's capacitors, each once; flow/rc_once.py), and prints
  1. each net's total capacitance (every capacitor touching the net or one of
     its sub-nodes, a coupling capacitor counted in both nets) and the sum of
     all capacitors, in each netlist;
  2. each net's ground capacitance (to VNB) in each netlist, set against the
     cap netlist's ground capacitance plus the net's coupling capacitors: the
     test of whether extresist adds the coupling a second time;
  3. delays and 20-80 % transitions at tt at every point of the slew and load
     indices (a few printed one by one), from ONE ngspice session per cell,
     for the three netlists;
  4. over all points, cap's and rc's ratio to rc1 for each figure, and in one
     line how far cap's delays and transitions lie below rc1's (least, mean,
     largest);
  5. at the datasheets' point, the input capacitance (the characteriser's
     rule: charge over the whole edge / VDD) and the internal energy of the
     output's rise (supply energy less C_load VDD^2) of each netlist, and
     rc's and rc1's against cap's.
The cells must have one input and one output (char/cells.json).
Writes build/char/extraction/report.txt and .json; each cell's part starts
with a line naming the commit it ran on ("with uncommitted changes" when so).
`make char-extraction-update` copies the report to char/extraction_report.txt,
whose figures char/extraction.md and `char extraction_why` quote.
What it is not: a gate; it only informs the choice written in tech/vaskel.tcl.

usage: compare_extraction.py [--cell CELL]... [--build DIR]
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
    """The net of a node: a sub-node's `.t<n>`/`.n<n>` and a name's trailing '#' dropped."""
    return n.split(".")[0].rstrip("#")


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


TAGS = ("cap", "rc", "rc1")
KIND_FILE = {"cap": "sim", "rc": "rc", "rc1": "rc1"}


def compare(cell, build, N):
    """The report's lines and figures of one cell."""
    paths = {tag: os.path.join(build, "ext", f"{cell}.{KIND_FILE[tag]}.spice") for tag in TAGS}
    ports = common.subckt_ports(paths["cap"], cell)
    for tag in TAGS[1:]:
        if common.subckt_ports(paths[tag], cell) != ports:
            raise common.CharError(f"the {tag} netlist's ports differ from the cap netlist's")
    spec = common.cells_spec()[cell]
    (outp, expr), = spec["functions"].items()
    inp, = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)
    body = {tag: read_elems(paths[tag], cell) for tag in TAGS}
    cs = {tag: caps(body[tag]) for tag in TAGS}
    tot = {tag: totals(cs[tag]) for tag in TAGS}
    nets = sorted(set().union(*tot.values()))
    out = {"cell": cell, "nets": {}, "sum_fF": {}}
    lines = [f"extraction comparison of {cell} (commit {common.git_rev()})", "",
             "1. total capacitance per net, fF (a coupling capacitor counts in both nets; a net's sub-nodes "
             "and its name's '#' are one net)",
             f"   {'net':9s} {'cap':>8s} {'rc':>8s} {'rc1':>8s} {'rc/cap':>7s} {'rc1/cap':>7s}"]
    for n in nets:
        v = {tag: tot[tag].get(n, 0) * 1e15 for tag in TAGS}
        out["nets"][n] = {f"{tag}_fF": v[tag] for tag in TAGS}
        r = {tag: (v[tag] / v["cap"]) if v["cap"] else float("nan") for tag in TAGS}
        lines.append(f"   {n:9s} {v['cap']:8.4f} {v['rc']:8.4f} {v['rc1']:8.4f} {r['rc']:7.3f} {r['rc1']:7.3f}")
    out["sum_fF"] = {tag: sum(c for *_, c in cs[tag]) * 1e15 for tag in TAGS}
    lines.append("   sum of all capacitors: " + ", ".join(f"{tag} {out['sum_fF'][tag]:.4f} fF" for tag in TAGS)
                 + f"; elements: " + ", ".join(f"{tag} {len(cs[tag])}" for tag in TAGS))
    rs = [(w[1], w[2], float(w[3])) for w in body["rc"] if w[0][0] in "Rr"]
    if rs:
        subs = [r for a_, b_, r in rs if net(a_) == "VNB" or net(b_) == "VNB"]
        others = [r for a_, b_, r in rs if net(a_) != "VNB" and net(b_) != "VNB"]
        out["resistors_ohm"] = {"count": len(rs), "least_not_VNB": min(others) if others else None,
                                "largest_not_VNB": max(others) if others else None, "VNB": subs}
        lines.append(f"   rc's resistors (rc1 has the same): {len(rs)}; off the substrate net VNB from "
                     f"{min(others):.4g} to {max(others):.4g} ohm; on VNB: {', '.join(f'{r:.4g}' for r in subs)} ohm")
    sub = "VNB"
    lines += ["", f"2. ground capacitance (to {sub}) per net, fF: rc and rc1 against cap's ground + cap's couplings",
              f"   {'net':9s} {'cap gnd':>8s} {'cap cpl':>8s} {'sum':>8s} {'rc gnd':>8s} {'rc1 gnd':>8s}"]
    for n in nets:
        if n == sub:
            continue
        g = {tag: sum(c for x, y, c in cs[tag] if {net(x), net(y)} == {n, sub}) for tag in TAGS}
        c_s = sum(c for x, y, c in cs["cap"] if n in (net(x), net(y)) and sub not in (net(x), net(y)))
        out["nets"][n].update({"cap_gnd_fF": g["cap"] * 1e15, "cap_coupling_fF": c_s * 1e15,
                               "rc_gnd_fF": g["rc"] * 1e15, "rc1_gnd_fF": g["rc1"] * 1e15})
        lines.append(f"   {n:9s} {g['cap'] * 1e15:8.4f} {c_s * 1e15:8.4f} {(g['cap'] + c_s) * 1e15:8.4f} "
                     f"{g['rc'] * 1e15:8.4f} {g['rc1'] * 1e15:8.4f}")

    work = os.path.join(build, "char", "extraction", cell)
    os.makedirs(work, exist_ok=True)
    for tag in TAGS:
        with open(os.path.join(work, f"{cell}_{tag}.spice"), "w") as f:
            f.write(renamed(paths[tag], cell, f"{cell}_{tag}"))
    POINTS = [(s, c) for s in N.fl("char.slew_index") for c in N.fl("char.load_index")]
    POINT = (N.f("char.point_slew"), N.f("char.point_load"))
    cnr = common.corner("tt", N)
    vdd = cnr["vdd"]
    vth, vlo, vhi = (N.f(k) / 100 for k in ("char.delay_threshold", "char.slew_lower", "char.slew_upper"))
    t1, tw = 0.5e-9, N.f("char.edge_window") * 1e-9
    deck = [f"* extraction comparison of {cell}", f'.lib "{common.models(N)}" {cnr["process"]}',
            f".option gmin={N.s('char.gmin')}", f".temp {cnr['temp']}"]
    for tag in TAGS:
        deck.append(f'.include "{os.path.join(work, cell + "_" + tag + ".spice")}"')
    save = []
    for tag in TAGS:
        for k, (s, c) in enumerate(POINTS):
            ramp = s * 1e-9 / ramp_fraction(N)
            nm = f"{tag}_{k}"
            conn = {"VPWR": f"p_{nm}", "VPB": f"p_{nm}", "VGND": "0", "VNB": "0", inp: f"in_{nm}", outp: f"out_{nm}"}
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
    lines += ["", f"3. at tt: delay and 20-80 % transition, ps (input {inp}, output {outp}; the figure named by "
              "the output's edge)",
              f"   {'slew ns':>7s} {'load pF':>7s} {'figure':16s} {'cap':>8s} {'rc':>8s} {'rc1':>8s} {'rc/cap':>7s} "
              f"{'rc1/cap':>7s}"]
    out["timing_ps"] = []
    for k, (s, c) in enumerate(POINTS):
        for edge, (w0, w1) in (("rise", (t1, t1 + tw)), ("fall", (t1 + tw, t1 + 2 * tw))):
            fig = {}
            vo_cap = w[f"v(out_cap_{k})"]
            odir = "rise" if float(np.interp(w1, t, vo_cap)) > vdd / 2 else "fall"
            up = odir == "rise"
            for tag in TAGS:
                vin, vo = w[f"v(in_{tag}_{k})".lower()], w[f"v(out_{tag}_{k})".lower()]
                d = crossing(t, vo, vth * vdd, up, w0, w1) - crossing(t, vin, vth * vdd, edge == "rise", w0, w1)
                tr_ = abs(crossing(t, vo, vhi * vdd, up, w0, w1) - crossing(t, vo, vlo * vdd, up, w0, w1))
                fig[tag] = (d * 1e12, tr_ * 1e12)
            for i, name in enumerate((f"cell_{odir}", f"{odir}_transition")):
                row = {"slew_ns": s, "load_pF": c, "figure": name, **{tag: fig[tag][i] for tag in fig}}
                out["timing_ps"].append(row)
                if (s, c) in SHOWN:
                    lines.append(f"   {s:7.3g} {c:7.4g} {name:16s} {fig['cap'][i]:8.2f} {fig['rc'][i]:8.2f} "
                                 f"{fig['rc1'][i]:8.2f} {fig['rc'][i] / fig['cap'][i]:7.3f} "
                                 f"{fig['rc1'][i] / fig['cap'][i]:7.3f}")
    lines += ["", f"4. over all {len(POINTS)} points of the slew and load indices: ratio to rc1 "
              "(rc's resistors, cap's capacitors each once), min / mean / max"]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        rows = [r for r in out["timing_ps"] if r["figure"] == name]
        for tag in ("cap", "rc"):
            q = [r[tag] / r["rc1"] for r in rows]
            lines.append(f"   {name:16s} {tag:4s} {min(q):6.3f} {sum(q) / len(q):6.3f} {max(q):6.3f}")
    q = []
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        q += [1 - r["cap"] / r["rc1"] for r in out["timing_ps"] if r["figure"] == name]
    out["cap_below_rc1"] = {"least": min(q), "mean": sum(q) / len(q), "largest": max(q)}
    lines.append(f"   cap below rc1, the four figures at all points: least {min(q) * 100:.1f} %, "
                 f"mean {sum(q) / len(q) * 100:.1f} %, largest {max(q) * 100:.1f} %")
    k = POINTS.index(POINT)
    pre = N.f("char.cap_pre") * 1e-9
    out["point"] = {"slew_ns": POINT[0], "load_pF": POINT[1]}
    lines += ["", f"5. at the datasheets' point ({POINT[0]} ns, {POINT[1]} pF), tt: input capacitance (charge "
              "from cap_pre before each edge to its window's end / VDD) and internal energy of the output's "
              "rise (supply energy of its window less C_load VDD^2)",
              f"   {'figure':28s} {'cap':>9s} {'rc':>9s} {'rc1':>9s} {'rc/cap':>7s} {'rc1/cap':>7s}"]
    fig5 = {}
    for tag in TAGS:
        iin, isup = w[f"i(vin{tag}_{k})".lower()], w[f"i(v{tag}_{k})".lower()]
        vo = w[f"v(out_{tag}_{k})".lower()]
        cin_r = -integral(t, iin, t1 - pre, t1 + tw) / vdd
        cin_f = integral(t, iin, t1 + tw - pre, t1 + 2 * tw) / vdd
        rise_win = (t1, t1 + tw) if vo[np.searchsorted(t, t1 + tw) - 1] > vdd / 2 else (t1 + tw, t1 + 2 * tw)
        e_rise = -vdd * integral(t, isup, *rise_win) - POINT[1] * 1e-12 * vdd ** 2
        fig5[tag] = {"cap_in_rise_fF": cin_r * 1e15, "cap_in_fall_fF": cin_f * 1e15, "rise_energy_fJ": e_rise * 1e15}
    out["at_point"] = fig5
    for f in ("cap_in_rise_fF", "cap_in_fall_fF", "rise_energy_fJ"):
        a, b, r_ = fig5["cap"][f], fig5["rc"][f], fig5["rc1"][f]
        lines.append(f"   {f:28s} {a:9.4f} {b:9.4f} {r_:9.4f} {b / a:7.3f} {r_ / a:7.3f}")
    os.remove(os.path.join(work, "tran.raw"))
    return lines, out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", help="a cell to compare (again for more); vaskel_inv_x1 if none")
    ap.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    a = ap.parse_args(argv)
    build = os.path.abspath(a.build)
    N = common.numbers()
    lines, outs = [], []
    for cell in a.cell or ["vaskel_inv_x1"]:
        ls, o = compare(cell, build, N)
        lines += ([""] if lines else []) + ls
        outs.append(o)
    work = os.path.join(build, "char", "extraction")
    text = "\n".join(lines) + "\n"
    with open(os.path.join(work, "report.txt"), "w") as f:
        f.write(text)
    with open(os.path.join(work, "report.json"), "w") as f:
        json.dump({"commit": common.git_rev(), "cells": outs}, f, indent=1)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except common.CharError as e:
        print(f"compare_extraction: FAIL {e}", file=sys.stderr)
        sys.exit(1)
