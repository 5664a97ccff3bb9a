"""block/gates.py -- verdicts of the routed block's gates, read from reports.

What it is: one subcommand per gate.  Each reads the files the tools wrote
(OpenSTA, OpenROAD, Magic, KLayout and Netgen all exit 0 after a finding),
prints what it found and one summary line `block-<gate>: PASS|FAIL ...`, and
exits 1 on any miss.  A missing, empty, truncated or unparsed report is a
miss, never a pass.  Limits come from tech/vaskel.tcl, never from here.
What it is not: a runner; block/block.mk runs the tools.

  sta-read REPORT LOG CELL...        OpenSTA read every corner's Liberty
  flow     FACTS ROUTE_DRC ROUTE_LOG 'CELL...' 'INV...' 'BUF...' 'LATCH...'
                                     rows, cells, taps, fill, routing (the
                                     router's DRC report against its log),
                                     the chains and latch paths, the clock
                                     tree to every latch
  drc      MAGIC_REPORT KLAYOUT_XML  Magic full DRC and the kit's KLayout deck
  lvs      REPORT JSON NETLIST CDL... Netgen on the flattened block
  sta      DIR                       slack and limits at every corner
  sdc-check DIR NETLIST              the SDC, derates, limits and corner-RC
                                     pairs as OpenSTA applied them; every
                                     port of the routed netlist constrained
"""
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))
import vnumbers  # noqa: E402
from gates import Miss, klayout_count, magic_drc_count, magic_drc_witness, read  # noqa: E402  (flow/gates.py)

# floating-point noise of sums and differences of printed figures; not a
# tolerance of any check (those come from tech/vaskel.tcl)
EPS = 1e-9



def num(s, what):
    try:
        v = float(s)
    except ValueError:
        raise Miss(f"{what}: {s!r} is not a number")
    if math.isnan(v) or math.isinf(v):
        raise Miss(f"{what}: {s!r} is not a finite number")
    return v


def numbers():
    """tech/vaskel.tcl of this tree; a test that needs other numbers edits a copy of the tree."""
    return vnumbers.load()


def rounding(N):
    """Half a unit of the last digit OpenSTA prints in the block's reports
    (`block report_digits`, which block/sta.tcl passes to every report and to
    write_sdc): a difference below it is rounding, not a value of its own."""
    return 0.5 * 10.0 ** -N.i("block.report_digits")


def chains(N):
    """The stages block/chains.tcl writes: [(chain, kind, [instance names])],
    kind 'inv' for `block chains`, 'buf' for `block buffer_chains`, 'latch'
    for the `block latches` latch paths (stage_kinds gives each stage's kind)."""
    out = []
    for key, kind in (("block.chains", "inv"), ("block.buffer_chains", "buf")):
        for n in N.l(key):
            i = len(out)
            out.append((i, kind, [f"c{i}_u{k}" for k in range(int(n))]))
    na, nb = latch_chain(N)
    for _ in range(latches(N)):
        i = len(out)
        out.append((i, "latch", [f"c{i}_u{k}" for k in range(na + 1 + nb)]))
    return out


def latches(N):
    n = N.i("block.latches")
    if n < 0:
        raise Miss(f"block latches is {n}, below 0")
    return n


def latch_chain(N):
    lc = N.l("block.latch_chain")
    if len(lc) != 2 or not all(re.fullmatch(r"\d+", x) for x in lc):
        raise Miss(f"block latch_chain is {lc}, not two whole numbers")
    return int(lc[0]), int(lc[1])


def stage_kinds(N, kind, n):
    """The kind of each of a chain's n stages: its own kind, or for a latch
    path the inverters before and after its latch."""
    if kind != "latch":
        return [kind] * n
    na, nb = latch_chain(N)
    return ["inv"] * na + ["latch"] + ["inv"] * nb


def latch_cells():
    """{cell: (enable pin, data pin)} of char/cells.json's latches."""
    import json
    path = os.path.join(os.path.dirname(HERE), "char", "cells.json")
    try:
        with open(path) as fh:
            j = json.load(fh)
    except (OSError, ValueError) as e:
        raise Miss(f"{path}: {e}")
    return {c: (v["latch"]["enable"], v["latch"]["data_in"]) for c, v in j.items()
            if isinstance(v, dict) and v.get("kind") == "latch" and "latch" in v}


def port_buffers(N):
    pb = N.i("block.port_buffers")
    if pb not in (0, 1):
        raise Miss(f"block port_buffers is {pb}, neither 0 nor 1")
    return pb


def data_ports(N):
    return 2 * len(chains(N))


def corners(N):
    cs = N.l("corners")
    if not cs:
        raise Miss("tech/vaskel.tcl lists no corners")
    return cs


#---- sta-read ----------------------------------------------------------------
def tool_warnings(log):
    """Lines where OpenSTA or OpenROAD warned or erred, or where one of the
    block's scripts stopped on an error (`<script>.tcl: <error>`)."""
    return [ln for ln in read(log).splitlines()
            if re.match(r"^\s*(\[?(WARNING|ERROR)|Warning|Error)\b", ln) or re.match(r"^\w+\.tcl: ", ln)]


def gate_sta_read(args):
    if len(args) < 3:
        raise SystemExit("sta-read: REPORT LOG CELL...")
    rpt, log, cells = args[0], args[1], args[2:]
    N = numbers()
    # the log first: where OpenSTA stopped, the report is empty or cut
    warns = [f"OpenSTA: {w.strip()}" for w in tool_warnings(log)]
    try:
        text = read(rpt)
    except Miss as e:
        return [str(e)] + warns, "could not be checked"
    problems = []
    libs = {}
    found = {}
    for ln in text.splitlines():
        w = ln.split()
        if len(w) == 4 and w[0] == "library":
            libs[w[1]] = w[2]
        elif len(w) == 4 and w[0] == "cell" and w[3] in ("found", "missing"):
            found[(w[1], w[2])] = w[3] == "found"
        else:
            raise Miss(f"{rpt}: unparsed line {ln!r}")
    for c in corners(N):
        want = N.s(f"corner.{c}.lib")
        if c not in libs:
            problems.append(f"corner {c}: no library read")
            continue
        if libs[c] != want:
            problems.append(f"corner {c}: library {libs[c]}, not {want}")
        for cell in cells:
            if (c, cell) not in found:
                problems.append(f"corner {c}: {cell} not looked up")
            elif not found[(c, cell)]:
                problems.append(f"corner {c}: no cell {cell} in {libs[c]}")
    problems += warns
    what = ", ".join(f"{c} {libs.get(c, '-')}" for c in corners(N))
    return problems, f"{len(cells)} cells in each of {what}"


