#!/usr/bin/env python3
"""flow/rc1_check.py -- the rc1 netlist against the sim netlist, per net and per pair.

What it is: the check of flow/rc_once.py's output, reading both netlists its
own way (it shares no code with the writer):
  - the rc1 netlist's nodes are collapsed into nets by its resistors (the
    connectivity of the resistor network, not the names);
  - each collapsed net is matched to a sim net through the device terminals,
    device by device (the same device names in both netlists, the same
    count, model, w and l, and each terminal on one net in both); a net
    without a device is matched by name (a trailing `#` and a node's
    `.t<n>`/`.n<n>` dropped); a net split in two, two nets joined, a
    node or device without its match is a failure;
  - the capacitance of each net (every capacitor touching it, a coupling in
    both of its nets) and of each pair of nets is summed in both netlists;
    a net or pair whose rc1 figure differs from the sim figure by more than
    max(limit rc1_rel * sim figure, limit rc1_abs_fF) fails (tech/vaskel.tcl).
It prints one line per net and per pair, then a verdict line
`rc1-check <cell>: PASS|FAIL ...`; exit 0 only on PASS.
The gate form reads the Makefile's status file of each cell's rc1 netlist
(<cell>.rc1.status, step 3) and names a netlist that was not written in its
own FAIL line; its last line is `rc1-check: PASS|FAIL ...`.
What it is not: the writer (flow/rc_once.py) nor a simulation.

usage: rc1_check.py check --cell CELL --sim SIM --rc1 RC1
       rc1_check.py gate --ext-dir DIR CELL...
(also as `flow/rc_once.py check ...` and `flow/rc_once.py gate ...`)
"""
import argparse
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vnumbers  # noqa: E402

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "m": 1e12, "": 1e15}   # to fF


class Bad(Exception):
    pass


def to_ff(text, where):
    # a sign: Magic's ext2spice writes a coupling it rounded to nothing as "-0"
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][+-]?[0-9]+)?)([afpnum]?)", text)
    if not m:
        raise Bad(f"{where}: capacitance {text!r} not read")
    return float(m.group(1)) * SCALE[m.group(2)]


def parse(path, cell, what):
    """{'ports', 'dev' {name: (nodes, model, w, l)}, 'res' [(a, b)], 'cap' [(a, b, fF)]}."""
    if not os.path.isfile(path):
        raise Bad(f"no {what} netlist {path}")
    text = open(path).read().replace("\r", "")
    text = re.sub(r"\n\+", " ", text)
    d = {"ports": None, "dev": {}, "res": [], "cap": []}
    state = "before"
    for i, ln in enumerate(text.split("\n"), 1):
        w = ln.split()
        where = f"{what} netlist, line {i}"
        if not w or w[0][0] == "*":
            continue
        key = w[0].lower()
        if key == ".subckt":
            if state != "before" or len(w) < 2 or w[1] != cell:
                raise Bad(f"{where}: {' '.join(w[:2])!r} is not the one .subckt {cell}")
            d["ports"], state = w[2:], "in"
        elif key == ".ends":
            if state != "in":
                raise Bad(f"{where}: .ends without .subckt {cell}")
            state = "after"
        elif key == ".end" and state == "after":
            continue
        elif state != "in":
            raise Bad(f"{where}: {w[0]!r} outside .subckt {cell}")
        elif key[0] == "x":
            kv = dict(x.split("=", 1) for x in w[1:] if "=" in x)
            pos = [x for x in w[1:] if "=" not in x]
            if len(pos) < 2 or "w" not in kv or "l" not in kv:
                raise Bad(f"{where}: device line not read: {ln.strip()[:80]!r}")
            if w[0] in d["dev"]:
                raise Bad(f"{where}: device {w[0]} twice")
            d["dev"][w[0]] = (pos[:-1], pos[-1], kv["w"], kv["l"])
        elif key[0] == "r":
            if len(w) != 4:
                raise Bad(f"{where}: resistor line not read: {ln.strip()[:80]!r}")
            to_ff(w[3], where)   # a number, though not a capacitance
            d["res"].append((w[1], w[2]))
        elif key[0] == "c":
            if len(w) != 4:
                raise Bad(f"{where}: capacitor line not read: {ln.strip()[:80]!r}")
            d["cap"].append((w[1], w[2], to_ff(w[3], where)))
        else:
            raise Bad(f"{where}: element {w[0]!r} not read")
    if state != "after":
        raise Bad(f"{what} netlist {path}: no complete .subckt {cell}")
    return d


