#!/usr/bin/env python3
"""flow/rc_once.py -- the resistance netlist with each capacitor once (rc1).

What it is: the writer of <cell>.rc1.spice from two of Magic's netlists of the
same layout (flow/magic/extract.tcl):
  <cell>.sim.spice  devices and every capacitor (cthresh 0), no resistors;
  <cell>.rc.spice   extresist's netlist: the same devices on sub-nodes
                    (`X.t3`, `a_112_72.n0`) joined by resistors, and
                    capacitors that count each coupling a second time as a
                    capacitor to the substrate and drop the couplings of the
                    nets without a label.
The rc1 netlist keeps the rc netlist's devices and resistors as they are,
drops all of its capacitors and puts back the sim netlist's capacitors, each
once, spread over the sub-nodes of their nets:
  - a net's nodes are the rc nodes that its resistors join (a component of the
    resistor network); the component is matched to a sim net through the
    device terminals, device by device, and through its name (a trailing
    `#` dropped, a node's `.t<n>`/`.n<n>` suffix dropped): the two
    must agree.  Every device must be in both netlists with the same model,
    parameters and terminals on the same nets; every net with a device must
    be one component; a mismatch is an error (exit 1), never a guess;
  - the substrate is the net to which extresist's sub-node capacitors go (VNB
    in a cell, VGND in the flattened block); each node's weight is
    extresist's own capacitance from it to the substrate (normalised per
    net); a net with none gets weight 1 on its main node (the node named as
    the net, else its heaviest); a net of the sim netlist absent from the rc
    netlist and without a device keeps its own name as its one node;
  - a capacitor from net N to the substrate is spread over N's nodes by
    their weights, to the substrate's main node; a coupling C(N, M) is
    spread half over N's nodes to M's heaviest node and half over M's nodes
    to N's heaviest node: the totals per net and per pair are the sim
    netlist's, with (nodes of N + nodes of M) elements per coupling, not
    their product.  A net of more nodes than `char rc1_spread_max` takes
    its half of each coupling at its heaviest node instead (the numbers
    file says why it is 0: every coupling at the two heaviest nodes, its
    ground capacitors spread); capacitors between the same two nodes are
    summed, and zero ones dropped.
The check subcommand is flow/rc1_check.py (its own reading of the netlists,
nothing shared with this writer): `rc_once.py check` runs it.

usage: rc_once.py write --cell CELL --sim SIM --rc RC --out RC1
       rc_once.py check --cell CELL --sim SIM --rc1 RC1      (flow/rc1_check.py)
       rc_once.py gate --ext-dir DIR CELL...                 (flow/rc1_check.py)
Exit 0 on success, 1 with a line "rc_once: FAIL ..." on any error.
"""
import argparse
import os
import re
import sys
import time
from collections import defaultdict

UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")


class Fail(Exception):
    pass


def value(s, where):
    # a sign: Magic's ext2spice writes a coupling it rounded to nothing as "-0"
    m = re.match(r"^([-+]?[0-9.]+(?:[eE][+-]?\d+)?)([afpnum]?)$", s)
    if not m:
        raise Fail(f"{where}: value {s!r} not read")
    return float(m.group(1)) * UNITS[m.group(2)]