#---- flow --------------------------------------------------------------------
def parse_facts(path):
    text = read(path)
    lines = text.splitlines()
    if not lines or lines[-1].strip() != "end":
        raise Miss(f"{path}: no 'end' line (cut short)")
    f = {"rows": [], "masters": {}, "msite": {}, "taps": {}, "filled": {}, "placement": None, "unrouted": None,
         "ports": {}, "insts": {}, "mpins": {}}
    for ln in lines[:-1]:
        w = ln.split()
        if not w:
            continue
        if w[0] == "row" and len(w) == 12 and w[2] == "site" and w[4] == "orient":
            f["rows"].append({"name": w[1], "site": w[3], "x0": num(w[7], ln), "x1": num(w[9], ln),
                              "y": num(w[11], ln)})
        elif w[0] == "master" and len(w) == 3:
            f["masters"][w[1]] = int(num(w[2], ln))
        elif w[0] == "msite" and len(w) == 3:
            f["msite"][w[1]] = w[2]
        elif w[0] == "mpin" and len(w) == 4 and w[3] in ("INPUT", "OUTPUT", "INOUT"):
            f["mpins"].setdefault(w[1], {})[w[2]] = w[3]
        elif w[0] == "taps" and len(w) >= 2:
            f["taps"][w[1]] = [num(x, ln) for x in w[2:]]
        elif w[0] == "port" and len(w) == 3:
            f["ports"][w[1]] = w[2]
        elif w[0] == "inst" and len(w) >= 4 and all("=" in x for x in w[3:]):
            f["insts"][w[1]] = (w[2], dict(x.split("=", 1) for x in w[3:]))
        elif w[0] == "filled" and len(w) == 3:
            f["filled"][w[1]] = num(w[2], ln)
        elif w[0] == "placement" and len(w) >= 2:
            f["placement"] = " ".join(w[1:])
        elif w[0] == "unrouted" and len(w) >= 2:
            f["unrouted"] = (int(num(w[1], ln)), w[2:])
        else:
            raise Miss(f"{path}: unparsed line {ln!r}")
    if not f["rows"]:
        raise Miss(f"{path}: no rows")
    if f["placement"] is None or f["unrouted"] is None:
        raise Miss(f"{path}: no placement or unrouted line")
    if not f["ports"] or not f["insts"]:
        raise Miss(f"{path}: no port or inst lines")
    return f


# the detailed router's DRC report: one record of three lines per violation
# (the form ORFS's util/viewDrc.py reads); nothing else may stand in it
DRC_RECORD = (("violation type", re.compile(r"^\s*violation type: \S.*$")),
              ("srcs", re.compile(r"^\s*srcs:.*$")),
              ("bbox", re.compile(r"^\s*bbox = \( (\S+), (\S+) \) - \( (\S+), (\S+) \) on Layer \S+\s*$")))


def route_drc_count(path):
    """Violations in the detailed router's DRC report.  The router writes an
    empty file when it ends with none, so an empty report is read as 0 here
    and only the log's own count (route_log_count) can confirm it."""
    if not os.path.isfile(path):
        raise Miss(f"no router DRC report {path}")
    with open(path, errors="replace") as fh:
        text = fh.read()
    if text and not text.endswith("\n"):
        raise Miss(f"{path}: last line not ended (cut short)")
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        what, pat = DRC_RECORD[i % 3]
        m = pat.match(ln)
        if not m:
            raise Miss(f"{path}: line {i + 1} is not the {what} line of a violation: {ln!r}")
        if what == "bbox":
            for g in m.groups():
                num(g, f"{path} line {i + 1}")
    if len(lines) % 3:
        raise Miss(f"{path}: cut inside a violation ({len(lines)} lines, not a multiple of 3)")
    return len(lines) // 3


