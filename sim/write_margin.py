#!/usr/bin/env python3
#------------------------------------------------------------------------------
# sim/write_margin.py -- the gate `write-margin`: the input path of each latch
# against its clocked feedback, on the extracted netlist, at every corner.
#
# What it is:
#   run    for each cell of char/cells.json of kind "latch" given: the status
#          files of its sim, rc and rc1 extractions must say ok (as sim-check
#          reads them); the netlist that `char extraction` names is read, its
#          nets joined through its resistors, and the feedback's two clocked
#          devices are found by their terminals: the one nfet with a source
#          or drain on X and its gate on clkb (its other side nm, which
#          leads through one nfet gated by y to VGND), the one pfet with a
#          source or drain on X and its gate on CLK (its other side pm, one
#          pfet gated by y to VPWR), and so is the forward inverter (the one
#          nfet and one pfet gated by X with a side on y).  Anything else
#          (none, two, another stack) fails.  A copy of the netlist (the
#          bench's, in the run folder) ties the feedback nfet's gate to VPWR
#          and its pfet's to VGND, so the feedback is on while CLK is high,
#          and brings X and y out as ports.  One ngspice session per corner
#          holds three instances: writing X high (D low, y held at VDD, the
#          old value, by a source) and writing X low (D high, y held at 0),
#          both with CLK high, read at the operating point; and, on a second
#          copy with the feedback tied off and CLK low (nothing but gates
#          on X, so no current along its resistors), a DC sweep of a source
#          on X (y free), whose crossing V(y) = V(X) is the forward
#          inverter's switching threshold V_M.  V(X) of a write is read
#          where the forward inverter takes it, at its two gates (in a
#          netlist with resistors the fight's current drops along X's net),
#          the one of less margin; node X's own voltage is reported beside.
#          The results go to <out>/<cell>/<corner>.json.
#          Then it judges them, as `judge` does.
#   judge  reads such result files and gives the verdict: margin writing
#          high = (V(X) - V_M) / VDD, writing low = (V_M - V(X)) / VDD, each
#          at least `limit write_margin` at every corner of the numbers;
#          one line per cell, corner and direction, and the summary line
#          `write-margin: PASS|FAIL ...` naming the least margin.
# What it is not: a timing check; in the cell the feedback is off while CLK
# is high (it is clocked), so this is the fight of the lecture's sizing rule
# (Sequential Circuit Design, VLSI II, slide 48) taken at full strength.
# The method in words: `sim write_margin_method` in tech/vaskel.tcl.
# Numbers: corners, char extraction/models/gmin, sim write_margin_step,
# limit write_margin.  Exit 0 only on PASS.
#------------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "char"))
import vnumbers  # noqa: E402
import common  # noqa: E402  (char/common.py: the ngspice runner and raw reader)

POWER, GROUND = "VPWR", "VGND"
DIRECTIONS = ("write-high", "write-low")


class Fail(Exception):
    """Anything that keeps a margin from being measured or judged; never a pass."""


