"""block/blocksim.py -- the gate block-sim: the routed block's chains simulated
in ngspice on Magic's flattened extraction of its merged GDS, against
OpenSTA's port-to-port delays with the same parasitics and derates of 1.

What it is: four subcommands, run by block/block.mk.

  map  FLAT HIER TOPEXT DEF LEF CELLNET_DIR OUT_DIR
        Magic's instances (the `use` lines of the hierarchical extraction
        TOPEXT, block/sim_hier.tcl) mapped to the routed netlist's (6_final.def
        COMPONENTS) by cell name and placement, the orientation taken into
        account; each net of the hierarchical netlist HIER mapped to the
        DEF's net by the (instance, pin) pairs it connects; each net's node in
        the flat netlist FLAT (capacitance only, flow/magic/extract.tcl with
        VASKEL_FLAT=1).  Any instance or net that does not map one to one
        fails.  Writes OUT_DIR/map.txt and OUT_DIR/magic.spef: per net the
        flat netlist's capacitance of the net (every capacitor on it, the
        couplings grounded) less the in-cell capacitance of the cell pins on
        it (the cells' own extracted netlists in CELLNET_DIR, which the
        Liberty was characterised on), lumped on the net's driver, no
        resistors (block/README.md says why).
  sim  CORNER NETLIST MAP BUILD OUTDIR CHAIN...
        one ngspice run: the flat netlist at the corner, the input port of
        every CHAIN driven by the driver's recorded edge (char/drive.py's
        record of the corner, under BUILD) scaled to the SDC's input
        transition, a rising then a falling edge, each in its own window,
        all chains together; clk held high (every latch open), any other
        input at 0, every output loaded with the SDC's load; writes OUTDIR/<corner>.<chain>.txt
        per chain (delays port to port, 20-80 % times of every stage node).
  gate NETLIST MAP SIMDIR STADIR REPORT
        the verdict: every chain at every corner and edge, OpenSTA against
        the simulation within `limit block_sim_rel`; writes REPORT, whose
        first line is the verdict line.
What it is not: a runner of Magic or OpenSTA (block/block.mk, block/sim_sta.tcl).
"""
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.join(ROOT, "char"))
import vnumbers  # noqa: E402


class Miss(Exception):
    """Anything that keeps the gate from its verdict; never a pass."""


POWER = ("VPWR", "VPB")
# the resistor that joins a lumped net's pins in the SPEF, ohm: OpenSTA takes
# a pin that no resistor reaches as unannotated; with 1 fF .. 20 fF on the
# net its R C is below 1e-8 ps
JOIN_OHM = 0.001
GROUND = ("VGND", "VNB")


def numbers():
    return vnumbers.load()


def read(path, what="file"):
    if not os.path.isfile(path):
        raise Miss(f"no {what} {path}")
    with open(path, errors="replace") as f:
        text = f.read()
    if not text.strip():
        raise Miss(f"empty {what} {path}")
    return text


#---- SPICE netlists -------------------------------------------------------------
_MUL = {"": 1.0, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6, "u": 1e9}


def cap_ff(s, where):
    """A capacitance of ext2spice (0.123f, 0, 1.2e-15) in fF."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fapnu]?)", s.lower())
    if not m:
        raise Miss(f"{where}: capacitance {s!r} unparsed")
    try:
        v = float(m.group(1))
    except ValueError:
        raise Miss(f"{where}: capacitance {s!r} unparsed")
    return v * _MUL[m.group(2)] if m.group(2) else v * 1e15


def subckts(path):
    """{name: {'ports': [...], 'X': [[words]], 'C': [(a, b, fF)], 'R': n}} of a
    netlist Magic's ext2spice wrote.  A line that is none of those fails."""
    text = read(path, "netlist").replace("\n+", " ")
    out, cur = {}, None
    for no, ln in enumerate(text.splitlines(), 1):
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        k = w[0].lower()
        where = f"{path} line {no}"
        if k == ".subckt":
            if cur is not None or len(w) < 2:
                raise Miss(f"{where}: unparsed .subckt line")
            cur = w[1]
            out[cur] = {"ports": w[2:], "X": [], "C": [], "R": 0}
        elif k == ".ends":
            if cur is None:
                raise Miss(f"{where}: .ends outside a subcircuit")
            cur = None
        elif k == ".end":
            continue
        elif cur is None:
            raise Miss(f"{where}: unparsed line {ln[:80]!r}")
        elif k[0] == "x":
            out[cur]["X"].append(w)
        elif k[0] == "c" and len(w) == 4:
            out[cur]["C"].append((w[1], w[2], cap_ff(w[3], where)))
        elif k[0] == "r" and len(w) >= 4:
            out[cur]["R"] += 1
        else:
            raise Miss(f"{where}: unparsed line {ln[:80]!r}")
    if cur is not None:
        raise Miss(f"{path}: .subckt {cur} has no .ends (cut short)")
    return out


def net_caps(caps):
    """{net: total capacitance, fF}: every capacitor on the net, a coupling
    counted on both of its nets (grounded)."""
    d = {}
    for a, b, c in caps:
        d[a] = d.get(a, 0.0) + c
        d[b] = d.get(b, 0.0) + c
    return d


#---- the routed netlist (DEF) and the library (LEF) ---------------------------------
def parse_def(path):
    """(dbu, {inst: (cell, x, y, orient)}, {net: set((inst|'PIN', pin))})."""
    text = read(path, "DEF")
    m = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    if not m:
        raise Miss(f"{path}: no UNITS DISTANCE MICRONS")
    dbu = int(m.group(1))
    comp = re.search(r"^COMPONENTS (\d+) ;\n(.*?)^END COMPONENTS", text, re.S | re.M)
    nets = re.search(r"^NETS (\d+) ;\n(.*?)^END NETS", text, re.S | re.M)
    if not comp or not nets:
        raise Miss(f"{path}: no COMPONENTS or NETS section")
    insts = {}
    for st in comp.group(2).split(";"):
        st = " ".join(st.split())
        if not st:
            continue
        mm = re.match(r"^- (\S+) (\S+) .*\+ (?:PLACED|FIXED) \( (-?\d+) (-?\d+) \) (\S+)", st)
        if not mm:
            raise Miss(f"{path}: unparsed component {st[:80]!r}")
        insts[mm.group(1)] = (mm.group(2), int(mm.group(3)), int(mm.group(4)), mm.group(5))
    if len(insts) != int(comp.group(1)):
        raise Miss(f"{path}: {len(insts)} components read, the section says {comp.group(1)}")
    dnets = {}
    for st in nets.group(2).split(";"):
        st = " ".join(st.split())
        if not st:
            continue
        mm = re.match(r"^- (\S+)((?: \( \S+ \S+ \))*)", st)
        if not mm:
            raise Miss(f"{path}: unparsed net {st[:80]!r}")
        conn = set(tuple(p.split()) for p in re.findall(r"\( (\S+ \S+) \)", mm.group(2)))
        dnets[mm.group(1).replace("\\", "")] = conn
    if len(dnets) != int(nets.group(1)):
        raise Miss(f"{path}: {len(dnets)} nets read, the section says {nets.group(1)}")
    return dbu, insts, dnets