def strip_sub(node):
    """A node's net name: a sub-node's `.t<n>`/`.n<n>` and a trailing '#' dropped."""
    m = re.fullmatch(r"(.+)\.[tn][0-9]+", node)
    name = m.group(1) if m else node
    return name[:-1] if name.endswith("#") else name


def collapse(sim, rc1):
    """{rc1 node: sim net}, from the resistor network and the device terminals."""
    up = {}

    def root(x):
        while up.setdefault(x, x) != x:
            up[x] = up[up[x]]
            x = up[x]
        return x

    nodes = set(rc1["ports"]) | {n for t, _, _, _ in rc1["dev"].values() for n in t} | \
        {n for a, b in rc1["res"] for n in (a, b)} | {n for a, b, _ in rc1["cap"] for n in (a, b)}
    for n in nodes:
        root(n)
    for a, b in rc1["res"]:
        up[root(a)] = root(b)
    if len(sim["dev"]) != len(rc1["dev"]):
        raise Bad(f"{len(sim['dev'])} devices in the sim netlist, {len(rc1['dev'])} in rc1")
    net_of = {}
    for name, (st, sm, sw, sl) in sorted(sim["dev"].items()):
        if name not in rc1["dev"]:
            raise Bad(f"device {name} of the sim netlist is not in rc1")
        rt, rm, rw, rl = rc1["dev"][name]
        if (sm, len(st)) != (rm, len(rt)) or float(sw) != float(rw) or float(sl) != float(rl):
            raise Bad(f"device {name}: sim {sm} w={sw} l={sl}, rc1 {rm} w={rw} l={rl}")
        for k, (s, r) in enumerate(zip(st, rt)):
            g = root(r)
            if net_of.setdefault(g, s) != s:
                raise Bad(f"device {name} terminal {k + 1}: rc1 node {r} is on the net of {net_of[g]}, sim has {s}")
    sim_nets = set(sim["ports"]) | {n for t, _, _, _ in sim["dev"].values() for n in t} | \
        {n for a, b, _ in sim["cap"] for n in (a, b)}
    plain = {}
    for s in sim_nets:
        plain.setdefault(s[:-1] if s.endswith("#") else s, s)
    groups = defaultdict(set)
    for n in nodes:
        groups[root(n)].add(n)
    for g, members in groups.items():
        if g not in net_of:
            names = {strip_sub(n) for n in members}
            hits = {plain[x] for x in names if x in plain}
            if len(hits) != 1:
                raise Bad(f"rc1 nodes {sorted(members)[:4]} match no one sim net (by name: {sorted(hits)[:3]})")
            net_of[g] = hits.pop()
    seen = defaultdict(list)
    for g, s in net_of.items():
        seen[s].append(g)
    for s, gs in seen.items():
        if len(gs) > 1:
            raise Bad(f"sim net {s} is {len(gs)} unconnected parts in rc1: "
                      + "; ".join(",".join(sorted(groups[g])[:3]) for g in gs))
    for p in sim["ports"]:
        if p not in seen:
            raise Bad(f"port {p} has no net in rc1")
    if sim["ports"] != rc1["ports"]:
        raise Bad(f"ports: sim {sim['ports']}, rc1 {rc1['ports']}")
    return {n: net_of[root(n)] for n in nodes}


def totals(caps, net):
    per_net, per_pair = defaultdict(float), defaultdict(float)
    for a, b, v in caps:
        x, y = net(a), net(b)
        per_pair[tuple(sorted((x, y)))] += v
        per_net[x] += v
        if y != x:
            per_net[y] += v
    return per_net, per_pair