def read_netlist(path, cell, kind):
    """(ports, devices {name: (terminals, model, params)}, resistors [(name, a, b, value
    text)], capacitors [(a, b, F)], lines before and after the subcircuit)."""
    if not os.path.isfile(path):
        raise Fail(f"no {kind} netlist {path}")
    raw = open(path).read().splitlines()
    lines = []                        # continuation lines joined
    for ln in raw:
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:]
        else:
            lines.append(ln)
    ports, devices, res, caps = None, {}, [], []
    head, tail, inside, done = [], [], False, False
    for n, ln in enumerate(lines, 1):
        w = ln.split()
        where = f"{path}: line {n}"
        if not w or w[0].startswith("*"):
            (tail if done else head if not inside else []).append(ln)
            continue
        if w[0].lower() == ".subckt":
            if len(w) < 2:
                raise Fail(f"{where}: .subckt without a name")
            if w[1] == cell:
                if ports is not None:
                    raise Fail(f"{where}: a second .subckt {cell}")
                inside, ports = True, [p for p in w[2:] if "=" not in p]
                continue
            raise Fail(f"{where}: .subckt {w[1]}, not {cell} (one flat subcircuit expected)")
        if w[0].lower() == ".ends":
            if not inside:
                raise Fail(f"{where}: .ends outside .subckt {cell}")
            inside, done = False, True
            continue
        if not inside:
            if w[0].lower() in (".end",):
                tail.append(ln)
                continue
            raise Fail(f"{where}: {w[0]} outside .subckt {cell}")
        c = w[0][0].upper()
        if c == "X":
            params = {}
            pos = []
            for x in w[1:]:
                if "=" in x:
                    k, _, v = x.partition("=")
                    params[k.lower()] = v
                elif params:
                    raise Fail(f"{where}: device {w[0]}: a terminal after its parameters")
                else:
                    pos.append(x)
            if len(pos) < 2:
                raise Fail(f"{where}: device {w[0]} without terminals and model")
            if w[0] in devices:
                raise Fail(f"{where}: device {w[0]} twice")
            devices[w[0]] = (pos[:-1], pos[-1], params, ln)
        elif c == "R":
            if len(w) != 4:
                raise Fail(f"{where}: resistor line not read: {ln.strip()!r}")
            value(w[3], where)
            res.append((w[0], w[1], w[2], ln))
        elif c == "C":
            if len(w) != 4:
                raise Fail(f"{where}: capacitor line not read: {ln.strip()!r}")
            caps.append((w[1], w[2], value(w[3], where)))
        else:
            raise Fail(f"{where}: element {w[0]} not read")
    if ports is None:
        raise Fail(f"{path}: no .subckt {cell}")
    if inside:
        raise Fail(f"{path}: .subckt {cell} has no .ends")
    return ports, devices, res, caps, head, tail


def base_rc(node):
    """The net name of an rc node: a sub-node's suffix and a trailing '#' dropped
    (extresist keeps the '#' of a net it left without sub-nodes)."""
    m = SUBNODE.match(node)
    return base_sim(m.group(1) if m else node)


def base_sim(net):
    return net[:-1] if net.endswith("#") else net


def same_params(a, b):
    if set(a) != set(b):
        return False
    for k in a:
        if a[k] == b[k]:
            continue
        try:
            x, y = value(a[k], k), value(b[k], k)
        except Fail:
            return False
        if abs(x - y) > 1e-9 * max(abs(x), abs(y)):
            return False
    return True