def lef_sizes(path):
    text = read(path, "LEF")
    out = {}
    for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M):
        s = re.search(r"SIZE ([0-9.]+) BY ([0-9.]+) ;", m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    if not out:
        raise Miss(f"{path}: no MACRO with a SIZE")
    return out


def lef_pins(path):
    """{macro: set of its PIN names} of a LEF."""
    text = read(path, "LEF")
    return {m.group(1): set(re.findall(r"^\s*PIN (\S+)\s*$", m.group(2), re.M))
            for m in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", text, re.S | re.M)}


# DEF orientation of Magic's transform (a b d e: x' = a x + b y + c, y' = d x + e y + f)
ORIENT = {(1, 0, 0, 1): "N", (1, 0, 0, -1): "FS", (-1, 0, 0, 1): "FN", (-1, 0, 0, -1): "S",
          (0, -1, 1, 0): "W", (0, 1, -1, 0): "E", (0, 1, 1, 0): "FW", (0, -1, -1, 0): "FE"}


def ext_uses(path):
    """(unit in um, {use id: (cell, a, b, c, d, e, f)}) of a .ext file."""
    text = read(path, "extraction")
    m = re.search(r"^scale (\d+) (\d+) ([0-9.]+)\s*$", text, re.M)
    if not m:
        raise Miss(f"{path}: no scale line")
    # lscale: the length unit in 1e-8 um (Magic 8.3's .ext; the map's one-to-one check catches a wrong unit)
    unit = float(m.group(3)) * 1e-8
    uses = {}
    for mm in re.finditer(r"^use (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)\s*$", text, re.M):
        uses[mm.group(2)] = (mm.group(1),) + tuple(int(mm.group(k)) for k in range(3, 9))
    n_use = len(re.findall(r"^use ", text, re.M))
    if n_use != len(uses):
        raise Miss(f"{path}: {n_use} use lines, {len(uses)} parsed (an arrayed use?)")
    return unit, uses


def map_instances(uses, unit, insts, dbu, sizes):
    """{use id: DEF instance}; every DEF instance of a cell with a SIZE maps
    from exactly one use of that cell, at its placement and orientation."""
    by_place = {}
    for name, (cell, x, y, orient) in insts.items():
        by_place.setdefault((cell, x, y, orient), []).append(name)
    out, problems = {}, []
    for uid, (cell, a, b, c, d, e, f) in uses.items():
        if cell not in sizes:
            continue                        # the flow's via cells
        o = ORIENT.get((a, b, d, e))
        if o is None:
            problems.append(f"use {uid}: transform {a} {b} {d} {e} is no DEF orientation")
            continue
        w, h = sizes[cell]
        # the placed cell's lower left corner: the least corner of its box
        xs = [a * px + b * py for px, py in ((0, 0), (w, 0), (0, h), (w, h))]
        ys = [d * px + e * py for px, py in ((0, 0), (w, 0), (0, h), (w, h))]
        x = round((c * unit + min(xs)) * dbu)
        y = round((f * unit + min(ys)) * dbu)
        names = by_place.get((cell, x, y, o), [])
        if len(names) != 1:
            problems.append(f"use {uid} ({cell} at {x} {y} {o}): {len(names)} DEF instances there")
            continue
        out[uid] = names[0]
    inv = {}
    for uid, name in out.items():
        inv.setdefault(name, []).append(uid)
    for name, (cell, *_rest) in insts.items():
        if cell in sizes and len(inv.get(name, [])) != 1:
            problems.append(f"DEF instance {name} ({cell}): {len(inv.get(name, []))} Magic uses")
    return out, problems


def build_map(flat, hier, topext, deffile, lef, cellnet_dir, top):
    """The instance and net maps and each DEF signal net's capacitance beyond
    the cells' own: {'nets': {def net: {...}}, 'insts': {...}, 'notes': [...]}."""
    N = numbers()
    unit, uses = ext_uses(topext)
    dbu, insts, dnets = parse_def(deffile)
    sizes = lef_sizes(lef)
    lpins = lef_pins(lef)
    imap, problems = map_instances(uses, unit, insts, dbu, sizes)
    H = subckts(hier)
    F = subckts(flat)
    if top not in H or top not in F:
        raise Miss(f"no .subckt {top} in {hier if top not in H else flat}")
    if F[top]["R"]:
        raise Miss(f"{flat}: holds resistors; the map reads the capacitance-only netlist")
    # the hierarchical netlist's nets: {net: [(use, pin)]}
    pins = {}
    for w in H[top]["X"]:
        uid, cell, conn = w[0][1:], w[-1], w[1:-1]
        if cell not in H:
            raise Miss(f"{hier}: instance {uid} of {cell}, which it does not define")
        ports = H[cell]["ports"]
        if len(ports) != len(conn):
            raise Miss(f"{hier}: instance {uid} has {len(conn)} nodes, {cell} {len(ports)} ports")
        for p, n in zip(ports, conn):
            pins.setdefault(n, []).append((uid, p))
    for p in H[top]["ports"]:
        pins.setdefault(p, []).append(("PIN", p))
    # the flat netlist's nodes
    fnodes = set()
    for w in F[top]["X"]:
        fnodes.update(w[1:-1])
    for a, b, _ in F[top]["C"]:
        fnodes.update((a, b))
    fnodes.update(F[top]["ports"])
    fcap = net_caps(F[top]["C"])
    # the cells' own capacitance of each pin (the netlists the Liberty was characterised on)
    incell = {}

    def pin_cap(cell, pin):
        if cell not in incell:
            path = os.path.join(cellnet_dir, f"{cell}.sim.spice")
            c = subckts(path)
            if cell not in c:
                raise Miss(f"{path}: no .subckt {cell}")
            incell[cell] = net_caps(c[cell]["C"])
        return incell[cell].get(pin, 0.0)

    out = {}
    used_flat = {}
    internal = 0.0
    for hn, plist in sorted(pins.items()):
        if hn in POWER + GROUND:
            continue
        signal = [(u, p) for u, p in plist if u == "PIN" or p not in POWER + GROUND]
        if not signal:
            continue
        key = set()
        for u, p in signal:
            if u == "PIN":
                key.add(("PIN", p))
            elif u in imap:
                key.add((imap[u], p))
            else:
                problems.append(f"net {hn}: pin {p} of use {u}, which maps to no DEF instance")
        cands = [n for n in [hn] + [f"{u}.{p}" for u, p in signal if u != "PIN"] if n in fnodes]
        cands = sorted(set(cands))
        matches = [dn for dn, conn in dnets.items() if conn == key]
        if not matches and all(u != "PIN" and (p.startswith("a_") or p not in lpins.get(uses[u][0], ()))
                               for u, p in signal):
            # a node inside one cell (a buffer's middle node, a latch's labelled
            # internal nets X, clkb, db, y: no pin of its LEF) that the top level
            # couples to: no net of the routed netlist; its coupling stays on the
            # signal net's side
            internal += 1
            continue
        if len(matches) != 1:
            problems.append(f"net {hn} ({sorted(key)}): {len(matches)} DEF nets connect the same pins")
            continue
        if len(cands) != 1:
            problems.append(f"net {hn} ({matches[0]}): {len(cands)} nodes of the flat netlist ({cands})")
            continue
        dn, fn = matches[0], cands[0]
        if dn in out or fn in used_flat:
            problems.append(f"net {hn}: DEF net {dn} or flat node {fn} mapped twice")
            continue
        used_flat[fn] = dn
        own = sum(pin_cap(insts[i][0], p) for i, p in key if i != "PIN")
        out[dn] = {"hier": hn, "flat": fn, "conn": sorted(key), "flat_ff": fcap.get(fn, 0.0),
                   "cell_ff": own, "wire_ff": fcap.get(fn, 0.0) - own}
    for dn in dnets:
        if dn not in out:
            problems.append(f"DEF net {dn}: no net of Magic's extraction maps to it")
    for dn, v in out.items():
        if v["wire_ff"] < 0:
            problems.append(f"net {dn}: flat capacitance {v['flat_ff']:.4f} fF below the cells' own {v['cell_ff']:.4f} fF")
    if problems:
        raise Miss("the map of Magic's extraction to the routed netlist is not one to one: "
                   + "; ".join(problems[:8]) + (f"; and {len(problems) - 8} more" if len(problems) > 8 else ""))
    return {"nets": out, "insts": imap, "internal_nodes": internal, "unit": unit, "dbu": dbu,
            "chains": chain_nets(dnets, insts, N)}


def n_chains(N):
    """The block's paths from in<i> to out<i>: the chains, then the latch paths."""
    return len(N.l("block.chains")) + len(N.l("block.buffer_chains")) + N.i("block.latches")


# a stage's input pin (the inverter's and buffer's A, the latch's data pin D)
# and output pin (Y, X, the latch's Q), as the cells' LEF name them
LOAD_PINS = ("A", "D")
DRIVE_PINS = ("Y", "X", "Q")


def chain_nets(dnets, insts, N):
    """[[net, ...]] per chain i: the nets from port in<i> to port out<i>, in
    order (the port buffers' nets included), followed through the DEF's
    connections (through a latch from its data pin to its output: the latch
    paths are simulated with the latches open); a branch, a loop or a chain
    that does not reach its output port fails."""
    by_pin = {}
    for dn, conn in dnets.items():
        for ip in conn:
            by_pin[ip] = dn
    out = []
    for i in range(n_chains(N)):
        net = by_pin.get(("PIN", f"in{i}"))
        if net is None:
            raise Miss(f"no DEF net on port in{i}")
        seq = [net]
        while ("PIN", f"out{i}") not in dnets[net]:
            loads = [(a, p) for a, p in dnets[net] if a != "PIN" and p in LOAD_PINS]
            if len(loads) != 1 or len(dnets[net]) != 2:
                raise Miss(f"chain {i}: net {net} has connections {sorted(dnets[net])}, not one driver and one load")
            inst = loads[0][0]
            nxt = [by_pin.get((inst, p)) for p in DRIVE_PINS if (inst, p) in by_pin]
            if len(nxt) != 1 or nxt[0] in seq or len(seq) > len(dnets):
                raise Miss(f"chain {i}: instance {inst} does not lead on to one new net")
            net = nxt[0]
            seq.append(net)
        out.append(seq)
    return out


def write_spef(m, path, top, port_dirs, out_pins):
    lines = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{top}"', '*DATE "0"', '*VENDOR "vaskel"',
             '*PROGRAM "block/blocksim.py map (Magic flat extraction less the cells\' own)"', '*VERSION "1"',
             '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
             "*T_UNIT 1 NS", "*C_UNIT 1 PF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    for p, d in sorted(port_dirs.items()):
        lines.append(f"{p} {'I' if d == 'INPUT' else 'O'}")
    lines.append("")
    for dn, v in sorted(m["nets"].items()):
        conn = v["conn"]
        c = v["wire_ff"] * 1e-3
        lines.append(f"*D_NET {dn} {c:.9f}")
        lines.append("*CONN")
        drv = None
        for i, p in conn:
            if i == "PIN":
                lines.append(f"*P {p} {'I' if port_dirs.get(p) == 'INPUT' else 'O'}")
                if port_dirs.get(p) == "INPUT":
                    drv = p
            else:
                io = "O" if (i, p) in out_pins else "I"
                lines.append(f"*I {i}:{p} {io}")
                if io == "O":
                    drv = f"{i}:{p}"
        if drv is None:
            raise Miss(f"net {dn}: no driver")
        lines += ["*CAP", f"1 {drv} {c:.9f}", "*RES"]
        k = 0
        for i, p in conn:
            node = p if i == "PIN" else f"{i}:{p}"
            if node != drv:
                k += 1
                lines.append(f"{k} {drv} {node} {JOIN_OHM}")
        lines += ["*END", ""]
    with open(path, "w") as f:
        f.write("\n".join(lines))


def cmd_map(args):
    if len(args) != 7:
        raise SystemExit("map FLAT HIER TOPEXT DEF LEF CELLNET_DIR OUT_DIR")
    flat, hier, topext, deffile, lef, cellnet_dir, out = args
    N = numbers()
    top = N.s("block.design")
    m = build_map(flat, hier, topext, deffile, lef, cellnet_dir, top)
    dbu, insts, dnets = parse_def(deffile)
    text = read(deffile)
    port_dirs = {}
    for mm in re.finditer(r"^\s*- (\S+) \+ NET \S+(?: \+ SPECIAL)? \+ DIRECTION (\w+)", text, re.M):
        port_dirs[mm.group(1)] = mm.group(2)
    lefd = read(lef)
    outs = set()
    out_pin_names = {}
    for mc in re.finditer(r"^MACRO (\S+)\s*$(.*?)^END \1\s*$", lefd, re.S | re.M):
        out_pin_names[mc.group(1)] = set(re.findall(r"PIN (\S+)\s*\n\s*DIRECTION OUTPUT", mc.group(2)))
    for name, (cell, *_r) in insts.items():
        for p in out_pin_names.get(cell, ()):
            outs.add((name, p))
    os.makedirs(out, exist_ok=True)
    write_spef(m, os.path.join(out, "magic.spef"), top, {p: d for p, d in port_dirs.items()
                                                         if p not in POWER + GROUND}, outs)
    with open(os.path.join(out, "map.txt"), "w") as f:
        f.write(f"# written by block/blocksim.py map from {flat}, {hier}, {deffile}\n")
        for uid, name in sorted(m["insts"].items()):
            f.write(f"inst {uid} {name}\n")
        tot = {"flat_ff": 0.0, "cell_ff": 0.0, "wire_ff": 0.0}
        for dn, v in sorted(m["nets"].items()):
            f.write(f"net {dn} flat {v['flat']} flat_ff {v['flat_ff']:.5f} cell_ff {v['cell_ff']:.5f} "
                    f"wire_ff {v['wire_ff']:.5f}\n")
            for k in tot:
                tot[k] += v[k]
        for i, seq in enumerate(m["chains"]):
            f.write(f"chain {i} " + " ".join(seq) + "\n")
        f.write(f"total nets {len(m['nets'])} flat_ff {tot['flat_ff']:.4f} cell_ff {tot['cell_ff']:.4f} "
                f"wire_ff {tot['wire_ff']:.4f} instances {len(m['insts'])}\n")
    print(f"block-sim map: {len(m['insts'])} instances and {len(m['nets'])} nets mapped one to one; "
          f"wire capacitance {tot['wire_ff']:.3f} fF")
    return 0


def read_map(path):
    """({def net: flat node}, {chain: [net, ...]}), from map.txt."""
    nets, chains = {}, {}
    for ln in read(path, "map").splitlines():
        w = ln.split()
        if not w or w[0] in ("#", "inst", "total"):
            continue
        if w[0] == "net" and len(w) >= 4 and w[2] == "flat":
            nets[w[1]] = w[3]
        elif w[0] == "chain" and len(w) >= 3 and w[1].isdigit():
            chains[int(w[1])] = w[2:]
        else:
            raise Miss(f"{path}: unparsed line {ln!r}")
    if not nets or not chains:
        raise Miss(f"{path}: no net or no chain")
    return nets, chains


#---- simulation -----------------------------------------------------------------
def corner(N, c):
    return {"name": c, "process": N.s(f"corner.{c}.process"), "temp": N.f(f"corner.{c}.temp"),
            "vdd": N.f(f"corner.{c}.vdd")}


def check_slew_derate(N):
    """The SDC's input transition is a 20-80 % time only with slew_derate 1."""
    if N.f("char.slew_derate") != 1.0:
        raise Miss("slew_derate other than 1: the SDC's transition would not be a 20-80 % time")


def source_pwl(rec, edge, t50, slew_s, vdd):
    """The input port's edge as [(t, v)]: the recorded shape of a real
    driver (char/drive.py, the record the Liberty was characterised with)
    scaled to the 20-80 % time slew_s, its 50 % crossing at t50; so the
    port sees the waveform that the tables' input transition stands for."""
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import drive
    try:
        return drive.pwl(rec, edge, t50, slew_s, vdd)
    except drive.DriveError as e:
        raise Miss(f"input edge: {e}")


def models():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    return pdk_root, pdk


def build_deck(N, cnr, group, netlist, top, ports, t_edges, tstop, save, rec):
    pdk_root, pdk = models()
    vdd = cnr["vdd"]
    check_slew_derate(N)
    slew = N.f("block.input_transition") * 1e-9
    pts = [(0.0, 0.0)]
    for edge, t50 in t_edges:
        pts += source_pwl(rec, edge, t50, slew, vdd)
    for a, b in zip(pts, pts[1:]):
        if b[0] <= a[0]:
            raise Miss(f"the input waveform's times do not rise: {a} then {b}")
    pwl = " ".join(f"{t:.6e} {v:.6g}" for t, v in pts)
    conn = []
    for p in ports:
        if p == "VPWR":
            conn.append("vpwr")
        elif p == "VGND":
            conn.append("0")
        else:
            conn.append(p)
    maxstep = N.f("char.max_step")
    lines = [f"* {top} chains {' '.join(map(str, group))} at corner {cnr['name']}: written by block/blocksim.py sim",
             f'.lib "{os.path.join(pdk_root, pdk, N.s("char.models"))}" {cnr["process"]}',
             f'.include "{os.path.abspath(netlist)}"',
             f".option gmin={N.s('char.gmin')} {' '.join(N.l('block.sim_options'))}",
             f".temp {cnr['temp']}",
             f"Vpwr vpwr 0 {vdd}",
             f"Xblk {' '.join(conn)} {top}"]
    for p in ports:
        if p in ("VPWR", "VGND"):
            continue
        if p in {f"in{i}" for i in group}:
            lines.append(f"Vsrc_{p} {p} 0 PWL({pwl})")
        elif p.startswith("out"):
            lines.append(f"Cload_{p} {p} 0 {N.f('block.output_load') * 1e-12:.6e}")
        elif p == N.s("block.clock"):
            # the clock held high: every latch open, its data pin to its output a path like any stage
            lines.append(f"Vhold_{p} {p} 0 {vdd}")
        else:
            lines.append(f"Vhold_{p} {p} 0 0")
    lines += [".control", "set filetype=binary",
              f"tran {maxstep:.3e} {tstop:.6e} 0 {maxstep:.3e}",
              "write tran.raw " + " ".join(save), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(t, v, level, t0, t1, rising):
    """The first time in [t0, t1] at which v crosses level in the given sense
    (linear between samples), or None."""
    import numpy as np
    idx = np.nonzero((t >= t0) & (t <= t1))[0]
    for k in idx[:-1]:
        a, b = v[k], v[k + 1]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[k] + (level - a) * (t[k + 1] - t[k]) / (b - a)
    return None


def cmd_sim(args):
    """One ngspice run at one corner for a group of chains, every chain's
    input given the same two edges at the same times (the other inputs at 0,
    clk held high: every latch open); one result file per chain,
    OUTDIR/<corner>.<chain>.txt."""
    if len(args) < 6:
        raise SystemExit("sim CORNER NETLIST MAP BUILD OUTDIR CHAIN...")
    c, netlist, mapfile, build, outdir = args[:5]
    try:
        group = [int(x) for x in args[5:]]
    except ValueError:
        raise Miss(f"chains {args[5:]}: not whole numbers")
    if len(set(group)) != len(group):
        raise Miss(f"chains {group}: one given twice")
    N = numbers()
    cnr = corner(N, c)
    vdd = cnr["vdd"]
    top = N.s("block.design")
    nets, chains = read_map(mapfile)
    for chain in group:
        if chain not in chains:
            raise Miss(f"{mapfile}: no chain {chain}")
    subs = subckts(netlist)
    if top not in subs:
        raise Miss(f"{netlist}: no .subckt {top}")
    ports = subs[top]["ports"]
    want = {"VPWR", "VGND", N.s("block.clock")} | {f"in{i}" for i in chains} | {f"out{i}" for i in chains}
    if set(ports) != want:
        raise Miss(f"{netlist}: .subckt {top} ports {sorted(ports)}, not {sorted(want)}")
    kind = "rc1" if subs[top]["R"] else "sim"
    nodes = {}
    for chain in group:
        nodes[chain] = [(dn, dn if dn in ports else f"xblk.{nets[dn]}") for dn in chains[chain]]
    win = N.f("block.sim_window") * 1e-9
    t1 = N.f("block.sim_first_edge") * 1e-9
    t_edges = [("rise", t1), ("fall", t1 + win)]
    tstop = t1 + 2 * win
    save = [f"v({fn})" for chain in group for _, fn in nodes[chain]]
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import common  # char/common.py: one ngspice session, one thread, the kit's spinit
    import drive  # char/drive.py: the driver's recorded waveform of this corner
    work = os.path.join(os.path.abspath(outdir), f"run_{c}")
    try:
        rec = drive.load(build, c)
    except drive.DriveError as e:
        raise Miss(f"input edge: {e}")
    deck = build_deck(N, cnr, group, netlist, top, ports, t_edges, tstop, save, rec)
    t0 = time.time()
    try:
        common.run_ngspice(deck, work, "deck")
        tr = common.read_raw(os.path.join(work, "tran.raw"))
    except common.CharError as e:
        raise Miss(str(e))
    wall = time.time() - t0
    t = tr["time"]
    settle = N.f("char.settle_frac") * vdd
    lo, hi = N.f("char.slew_lower") / 100 * vdd, N.f("char.slew_upper") / 100 * vdd
    half = N.f("char.delay_threshold") / 100 * vdd
    for chain in group:
        lines = [f"# block/blocksim.py sim {c}: netlist {os.path.abspath(netlist)} kind {kind}; "
                 f"chains {' '.join(map(str, group))} in one run, their inputs switching together",
                 f"run corner {c} chain {chain} kind {kind} stop_ns {tstop * 1e9:.6f} reached_ns {t[-1] * 1e9:.6f} "
                 f"wall_s {wall:.1f}"]
        for k, (edge, t50) in enumerate(t_edges):
            # the edge's window: from half the lead time before it to the same point after the next
            ta, tb = t50 - t1 / 2, t50 + win - t1 / 2
            tin = tout = None
            for j, (dn, fn) in enumerate(nodes[chain]):
                v = tr.get(f"v({fn})".lower())
                if v is None:
                    raise Miss(f"no vector v({fn}) in the simulation")
                # the node's level at the end of the window: settled within settle_frac of a rail
                after = v[(abs(t - tb)).argmin()]
                if min(abs(after), abs(after - vdd)) > settle:
                    lines.append(f"unsettled corner {c} chain {chain} edge {edge} node {dn} v {after:.4f}")
                    continue
                rising = after > vdd / 2
                t50n = crossing(t, v, half, ta, tb, rising)
                ta20 = crossing(t, v, lo if rising else hi, ta, tb, rising)
                ta80 = crossing(t, v, hi if rising else lo, ta, tb, rising)
                if t50n is None or ta20 is None or ta80 is None:
                    lines.append(f"nocross corner {c} chain {chain} edge {edge} node {dn}")
                    continue
                lines.append(f"slew corner {c} chain {chain} edge {edge} node {dn} stage {j} "
                             f"sense {'rise' if rising else 'fall'} ps {(ta80 - ta20) * 1e12:.4f} t50_ns {t50n * 1e9:.6f}")
                if j == 0:
                    tin = t50n
                if j == len(nodes[chain]) - 1:
                    tout, oedge = t50n, "rise" if rising else "fall"
            if tin is not None and tout is not None:
                lines.append(f"delay corner {c} chain {chain} edge {edge} out {oedge} ps {(tout - tin) * 1e12:.4f}")
        out = os.path.join(outdir, f"{c}.{chain}.txt")
        with open(out + ".tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
        os.replace(out + ".tmp", out)
        print(f"block-sim sim: corner {c} chain {chain} ({kind}): " +
              "; ".join(ln.split(" ", 1)[1] for ln in lines if ln.startswith("delay ")))
    return 0


#---- the verdict ---------------------------------------------------------------------
# floating-point noise of a difference of printed figures; not a tolerance
EPS = 1e-9
_FIG = r"-?\d+\.\d+"


def _parse_path(path, lines, where):
    """One path of report_checks -format full -fields {slew cap input_pins}:
    {'start', 'end', 'end_kind', 'rows', 'arrival', 'given'}.  Every line is
    one of the report's known kinds; any other fails."""
    start = end = end_kind = arrival = cols = given = None
    pts = []
    for ln in lines:
        s = ln.strip()
        if not s or set(s) == {"-"}:
            continue
        mm = re.fullmatch(r"Startpoint: (\S+) \((input port|positive level-sensitive latch) clocked by \S+\)", s)
        if mm:
            start = mm.group(1)
            continue
        mm = re.fullmatch(r"Endpoint: (\S+) \((output port clocked by \S+|internal pin)\)", s)
        if mm:
            end, end_kind = mm.group(1), mm.group(2).split()[0]
            continue
        if re.fullmatch(r"(Path Group: \S+|Path Type: max|Corner: \S+|\(Path is unconstrained\))", s):
            continue
        if re.fullmatch(r"Cap\s+Slew\s+Delay\s+Time\s+Description", s):
            # the columns' right ends: a figure belongs to the column it ends under
            cols = {m.group(0): m.end() for m in re.finditer(r"Cap|Slew|Delay|Time", ln)}
            continue
        mm = re.fullmatch(rf"({_FIG})\s+({_FIG})\s+time given to startpoint", s)
        if mm:
            given = (float(mm.group(1)), float(mm.group(2)))
            continue
        if re.fullmatch(rf"({_FIG}\s+)*{_FIG}\s+(clock \S+ \((rise|fall) edge\)|clock network delay \((ideal|propagated)\)|"
                        rf"clock reconvergence pessimism|[\^v] input external delay|output external delay|"
                        rf"data required time|slack \((MET|VIOLATED)\))", s):
            continue
        mm = re.fullmatch(rf"({_FIG})\s+data arrival time", s)
        if mm:
            if arrival is None:
                arrival = float(mm.group(1))
            continue
        if re.fullmatch(rf"-{_FIG}\s+data arrival time", s):
            continue
        mm = re.match(r"^([-\d. ]+) ([\^v]) (\S+) \((\S+)\)$", ln)
        if mm and cols:
            f = {}
            for tk in re.finditer(r"\S+", mm.group(1)):
                col = [k for k, e in cols.items() if e == tk.end()]
                if len(col) != 1 or not re.fullmatch(_FIG, tk.group(0)):
                    raise Miss(f"{path}: unparsed line {ln!r}")
                f[col[0]] = float(tk.group(0))
            if "Time" not in f:
                raise Miss(f"{path}: unparsed line {ln!r}")
            pts.append({"cap": f.get("Cap"), "slew": f.get("Slew"), "time": f["Time"],
                        "sense": "rise" if mm.group(2) == "^" else "fall", "pin": mm.group(3),
                        "kind": mm.group(4)})
            continue
        if s == "No paths found.":
            raise Miss(f"{path}: no path for {where}")
        raise Miss(f"{path}: unparsed line {ln!r}")
    if start is None or end is None or arrival is None or not pts:
        raise Miss(f"{path}: {where}: no whole path")
    if abs(pts[-1]["time"] - arrival) > EPS:
        raise Miss(f"{path}: {where}: arrival {arrival} differs from {pts[-1]['pin']}'s time")
    return {"start": start, "end": end, "end_kind": end_kind, "rows": pts, "arrival": arrival, "given": given}


def _slews(pts):
    """The input port's slew and every driver output pin's along the path, ps."""
    slews = [(pts[0]["pin"], pts[0]["sense"], pts[0]["slew"])]
    for p in pts[1:]:
        if "/" in p["pin"] and p["cap"] is not None:      # a driver's output pin
            slews.append((p["pin"], p["sense"], p["slew"]))
    return [(a, b, c * 1000) for a, b, c in slews if c is not None]


def parse_sta(path, N):
    """{(chain, edge): {'delay_ps', 'out', 'slews': [(node, sense, ps)]}} of
    block/sim_sta.tcl's report of one corner.  Every line is one of the
    report's known kinds; any other fails.  The delay is the arrival at
    out<i> less the arrival at in<i> (the input delay); the slews are those
    of the input port and of every driver output pin along the path, one per
    net of the chain.  A latch path's section holds two paths, in<i> to the
    latch's data pin and through it to out<i>; the second must start with
    the first's arrival at that pin (OpenSTA's `time given to startpoint`:
    the data passes a latch that is open), and the delay runs over both."""
    text = read(path, "STA report")
    secs = re.split(r"^#### ", text, flags=re.M)
    if secs[0].strip():
        raise Miss(f"{path}: text before the first path: {secs[0].strip()[:60]!r}")
    out = {}
    half = 0.5 * 10.0 ** -N.i("block.report_digits")
    for sec in secs[1:]:
        lines = sec.splitlines()
        m = re.fullmatch(r"chain (\d+) corner (\S+) edge (rise|fall)", lines[0].strip())
        if not m:
            raise Miss(f"{path}: unparsed section head {lines[0]!r}")
        i, edge = int(m.group(1)), m.group(3)
        if (i, edge) in out:
            raise Miss(f"{path}: chain {i} edge {edge} twice")
        where = f"chain {i} edge {edge}"
        starts = [k for k, ln in enumerate(lines) if ln.strip().startswith("Startpoint:")] or [1]
        blocks = [_parse_path(path, lines[a:b], where) for a, b in zip(starts, starts[1:] + [len(lines)])]
        if any(ln.strip() for ln in lines[1:starts[0]]):
            raise Miss(f"{path}: {where}: text before its first path")
        first, last = blocks[0], blocks[-1]
        if first["start"] != f"in{i}" or last["end"] != f"out{i}" or last["end_kind"] != "output":
            raise Miss(f"{path}: {where}: no whole path from in{i} to out{i}")
        pts = first["rows"]
        if pts[0]["pin"] != f"in{i}" or pts[0]["kind"] != "in" or pts[0]["sense"] != edge:
            raise Miss(f"{path}: {where}: the path does not start with a {edge} at in{i}")
        if last["rows"][-1]["pin"] != f"out{i}" or last["rows"][-1]["kind"] != "out":
            raise Miss(f"{path}: {where}: the path does not end at out{i}")
        if len(blocks) == 2:
            a, b = blocks
            dpin = a["rows"][-1]
            if a["end_kind"] != "internal" or a["end"] != dpin["pin"] or b["start"] != dpin["pin"].split("/")[0]:
                raise Miss(f"{path}: {where}: the two paths do not meet at a latch's data pin")
            brow = b["rows"][0]
            if b["given"] is None or brow["pin"] != dpin["pin"] or brow["sense"] != dpin["sense"] \
                    or abs(brow["time"] - a["arrival"]) > half + EPS or abs(b["given"][1] - brow["time"]) > EPS:
                raise Miss(f"{path}: {where}: the path through {dpin['pin']} does not start with the data's arrival "
                           f"there ({a['arrival']} ns, {dpin['sense']}): the latch is not passing the data")
        elif len(blocks) != 1 or first["end_kind"] != "output":
            raise Miss(f"{path}: {where}: {len(blocks)} paths")
        slews = _slews(pts) + (_slews(last["rows"])[1:] if len(blocks) == 2 else [])
        out[(i, edge)] = {"delay_ps": (last["arrival"] - pts[0]["time"]) * 1000, "out": last["rows"][-1]["sense"],
                          "slews": slews}
    return out


def parse_sim(path):
    """{(chain, edge): {...}} and the run's facts, from one `sim` result."""
    text = read(path, "simulation result")
    res, facts, problems = {}, {}, []
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("#"):
            continue
        kv = dict(zip(w[1::2], w[2::2])) if len(w) % 2 == 1 else None
        if kv is None:
            raise Miss(f"{path}: unparsed line {ln!r}")
        try:
            if w[0] == "run":
                facts = {"corner": kv["corner"], "chain": int(kv["chain"]), "kind": kv["kind"],
                         "stop": float(kv["stop_ns"]), "reached": float(kv["reached_ns"]),
                         "wall": float(kv.get("wall_s", "nan"))}
            elif w[0] == "delay":
                res.setdefault((int(kv["chain"]), kv["edge"]), {"slews": []}).update(
                    {"delay_ps": float(kv["ps"]), "out": kv["out"]})
            elif w[0] == "slew":
                res.setdefault((int(kv["chain"]), kv["edge"]), {"slews": []})["slews"].append(
                    (kv["node"], kv["sense"], float(kv["ps"])))
            elif w[0] in ("unsettled", "nocross"):
                problems.append(f"{path}: {ln}")
            else:
                raise Miss(f"{path}: unparsed line {ln!r}")
        except (KeyError, ValueError):
            raise Miss(f"{path}: unparsed line {ln!r}")
    if not facts:
        raise Miss(f"{path}: no run line")
    if facts["reached"] < facts["stop"] * (1 - 1e-9):
        problems.append(f"{path}: the simulation ended at {facts['reached']} ns, before its stop time {facts['stop']} ns")
    return res, facts, problems


def diff_rel(sta, sim):
    return (sta - sim) / sim


def worst(entries):
    """The entry of the largest |difference|."""
    if not entries:
        raise Miss("no entry")
    return max(entries, key=lambda e: abs(e["diff"]))


def git_rev():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    rev = r.stdout.strip() if r.returncode == 0 else "unknown"
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return rev + (" with uncommitted changes" if d.returncode == 0 and d.stdout.strip() else "")


def verdict(netlist, mapfile, simdir, stadir):
    """(problems, entries, slews, summary parts)."""
    N = numbers()
    top = N.s("block.design")
    lim = N.f("limit.block_sim_rel")
    problems = []
    subs = subckts(netlist)
    if top not in subs or not subs[top]["X"]:
        raise Miss(f"{netlist}: no .subckt {top} with devices")
    kind = "rc1" if subs[top]["R"] else "sim"
    nets, chains = read_map(mapfile)
    nch = n_chains(N)
    if sorted(chains) != list(range(nch)):
        raise Miss(f"{mapfile}: chains {sorted(chains)}, the numbers give {nch}")
    for ln in read(os.path.join(stadir, "annotation.rpt"), "STA annotation report").splitlines():
        mm = re.match(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", ln.strip())
        if mm and int(mm.group(1)):
            problems.append(f"OpenSTA: {mm.group(1)} {mm.group(2)} drivers (the SPEF does not cover the netlist)")
    if len(re.findall(r"^Found \d+ (unannotated|partially unannotated) drivers\.$",
                      read(os.path.join(stadir, "annotation.rpt")), re.M)) != 2:
        raise Miss(f"{stadir}/annotation.rpt: not OpenSTA's two annotation counts")
    rb = read(os.path.join(stadir, "readback.sdc"), "SDC read back")
    if re.search(r"^set_timing_derate", rb, re.M):
        problems.append("OpenSTA holds a timing derate; the comparison is with derates of 1")
    for ln in read(os.path.join(stadir, "sta.log"), "OpenSTA log").splitlines():
        if re.match(r"^\s*(\[?(WARNING|ERROR)|Warning|Error)\b", ln) or re.match(r"^\w+\.tcl: ", ln):
            problems.append(f"OpenSTA: {ln.strip()}")
    entries, slews, walls = [], {}, {}
    longest = max(range(nch), key=lambda i: (len(chains[i]), i))
    for c in N.l("corners"):
        sta = parse_sta(os.path.join(stadir, f"{c}.paths.rpt"), N)
        for i in range(nch):
            path = os.path.join(simdir, f"{c}.{i}.txt")
            res, facts, probs = parse_sim(path)
            problems += probs
            walls[c] = max(walls.get(c, 0.0), facts["wall"])   # one run per corner, every chain in it
            if facts["corner"] != c or facts["chain"] != i:
                raise Miss(f"{path}: the run of corner {facts['corner']} chain {facts['chain']}")
            if facts["kind"] != kind:
                problems.append(f"{path}: simulated on a {facts['kind']} netlist, the gate's is {kind}")
            for edge in ("rise", "fall"):
                if (i, edge) not in sta:
                    problems.append(f"{c} chain {i} {edge}: no path in the STA report")
                    continue
                if (i, edge) not in res or "delay_ps" not in res[(i, edge)]:
                    problems.append(f"{c} chain {i} {edge}: missing from the simulation results")
                    continue
                a, b = sta[(i, edge)], res[(i, edge)]
                if a["out"] != b["out"]:
                    problems.append(f"{c} chain {i} {edge}: STA's output edge {a['out']}, the simulation's {b['out']}")
                    continue
                if b["delay_ps"] <= 0:
                    problems.append(f"{c} chain {i} {edge}: simulated delay {b['delay_ps']} ps")
                    continue
                e = {"corner": c, "chain": i, "edge": edge, "out": a["out"], "stages": len(chains[i]) - 1,
                     "sta": a["delay_ps"], "sim": b["delay_ps"], "diff": diff_rel(a["delay_ps"], b["delay_ps"])}
                entries.append(e)
                if abs(e["diff"]) > lim + EPS:
                    problems.append(f"{c} chain {i} {edge}->{e['out']}: STA {e['sta']:.1f} ps, sim {e['sim']:.1f} ps, "
                                    f"{e['diff']:+.2%}: STA {'faster' if e['diff'] < 0 else 'slower'} than the "
                                    f"simulation by more than the limit {lim:.0%}")
                if i == longest:
                    slews[(c, edge)] = (a["slews"], b["slews"])
            extra = sorted(k for k in res if k[0] != i)
            if extra:
                problems.append(f"{path}: results of other chains {extra}")
    if not entries:
        raise Miss("no chain compared")
    for (c, edge), (a, b) in sorted(slews.items()):
        if len(a) != len(chains[longest]) or len(b) != len(chains[longest]):
            problems.append(f"{c} chain {longest} {edge}: {len(a)} STA and {len(b)} simulated stage slews "
                            f"for {len(chains[longest])} nets")
        for k, (x, y) in enumerate(zip(a, b)):
            if x[1] != y[1]:
                problems.append(f"{c} chain {longest} {edge}: net {chains[longest][k]} {x[1]}s in STA, "
                                f"{y[1]}s in the simulation")
    return problems, entries, slews, {"kind": kind, "longest": longest, "chains": chains, "limit": lim,
                                      "wall": (sum(walls.values()), len(walls))}


def cmd_gate(args):
    if len(args) != 5:
        raise SystemExit("gate NETLIST MAP SIMDIR STADIR REPORT")
    netlist, mapfile, simdir, stadir, report = args
    # no earlier verdict outlives this run (the unmet list reads the report's first line)
    if os.path.exists(report):
        os.remove(report)
    try:
        problems, entries, slews, info = verdict(netlist, mapfile, simdir, stadir)
    except (Miss, KeyError, ValueError, IndexError) as e:
        problems, entries, slews, info = [f"{type(e).__name__ + ': ' if not isinstance(e, Miss) else ''}{e}"], [], {}, None
    lines = []
    for e in entries:
        lines.append(f"chain {e['chain']} ({e['stages']} nets) {e['corner']} {e['edge']}->{e['out']}: "
                     f"STA {e['sta']:.1f} ps, sim {e['sim']:.1f} ps, difference {e['diff']:+.2%}")
    if entries:
        w = worst(entries)
        what = (f"worst chain {w['chain']} {w['corner']} {w['edge']}->{w['out']} {w['diff']:+.2%} "
                f"(STA {w['sta']:.1f} ps, sim {w['sim']:.1f} ps; limit {info['limit']:.0%}); "
                f"{len(entries)} cases, netlist {info['kind']}")
    else:
        what = "could not be checked"
    for ln in lines:
        print("  " + ln)
    for p in problems:
        print(f"  block-sim: {p}")
    head = f"block-sim: {'FAIL' if problems else 'PASS'} {what}"
    print(head)
    rep = [head,
           f"# written by: python3 block/blocksim.py gate {' '.join(args)}",
           f"# commit {git_rev()}; netlist {os.path.abspath(netlist)}",
           "# port-to-port delay, 50 % to 50 %, OpenSTA (derates 1, Magic's parasitics) against ngspice",
           *([f"# ngspice: {info['wall'][1]} runs (one per corner, every chain in each), {info['wall'][0]:.0f} s "
              f"of wall time in all (one thread each)"]
             if info else []),
           *lines, *[f"problem: {p}" for p in problems]]
    for (c, edge), (a, b) in sorted(slews.items()):
        rep.append(f"# 20-80 % times along chain {info['longest']} at {c}, input {edge}: net, STA pin, STA ps, sim ps")
        for k, net in enumerate(info["chains"][info["longest"]]):
            sa = a[k] if k < len(a) else ("-", "-", float("nan"))
            sb = b[k] if k < len(b) else ("-", "-", float("nan"))
            rep.append(f"slew {c} {edge} {net} {sa[0]} {sa[1]} {sa[2]:.1f} {sb[1]} {sb[2]:.1f}")
    os.makedirs(os.path.dirname(os.path.abspath(report)), exist_ok=True)
    with open(report, "w") as f:
        f.write("\n".join(rep) + "\n")
    return 1 if problems else 0



CMDS = {"map": cmd_map, "sim": cmd_sim, "gate": cmd_gate}


def main(argv):
    if len(argv) < 2 or argv[1] not in CMDS:
        raise SystemExit(__doc__)
    try:
        return CMDS[argv[1]](argv[2:])
    except (Miss, KeyError, ValueError, IndexError) as e:
        print(f"  block-sim: {'' if isinstance(e, Miss) else type(e).__name__ + ': '}{e}")
        print(f"block-sim: FAIL {argv[1]}: could not be done")
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