#---- the netlist ----------------------------------------------------------------------
class Netlist:
    """One extracted (or schematic) subcircuit: ports, devices, nets through resistors."""

    def __init__(self, path, cell):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise Fail(f"{cell}: no extracted netlist {path}")
        self.path, self.cell = path, cell
        self.lines = re.sub(r"\n\+", " ", open(path, errors="replace").read()).split("\n")
        self.ports, self.devices, self.resistors = None, [], []
        self.subckt_at = None
        ends = False
        for n, line in enumerate(self.lines):
            w = line.split()
            if not w or w[0].startswith("*"):
                continue
            k = w[0].lower()
            if k == ".subckt":
                if len(w) < 3 or w[1] != cell or self.ports is not None:
                    raise Fail(f"{path}: unexpected .subckt line {line.strip()!r}")
                self.ports = [p for p in w[2:] if "=" not in p]
                self.subckt_at = n
            elif k == ".ends":
                if self.ports is None or ends:
                    raise Fail(f"{path}: unexpected {line.strip()!r}")
                ends = True
            elif self.ports is None or ends:
                raise Fail(f"{path}: line outside .subckt {cell}: {line.strip()!r}")
            elif k[0] == "x":
                nets = [x for x in w[1:] if "=" not in x]
                if len(nets) != 5:
                    raise Fail(f"{path}: unparsed device line {line.strip()!r}")
                self.devices.append({"name": w[0], "d": nets[0], "g": nets[1], "s": nets[2], "b": nets[3],
                                     "model": nets[4], "line": n})
            elif k[0] == "r":
                if len(w) < 4:
                    raise Fail(f"{path}: unparsed resistor {line.strip()!r}")
                self.resistors.append((w[1], w[2]))
            elif k[0] != "c":
                raise Fail(f"{path}: unparsed element {line.strip()!r}")
        if self.ports is None or not ends:
            raise Fail(f"{path}: no complete .subckt {cell} ... .ends")
        # nets: the nodes joined through the resistors (extresist's sub-nodes of one net)
        self.parent = {}
        for a, b in self.resistors:
            ra, rb = self.find(a), self.find(b)
            if ra != rb:
                self.parent[ra] = rb

    def find(self, x):
        x = x.lower()
        while self.parent.get(x, x) != x:
            x = self.parent[x]
        return x

    def net(self, node):
        return self.find(node)

    def has_node(self, node):
        node = node.lower()
        if node in (p.lower() for p in self.ports):
            return True
        for d in self.devices:
            if node in (d["d"].lower(), d["g"].lower(), d["s"].lower(), d["b"].lower()):
                return True
        return any(node in (a.lower(), b.lower()) for a, b in self.resistors)


def find_feedback(nl, N):
    """The feedback's two clocked devices: (nfet, pfet, nm, pm), each device a dict.
    Raises Fail unless each is found exactly, with the stack behind it."""
    nfet, pfet = N.s("device.nfet"), N.s("device.pfet")
    for node in ("X", "y", "clkb", "CLK", POWER, GROUND):
        if not nl.has_node(node):
            raise Fail(f"{nl.path}: no node {node} (the latch's contract names it)")
    X, y, clkb, clk = nl.net("X"), nl.net("y"), nl.net("clkb"), nl.net("CLK")
    vpwr, vgnd = nl.net(POWER), nl.net(GROUND)

    def other_side(d, net):
        a, b = nl.net(d["d"]), nl.net(d["s"])
        return b if a == net else a if b == net else None

    found = []
    for model, gate, rail, what in ((nfet, clkb, vgnd, "nfet between X and nm gated by clkb"),
                                    (pfet, clk, vpwr, "pfet between X and pm gated by CLK")):
        hits = [d for d in nl.devices if d["model"] == model and nl.net(d["g"]) == gate
                and other_side(d, X) is not None]
        if len(hits) != 1:
            raise Fail(f"{nl.path}: {len(hits)} devices found as the feedback's {what} "
                       f"({', '.join(d['name'] for d in hits) or 'none'}); want exactly one")
        dev = hits[0]
        mid = other_side(dev, X)
        if mid in (X, y, clkb, clk, vpwr, vgnd) or mid in (nl.net(p) for p in nl.ports):
            raise Fail(f"{nl.path}: the feedback's {what}, {dev['name']}, leads from X to {mid}, not to an inner node")
        # the stack behind it: the only other device on the middle node, gated by y, to the rail
        others = [d for d in nl.devices if d is not dev and other_side(d, mid) is not None]
        if len(others) != 1 or others[0]["model"] != model or nl.net(others[0]["g"]) != y \
                or other_side(others[0], mid) != rail:
            raise Fail(f"{nl.path}: behind the feedback's {what} ({dev['name']}, middle node {mid}) there is not "
                       f"one {model} gated by y to {GROUND if rail == vgnd else POWER}: "
                       f"{', '.join(d['name'] for d in others) or 'nothing'}")
        found.append((dev, mid))
    return found[0][0], found[1][0], found[0][1], found[1][1]