def route_log_count(path, report):
    """The detailed router's own final count, from the flow's log of the
    route step: the last `detailed_route` command there must write `report`,
    and after it the last "Number of violations = N." line, followed by
    "Complete detail routing.", is the count."""
    text = read(path)
    runs = list(re.finditer(r"^detailed_route\b(.*)$", text, re.M))
    if not runs:
        raise Miss(f"{path}: no detailed_route command (not the route step's log)")
    args = runs[-1].group(1).split()
    out = args[args.index("-output_drc") + 1] if "-output_drc" in args[:-1] else None
    if out is None or os.path.basename(out) != os.path.basename(report):
        raise Miss(f"{path}: the last detailed_route writes its DRC report to {out}, not {os.path.basename(report)}")
    tail = text[runs[-1].end():]
    counts = list(re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", tail, re.M))
    if not counts:
        raise Miss(f"{path}: no 'Number of violations = N.' line after the last detailed_route")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", tail[counts[-1].end():], re.M):
        raise Miss(f"{path}: no 'Complete detail routing.' after the last violation count (the router did not finish)")
    return int(counts[-1].group(1))


def tap_gaps(xs):
    """Centre-to-centre distances of consecutive taps of one row."""
    xs = sorted(xs)
    return [b - a for a, b in zip(xs, xs[1:])]


def gate_flow(args):
    if len(args) != 7:
        raise SystemExit("flow: FACTS ROUTE_DRC ROUTE_LOG 'CELL...' 'INV...' 'BUF...' 'LATCH...'")
    facts, drc, rlog = args[0], args[1], args[2]
    cells, invs, bufs, lats = args[3].split(), args[4].split(), args[5].split(), args[6].split()
    N = numbers()
    f = parse_facts(facts)
    problems = []
    site = N.s("template.site.name")
    bad_rows = [r["name"] + " " + r["site"] for r in f["rows"] if r["site"] != site]
    if bad_rows:
        problems.append(f"rows of another site than {site}: {', '.join(bad_rows)}")
    bad_cells = [f"{m} {s}" for m, s in sorted(f["msite"].items()) if s != site]
    if bad_cells or set(f["msite"]) != set(f["masters"]):
        problems.append(f"cells of another site than {site}: {', '.join(bad_cells) or 'site not written'}")
    if len(f["rows"]) != N.i("block.core_rows"):
        problems.append(f"{len(f['rows'])} rows, not {N.i('block.core_rows')}")
    for c in cells:
        if f["masters"].get(c, 0) < 1:
            problems.append(f"cell {c} of the spine not used")
    foreign = sorted(set(f["masters"]) - set(cells))
    if foreign:
        problems.append(f"cells not of the library's spine: {', '.join(foreign)}")
    # tap distance: in each row, consecutive taps' centres
    limit = N.f("well.max_tap_distance")
    worst = 0.0
    for r in f["rows"]:
        xs = f["taps"].get(r["name"])
        if xs is None:
            problems.append(f"{r['name']}: no taps line")
            continue
        width = r["x1"] - r["x0"]
        if width > limit + EPS and len(xs) < 2:
            problems.append(f"{r['name']}: {len(xs)} tap(s) in a row {width:.3f} um long")
        for g in tap_gaps(xs):
            worst = max(worst, g)
            if g > limit + EPS:
                problems.append(f"{r['name']}: taps {g:.3f} um apart (limit {limit})")
        filled = f["filled"].get(r["name"])
        if filled is None or abs(filled - width) > EPS:
            problems.append(f"{r['name']}: cells cover {filled} of {width:.3f} um (fill step)")
    if f["placement"] != "ok":
        problems.append(f"placement: {f['placement']}")
    if f["unrouted"][0] != 0:
        problems.append(f"{f['unrouted'][0]} unrouted nets: {' '.join(f['unrouted'][1][:5])}")
    # the report and the router's log must agree; either above the limit fails
    ndrc, nlog = route_drc_count(drc), route_log_count(rlog, drc)
    lim = N.i("limit.drc_errors")
    if ndrc != nlog:
        problems.append(f"router DRC: the report holds {ndrc} violations, the router's log says {nlog}")
    if max(ndrc, nlog) > lim:
        problems.append(f"router DRC: {max(ndrc, nlog)} violations (limit {lim})")
    # the chains' stages, each as block/chains.tcl wrote it and each linked to
    # the next; besides them only port buffers (a buffer on a port's net, at
    # most one a port, none where `block port_buffers` is 0) and the clock
    # tree's buffers (below).  Nothing else inserted, nothing removed.
    group = {"inv": set(invs), "buf": set(bufs), "latch": set(lats)}
    logic = group["inv"] | group["buf"] | group["latch"]
    staged = set()
    nstage = {"inv": 0, "buf": 0, "latch": 0}
    latch_stages = []
    for i, kind, names in chains(N):
        for k, (name, sk) in enumerate(zip(names, stage_kinds(N, kind, len(names)))):
            staged.add(name)
            nstage[sk] += 1
            if name not in f["insts"]:
                problems.append(f"chain {i}: stage {name} missing")
                continue
            m, conn = f["insts"][name]
            if m not in group[sk]:
                problems.append(f"chain {i}: stage {name} is {m}, not one of {' '.join(sorted(group[sk])) or '(none)'}")
            elif sk == "latch":
                latch_stages.append(name)
            if k and names[k - 1] in f["insts"] and not set(conn.values()) & set(f["insts"][names[k - 1]][1].values()):
                problems.append(f"chain {i}: stages {names[k - 1]} and {name} share no net")
    # the clock tree: from the clock port's net, each buffer (no chain stage)
    # whose input is on a net of the tree, and its output net, level by level
    clk = N.s("block.clock")
    clk_net = f["ports"].get(clk)
    if clk_net is None:
        problems.append(f"no net on the clock port {clk}")

    def pins_of(m, d):
        return sorted(p for p, dd in f["mpins"].get(m, {}).items() if dd == d)
    tree_level = {clk_net: 0}
    tree_bufs = {}
    frontier = [clk_net] if clk_net else []
    while frontier:
        net = frontier.pop(0)
        for name, (m, conn) in sorted(f["insts"].items()):
            if name in staged or m not in group["buf"] or name in tree_bufs:
                continue
            ins, outs = pins_of(m, "INPUT"), pins_of(m, "OUTPUT")
            if len(ins) != 1 or len(outs) != 1:
                problems.append(f"buffer {m}: signal pins {sorted(f['mpins'].get(m, {}))} are not one input and one output")
                continue
            if conn.get(ins[0]) == net and outs[0] in conn:
                tree_bufs[name] = tree_level[net] + 1
                if conn[outs[0]] not in tree_level:
                    tree_level[conn[outs[0]]] = tree_level[net] + 1
                    frontier.append(conn[outs[0]])
    lcells = latch_cells()
    enable = {}
    for name in latch_stages:
        m, conn = f["insts"][name]
        if m not in lcells:
            problems.append(f"latch {name} ({m}): char/cells.json names no enable pin of it")
            continue
        enable[name] = conn.get(lcells[m][0])
    # every latch's enable on a net a tree buffer drives, not on the port's net
    for name, net in sorted(enable.items()):
        if net is None or net not in tree_level:
            problems.append(f"latch {name}: its enable is on net {net}, not on the clock tree from port {clk}")
        elif net == clk_net:
            problems.append(f"latch {name}: its enable is on the clock port's net {net} straight, not driven by the clock tree")
    # nothing else on the tree's nets: tree buffers' inputs and latch enables only
    sinks = {}
    for name, (m, conn) in sorted(f["insts"].items()):
        for p, net in conn.items():
            if net not in tree_level or f["mpins"].get(m, {}).get(p) == "OUTPUT":
                continue
            if (name in tree_bufs and p in pins_of(m, "INPUT")) or (name in enable and enable[name] == net):
                sinks[net] = sinks.get(net, 0) + 1
                continue
            problems.append(f"clock tree net {net}: pin {p} of {m} {name}, neither a tree buffer's input nor a latch's enable")
    # every buffer of the tree drives something of it: a latch's enable or the next level
    for name in sorted(tree_bufs):
        m, conn = f["insts"][name]
        out = conn.get(pins_of(m, "OUTPUT")[0])
        if not sinks.get(out):
            problems.append(f"clock tree buffer {name} ({m}) drives net {out}, on which no latch enable or tree buffer hangs")
    if latch_stages and not tree_bufs:
        problems.append(f"no clock tree: no buffer between the clock port {clk} and the latches")
    port_nets = {}
    for port, net in f["ports"].items():
        if port != clk:
            port_nets.setdefault(net, []).append(port)
    pbuf = {}
    for name, (m, conn) in sorted(f["insts"].items()):
        if name in staged or name in tree_bufs or m not in logic:
            continue
        ports = sorted(p for net in conn.values() for p in port_nets.get(net, []))
        if m not in group["buf"] or len(ports) != 1:
            problems.append(f"inserted {m} {name} is not a buffer on one data port's net")
            continue
        pbuf.setdefault(ports[0], []).append(name)
    npb = sum(len(v) for v in pbuf.values())
    for port, names in sorted(pbuf.items()):
        if len(names) > 1:
            problems.append(f"port {port}: {len(names)} port buffers {' '.join(names)}")
    if npb > port_buffers(N) * data_ports(N):
        problems.append(f"{npb} port buffers, more than {port_buffers(N)} on each of {data_ports(N)} data ports")
    # the masters' counts agree with the instances
    for kind, cells_, want in (("inverters", invs, nstage["inv"]),
                               ("buffers", bufs, nstage["buf"] + npb + len(tree_bufs)),
                               ("latches", lats, nstage["latch"])):
        n = sum(f["masters"].get(c, 0) for c in cells_)
        if n != want:
            problems.append(f"{n} {kind}, the chains, port buffers and clock tree have {want}")
    used = " ".join(f"{c} {f['masters'].get(c, 0)}" for c in cells)
    levels = max(tree_bufs.values()) if tree_bufs else 0
    tree = (f"clock tree {len(tree_bufs)} buffers in {levels} levels to {len(enable)} latch enables, "
            f"at most {max(sinks.values()) if sinks else 0} sinks on a net of it" if latch_stages else "no latch")
    return problems, (f"{len(f['rows'])} rows of {site}; cells {used} ({nstage['inv']} inverter, "
                      f"{nstage['buf']} buffer and {nstage['latch']} latch stages, {npb} port buffers); {tree}; "
                      f"largest in-row tap distance {worst:.3f} um (limit {limit}); router DRC {ndrc}, "
                      f"its log {nlog} (limit {lim})")


#---- drc ---------------------------------------------------------------------
def gate_drc(args):
    if len(args) != 2:
        raise SystemExit("drc: MAGIC_REPORT KLAYOUT_XML")
    N = numbers()
    lim = N.i("limit.drc_errors")
    problems = []
    cell, nm = magic_drc_count(args[0])
    # Magic's own count of the error areas: the witness that the list is not short
    nw = magic_drc_witness(args[0], cell)
    if nm > lim or nw > lim:
        problems.append(f"Magic drc(full): {nm} errors on {cell}, Magic's count {nw}")
    if (nm == 0) != (nw == 0):
        problems.append(f"Magic drc(full): the list ({nm}) and Magic's count ({nw}) disagree")
    ncat, found = klayout_count(args[1])
    nk = sum(found.values())
    if nk > lim:
        problems.append("KLayout: " + ", ".join(f"{k} {v}" for k, v in sorted(found.items())))
    return problems, (f"Magic drc(full) {nm} errors, Magic's count {nw}; KLayout {nk} errors over {ncat} rules "
                      f"(limit {lim})")


#---- lvs ---------------------------------------------------------------------
def cdl_devices(paths):
    """Devices (X or M lines) of each .SUBCKT of the cells' CDL files, counted
    as Netgen counts them: parallel devices (same model, gate, bulk and L, the
    same two source/drain nets) are one, as Netgen merges them (a buffer's
    two-finger stage is one device of each type)."""
    out = {}
    for p in paths:
        cur = None
        for ln in read(p).splitlines():
            w = ln.split()
            if not w:
                continue
            if w[0].lower() == ".subckt":
                cur = w[1]
                out[cur] = set()
            elif w[0].lower() == ".ends":
                cur = None
            elif cur is not None and w[0][0] in "XxMm":
                pos = [x for x in w[1:] if "=" not in x]
                if len(pos) < 5:
                    raise Miss(f"{p}: device line {ln!r} has not four nets and a model")
                d, g, s, b, model = pos[:5]
                length = [x for x in w if x.upper().startswith("L=")]
                out[cur].add((model, frozenset((d, s)), g, b, tuple(length)))
    return {c: len(v) for c, v in out.items()}


def netlist_devices(path, per_cell):
    """Devices the routed netlist should hold: its instances times their cells' devices."""
    n = 0
    insts = 0
    for m in re.finditer(r"^[ \t]*([A-Za-z_]\w*)[ \t]+(\S+)[ \t]*\(", read(path), re.M):
        if m.group(1) in per_cell:
            n += per_cell[m.group(1)]
            insts += 1
        elif m.group(1) not in ("module",):
            raise Miss(f"{path}: instance {m.group(2)} of {m.group(1)}, a cell with no CDL")
    if insts == 0:
        raise Miss(f"{path}: no instance")
    return n


def gate_lvs(args):
    import json
    if len(args) < 4:
        raise SystemExit("lvs: REPORT JSON NETLIST CDL...")
    rpt, js = args[0], args[1]
    devices = netlist_devices(args[2], cdl_devices(args[3:]))
    text = read(rpt)
    problems = []
    if "Final result:" not in text:
        raise Miss(f"{rpt}: no final result (Netgen did not finish)")
    final = text[text.rindex("Final result:"):]
    if not re.match(r"Final result:\s*Circuits match uniquely\.", final):
        # Netgen's own verdict, quoted: the first words after "Final result:"
        said = ([ln.strip() for ln in final[len("Final result:"):].splitlines() if ln.strip()] or [""])[0]
        problems.append(f"final result {said!r}, not 'Circuits match uniquely.'")
    for bad in ("Property errors were found", "do not match", "Netlists do not match",
                "Circuits do not match", "(no matching pin)", "(no matching net)"):
        if bad in text:
            problems.append(f"report: {bad!r}")
    try:
        with open(js) as fh:
            data = json.load(fh)
    except (OSError, ValueError) as e:
        raise Miss(f"{js}: not a Netgen JSON report: {e}")
    tops = [c for c in data if isinstance(c, dict) and "name" in c]
    if not tops:
        raise Miss(f"{js}: no compared circuit")
    top = tops[-1]
    for key in ("devices", "nets", "pins", "badnets", "badelements"):
        if key not in top:
            raise Miss(f"{js}: top circuit has no {key!r}")
    if top["badnets"] or top["badelements"]:
        problems.append(f"{len(top['badnets'])} bad nets, {len(top['badelements'])} bad elements")
    if top.get("properties"):
        problems.append(f"{len(top['properties'])} property errors")
    d1, d2 = (sorted(map(tuple, d)) for d in top["devices"])
    if d1 != d2:
        problems.append(f"devices differ: {d1} / {d2}")
    if top["nets"][0] != top["nets"][1]:
        problems.append(f"nets differ: {top['nets'][0]} / {top['nets'][1]}")
    p1, p2 = top["pins"]
    if sorted(p1) != sorted(p2):
        problems.append(f"pins differ: {sorted(set(p1) ^ set(p2))}")
    n1 = sum(n for _, n in d1)
    if n1 != devices:
        problems.append(f"layout has {n1} devices, the routed netlist's cells {devices}")
    return problems, (f"{top['name'][0]} / {top['name'][1]}: {n1} devices, {top['nets'][0]} nets, "
                      f"{len(p1)} pins")


#---- sta ---------------------------------------------------------------------
def parse_endpoints(path, kind, types=None):
    """Endpoint slacks of `report_checks -format end`; kind 'max' or 'min'.
    Every line below a section's dashes is an endpoint, or the report is garbled.
    types, a dict, gets each endpoint's type as OpenSTA prints it ('output')."""
    text = read(path)
    head = {"max": "max_delay/setup", "min": "min_delay/hold"}[kind]
    if head not in text:
        raise Miss(f"{path}: no {head} section")
    ends = {}
    body = False
    for ln in text.splitlines():
        if not ln.strip():
            body = False
            continue
        if set(ln.strip()) == {"-"}:
            body = True
            continue
        if not body:
            continue
        m = re.match(r"^(\S+) \(([\w ]+)\)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)\s*$", ln)
        if not m:
            raise Miss(f"{path}: unparsed line {ln!r}")
        if m.group(1) in ends:
            raise Miss(f"{path}: endpoint {m.group(1)} twice")
        ends[m.group(1)] = num(m.group(5), f"{path}: {ln}")
        if types is not None:
            types[m.group(1)] = m.group(2)
    if not ends:
        raise Miss(f"{path}: no endpoint")
    return ends


def parse_limits(path):
    """Rows of report_check_types: {'max slew': [(pin, limit, value)], ...}."""
    text = read(path)
    sec = None
    out = {"max slew": [], "max fanout": [], "max capacitance": []}
    for ln in text.splitlines():
        s = ln.strip()
        if s in out:
            sec = s
            continue
        if not s or s.startswith("Pin ") or set(s) == {"-"}:
            continue
        m = re.match(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+) \((MET|VIOLATED)\)$", s)
        if not m or sec is None:
            raise Miss(f"{path}: unparsed line {ln!r}")
        out[sec].append((m.group(1), num(m.group(2), ln), num(m.group(3), ln)))
    for k, v in out.items():
        if not v:
            raise Miss(f"{path}: no {k} check")
    return out


#---- sta: the latch paths ------------------------------------------------------
_F = r"-?\d+\.\d+"
# the lines of report_checks -format full that carry no pin: (delay) time description
PATH_NOTES = ("clock network delay (propagated)", "clock network delay (ideal)", "clock reconvergence pessimism",
              "time given to startpoint", "time borrowed from endpoint", "library setup time", "library hold time",
              "output external delay", "input external delay")


def parse_paths(path):
    """block/sta.tcl's latch report: {(inst, corner, what): path}, each path
    {'start', 'end', 'rows': [(time, edge, pin)], 'notes': {description: time},
    'arrival', 'slack', 'borrow_info': {line: value}} or None where OpenSTA
    found no path.  Every line is one of the report's known kinds."""
    text = read(path)
    secs = re.split(r"^#### ", text, flags=re.M)
    if secs[0].strip():
        raise Miss(f"{path}: text before the first section: {secs[0].strip()[:60]!r}")
    out = {}
    for sec in secs[1:]:
        lines = sec.splitlines()
        m = re.fullmatch(r"latch (\S+) corner (\S+) (to_data|from_enable|through_output_max|through_output_min)",
                         lines[0].strip())
        if not m:
            raise Miss(f"{path}: unparsed section head {lines[0]!r}")
        key = m.groups()
        if key in out:
            raise Miss(f"{path}: section {' '.join(key)} twice")
        p = {"start": None, "end": None, "rows": [], "notes": {}, "arrival": None, "slack": None,
             "borrow_info": {}, "unconstrained": False}
        borrow_block = False
        none = False
        for ln in lines[1:]:
            s = ln.strip()
            if not s:
                continue
            if set(s) == {"-"}:
                continue
            if s == "No paths found.":
                none = True
                continue
            mm = re.fullmatch(r"Startpoint: (\S+) \((.*)\)", s)
            if mm:
                p["start"] = (mm.group(1), mm.group(2))
                continue
            mm = re.fullmatch(r"Endpoint: (\S+) \((.*)\)", s)
            if mm:
                p["end"] = (mm.group(1), mm.group(2))
                continue
            if re.fullmatch(r"(Path Group: \S+|Path Type: (max|min)|(Corner|Scene): \S+|Delay\s+Time\s+Description)", s):
                continue
            if s == "(Path is unconstrained)":
                p["unconstrained"] = True
                continue
            if s == "Time Borrowing Information":
                borrow_block = True
                continue
            if borrow_block:
                mm = re.fullmatch(rf"([A-Za-z][\w ]*?)\s+({_F})", s)
                if not mm:
                    raise Miss(f"{path}: unparsed line {ln!r}")
                p["borrow_info"][mm.group(1)] = num(mm.group(2), ln)
                continue
            mm = re.fullmatch(rf"(?:({_F})\s+)?({_F})\s+(?:([\^v])\s+)?(.+)", s)
            if not mm:
                raise Miss(f"{path}: unparsed line {ln!r}")
            tm, desc, edge = num(mm.group(2), ln), mm.group(4), mm.group(3)
            if re.fullmatch(r"clock \S+ \((rise|fall) edge\)", desc):
                continue
            if desc in PATH_NOTES:
                # the launch side's line comes first; the capture side's is not kept
                p["notes"].setdefault(desc, (num(mm.group(1), ln) if mm.group(1) else None, tm))
                continue
            if desc in ("data arrival time", "data required time") and mm.group(1) is None:
                if desc == "data arrival time" and p["arrival"] is None:
                    p["arrival"] = tm
                continue
            if re.fullmatch(r"slack \((MET|VIOLATED)\)", desc) and mm.group(1) is None:
                p["slack"] = tm
                continue
            pm = re.fullmatch(r"(\S+) \(([\w ]+)\)", desc)
            if pm and edge:
                p["rows"].append((tm, edge, pm.group(1)))
                continue
            raise Miss(f"{path}: unparsed line {ln!r}")
        if none:
            if p["rows"]:
                raise Miss(f"{path}: section {' '.join(key)} has rows and 'No paths found.'")
            out[key] = None
            continue
        if p["start"] is None or p["end"] is None or not p["rows"] or p["arrival"] is None:
            raise Miss(f"{path}: section {' '.join(key)}: no whole path (start, end, rows, arrival)")
        out[key] = p
    return out


def latch_min_fall_latency(path):
    """The least clock latency (source plus network) of a falling clock edge
    at any sink, from report_clock_latency: the earliest closing edge of a
    latch transparent while its enable is high is half the period after it."""
    text = read(path)
    m = re.search(r"^fall -> fall\s*\n(.*?)^-+\s*\n\s*({0})\s+({0})\s+latency\s*$".format(_F), text, re.M | re.S)
    if not m:
        raise Miss(f"{path}: no 'fall -> fall' section with its latency line")
    return num(m.group(2), path)


def latch_paths(d, c, N):
    """The latch paths of one corner: (problems, {inst: facts})."""
    problems = []
    paths = parse_paths(os.path.join(d, f"{c}.latch.rpt"))
    close_t = N.f("block.period") / 2 + latch_min_fall_latency(os.path.join(d, f"{c}.clock.rpt"))
    r = rounding(N)
    facts = {}
    for i, kind, names in chains(N):
        if kind != "latch":
            continue
        inst = names[stage_kinds(N, kind, len(names)).index("latch")]
        got = {w: paths.get((inst, c, w), "absent") for w in
               ("to_data", "from_enable", "through_output_max", "through_output_min")}
        bad = [w for w, v in got.items() if v == "absent" or v is None]
        if bad:
            problems.append(f"{c} latch {inst}: no path {', '.join(bad)}")
            continue
        td, fe, tq, tqm = (got[w] for w in ("to_data", "from_enable", "through_output_max", "through_output_min"))
        if td["start"][0] != f"in{i}" or td["rows"][-1][2].split("/")[0] != inst:
            problems.append(f"{c} latch {inst}: the path to its data pin runs from {td['start'][0]} to "
                            f"{td['rows'][-1][2]}, not from in{i} to {inst}")
            continue
        d_arr = td["arrival"]
        opens = [tm for tm, e, pin in fe["rows"] if pin.split("/")[0] == inst and e == "^"]
        if not opens:
            problems.append(f"{c} latch {inst}: no rising edge at its enable in the path from it")
            continue
        t_open = opens[0]
        borrow = d_arr - t_open
        given = tq["notes"].get("time given to startpoint")
        d_rows = [tm for tm, e, pin in tq["rows"] if pin.split("/")[0] == inst]
        if borrow > r:
            # the path borrows: OpenSTA's line of the time given through the
            # latch, equal to the data's arrival less the opening edge
            if given is None:
                problems.append(f"{c} latch {inst}: its data arrives {borrow:.4f} ns after the opening edge, and the "
                                f"path through its output has no 'time given to startpoint' line")
            else:
                # in that path: the opening edge (the clock's network delay) plus
                # the time given is the data's arrival at the data pin, at most
                # the latest arrival there
                lat = tq["notes"].get("clock network delay (propagated)")
                # (three printed figures: each rounded by up to r)
                if (lat is None or not d_rows or abs(lat[1] + given[0] - given[1]) > 3 * r + EPS
                        or abs(given[1] - d_rows[0]) > 2 * r + EPS or d_rows[0] > d_arr + 2 * r + EPS):
                    problems.append(f"{c} latch {inst}: time given to startpoint {given[0]} after the opening edge at "
                                    f"{lat[1] if lat else None} does not give an arrival at its data pin "
                                    f"({d_rows[0] if d_rows else None}; latest {d_arr})")
        elif given is not None:
            problems.append(f"{c} latch {inst}: 'time given to startpoint' {given[0]} where the data arrives "
                            f"{-borrow:.4f} ns before the opening edge (no borrowing)")
        # the data must pass before the latch closes (no setup time in the
        # Liberty yet: the closing edge itself)
        if d_arr > close_t + r:
            problems.append(f"{c} latch {inst}: data arrives at {d_arr} ns, after the earliest closing edge "
                            f"{close_t:.4f} ns")
        for w, pth in (("through_output_max", tq), ("through_output_min", tqm)):
            if pth["slack"] is None:
                problems.append(f"{c} latch {inst}: the path {w} has no slack")
            elif pth["slack"] < 0:
                problems.append(f"{c} latch {inst}: the path {w} has slack {pth['slack']}")
        facts[inst] = {"borrow": given[0] if given else 0.0, "to_close": close_t - d_arr}
    return problems, facts


def least(values):
    """The least of the values: the worst slack."""
    if not values:
        raise Miss("no value")
    return min(values)


def gate_sta(args):
    if len(args) != 1:
        raise SystemExit("sta: DIR")
    d = args[0]
    N = numbers()
    problems = []
    outputs = None
    # every cell output of the routed netlist, at least one a chain stage
    logic = None
    for ln in read(os.path.join(d, "outputs.txt")).splitlines():
        m = re.match(r"^outputs (\d+)$", ln)
        if not m:
            raise Miss(f"outputs.txt: unparsed line {ln!r}")
        logic = int(m.group(1))
    stages = sum(len(names) for _, _, names in chains(N))
    if logic is None or logic < stages:
        problems.append(f"the routed netlist has {logic} cell outputs, fewer than the {stages} chain stages")
        logic = stages
    parts = []
    for c in corners(N):
        setup = parse_endpoints(os.path.join(d, f"{c}.setup.rpt"), "max")
        hold = parse_endpoints(os.path.join(d, f"{c}.hold.rpt"), "min")
        if outputs is None:
            outputs = set(setup)
        for name, ends in (("setup", setup), ("hold", hold)):
            if set(ends) != outputs:
                problems.append(f"{c} {name}: endpoints {sorted(ends)} differ from {sorted(outputs)}")
        ws, wh = least(setup.values()), least(hold.values())
        if ws < 0:
            problems.append(f"{c}: setup slack {ws}")
        if wh < 0:
            problems.append(f"{c}: hold slack {wh}")
        lim = parse_limits(os.path.join(d, f"{c}.limits.rpt"))
        want = {"max slew": N.f("block.max_transition"), "max fanout": N.f("block.max_fanout")}
        worst = {}
        for k, rows in lim.items():
            if k in want:
                for pin, l, _ in rows:
                    if abs(l - want[k]) > rounding(N):
                        problems.append(f"{c} {k}: {pin} has limit {l}, not {want[k]}")
            for pin, l, v in rows:
                if v > l + EPS:
                    problems.append(f"{c} {k}: {pin} {v} over its limit {l}")
            worst[k] = max(v / l if l > 0 else math.inf for _, l, v in rows)
        if len(lim["max capacitance"]) < logic:
            problems.append(f"{c} max capacitance: {len(lim['max capacitance'])} pins checked, "
                            f"fewer than the {logic} cell outputs (an output without a Liberty limit)")
        part = (f"{c} setup {ws:+.4f} hold {wh:+.4f} ns, slew and capacitance at most "
                f"{worst['max slew']:.0%} and {worst['max capacitance']:.0%} of their limits")
        if latches(N):
            lp, lf = latch_paths(d, c, N)
            problems += lp
            if lf:
                nb = sum(1 for v in lf.values() if v["borrow"] > 0)
                part += (f", {len(lf)} latch paths, {nb} borrowing (most {max(v['borrow'] for v in lf.values()):.4f} ns), "
                         f"data at least {min(v['to_close'] for v in lf.values()):.4f} ns before the closing edge")
            else:
                part += ", no latch path read"
        parts.append(part)
    # OpenSTA's fanout check sums the loads' Liberty fanout_load, which a
    # library may leave at 0; the load pins of each net are counted here too
    fmax = N.f("block.max_fanout")
    loads = {}
    for ln in read(os.path.join(d, "fanout.rpt")).splitlines():
        m = re.match(r"^net (\S+) loads (\d+)$", ln)
        if not m:
            raise Miss(f"fanout.rpt: unparsed line {ln!r}")
        loads[m.group(1)] = int(m.group(2))
    if not loads:
        raise Miss("fanout.rpt: no net")
    for net, n in loads.items():
        if n > fmax:
            problems.append(f"net {net} drives {n} load pins (max fanout {fmax:g})")
    parts.append(f"most load pins on a net {max(loads.values())} (limit {fmax:g})")
    warns = tool_warnings(os.path.join(d, "sta.log"))
    problems += [f"OpenSTA: {w.strip()}" for w in warns]
    return problems, "; ".join(parts)


#---- sdc ---------------------------------------------------------------------
def parse_readback_sdc(path):
    """The constraints of OpenSTA's write_sdc, as numbers to compare."""
    text = read(path)
    got = {"clock": [], "input_delay": {}, "output_delay": {}, "input_transition": {}, "load": {},
           "derate": {}, "max_transition": None, "max_fanout": None, "propagated": [], "other": []}
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("#"):
            continue
        w = s.split()
        port = re.search(r"\[get_ports \{?([^\]}]+)\}?\]", s)
        port = port.group(1) if port else None
        if w[0] == "current_design":
            continue
        if w[0] == "create_clock":
            m = re.match(r"create_clock -name (\S+) -period (\S+) \[get_ports \{?([^\]}]+)\}?\]$", s)
            if not m:
                raise Miss(f"{path}: unparsed line {s!r}")
            got["clock"].append((m.group(1), num(m.group(2), s), m.group(3)))
        elif w[0] in ("set_input_delay", "set_output_delay"):
            m = re.match(r"\S+ (\S+) -clock \[get_clocks \{(\S+)\}\](?: -add_delay)? \[get_ports \{(\S+)\}\]$", s)
            if not m:
                raise Miss(f"{path}: unparsed line {s!r}")
            got[w[0][4:]][m.group(3)] = (num(m.group(1), s), m.group(2))
        elif w[0] == "set_input_transition" and port:
            for p in port.split():
                got["input_transition"][p] = num(w[1], s)
        elif w[0] == "set_load" and w[1] == "-pin_load" and port:
            for p in port.split():
                got["load"][p] = num(w[2], s)
        elif w[0] == "set_timing_derate":
            kinds = [x[1:] for x in w[1:-1] if x in ("-cell_delay", "-net_delay", "-cell_check")]
            sides = [x[1:] for x in w[1:-1] if x in ("-early", "-late")]
            rest = [x for x in w[1:-1] if x[1:] not in kinds + sides]
            if len(sides) != 1 or rest:
                raise Miss(f"{path}: unparsed line {s!r}")
            # write_sdc writes one line without a kind when all kinds are equal
            for k in kinds or ["cell_delay", "net_delay"]:
                got["derate"][(sides[0], k)] = num(w[-1], s)
        elif w[0] == "set_propagated_clock":
            m = re.match(r"set_propagated_clock \[get_clocks \{?([^\]}]+)\}?\]$", s)
            if not m:
                raise Miss(f"{path}: unparsed line {s!r}")
            got["propagated"] += m.group(1).split()
        elif w[0] == "set_max_transition" and s.endswith("[current_design]"):
            got["max_transition"] = num(w[1], s)
        elif w[0] == "set_max_fanout" and s.endswith("[current_design]"):
            got["max_fanout"] = num(w[1], s)
        else:
            got["other"].append(s)
    return got


def close(a, b, N):
    """a, as OpenSTA printed it, equals b but for rounding of its last digit."""
    return abs(a - b) <= rounding(N) + EPS


def same_sum(a, b, N):
    """Two sums of the same wire capacitances, one printed by block/sta.tcl
    (9 significant digits), one summed here from the SPEF: equal within
    `block wire_cap_rel`."""
    return abs(a - b) <= EPS + N.f("block.wire_cap_rel") * abs(b)


def netlist_ports(path, top):
    """Ports of module `top` of a routed Verilog netlist: {name: direction}.
    The header's port list and the declarations must agree; a bus, an
    escaped name or an unparsed declaration is a miss."""
    text = read(path)
    m = re.search(rf"^\s*module\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)^\s*endmodule\b", text, re.M | re.S)
    if not m:
        raise Miss(f"{path}: no module {top}")
    header = [p.strip() for p in m.group(1).split(",") if p.strip()]
    dirs = {}
    for ln in m.group(2).splitlines():
        d = re.match(r"^\s*(input|output|inout)\b(.*)$", ln)
        if not d:
            continue
        decl = re.fullmatch(r"\s+((?:[A-Za-z_]\w*\s*,\s*)*[A-Za-z_]\w*)\s*;\s*", d.group(2))
        if not decl:
            raise Miss(f"{path}: unparsed port declaration {ln.strip()!r}")
        for name in decl.group(1).split(","):
            dirs[name.strip()] = d.group(1)
    if not header:
        raise Miss(f"{path}: module {top} has no port")
    for p in header:
        if not re.fullmatch(r"[A-Za-z_]\w*", p):
            raise Miss(f"{path}: unparsed port {p!r} in the header of {top}")
    if sorted(header) != sorted(dirs):
        raise Miss(f"{path}: the header of {top} lists {sorted(header)}, its declarations {sorted(dirs)}")
    return dirs


def spef_total(path):
    """Sum of the D_NET totals of a SPEF, in its C_UNIT (pF here)."""
    text = read(path)
    if not re.search(r"^\*C_UNIT 1 PF", text, re.M):
        raise Miss(f"{path}: C_UNIT is not 1 PF")
    vals = re.findall(r"^\*D_NET \S+ (\S+)", text, re.M)
    if not vals:
        raise Miss(f"{path}: no D_NET")
    return sum(num(v, path) for v in vals)


def gate_sdc(args):
    if len(args) != 2:
        raise SystemExit("sdc-check: DIR NETLIST")
    d, netlist = args
    N = numbers()
    problems = []
    got = parse_readback_sdc(os.path.join(d, "readback.sdc"))
    clk = N.s("block.clock")
    if not (len(got["clock"]) == 1 and got["clock"][0][0] == clk and got["clock"][0][2] == clk
            and close(got["clock"][0][1], N.f("block.period"), N)):
        problems.append(f"clock {got['clock']}, not {clk} period {N.f('block.period')} on port {clk}")
    # the ports of the routed netlist, each constrained: every input but the
    # clock port with an input delay, every output with an output delay (an
    # unconstrained port is no startpoint or endpoint, so no slack shows it)
    ports = netlist_ports(netlist, N.s("block.design"))
    ins = {p for p, dr in ports.items() if dr == "input"}
    outs = {p for p, dr in ports.items() if dr == "output"}
    for p in sorted(set(ports) - ins - outs):
        problems.append(f"port {p} is an {ports[p]}; the block's ports are inputs and outputs")
    if clk not in ins:
        problems.append(f"the clock port {clk} is not an input of the routed netlist")
    io = N.f("block.io_delay")
    for side, want, what in (("input_delay", ins - {clk}, "input"), ("output_delay", outs, "output")):
        for port in sorted(want - set(got[side])):
            problems.append(f"port {port}: no set_{side} (the {what} is unconstrained)")
        for port in sorted(set(got[side]) - want - ({clk} if what == "input" else set())):
            problems.append(f"set_{side} on {port}, not an {what} port of the routed netlist")
        for port, (v, c) in sorted(got[side].items()):
            if not close(v, io, N) or c != clk:
                problems.append(f"{side} {port} {v} on {c}, not {io} on {clk}")
    if clk in got["input_delay"]:
        problems.append(f"input delay on the clock port {clk}")
    # every output an endpoint of setup and of hold at every corner, and no
    # port endpoint that is not an output; the only other endpoints the data
    # pins of the routed netlist's latches (where the Liberty gives them a check)
    lcells = latch_cells()
    latch_data = set()
    for m in re.finditer(r"^\s*(\w+)\s+(\S+)\s*\(", read(netlist), re.M):
        if m.group(1) in lcells:
            latch_data.add(f"{m.group(2)}/{lcells[m.group(1)][1]}")
    for c in corners(N):
        for kind, mm in (("setup", "max"), ("hold", "min")):
            types = {}
            ends = parse_endpoints(os.path.join(d, f"{c}.{kind}.rpt"), mm, types)
            at_ports = {e for e, t in types.items() if t == "output"}
            for port in sorted(outs - at_ports):
                problems.append(f"corner {c} {kind}: output {port} is not an endpoint")
            for e in sorted(at_ports - outs):
                problems.append(f"corner {c} {kind}: endpoint {e} is not an output of the routed netlist")
            for e in sorted(set(ends) - at_ports - latch_data):
                problems.append(f"corner {c} {kind}: endpoint {e} ({types[e]}) is neither a port nor a latch's data pin")
    for port in sorted(ins):
        v = got["input_transition"].get(port)
        if v is None or not close(v, N.f("block.input_transition"), N):
            problems.append(f"input transition {port} {v}, not {N.f('block.input_transition')}")
    for port in sorted(outs):
        v = got["load"].get(port)
        if v is None or not close(v, N.f("block.output_load"), N):
            problems.append(f"load {port} {v}, not {N.f('block.output_load')}")
    for side in ("early", "late"):
        want = N.f(f"block.derate_{side}")
        for kind in ("cell_delay", "net_delay"):
            v = got["derate"].get((side, kind))
            if v is None or not close(v, want, N):
                problems.append(f"derate {side} {kind} {v}, not {want}")
    for key, num_key in (("max_transition", "block.max_transition"), ("max_fanout", "block.max_fanout")):
        if got[key] is None or not close(got[key], N.f(num_key), N):
            problems.append(f"{key} {got[key]}, not {N.f(num_key)}")
    if N.s("block.max_capacitance") != "liberty":
        problems.append(f"block max_capacitance is {N.s('block.max_capacitance')!r}; only 'liberty' is known")
    if got["other"]:
        problems.append(f"constraints not in the specification: {got['other'][:3]}")
    # after CTS the clock is timed through the routed tree (block/sta.tcl)
    if got["propagated"] != [clk]:
        problems.append(f"propagated clocks {got['propagated']}, not the clock {clk} alone")
    # corner-RC pairs: each corner's Liberty (P, V, T of its delay calculation)
    # and its RC (the wire capacitance OpenSTA holds against the SPEF of the
    # corner's rules)
    rcx = {}
    for ln in read(os.path.join(d, "rcx.txt")).splitlines():
        m = re.match(r"^corner (\S+) rc (\S+) rules (\S+) spef (\S+)$", ln)
        if not m:
            raise Miss(f"rcx.txt: unparsed line {ln!r}")
        rcx[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    held = {}
    for ln in read(os.path.join(d, "readback.txt")).splitlines():
        m = re.match(r"^corner (\S+) wire_capacitance_pf (\S+) nets (\d+)$", ln)
        if not m:
            raise Miss(f"readback.txt: unparsed line {ln!r}")
        held[m.group(1)] = num(m.group(2), ln)
    totals = {c: spef_total(os.path.join(d, rcx[c][2])) for c in rcx}
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    parts = []
    for c in corners(N):
        rc = N.s(f"corner.{c}.rc")
        rules = os.path.join(pdk, N.s(f"block.rc_rules_{rc}"))
        if c not in rcx:
            problems.append(f"corner {c}: no SPEF extracted")
            continue
        if os.path.normpath(rcx[c][1]) != os.path.normpath(rules):
            problems.append(f"corner {c}: SPEF from {rcx[c][1]}, not {rules} ({rc})")
        if c not in held:
            problems.append(f"corner {c}: no wire capacitance read back")
            continue
        match = [o for o in totals if same_sum(held[c], totals[o], N)]
        if match != [c]:
            problems.append(f"corner {c}: OpenSTA holds {held[c]:.6g} pF of wire, the SPEF of "
                            f"{', '.join(match) or 'no corner'} (corner {c}'s: {totals[c]:.6g} pF)")
        ptv = None
        for ln in read(os.path.join(d, f"{c}.dcalc.rpt")).splitlines():
            m = re.match(r"^P = (\S+) V = (\S+) T = (\S+)$", ln.strip())
            if m:
                ptv = (num(m.group(2), ln), num(m.group(3), ln))
        if ptv is None:
            raise Miss(f"{c}.dcalc.rpt: no 'P = V = T =' line")
        want = (N.f(f"corner.{c}.vdd"), N.f(f"corner.{c}.temp"))
        if not (close(ptv[0], want[0], N) and close(ptv[1], want[1], N)):
            problems.append(f"corner {c}: delays computed at V {ptv[0]} T {ptv[1]}, not {want[0]} V {want[1]} C")
        parts.append(f"{c}: {ptv[0]:g} V {ptv[1]:g} C, {rc} RC {held[c]:.4g} pF")
    return problems, (f"clock {clk} {N.f('block.period')} ns, io {io} ns on {len(ins) - (clk in ins)} inputs and "
                      f"{len(outs)} outputs of the routed netlist (the clock port {clk} aside), outputs against the "
                      f"endpoints of {', '.join(corners(N))}; derates "
                      f"{N.f('block.derate_early')}/{N.f('block.derate_late')}; " + "; ".join(parts))


GATES = {"sta-read": gate_sta_read, "flow": gate_flow, "drc": gate_drc, "lvs": gate_lvs,
         "sta": gate_sta, "sdc-check": gate_sdc}


def main(argv):
    if len(argv) < 2 or argv[1] not in GATES:
        raise SystemExit(__doc__)
    name = argv[1]
    try:
        problems, what = GATES[name](argv[2:])
    except Miss as e:
        problems, what = [str(e)], "could not be checked"
    except (KeyError, ValueError, IndexError) as e:
        problems, what = [f"{type(e).__name__}: {e}"], "could not be checked"
    for p in problems:
        print(f"  block-{name}: {p}")
    print(f"block-{name}: {'FAIL' if problems else 'PASS'} {what}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