#---- the writer -----------------------------------------------------------------
def write(cell, sim_path, rc_path, out, spread_max):
    sports, sdev, sres, scaps, _, _ = read_netlist(sim_path, cell, "sim")
    rports, rdev, rres, rcaps, head, tail = read_netlist(rc_path, cell, "rc")
    if sres:
        raise Fail(f"{sim_path}: the sim netlist has resistors ({sres[0][0]}); it must have none")
    if sports != rports:
        raise Fail(f"ports differ: sim {sports}, rc {rports}")

    # the rc nodes and their components (the resistor network)
    parent = {}

    def find(x):
        parent.setdefault(x, x)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    for p in rports:
        find(p)
    for terms, _, _, _ in rdev.values():
        for t in terms:
            find(t)
    for a, b, _ in rcaps:
        find(a), find(b)
    for _, a, b, _ in rres:
        ra, rb = find(a), find(b)
        if ra != rb:
            parent[ra] = rb
    comps = defaultdict(list)
    for n in list(parent):
        comps[find(n)].append(n)

    # the devices, one by one: the same set, model and parameters; each terminal's
    # component goes with the sim net of the same terminal
    if set(sdev) != set(rdev):
        only_s, only_r = sorted(set(sdev) - set(rdev)), sorted(set(rdev) - set(sdev))
        raise Fail(f"the devices differ: {len(sdev)} in sim, {len(rdev)} in rc; only in sim "
                   f"{only_s[:5]}, only in rc {only_r[:5]}")
    comp_net, net_comps = {}, defaultdict(set)
    for name in sorted(sdev):
        st, sm, sp, _ = sdev[name]
        rt, rm, rp, _ = rdev[name]
        if sm != rm or len(st) != len(rt) or not same_params(sp, rp):
            raise Fail(f"device {name}: sim {sm} {len(st)} terminals {sp}, rc {rm} {len(rt)} terminals {rp}")
        for i, (sn, rn) in enumerate(zip(st, rt)):
            c = find(rn)
            if comp_net.setdefault(c, sn) != sn:
                raise Fail(f"device {name} terminal {i + 1}: rc node {rn} is on the net of sim "
                           f"{comp_net[c]}, the sim netlist has {sn}")
            net_comps[sn].add(c)
    sim_nets = set(sports) | {t for d in sdev.values() for t in d[0]} | \
        {n for a, b, _ in scaps for n in (a, b)}
    by_base = defaultdict(set)
    for n in sim_nets:
        by_base[base_sim(n)].add(n)
    for b, ns in by_base.items():
        if len(ns) > 1:
            raise Fail(f"sim nets {sorted(ns)} have the same name once '#' is dropped")
    # every component's names: one base, the one of its sim net
    for c, nodes in comps.items():
        bases = {base_rc(n) for n in nodes}
        if len(bases) != 1:
            raise Fail(f"rc nodes {sorted(nodes)[:6]} are joined by resistors but name "
                       f"{len(bases)} nets: {sorted(bases)[:4]}")
        b = bases.pop()
        if c in comp_net:
            if base_sim(comp_net[c]) != b:
                raise Fail(f"rc nodes of {b} ({sorted(nodes)[:3]}) are on the terminals of sim net "
                           f"{comp_net[c]}")
        else:
            if b not in by_base:
                raise Fail(f"rc net {b} ({sorted(nodes)[:3]}) has no sim net of its name")
            sn = next(iter(by_base[b]))
            comp_net[c] = sn
            net_comps[sn].add(c)
    for sn, cs in net_comps.items():
        if len(cs) > 1:
            raise Fail(f"sim net {sn} is {len(cs)} parts in the rc netlist, not joined by resistors: "
                       + "; ".join(str(sorted(comps[c])[:3]) for c in sorted(cs)))
    for p in sports:
        if p not in net_comps:
            raise Fail(f"port {p} has no node in the rc netlist")
    net_nodes = {sn: sorted(comps[next(iter(cs))]) for sn, cs in net_comps.items()}
    for sn in sim_nets:
        if sn not in net_nodes:
            # a net with no device, absent from the rc netlist: it keeps its name
            if base_sim(sn) in {base_rc(n) for n in parent}:
                raise Fail(f"sim net {sn} not matched to the rc nodes of its name")
            net_nodes[sn] = [sn]
    node_net = {n: sn for sn, ns in net_nodes.items() for n in ns}

    # the substrate: where extresist's sub-node capacitors go
    sub_targets = set()
    for a, b, v in rcaps:
        for x, y in ((a, b), (b, a)):
            if x in node_net and SUBNODE.match(x) and y in node_net:
                sub_targets.add(node_net[y])
    if len(sub_targets) > 1:
        raise Fail(f"extresist's sub-node capacitors go to {len(sub_targets)} nets "
                   f"({sorted(sub_targets)[:4]}); no one substrate")
    subst = sub_targets.pop() if sub_targets else None

    weight = defaultdict(float)
    for a, b, v in rcaps:
        if a not in node_net or b not in node_net:
            raise Fail(f"rc capacitor {a} {b}: a node not in the resistor network's nets")
        if subst is not None and node_net[b] == subst and node_net[a] != subst:
            weight[a] += v
        elif subst is not None and node_net[a] == subst and node_net[b] != subst:
            weight[b] += v

    def main_node(sn):
        ns = net_nodes[sn]
        return sn if sn in ns else base_sim(sn) if base_sim(sn) in ns else None

    def spread(sn):
        """[(node, fraction)] of net sn: its weights normalised, else 1 on its main node."""
        ns = net_nodes[sn]
        tot = sum(weight[n] for n in ns)
        if tot > 0:
            return [(n, weight[n] / tot) for n in ns if weight[n] > 0]
        return [(main_node(sn) or ns[0], 1.0)]

    def heaviest(sn):
        ns = net_nodes[sn]
        m = main_node(sn)
        return max(ns, key=lambda n: (weight[n], n == m, n))

    spreads = {sn: spread(sn) for sn in net_nodes}
    lumped = {sn: [(heaviest(sn), 1.0)] for sn in net_nodes if len(net_nodes[sn]) > spread_max}
    anchor = {sn: (main_node(sn) or heaviest(sn)) if sn == subst else heaviest(sn) for sn in net_nodes}
    out_caps = defaultdict(float)

    def add(a, b, v):
        if v > 0 and a != b:
            out_caps[tuple(sorted((a, b)))] += v

    for a, b, v in scaps:
        if v == 0:
            continue
        if a == b:
            raise Fail(f"sim capacitor from {a} to itself")
        if b == subst or a == subst:
            n = a if b == subst else b
            for node, f in spreads[n]:
                add(node, anchor[subst], v * f)
        else:
            for n, m in ((a, b), (b, a)):
                for node, f in lumped.get(n) or spreads[n]:
                    add(node, anchor[m], v * f / 2)

    with open(out + ".tmp", "w") as f:
        f.write(f"* {cell}.rc1.spice written by flow/rc_once.py from {os.path.basename(rc_path)} "
                f"(devices, resistors) and {os.path.basename(sim_path)} (capacitors, each once)\n")
        for ln in head:
            if ln.strip():
                f.write(ln + "\n")
        f.write(f".subckt {cell} {' '.join(rports)}\n")
        for name in rdev:
            f.write(rdev[name][3] + "\n")
        for r in rres:
            f.write(r[3] + "\n")
        for i, ((a, b), v) in enumerate(sorted(out_caps.items())):
            f.write(f"C{i} {a} {b} {v * 1e15:.7g}f\n")
        f.write(".ends\n")
        for ln in tail:
            f.write(ln + "\n")
    os.replace(out + ".tmp", out)
    return {"devices": len(rdev), "resistors": len(rres), "sim_caps": sum(1 for c in scaps if c[2] != 0),
            "rc1_caps": len(out_caps), "nets": len(net_nodes), "substrate": subst}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    w = sub.add_parser("write")
    w.add_argument("--cell", required=True)
    w.add_argument("--sim", required=True)
    w.add_argument("--rc", required=True)
    w.add_argument("--out", required=True)
    for name in ("check", "gate"):
        sub.add_parser(name, add_help=False)
    a, rest = ap.parse_known_args(argv)
    if a.cmd in ("check", "gate"):
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        import rc1_check
        return rc1_check.main([a.cmd] + rest)
    if rest:
        ap.error(f"unrecognised arguments: {' '.join(rest)}")
    t0 = time.time()
    try:
        sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
        import vnumbers
        spread_max = int(vnumbers.load().f("char.rc1_spread_max"))
        s = write(a.cell, a.sim, a.rc, a.out, spread_max)
    except Fail as e:
        print(f"rc_once: FAIL {a.cell}: {e}")
        return 1
    except OSError as e:
        print(f"rc_once: FAIL {a.cell}: {e}")
        return 1
    print(f"rc_once: wrote {a.out}: {s['devices']} devices, {s['resistors']} resistors, {s['nets']} nets, "
          f"{s['sim_caps']} capacitors of the sim netlist as {s['rc1_caps']}, substrate "
          f"{s['substrate']}, {time.time() - t0:.2f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