def find_forward(nl, N):
    """The forward inverter's nfet and pfet: the one of each model with its
    gate on X and its drain or source on y, the other side on its rail."""
    X, y = nl.net("X"), nl.net("y")
    out = []
    for model, rail in ((N.s("device.nfet"), GROUND), (N.s("device.pfet"), POWER)):
        hits = [d for d in nl.devices if d["model"] == model and nl.net(d["g"]) == X
                and y in (nl.net(d["d"]), nl.net(d["s"]))]
        if len(hits) != 1 or {nl.net(hits[0]["d"]), nl.net(hits[0]["s"])} != {y, nl.net(rail)}:
            raise Fail(f"{nl.path}: {len(hits)} {model} found as the forward inverter's (gate on X, from y to {rail}); "
                       f"want exactly one")
        out.append(hits[0])
    return out[0], out[1]


def bench_netlist(nl, n_dev, p_dev, name, on=True):
    """A copy the bench simulates: subcircuit `name`, ports + X y, the
    feedback's clocked nfet's gate on VPWR and its pfet's on VGND (both on),
    or the other way round (both off, on=False)."""
    lines = list(nl.lines)
    w = lines[nl.subckt_at].split()
    lines[nl.subckt_at] = " ".join([w[0], name] + w[2:] + ["X", "y"])
    for dev, rail in ((n_dev, POWER if on else GROUND), (p_dev, GROUND if on else POWER)):
        t = lines[dev["line"]].split()
        if t[0] != dev["name"] or t[2] != dev["g"]:
            raise Fail(f"{nl.path}: device line of {dev['name']} not as read")
        t[2] = rail
        lines[dev["line"]] = " ".join(t)
    for k, ln in enumerate(lines):
        if ln.split()[:1] and ln.split()[0].lower() == ".ends":
            lines[k] = f".ends {name}"
    head = [f"* write-margin bench copy of {nl.path}: written by sim/write_margin.py",
            f"* the feedback held {'on' if on else 'off'}: {n_dev['name']} (nfet) gate {n_dev['g']} -> "
            f"{POWER if on else GROUND}; {p_dev['name']} (pfet) gate {p_dev['g']} -> {GROUND if on else POWER}; "
            f"X and y brought out as ports"]
    return "\n".join(head + lines) + "\n"


#---- one corner -----------------------------------------------------------------------
def probe(tag, node, outer):
    """ngspice's name of a node inside instance X<tag>: the outer node for a port (X)."""
    return outer if node.lower() == "x" else f"x{tag}.{node.lower()}"


def corner_deck(N, corner, copies, ports, gates):
    """copies: (file of the copy with the feedback on, its subcircuit, the same
    with the feedback off); gates: the forward inverter's gate nodes (n, p)."""
    vdd = N.f(f"corner.{corner}.vdd")
    step = N.f("sim.write_margin_step") * vdd
    on_file, name, off_file, off_name = copies

    def inst(tag, clk, d, x, y, sub):
        conn = {POWER: "vp", "VPB": "vp", GROUND: "0", "VNB": "0", "CLK": clk, "D": d, "X": x, "y": y}
        for p in ports:
            conn.setdefault(p, f"{p.lower()}_{tag}")
        return f"X{tag} {' '.join(conn[p] for p in ports + ['X', 'y'])} {sub}"

    L = [f"* write-margin: {name} at {corner}; written by sim/write_margin.py",
         f'.lib "{common.models(N)}" {N.s(f"corner.{corner}.process")}',
         f'.include "{on_file}"', f'.include "{off_file}"',
         f".temp {N.s(f'corner.{corner}.temp')}",
         f".options gmin={N.s('char.gmin')}",
         f"Vvp vp 0 {vdd}",
         "* writing X high: D low (db high), y held at VDD, the old value (X was low)",
         "Vdh dh 0 0", f"Vyh yh 0 {vdd}", inst("h", "vp", "dh", "xh", "yh", name),
         "* writing X low: D high (db low), y held at 0, the old value (X was high)",
         f"Vdl dl 0 {vdd}", "Vyl yl 0 0", inst("l", "vp", "dl", "xl", "yl", name),
         "* the forward inverter's threshold: X swept, y free; CLK low and the feedback held off, so that",
         "* nothing but gates hangs on X and no current runs along its resistors",
         "Vxs xs 0 0", inst("s", "0", "0", "xs", "ys", off_name),
         ".control", "set filetype=binary",
         "op", "write op.raw v(xh) v(xl) v(yh) v(yl) "
         + " ".join(f"v({probe(tag, g, 'x' + tag)})" for tag in "hl" for g in gates),
         f"dc Vxs 0 {vdd} {step:.6g}", "write dc.raw v(xs) v(ys)",
         "quit 0", ".endc", ".end"]
    return "\n".join(L) + "\n"