def check(cell, sim_path, rc1_path, N, out=print):
    """(ok, verdict line); prints one line per net and pair through `out`."""
    rel, ab = N.f("limit.rc1_rel"), N.f("limit.rc1_abs_fF")
    try:
        sim = parse(sim_path, cell, "sim")
        rc1 = parse(rc1_path, cell, "rc1")
        if sim["res"]:
            raise Bad("the sim netlist has resistors")
        node_net = collapse(sim, rc1)
    except Bad as e:
        return False, f"rc1-check {cell}: FAIL {e}"
    except OSError as e:
        return False, f"rc1-check {cell}: FAIL {e}"
    sn, sp = totals(sim["cap"], lambda n: n)
    rn, rp = totals(rc1["cap"], lambda n: node_net[n])
    worst, bad = None, []
    rows = [("net", k, sn.get(k, 0.0), rn.get(k, 0.0)) for k in sorted(set(sn) | set(rn))] + \
           [("pair", k, sp.get(k, 0.0), rp.get(k, 0.0)) for k in sorted(set(sp) | set(rp))]
    for kind, k, s, r in rows:
        name = k if kind == "net" else f"{k[0]} - {k[1]}"
        lim = max(rel * abs(s), ab)
        d = r - s
        ok = abs(d) <= lim
        pct = f"{100 * d / s:+.3f} %" if s else "n/a"
        out(f"  {cell} {kind} {name}: sim {s:.5f} fF rc1 {r:.5f} fF diff {d:+.5f} fF ({pct}) "
            f"limit {lim:.5f} fF {'ok' if ok else 'FAIL'}")
        if not ok:
            bad.append(f"{kind} {name} {d:+.5f} fF")
        if worst is None or abs(d) / lim > worst[0]:
            worst = (abs(d) / lim, kind, name, d, s)
    nn, npair = sum(1 for r in rows if r[0] == "net"), sum(1 for r in rows if r[0] == "pair")
    big = f"largest difference {worst[3]:+.5f} fF on {worst[1]} {worst[2]} ({worst[0]:.3f} of its limit)" \
        if worst else "no capacitor"
    if bad:
        return False, f"rc1-check {cell}: FAIL {len(bad)} of {nn + npair} nets and pairs past the limit " \
                      f"(max of {rel * 100:g} % and {ab:g} fF): {'; '.join(bad[:4])}"
    if not rows:
        return False, f"rc1-check {cell}: FAIL no capacitor in either netlist"
    return True, f"rc1-check {cell}: PASS {nn} nets, {npair} pairs within max({rel * 100:g} %, {ab:g} fF); {big}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    c = sub.add_parser("check")
    c.add_argument("--cell", required=True)
    c.add_argument("--sim", required=True)
    c.add_argument("--rc1", required=True)
    g = sub.add_parser("gate")
    g.add_argument("--ext-dir", required=True)
    g.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    N = vnumbers.load()
    if a.cmd == "check":
        ok, line = check(a.cell, a.sim, a.rc1, N)
        print(line)
        return 0 if ok else 1
    failed = []
    for cell in a.cells:
        st = os.path.join(a.ext_dir, f"{cell}.rc1.status")
        try:
            first = (open(st).read().splitlines() or [""])[0].strip()
        except OSError:
            first = None
        if first is None or not first.startswith("ok "):
            why = f"no status file {st}" if first is None else first or f"empty status file {st}"
            line = f"rc1-check {cell}: FAIL the rc1 netlist was not written: {why}"
            ok = False
        else:
            ok, line = check(cell, os.path.join(a.ext_dir, f"{cell}.sim.spice"),
                             os.path.join(a.ext_dir, f"{cell}.rc1.spice"), N)
        print(line)
        if not ok:
            failed.append(cell)
    if failed:
        print(f"rc1-check: FAIL {len(failed)} of {len(a.cells)} cells: {' '.join(failed)}")
        return 1
    print(f"rc1-check: PASS {len(a.cells)} cells, each net and pair of the rc1 netlist within the limit of the sim netlist's")
    return 0


if __name__ == "__main__":
    sys.exit(main())
