#!/usr/bin/env python3
"""char/fo4.py -- the fan-out-of-4 delay of vaskel_inv_x1, on its extracted netlist.

What it is: one ngspice session per corner on the netlist that `char
extraction` names (its status files as sim-check reads them).  The stage under
test (T) is driven by an inverter (D) and drives four copies of itself; every
one of those four, and every inverter beside T on D's output, drives four
copies in turn, so each node is loaded as in a chain of fan-out-4 stages.  D
itself is driven, the same way, by an inverter (S) whose input is a linear
ramp of char point_slew (20-80 %).  Delays are from T's input crossing
`char delay_threshold` % of VDD to its output crossing it, interpolated
between the transient's samples (char max_step at most apart);
FO4 = the mean of T's rise and fall delays.  Writes <out>/fo4.json and a
text report, one line per corner, naming the command and the commit.
What it is not: the characterisation; the kit comparison (flow/compare.py)
reads its figures.

usage: python3 char/fo4.py --build DIR --out DIR [--corners C...]
"""
import argparse
import json
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import common  # noqa: E402

CELL = "vaskel_inv_x1"
SUPPLY = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}


class FO4Error(common.CharError):
    pass


def netlist(build, N):
    kind = common.extraction_kind(N)
    for k in ("sim", "rc", "rc1"):
        ok, line = common.extraction_status(os.path.join(build, "ext", f"{CELL}.{k}.status"))
        if not ok:
            raise FO4Error(f"{CELL}: the {k} extraction failed: {line}")
    path = common.netlist_path(build, CELL, kind)
    ports = common.subckt_ports(path, CELL)
    sig = [p for p in ports if p not in SUPPLY]
    if sorted(ports) != sorted(["A", "Y"] + list(SUPPLY)) or sig != ["A", "Y"]:
        raise FO4Error(f"{path}: ports {ports}, not A VGND VNB VPB VPWR Y")
    return path, ports, kind