def switching_threshold(x, y):
    """The X at which y = X on the swept transfer curve; exactly one crossing."""
    d = [b - a for a, b in zip(x, y)]
    cross = [k for k in range(len(d) - 1) if (d[k] > 0) != (d[k + 1] > 0)]
    if len(cross) != 1:
        raise Fail(f"the forward inverter's curve crosses y = X {len(cross)} times, not once")
    k = cross[0]
    return x[k] + d[k] * (x[k + 1] - x[k]) / (d[k] - d[k + 1])


def simulate(cell, corner, nl, n_dev, p_dev, out, N):
    rundir = os.path.join(out, cell, corner)
    os.makedirs(rundir, exist_ok=True)
    for f in ("op.raw", "dc.raw"):
        if os.path.exists(os.path.join(rundir, f)):
            os.remove(os.path.join(rundir, f))
    name = f"{cell}_wm"
    copies = (os.path.join(rundir, f"{name}.spice"), name, os.path.join(rundir, f"{name}_off.spice"), f"{name}_off")
    open(copies[0], "w").write(bench_netlist(nl, n_dev, p_dev, name))
    open(copies[2], "w").write(bench_netlist(nl, n_dev, p_dev, copies[3], on=False))
    fwd_n, fwd_p = find_forward(nl, N)
    gates = (fwd_n["g"], fwd_p["g"])
    try:
        common.run_ngspice(corner_deck(N, corner, copies, nl.ports, gates), rundir, "bench")
        op = common.read_raw(os.path.join(rundir, "op.raw"))
        dc = common.read_raw(os.path.join(rundir, "dc.raw"))
        node = {"write-high": float(op["v(xh)"][0]), "write-low": float(op["v(xl)"][0])}
        gv = {d: [float(op[f"v({probe(tag, g, 'x' + tag)})"][0]) for g in gates]
              for d, tag in (("write-high", "h"), ("write-low", "l"))}
        yh, yl = float(op["v(yh)"][0]), float(op["v(yl)"][0])
        xs, ys = list(dc["v(xs)"]), list(dc["v(ys)"])
    except common.CharError as e:
        raise Fail(f"{cell} {corner}: {e}")
    except KeyError as e:
        raise Fail(f"{cell} {corner}: ngspice wrote no vector {e}")
    vdd = N.f(f"corner.{corner}.vdd")
    if len(xs) < 3 or abs(xs[0]) > 1e-9 or abs(xs[-1] - vdd) > 1e-6:
        raise Fail(f"{cell} {corner}: the sweep of X does not run from 0 to VDD")
    if abs(yh - vdd) > 1e-6 or abs(yl) > 1e-6:
        raise Fail(f"{cell} {corner}: y was not held (y {yh:.6g} V and {yl:.6g} V)")
    res = {"cell": cell, "corner": corner, "vdd": vdd, "v_m": switching_threshold(xs, ys),
           # the forward inverter's input, where it takes it: of its two gates the one of less margin
           "v_x": {"write-high": min(gv["write-high"]), "write-low": max(gv["write-low"])},
           "v_node_x": node, "v_gates": gv,
           "forward": {"nfet": fwd_n["name"], "pfet": fwd_p["name"]},
           "netlist": os.path.relpath(nl.path, ROOT) if nl.path.startswith(ROOT) else nl.path,
           "feedback": {"nfet": n_dev["name"], "pfet": p_dev["name"]},
           "written_by": "sim/write_margin.py run"}
    path = os.path.join(out, cell, f"{corner}.json")
    with open(path, "w") as f:
        json.dump(res, f, indent=1)
    return path


#---- the verdict ------------------------------------------------------------------------
def margin(direction, v_x, v_m, vdd):
    if direction == "write-high":
        return (v_x - v_m) / vdd
    if direction == "write-low":
        return (v_m - v_x) / vdd
    raise Fail(f"unknown direction {direction!r}")


def least(items):
    """The item (margin, label) of least margin; None for none."""
    out = None
    for m, label in items:
        if out is None or m < out[0]:
            out = (m, label)
    return out


def judge(paths, N, cells=None):
    """(lines, problems, summary) over result files, one per cell and corner."""
    lim = N.f("limit.write_margin")
    lines, errs, items = [], [], []
    seen = set()
    for path in paths:
        try:
            r = json.load(open(path))
            cell, corner, vdd, v_m = r["cell"], r["corner"], float(r["vdd"]), float(r["v_m"])
            v_x = {d: float(r["v_x"][d]) for d in DIRECTIONS}
            if vdd <= 0 or not 0 < v_m < vdd:
                raise ValueError(f"V_M {v_m} outside (0, VDD {vdd})")
            if corner not in N.l("corners") or abs(vdd - N.f(f"corner.{corner}.vdd")) > 1e-9:
                raise ValueError(f"corner {corner} at {vdd} V is not a corner of the numbers")
        except FileNotFoundError:
            errs.append(f"no result file {path}")
            continue
        except (OSError, ValueError, KeyError, TypeError) as e:
            errs.append(f"{path}: unparsed result ({e})")
            continue
        if (cell, corner) in seen:
            errs.append(f"{path}: {cell} at {corner} a second time")
            continue
        seen.add((cell, corner))
        for d in DIRECTIONS:
            m = margin(d, v_x[d], v_m, vdd)
            ok = m >= lim
            items.append((m, f"{cell} {corner} {d}"))
            where = ""
            if isinstance(r.get("v_gates"), dict) and isinstance(r.get("v_node_x"), dict):
                gn, gp = r["v_gates"][d]
                where = (f"; at the forward inverter's gates {float(gn):.4f} V (nfet) and {float(gp):.4f} V (pfet), "
                         f"at node X {float(r['v_node_x'][d]):.4f} V")
            lines.append(f"{'ok  ' if ok else 'FAIL'} write-margin {cell} {corner} {d}: V(X) {v_x[d]:.4f} V, "
                         f"V_M {v_m:.4f} V, VDD {vdd:.2f} V: margin {m:.4f} VDD "
                         f"({'at or above' if ok else 'below'} the limit {lim:g}){where}")
            if not ok:
                errs.append(f"{cell} at {corner}, {d}: margin {m:.4f} VDD below the limit {lim:g}")
    for cell in (cells or sorted({c for c, _ in seen})):
        for k in N.l("corners"):
            if (cell, k) not in seen:
                errs.append(f"{cell}: no result at corner {k}")
    lo = least(items)
    summary = f"{len(items) - sum(1 for m, _ in items if m < lim)} of {len(items)} at or above the limit {lim:g} VDD"
    if lo:
        summary += f"; least margin {lo[0]:.4f} VDD ({lo[1]})"
    return lines, errs, summary