def deck(N, corner, path, ports):
    """The bench; nodes: in (ramp), s (S's output), d (D's output, T's input), t (T's output)."""
    c = common.corner(corner, N)
    vdd = c["vdd"]
    frac = (N.f("char.slew_upper") - N.f("char.slew_lower")) / 100
    ramp = N.f("char.point_slew") * 1e-9 / frac
    lines = [f"* FO4 bench of {CELL} at {corner}: written by char/fo4.py",
             f'.lib "{common.models(N)}" {c["process"]}', f'.include "{path}"',
             f".option gmin={N.s('char.gmin')}", f".temp {c['temp']}", f"Vdd vp 0 {vdd}",
             f"Vin in 0 PULSE(0 {vdd} 1e-9 {ramp:.6e} {ramp:.6e} {4e-9 - ramp:.6e} 20e-9)"]
    count = [0]

    def inv(a, y):
        count[0] += 1
        conn = dict(SUPPLY, A=a, Y=y)
        lines.append(f"X{count[0]} {' '.join(conn[p] for p in ports)} {CELL}")

    def fanout4(node, tag):
        """Four copies on `node`, each driving four more (those with free outputs)."""
        for k in range(4):
            out = f"{tag}{k}"
            inv(node, out)
            for j in range(4):
                inv(out, f"{out}_{j}")

    inv("in", "s")          # S
    inv("s", "d")           # D
    for k in range(3):      # beside D on S's output
        inv("s", f"sl{k}")
        for j in range(4):
            inv(f"sl{k}", f"sl{k}_{j}")
    inv("d", "t")           # T, the stage under test
    for k in range(3):      # beside T on D's output
        inv("d", f"dl{k}")
        for j in range(4):
            inv(f"dl{k}", f"dl{k}_{j}")
    fanout4("t", "tl")      # T's four loads
    step = N.s("char.max_step")
    lines += [".control", "set filetype=binary", f"tran {step} 9e-9 0 {step}",
              "write fo4.raw v(d) v(t)", "quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n", count[0]


def crossing(t, v, level, after, rising):
    """First time after `after` at which v crosses level going up (rising) or down."""
    for k in range(len(t) - 1):
        if t[k + 1] <= after:
            continue
        a, b = v[k], v[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k] + (level - a) * (t[k + 1] - t[k]) / (b - a)
    raise FO4Error(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V after {after:.4g} s")


def measure(build, corner, work, N):
    path, ports, kind = netlist(build, N)
    text, n = deck(N, corner, path, ports)
    folder = os.path.join(work, corner)
    raw = os.path.join(folder, "fo4.raw")
    if os.path.exists(raw):
        os.remove(raw)
    common.run_ngspice(text, folder, "fo4")
    r = common.read_raw(raw)
    t, d, y = r["time"], r["v(d)"], r["v(t)"]
    vdd = common.corner(corner, N)["vdd"]
    th = N.f("char.delay_threshold") / 100 * vdd
    # the ramp rises at 1 ns: S's output falls, D's rises, T's falls (T's fall delay); then the reverse at 5 ns
    d_up = crossing(t, d, th, 1e-9, True)
    t_dn = crossing(t, y, th, d_up, False)
    d_dn = crossing(t, d, th, 5e-9, False)
    t_up = crossing(t, y, th, d_dn, True)
    fall, rise = t_dn - d_up, t_up - d_dn
    for name, v in (("fall", fall), ("rise", rise)):
        if not 0 < v < 1e-9:
            raise FO4Error(f"{corner}: {name} delay {v:.4g} s is not a stage's delay")
    # every node settled: T's output at the rails before each edge and at the end
    for when, want in ((0.99e-9, vdd), (4.99e-9, 0.0), (t[-1], vdd)):
        k = int(np.searchsorted(t, when)) - 1
        if abs(y[max(k, 0)] - want) > N.f("char.settle_frac") * vdd:
            raise FO4Error(f"{corner}: T's output {y[k]:.4g} V at {when:.3g} s, not settled at {want:g} V")
    return {"corner": corner, "rise_s": rise, "fall_s": fall, "fo4_s": (rise + fall) / 2,
            "netlist": kind, "inverters": n}


def main(argv=None):
    ap = argparse.ArgumentParser(description="FO4 delay of vaskel_inv_x1 on its extracted netlist")
    ap.add_argument("--build", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--corners", nargs="*")
    a = ap.parse_args(argv)
    N = common.numbers()
    corners = a.corners or N.l("corners")
    os.makedirs(a.out, exist_ok=True)
    rev = common.git_rev()
    res, bad = {}, 0
    lines = [f"# FO4 of {CELL}: `make fo4` (char/fo4.py) on commit {rev}; the stage under test driven by an "
             f"inverter and driving four copies of itself, each node loaded as in a chain of fan-out-4 stages; "
             f"FO4 = the mean of its rise and fall delays"]
    for c in corners:
        try:
            m = measure(os.path.abspath(a.build), c, os.path.join(os.path.abspath(a.out), "fo4"), N)
            res[c] = m
            lines.append(f"fo4 {CELL} {c}: rise {m['rise_s'] * 1e12:.2f} ps, fall {m['fall_s'] * 1e12:.2f} ps, "
                         f"FO4 {m['fo4_s'] * 1e12:.2f} ps ({m['netlist']} netlist, {m['inverters']} inverters)")
        except common.CharError as e:
            bad += 1
            lines.append(f"fo4 {CELL} {c}: FAIL {e}")
    lines.append(f"fo4: {'PASS' if not bad else 'FAIL'} {len(corners) - bad} of {len(corners)} corners measured")
    text = "\n".join(lines) + "\n"
    open(os.path.join(a.out, "fo4.txt"), "w").write(text)
    print(text, end="")
    if bad:
        return 1
    with open(os.path.join(a.out, "fo4.json"), "w") as f:
        json.dump({"cell": CELL, "commit": rev, "command": "make fo4", "corners": res}, f, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