def report(lines, errs, summary, head=()):
    for ln in list(head) + lines:
        print(f"  {ln}")
    for e in errs:
        print(f"  problem: {e}")
    if errs or not lines:
        print(f"write-margin: FAIL {len(errs) or 1} problems; {summary}")
        return 1
    print(f"write-margin: PASS {summary}")
    return 0


#---- run ----------------------------------------------------------------------------------
def latch_cells():
    return [c for c, v in common.cells_spec().items() if v.get("kind") == "latch"]


def prepare(cell, ext_dir, N):
    kind = N.s("char.extraction")
    if kind not in common.NETLIST_OF:
        raise Fail(f"char extraction is {kind!r}, not one of {', '.join(common.NETLIST_OF)}")
    for k in ("sim", "rc", "rc1"):
        st = os.path.join(ext_dir, f"{cell}.{k}.status")
        try:
            ok, line = common.extraction_status(st)
        except common.CharError as e:
            raise Fail(f"{cell}: {e}")
        if not ok:
            raise Fail(f"{cell}: the {k} extraction failed: {line}")
    nl = Netlist(os.path.abspath(os.path.join(ext_dir, f"{cell}.{common.NETLIST_OF[kind]}.spice")), cell)
    for p in ("CLK", "D", POWER, GROUND, "VPB", "VNB"):
        if p not in nl.ports:
            raise Fail(f"{nl.path}: no port {p}; ports {' '.join(nl.ports)}")
    n_dev, p_dev, nm, pm = find_feedback(nl, N)
    shown = os.path.relpath(nl.path, ROOT) if nl.path.startswith(ROOT + os.sep) else nl.path
    head = f"{cell}: {kind} netlist {shown}; feedback nfet {n_dev['name']} (X to {nm}, gate {n_dev['g']}) " \
           f"and pfet {p_dev['name']} (X to {pm}, gate {p_dev['g']}) tied on in the bench's copy"
    return nl, n_dev, p_dev, head


def cmd_run(args, N):
    cells = args.cells or latch_cells()
    if not cells:
        return report([], ["no latch in char/cells.json and none named"], "nothing to check")
    errs, paths = [], []
    head = [f"run: `make write-margin` (sim/write_margin.py run) on commit {common.git_rev()}"]
    for cell in cells:
        try:
            if cell not in latch_cells():
                raise Fail(f"{cell} is not a latch of char/cells.json")
            nl, n_dev, p_dev, h = prepare(cell, args.ext_dir, N)
            head.append(h)
        except Fail as e:
            errs.append(str(e))
            continue
        for corner in N.l("corners"):
            try:
                paths.append(simulate(cell, corner, nl, n_dev, p_dev, os.path.abspath(args.out), N))
            except Fail as e:
                errs.append(str(e))
    lines, jerrs, summary = judge(paths, N, cells)
    return report(lines, errs + jerrs, summary, head)


def main(argv=None):
    ap = argparse.ArgumentParser(description="write-margin: the latch's input path against its feedback")
    ap.add_argument("--numbers", default=None, help="the numbers file (default tech/vaskel.tcl)")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--ext-dir", required=True, help="folder of <cell>.<kind>.spice and <cell>.<kind>.status")
    r.add_argument("--out", required=True, help="folder for the run folders and result files")
    r.add_argument("cells", nargs="*", help="default: every latch of char/cells.json")
    j = sub.add_parser("judge")
    j.add_argument("results", nargs="+")
    args = ap.parse_args(argv)
    try:
        N = vnumbers.load(args.numbers) if args.numbers else vnumbers.load()
        N.f("limit.write_margin"), N.f("sim.write_margin_step")
    except (KeyError, RuntimeError, ValueError) as e:
        print(f"write-margin: FAIL numbers: {e}")
        return 1
    if args.cmd == "judge":
        lines, errs, summary = judge(args.results, N)
        return report(lines, errs, summary)
    return cmd_run(args, N)


if __name__ == "__main__":
    sys.exit(main())
