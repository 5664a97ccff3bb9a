#!/usr/bin/env python3
"""char/characterise.py -- one cell at one corner: every figure its Liberty needs.

What it is: builds ONE ngspice deck for the cell and corner (model loading
costs seconds, a transient a fraction of one), runs it once, and measures from
its waveforms, into build/char/<corner>/<cell>.json or --out (SI units; the
Makefile writes <cell>.outcome.json, the Liberty's input, and copies it to
<cell>.json):
  - per timing arc (input pin -> output pin, the other inputs held where the
    output follows this one), a grid of slew_index x load_index instances,
    each driven by its own PWL source and loaded by its own capacitor, with
    its own supply source: delay (50 % to 50 %), output 20-80 % transition,
    internal energy, input pin charge.  The PWL is the waveform a real driver
    makes (char/drive.py: the input of a stage of a chain of library
    inverters, recorded per corner in build/char/<corner>/drive.json, char
    drive_method), scaled so that its 20-80 % time is the index's slew and
    its 50 % crossing lies at the edge's time; the input's source is the
    driver, so its energy is not the cell's.  A missing, garbled or failed
    drive record stops the characterisation with its own line: there is no
    fall-back to a ramp.  Each cell's json records the shape used ("drive":
    the record's parameters and commit);
  - the timing sense, found from which way the output moved on each input
    edge, and checked against the function of char/cells.json;
  - leakage power per input state, by a DC operating point (the settled
    value), one instance per state with its own supply source; the cell's
    leakage (cell_leakage_power) is the mean over the states (char
    leakage_rule);
  - area from the cell's LEF SIZE; pins from the LEF and the netlist.
Tap and fill cells have no arc: they get area and pins only, no ngspice run.
A latch (kind "latch": its latch entry names the enable, the data pin and the
state) is measured by characterise_latch(), also in one ngspice session (the
leakage states' operating point, then three small circuits, each run once per
slew of the index: latch_instances(), latch_deck()): the
arc from the data pin with the enable held high (combinational, its sense
from the simulation), the rising_edge arc from the enable (its opening edge,
the data pin steady from the start, the stored value set by .ic on the
state node X, a label of the layout), each on the slew x load indices; the
enable's energy with Q unchanged (CLK rises with D = Q, then falls, the mean
of D = Q = 0 and 1) and D's energy while opaque, each by the pin's own slew;
the pins' capacitance (D's with the enable high, CLK's with Q unchanged, the
mean of the two states); leakage per consistent state of (D, CLK, Q): six.
Each instance must do what the entry says (Q follows D while the enable is
high, holds while it is low, moves on the enable's rise only), else it stops.
Its record names the session's wall time (ngspice_wall_s).
With --status (the Makefile's status file of the extraction that wrote the
netlist), a status that is not "ok" is not measured: the output is then a
record of the failed extraction ("extraction_failed": its status line), which
char/write_lib.py leaves out of the Liberty (with a comment) and lib-check
names in its own FAIL line.  --figures-of copies such an output to another
file only when it holds figures, and fails naming the failed extraction when not.

Conventions (written into the Liberty header's comment too):
  - internal energy of a transition = supply energy drawn in the edge's window
    (VPWR and VPB, which share one source) less the leakage of the settled
    state over that window, less C_load * VDD^2 when the output rises: the
    load's whole charge (half stored, half lost in the pull-up) is the
    "switching" energy a timing tool adds as C V^2 / 2 per transition, so
    internal + switching over a rise and a fall equals the supply energy.
  - max_capacitance of an output = the largest load of the index at which,
    and at every smaller load, the worse of its rise and fall transitions at
    the largest input slew is within block max_transition (a table never
    needs extrapolating past it, and a load whose transition is too slow is
    never allowed because a larger one happens to be faster).
  - each edge's window starts before the slowest input leaves its rail (the
    driver's waveform starts before its 50 % point: its rise crosses 50 % at
    t1, its fall at t1 + char edge_window) and lasts char edge_window; energy
    and charge are taken over the whole window.
  - input pin capacitance = charge the input source delivers from char
    cap_pre before the edge's window to the end of that window, when the
    input, the output and every internal net of the instance (one node of
    each, internal_nodes) have settled within char settle_frac of a rail
    (checked), / VDD, at the stated point:
    the whole charge a driving cell supplies, Miller charge and the charge of
    the internal nodes' moves included.  Over a whole settled edge the rise
    and fall charges are equal but for numerical noise (the same two DC
    states, crossed each way); `capacitance` is the larger of the two.
What it is not: the Liberty writer (char/write_lib.py) nor a gate.

--input ramp drives every input by a linear ramp of the index's 20-80 % time
instead (the old method): it is used only by `make char-drive-compare`, which
sets the two side by side for char/drive_report.txt.  The product's Liberty is
always made with the driver's waveform (the default; the Makefile's char rules
never pass --input).

usage: characterise.py --cell CELL --corner CORNER [--build DIR] [--status FILE] [--out FILE] [--keep]
                       [--input driver|ramp] [--work DIR]
       characterise.py --figures-of OUTCOME --out FILE
"""
import argparse
import itertools
import json
import os
import re
import shutil
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import drive  # noqa: E402
from common import CharError  # noqa: E402

POWER_PINS = ("VPWR", "VPB")   # tied to the supply source of each instance
GROUND_PINS = ("VGND", "VNB")  # tied to node 0


#---- functions ----------------------------------------------------------------
def func_vars(expr):
    return sorted(set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)))


def func_eval(expr, values):
    """Evaluate a Liberty Boolean function (! & | ^ ' and parentheses) to 0/1."""
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("^", " != ")
    if "'" in py or re.search(r"[^A-Za-z0-9_ ()!=]", py):
        raise CharError(f"function {expr!r}: unsupported syntax")
    env = {k: bool(v) for k, v in values.items()}
    return int(bool(eval(py, {"__builtins__": {}}, env)))  # noqa: S307 -- our own cells.json


def arcs_of(functions, inputs):
    """[(input, output, side values)]: the output follows the input with the
    other inputs at the first assignment (in binary order) that allows it."""
    arcs = []
    for out, expr in sorted(functions.items()):
        vs = func_vars(expr)
        unknown = [v for v in vs if v not in inputs]
        if unknown:
            raise CharError(f"function of {out} names {unknown}, not input pins")
        for pin in vs:
            others = [v for v in vs if v != pin]
            for bits in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, bits))
                lo = func_eval(expr, {**side, pin: 0})
                hi = func_eval(expr, {**side, pin: 1})
                if lo != hi:
                    arcs.append((pin, out, side, "negative_unate" if hi < lo else "positive_unate"))
                    break
    return arcs


#---- waveform measurements ----------------------------------------------------
def crossing(t, v, level, rising, t0, t1):
    """First time in [t0, t1] at which v crosses `level` going up (rising) or down."""
    i0 = np.searchsorted(t, t0)
    i1 = np.searchsorted(t, t1, side="right")
    tt, vv = t[i0:i1], v[i0:i1]
    if len(tt) < 2:
        raise CharError(f"no samples in [{t0}, {t1}]")
    d = vv - level
    idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0] if rising else \
        np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    if len(idx) == 0:
        raise CharError(f"no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                        f"in [{t0:.4g}, {t1:.4g}] s")
    k = idx[0]
    return tt[k] + (level - vv[k]) * (tt[k + 1] - tt[k]) / (vv[k + 1] - vv[k])


def integral(t, y, t0, t1):
    """Trapezoidal integral of y over [t0, t1], ends interpolated."""
    i0 = np.searchsorted(t, t0, side="right")
    i1 = np.searchsorted(t, t1, side="left")
    ts = np.concatenate(([t0], t[i0:i1], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[i0:i1], [np.interp(t1, t, y)]))
    return float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(ts)))


def sense_from(dir_on_in_rise, dir_on_in_fall):
    if dir_on_in_rise == "fall" and dir_on_in_fall == "rise":
        return "negative_unate"
    if dir_on_in_rise == "rise" and dir_on_in_fall == "fall":
        return "positive_unate"
    raise CharError(f"output moved {dir_on_in_rise} on the input's rise and {dir_on_in_fall} on its fall")


def mean_leakage(leak):
    """cell_leakage_power: the mean of the leakage over the input states."""
    if not leak:
        raise CharError("no leakage state measured")
    return sum(L["power_W"] for L in leak) / len(leak)


def internal_nodes(path, cell, ports):
    """The cell's internal nets, one node each: the nodes of the .subckt body
    joined into nets by its resistors (a netlist with extresist's sub-nodes),
    the nets without a port kept, each by its first device terminal in name
    order (else its first node).  A net's sub-nodes settle with it, so one
    node per net is checked and saved, not every sub-node."""
    text = open(path).read().replace("\n+", " ")
    nodes, inside = set(), False
    up, terminals = {}, set()

    def root(x):
        while up.setdefault(x, x) != x:
            x = up[x]
        return x
    for ln in text.splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
            continue
        if w[0].lower() == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if w[0][0] in "Xx":
            nets = [x for x in w[1:] if "=" not in x][:-1]    # the last word is the model
            terminals.update(nets)
        elif w[0][0] in "CcRr":
            nets = w[1:3]
            if w[0][0] in "Rr":
                up[root(nets[0])] = root(nets[1])
        else:
            raise CharError(f"{path}: element {w[0]} of {cell} not read")
        nodes.update(nets)
    groups = {}
    for n in sorted(nodes):
        groups.setdefault(root(n), []).append(n)
    inner = []
    for g in groups.values():
        if any(n in ports or n == "0" for n in g):
            continue
        inner.append(next((n for n in g if n in terminals), g[0]))
    return sorted(inner)


def subckt_nodes(path, cell):
    """Every node named in the body of .subckt <cell> (devices, resistors,
    capacitors)."""
    text = open(path).read().replace("\n+", " ")
    nodes, inside = set(), False
    for ln in text.splitlines():
        w = [x for x in ln.split() if "=" not in x]
        if not w or w[0].startswith("*"):
            continue
        if w[0].lower() == ".subckt":
            inside = len(w) > 1 and w[1] == cell
        elif w[0].lower() == ".ends":
            inside = False
        elif inside and w[0][0] in "Xx":
            nodes.update(w[1:-1])
        elif inside and w[0][0] in "CcRr":
            nodes.update(w[1:3])
    return nodes


def max_capacitance(load_index, rise_tran_last, fall_tran_last, limit):
    """Largest load of the index such that at it and at every smaller load the
    worse of the rise and fall transitions (at the largest input slew) is
    within `limit`.  Raises when even the smallest load is past it."""
    best = None
    for load, r, f in sorted(zip(load_index, rise_tran_last, fall_tran_last)):
        if max(r, f) > limit:
            break
        best = load
    if best is None:
        raise CharError(f"output transition past {limit} at the smallest load")
    return best


def ramp_fraction(N):
    """Part of a linear ramp between the slew thresholds (0.6 for 20-80 %):
    the index's slew is that part of the ramp, so the ramp is slew / it."""
    if N.f("char.slew_derate") != 1.0:
        raise CharError("slew_derate other than 1 is not written by this characteriser")
    return (N.f("char.slew_upper") - N.f("char.slew_lower")) / 100


#---- the deck -----------------------------------------------------------------
def edge_times(slews, N, rec):
    """(w0, t1, tw): the rise window starts at w0 (0.5 ns after the initial
    operating point) and lasts tw (char edge_window), the fall window follows
    it; the input's rise crosses 50 % at t1 and its fall at t1 + tw, t1 lying
    after w0 by as much as the slowest input leaves its rail before its 50 %
    point.  rec is the drive record, None for the ramp."""
    tw = N.f("char.edge_window") * 1e-9
    smax = max(slews) * 1e-9
    if rec is None:
        lead, tail = 0.5 / ramp_fraction(N), 0.5 / ramp_fraction(N)
    else:
        lead, tail = drive.extent(rec)
    w0 = 0.5e-9
    t1 = w0 + lead * smax + 0.05e-9
    if t1 - w0 + tail * smax >= tw:
        raise CharError(f"the slowest input edge ({lead:.3g} + {tail:.3g} times {smax:.3g} s) does not fit its "
                        f"window of {tw:.3g} s (char edge_window)")
    return w0, t1, tw


def input_source(name, node, rec, s, t1, tw, vdd, N):
    """The source of one instance's input: low, rising with its 50 % crossing
    at t1, high, falling with its 50 % crossing at t1 + tw; its 20-80 % time is
    the slew s (ns).  The driver's waveform (char/drive.py), or a linear ramp
    when rec is None (--input ramp)."""
    if rec is None:
        ramp = s * 1e-9 / ramp_fraction(N)
        return [f"{name} {node} 0 PULSE(0 {vdd} {t1 - ramp / 2:.6e} {ramp:.6e} {ramp:.6e} "
                f"{tw - ramp:.6e} {4 * tw:.6e})"]
    pts = drive.pwl(rec, "rise", t1, s * 1e-9, vdd) + drive.pwl(rec, "fall", t1 + tw, s * 1e-9, vdd)
    words = [f"{t:.9e} {v:.6g}" for t, v in pts]
    out = [f"{name} {node} 0 PWL("]
    for k in range(0, len(words), 6):
        out.append("+ " + " ".join(words[k:k + 6]))
    out.append("+ )")
    return out


def build_deck(cell, ports, inputs, arcs, states, slews, loads, cnr, N, netlist, inner=(), rec=None):
    vdd = cnr["vdd"]
    w0, t1, tw = edge_times(slews, N, rec)
    tstop = w0 + 2 * tw
    maxstep = N.f("char.max_step")
    lines = [f"* {cell} at corner {cnr['name']}: characterisation deck written by char/characterise.py",
             f'.lib "{common.models(N)}" {cnr["process"]}',
             f'.include "{netlist}"',
             f".option gmin={N.s('char.gmin')} {' '.join(N.l('char.sim_options'))}",
             f".temp {cnr['temp']}"]
    save = []

    def inst(name, conn, sup):
        nodes = []
        for p in ports:
            if p in POWER_PINS:
                nodes.append(sup)
            elif p in GROUND_PINS:
                nodes.append("0")
            elif p in conn:
                nodes.append(conn[p])
            else:
                nodes.append(f"nc_{name}_{p}")       # an output not loaded here
        return f"X{name} {' '.join(nodes)} {cell}"

    for a, (pin, out, side, _) in enumerate(arcs):
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                k = f"a{a}s{i}l{j}"
                conn = {pin: f"in_{k}", out: f"out_{k}"}
                for sp, sv in side.items():
                    conn[sp] = f"p_{k}" if sv else "0"
                lines += [f"Vdd_{k} p_{k} 0 {vdd}"]
                # low, rise through 50 % at t1, high, fall through 50 % at t1 + tw
                lines += input_source(f"Vin_{k}", f"in_{k}", rec, s, t1, tw, vdd, N)
                lines += [inst(k, conn, f"p_{k}"),
                          f"Cl_{k} out_{k} 0 {c * 1e-12:.6e}"]
                save += [f"v(in_{k})", f"v(out_{k})", f"i(vdd_{k})", f"i(vin_{k})"]
                save += [f"v(x{k}.{n})" for n in inner]
    for n, st in enumerate(states):
        k = f"st{n}"
        conn = {p: (f"p_{k}" if v else "0") for p, v in st.items()}
        lines += [f"Vdd_{k} p_{k} 0 {vdd}", inst(k, conn, f"p_{k}")]
    lines += [".control",
              "set filetype=binary",
              "op",
              "write op.raw",
              f"tran {maxstep:.3e} {tstop:.6e} 0 {maxstep:.3e}",
              "write tran.raw " + " ".join(save),
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines), w0, tw, tstop


#---- one cell, one corner -------------------------------------------------------
def characterise(cell, corner_name, build, keep=False, input_kind="driver", work=None):
    N = common.numbers()
    spec = common.cells_spec().get(cell)
    if spec is None:
        raise CharError(f"{cell} is not in char/cells.json")
    cnr = common.corner(corner_name, N)
    (w, h), lefpins = common.read_lef(os.path.join(build, "cells", f"{cell}.lef"), cell)
    res = {"cell": cell, "corner": corner_name, "kind": spec["kind"],
           "process": cnr["process"], "temp": cnr["temp"], "vdd": cnr["vdd"], "lib": cnr["lib"],
           "area_um2": round(w * h, 6), "size_um": [w, h],
           "pins": {p: {"direction": d, "use": u} for p, (d, u) in sorted(lefpins.items())},
           "commit": common.git_rev()}
    if spec["kind"] in ("tap", "fill"):
        return res
    if spec["kind"] not in ("logic", "latch"):
        raise CharError(f"{cell}: kind {spec['kind']!r} unknown")

    if input_kind == "driver":
        rec = drive.load(build, corner_name)
        if abs(rec["vdd"] - cnr["vdd"]) > 1e-9:
            raise CharError(f"drive waveform of {corner_name}: recorded at {rec['vdd']} V, the corner's VDD is "
                            f"{cnr['vdd']} V")
        res["drive"] = {"params": rec["params"], "commit": rec["commit"], "method": rec.get("method"),
                        "file": os.path.relpath(os.path.join(build, "char", corner_name, "drive.json"), build)}
    elif input_kind == "ramp":
        rec = None
        res["drive"] = {"ramp": "linear ramp of the index's 20-80 % time (--input ramp, for comparison only)"}
    else:
        raise CharError(f"--input {input_kind!r}: driver or ramp")
    kind = common.extraction_kind(N)
    netlist = os.path.abspath(common.netlist_path(build, cell, kind))
    ports = common.subckt_ports(netlist, cell)
    for p in ports:
        if p not in lefpins:
            raise CharError(f"{cell}: netlist port {p} is not a LEF pin")
    inputs = sorted(p for p, (d, u) in lefpins.items() if d == "INPUT" and u == "SIGNAL")
    outputs = sorted(p for p, (d, u) in lefpins.items() if d == "OUTPUT" and u == "SIGNAL")
    if sorted(spec["functions"]) != outputs:
        raise CharError(f"{cell}: functions for {sorted(spec['functions'])}, LEF outputs {outputs}")
    if spec["kind"] == "latch":
        res.update(characterise_latch(cell, spec, cnr, N, netlist, ports, inputs, outputs, rec, build,
                                      corner_name, keep, work))
        return res
    arcs = arcs_of(spec["functions"], inputs)
    if not arcs:
        raise CharError(f"{cell}: no timing arc")
    states = [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]
    slews = N.fl("char.slew_index")
    loads = N.fl("char.load_index")
    pslew, pload = N.f("char.point_slew"), N.f("char.point_load")
    if pslew not in slews or pload not in loads:
        raise CharError("the datasheets' point must lie on the slew and load indices")
    vdd = cnr["vdd"]
    vth = N.f("char.delay_threshold") / 100

    work = work or os.path.join(build, "char", corner_name, cell)
    if os.path.isdir(work):
        shutil.rmtree(work)
    inner = internal_nodes(netlist, cell, ports)
    deck, ws, tw, tstop = build_deck(cell, ports, inputs, arcs, states, slews, loads, cnr, N, netlist, inner, rec)
    if N.s("char.leakage_rule") != "mean":
        raise CharError(f"char leakage_rule {N.s('char.leakage_rule')!r}: this characteriser books the mean")
    pre = N.f("char.cap_pre") * 1e-9
    if not 0 < pre < ws:
        raise CharError(f"char cap_pre {pre} s must lie between 0 and the first edge window's start {ws} s")
    settle = N.f("char.settle_frac") * vdd
    log = common.run_ngspice(deck, work, "char")
    ver = re.search(r"ngspice-(\d+)", log)

    op = common.read_raw(os.path.join(work, "op.raw"))
    leak = []
    for n, st in enumerate(states):
        i = op.get(f"i(vdd_st{n})")
        if i is None or len(i) != 1:
            raise CharError(f"no operating point current of state {st}")
        leak.append({"state": st, "power_W": float(-i[0] * vdd)})
    tr = common.read_raw(os.path.join(work, "tran.raw"))
    t = tr["time"]
    if t[-1] < tstop * (1 - 1e-9):
        raise CharError(f"transient ended at {t[-1]} s, not {tstop} s")

    def state_leak(pin_vals):
        for L in leak:
            if all(L["state"][p] == v for p, v in pin_vals.items()):
                return L["power_W"]
        raise CharError(f"no leakage state {pin_vals}")

    res.update({"extraction": kind, "netlist": os.path.relpath(netlist, build),
                "ngspice": ver.group(0) if ver else "unknown",
                "slew_index_ns": slews, "load_index_pF": loads,
                "point": {"slew_ns": pslew, "load_pF": pload},
                "window_s": [ws, tw], "cap_window_s": [-pre, tw], "leakage": leak,
                "cell_leakage_power_W": mean_leakage(leak),
                "leakage_rule": N.s("char.leakage_rule"), "internal_nodes": inner,
                "arcs": [], "pin_capacitance_F": {}})
    for a, (pin, out, side, fsense) in enumerate(arcs):
        tabs = {k: [[None] * len(loads) for _ in slews] for k in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_energy", "fall_energy", "supply_energy_out_rise", "supply_energy_out_fall",
                 "cap_in_rise", "cap_in_fall")}
        dirs = set()
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                k = f"a{a}s{i}l{j}"
                vin, vout = tr[f"v(in_{k})"], tr[f"v(out_{k})"]
                isup, iin = tr[f"i(vdd_{k})"], tr[f"i(vin_{k})"]
                got = {}
                for edge, (w0, w1) in (("rise", (ws, ws + tw)), ("fall", (ws + tw, ws + 2 * tw))):
                    v_start = float(np.interp(w0, t, vout))
                    v_end = float(np.interp(w1, t, vout))
                    hi_end, lo_end = abs(v_end - vdd) < settle, abs(v_end) < settle
                    if not (hi_end or lo_end):
                        raise CharError(f"{k}: output at {v_end:.4g} V at the end of the {edge} window")
                    odir = "rise" if hi_end and v_start < vth * vdd else \
                        "fall" if lo_end and v_start > vth * vdd else None
                    if odir is None:
                        raise CharError(f"{k}: output did not switch on the input's {edge}")
                    tin = crossing(t, vin, vth * vdd, edge == "rise", w0, w1)
                    up = odir == "rise"
                    tout = crossing(t, vout, vth * vdd, up, w0, w1)
                    t20 = crossing(t, vout, N.f("char.slew_lower") / 100 * vdd, up, w0, w1)
                    t80 = crossing(t, vout, N.f("char.slew_upper") / 100 * vdd, up, w0, w1)
                    esup = vdd * -integral(t, isup, w0, w1)
                    settled = {pin: 1 if edge == "rise" else 0, **side}
                    eint = esup - state_leak(settled) * (w1 - w0) - (c * 1e-12 * vdd ** 2 if up else 0.0)
                    for n in [f"v(in_{k})"] + [f"v(x{k}.{m})".lower() for m in inner]:
                        vn = float(np.interp(w1, t, tr[n]))
                        if min(abs(vn), abs(vn - vdd)) >= settle:
                            raise CharError(f"{k}: {n} at {vn:.4g} V at the end of the {edge} window, "
                                            f"not within {settle:.4g} V of a rail")
                    q = -integral(t, iin, w0 - pre, w1)
                    got[edge] = (odir, tout - tin, abs(t80 - t20), eint, esup,
                                 q / vdd if edge == "rise" else -q / vdd)
                sense = sense_from(got["rise"][0], got["fall"][0])
                dirs.add(sense)
                for edge, (odir, d, tt_, e, es, cap) in got.items():
                    tabs[f"cell_{odir}"][i][j] = d
                    tabs[f"{odir}_transition"][i][j] = tt_
                    tabs[f"{odir}_energy"][i][j] = e
                    tabs[f"supply_energy_out_{odir}"][i][j] = es
                    tabs[f"cap_in_{edge}"][i][j] = cap
        if len(dirs) != 1:
            raise CharError(f"{pin}->{out}: sense differs between table points: {sorted(dirs)}")
        sense = dirs.pop()
        if sense != fsense:
            raise CharError(f"{pin}->{out}: simulated {sense}, function {spec['functions'][out]} "
                            f"gives {fsense}")
        ip, jp = slews.index(pslew), loads.index(pload)
        arc = {"related_pin": pin, "pin": out, "side": side, "timing_sense": sense,
               "units": {k: ("s" if k.startswith("cell_") or k.endswith("_transition") else
                             "J" if "energy" in k else "F") for k in tabs}}
        arc.update(tabs)
        smax = slews.index(max(slews))
        arc["max_capacitance_pF"] = max_capacitance(
            loads, tabs["rise_transition"][smax], tabs["fall_transition"][smax],
            N.f("block.max_transition") * 1e-9)
        res["arcs"].append(arc)
        if pin not in res["pin_capacitance_F"]:
            res["pin_capacitance_F"][pin] = {"rise": tabs["cap_in_rise"][ip][jp],
                                             "fall": tabs["cap_in_fall"][ip][jp],
                                             "at": {"slew_ns": pslew, "load_pF": pload, "arc": f"{pin}->{out}"}}
    missing = [p for p in inputs if p not in res["pin_capacitance_F"]]
    if missing:
        raise CharError(f"{cell}: inputs {missing} have no arc, so no measured capacitance")
    if not keep:
        for f in ("tran.raw", "op.raw"):
            os.remove(os.path.join(work, f))
    return res


#---- the latch (kind "latch" of char/cells.json) ---------------------------------
# The state node on which a stored value is set: the layout labels it X (the
# cell's contract), and Q is its complement through the output inverter.  The
# leakage states with CLK low get it by .nodeset (their operating point), the
# transients that start opaque by .ic; every state so set is read back from
# Q's level in the simulation, so a wrong node or polarity stops the run.
LATCH_STATE_NODE = "X"


def latch_roles(spec, inputs, outputs):
    """(enable pin, data pin, output pin) of a latch entry of char/cells.json,
    checked against the LEF's pins: two inputs, the enable and the data, and
    one output whose function is the latch's state."""
    L = spec.get("latch") or {}
    en, din, state = L.get("enable"), L.get("data_in"), L.get("state")
    if not (isinstance(en, str) and isinstance(din, str) and isinstance(state, str)):
        raise CharError(f"latch entry {L!r}: no enable, data_in and state")
    if en.startswith("!"):
        raise CharError(f"latch enable {en!r}: this characteriser measures a latch transparent while its "
                        f"enable is high")
    if sorted([en, din]) != sorted(inputs):
        raise CharError(f"latch enable {en} and data_in {din}: LEF inputs {inputs}")
    if len(outputs) != 1 or spec["functions"].get(outputs[0]) != state:
        raise CharError(f"latch: outputs {outputs}, functions {spec['functions']}: not one output of function "
                        f"{state}")
    return en, din, outputs[0]


def latch_states(en, din, q):
    """The consistent states of (data, enable, output): every one with the
    enable low (the stored value either way) and, with it high, the output
    equal to the data: six."""
    out = []
    for d, c, v in itertools.product((0, 1), repeat=3):
        if c == 1 and v != d:
            continue
        out.append({din: d, en: c, q: v})
    return out


def mean_of(values, what):
    """The mean of a figure over the states it is measured in (the clock pin's
    energy and capacitance over the two states in which Q does not change)."""
    values = list(values)
    if not values or any(v is None for v in values):
        raise CharError(f"{what}: no value to take the mean of")
    return sum(values) / len(values)


def latch_instances(roles, loads, pload):
    """The instances of the latch's session: [(name, set, moving pin,
    [edges], load pF, {held pin: 0/1}, stored Q or None, circuit)], each
    edge in a window of its own (char edge_window), the first from a DC state
    (the stored value set by .ic where the latch starts opaque).  Every
    circuit runs once per slew of the index, its sources changed by `alter`
    between runs (latch_deck).  Sets:
      dq   D -> Q, the enable held high: D rises (Q rises) or falls (Q falls),
           every load;
      dd   D while the latch is opaque (the enable held low), the datasheets'
           load: D rises with Q = 0 stored, falls with Q = 1;
      cq   CLK -> Q, the opening edge: CLK rises with D held high and Q low
           stored (Q rises), or with D low and Q high stored (Q falls), D
           steady since the start; every load;
      ck   the clock pin with Q unchanged, the datasheets' load, for D = Q = 0
           and 1: CLK rises, then falls in the next window (so that the
           feedback's stack nodes, which float while CLK is high, hold what
           CLK's rise left on them, as in a running clock, not an operating
           point's value).
    Circuits: a (dq and dd), b (cq), c (ck): no instance idles through a
    window it does not use (the leakage states are in no transient)."""
    en, din, q = roles
    out = []
    for j, c in enumerate(loads):
        out.append((f"dr{j}", "dq", din, ["rise"], c, {en: 1}, None, "a"))
        out.append((f"df{j}", "dq", din, ["fall"], c, {en: 1}, None, "a"))
    out.append(("ur", "dd", din, ["rise"], pload, {en: 0}, 0, "a"))
    out.append(("uf", "dd", din, ["fall"], pload, {en: 0}, 1, "a"))
    for j, c in enumerate(loads):
        out.append((f"cr{j}", "cq", en, ["rise"], c, {din: 1}, 0, "b"))
        out.append((f"cf{j}", "cq", en, ["rise"], c, {din: 0}, 1, "b"))
    for v in (0, 1):
        out.append((f"k{v}", "ck", en, ["rise", "fall"], pload, {din: v}, v, "c"))
    return out


LATCH_CIRCUITS = ("a", "b", "c")


def latch_deck(cell, ports, roles, states, insts, slews, cnr, N, netlist, inner, rec):
    """The latch's session, one ngspice run: char.sp holds the leakage states
    (each by its own operating point, the stored value by .nodeset); its
    control block runs their operating point, then sources each circuit
    (<name>.cir: a, b, c) and runs one transient of it per slew of the index,
    each written to tran_<circuit>_<slew index>.raw, the sources' PWL set to
    that slew by `alter` before it.  Circuits stay
    small and few on purpose: on the extracted latch a circuit of 70
    instances took 13 times the time of one of 14 (28: twice per instance),
    and each circuit sourced after the first took longer to load than the
    one before (3.4, 7.6, 12.6, 23.6 s...) (ngspice's rusage, runs by hand
    of 2026-12-18 on the rc1 netlist of commit 5d60256, not a make target).  Instances of a circuit whose
    input makes the same edges share one source (node w<n>) through an
    ammeter each (Vin_<k>, 0 V, so that in_<k> is the source's node).
    Returns ({file: text}, [(circuit, windows, slew index, raw file)], w0, t1, tw)."""
    en, din, q = roles
    vdd = cnr["vdd"]
    w0, t1, tw = edge_times(slews, N, rec)
    maxstep = N.f("char.max_step")
    node = LATCH_STATE_NODE

    def head(what):
        return [f"* {cell} at corner {cnr['name']}: {what}, written by char/characterise.py",
                f'.lib "{common.models(N)}" {cnr["process"]}',
                f'.include "{netlist}"',
                f".option gmin={N.s('char.gmin')} {' '.join(N.l('char.sim_options'))}",
                f".temp {cnr['temp']}"]

    def inst(name, conn, sup):
        nodes = []
        for p in ports:
            if p in POWER_PINS:
                nodes.append(sup)
            elif p in GROUND_PINS:
                nodes.append("0")
            elif p in conn:
                nodes.append(conn[p])
            else:
                raise CharError(f"{cell}: port {p} not connected")
        return f"X{name} {' '.join(nodes)} {cell}"

    def pwl_of(edges, s):
        pts = []
        for n, e in enumerate(edges):
            if rec is None:
                ramp = s * 1e-9 / ramp_fraction(N)
                a, b = (0.0, vdd) if e == "rise" else (vdd, 0.0)
                pts += [(t1 + n * tw - ramp / 2, a), (t1 + n * tw + ramp / 2, b)]
            else:
                pts += drive.pwl(rec, e, t1 + n * tw, s * 1e-9, vdd)
        if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
            raise CharError("a source's edges overlap")
        return " ".join(f"{t:.9e} {v:.6g}" for t, v in pts)

    # char.sp: the leakage states alone, by their operating point; they are in
    # no transient (static instances cost a transient as much as moving ones)
    first = head("the latch's leakage states (operating point only)")
    for m, st in enumerate(states):
        k = f"st{m}"
        conn = {din: f"p_{k}" if st[din] else "0", en: f"p_{k}" if st[en] else "0", q: f"out_{k}"}
        first += [f"Vdd_{k} p_{k} 0 {vdd}", inst(k, conn, f"p_{k}"),
                  f".nodeset v(x{k}.{node})={0.0 if st[q] else vdd}"]
    files, runs, control = {}, [], ["op", "write op.raw"]
    for circ in LATCH_CIRCUITS:
        group = [x for x in insts if x[7] == circ]
        nwin = {len(x[3]) for x in group}
        if len(nwin) != 1:
            raise CharError(f"circuit {circ}: instances of different window counts")
        nwin = nwin.pop()
        lines = head(f"the latch's circuit {circ} ({len(group)} instances, {nwin} window(s), run once per slew)")
        save, srcs = [], {}
        for k, _, pin, edges, c, hold, stored, _ in group:
            wave = tuple(edges)
            if wave not in srcs:
                srcs[wave] = f"w{len(srcs)}"
                lines += [f"V{srcs[wave]} {srcs[wave]} 0 PWL({pwl_of(edges, slews[0])})"]
            conn = {pin: f"in_{k}", q: f"out_{k}"}
            conn.update({p: (f"p_{k}" if v else "0") for p, v in hold.items()})
            lines += [f"Vdd_{k} p_{k} 0 {vdd}", f"Vin_{k} {srcs[wave]} in_{k} 0",
                      inst(k, conn, f"p_{k}"), f"Cl_{k} out_{k} 0 {c * 1e-12:.6e}"]
            if stored is not None:
                lines.append(f".ic v(x{k}.{node})={0.0 if stored else vdd}")
            save += [f"v(in_{k})", f"v(out_{k})", f"i(vdd_{k})", f"i(vin_{k})"] + [f"v(x{k}.{m})" for m in inner]
        files[f"{circ}.cir"] = "\n".join(lines + [".end", ""])
        control += ["destroy all", f"source {circ}.cir"]
        # `save` before the transients keeps only what is measured
        control += ["save " + " ".join(save)]
        for i, s in enumerate(slews):
            for wave, name in srcs.items():
                control.append(f"alter @v{name}[pwl] = [ {pwl_of(wave, s)} ]")
            raw = f"tran_{circ}_{i}.raw"
            control += [f"tran {maxstep:.3e} {w0 + nwin * tw:.6e} 0 {maxstep:.3e}", f"write {raw}"]
            runs.append((circ, nwin, i, raw))
    files["char.sp"] = "\n".join(first + [".control", "set filetype=binary"] + control
                                 + ["quit", ".endc", ".end", ""])
    return files, runs, w0, t1, tw


def settled_check(tr, t, names, at, vdd, settle, what, still=(), since=None, held=None):
    """Each node of `names` within `settle` of a rail at time `at`, else
    CharError; but a node of `still` (the internal nodes) may instead be
    still: off every rail, it moved by less than `settle` from `since` to
    `at` (the window's last char still_window).  That is a node no conducting device
    ties to a rail, held by its own charge, such as the middle node of the
    latch's feedback stack while both of its devices are off; it then drifts
    over microseconds, by leakage.  Each such node is added to `held`
    ({node: [volts, ...]}) so the record names it."""
    for n in names:
        if n not in tr:
            raise CharError(f"{what}: {n} not saved")
        vn = float(np.interp(at, t, tr[n]))
        if min(abs(vn), abs(vn - vdd)) < settle:
            continue
        if n in still and since is not None:
            i0 = np.searchsorted(t, since)
            i1 = np.searchsorted(t, at, side="right")
            seg = np.concatenate((tr[n][i0:i1], [vn]))
            if float(np.max(seg) - np.min(seg)) < settle:
                if held is not None:
                    held.setdefault(n[2:-1].split(".", 1)[-1], []).append(round(vn, 4))
                continue
            raise CharError(f"{what}: {n} at {vn:.4g} V at {at:.4g} s, not within {settle:.4g} V of a rail, and "
                            f"it moved by {float(np.max(seg) - np.min(seg)):.4g} V since {since:.4g} s")
        raise CharError(f"{what}: {n} at {vn:.4g} V at {at:.4g} s, not within {settle:.4g} V of a rail")


def moved(t, v, w0, w1, vdd, settle, vth, what):
    """'rise', 'fall' or None: how v went over the window [w0, w1] (its level
    at both ends on a rail, within settle); None only when it never crossed
    the delay threshold in between."""
    a, b = float(np.interp(w0, t, v)), float(np.interp(w1, t, v))
    for x, where in ((a, "start"), (b, "end")):
        if min(abs(x), abs(x - vdd)) >= settle:
            raise CharError(f"{what}: at {x:.4g} V at the window's {where}, not on a rail")
    hi_a, hi_b = a > vth * vdd, b > vth * vdd
    if hi_a != hi_b:
        return "rise" if hi_b else "fall"
    i0, i1 = np.searchsorted(t, w0), np.searchsorted(t, w1, side="right")
    seg = v[i0:i1] - vth * vdd
    if np.any(seg > 0) and np.any(seg < 0):
        raise CharError(f"{what}: crossed {100 * vth:g} % of VDD and came back within the window (a glitch)")
    return None


def characterise_latch(cell, spec, cnr, N, netlist, ports, inputs, outputs, rec, build, corner_name, keep, work):
    """Every figure of the latch's Liberty at one corner, from one ngspice
    session (latch_deck): the two arcs' tables, the two pins' capacitance,
    the clock pin's energy with Q unchanged and D's energy while opaque (by
    the moving pin's slew), leakage per consistent state and their mean.
    Each instance's window must settle (char settle_frac; an internal node
    held by its own charge: char still_window), and each instance's Q must do
    what the latch's entry says: follow D while the enable is high, hold
    while it is low, move on the enable's rise only; else CharError."""
    import time
    en, din, q = latch_roles(spec, inputs, outputs)
    roles = (en, din, q)
    states = latch_states(en, din, q)
    slews, loads = N.fl("char.slew_index"), N.fl("char.load_index")
    pslew, pload = N.f("char.point_slew"), N.f("char.point_load")
    if pslew not in slews or pload not in loads:
        raise CharError("the datasheets' point must lie on the slew and load indices")
    if N.s("char.leakage_rule") != "mean":
        raise CharError(f"char leakage_rule {N.s('char.leakage_rule')!r}: this characteriser books the mean")
    vdd = cnr["vdd"]
    vth = N.f("char.delay_threshold") / 100
    lo, hi = N.f("char.slew_lower") / 100, N.f("char.slew_upper") / 100
    settle = N.f("char.settle_frac") * vdd
    pre = N.f("char.cap_pre") * 1e-9
    still_w = N.f("char.still_window") * 1e-9
    work = work or os.path.join(build, "char", corner_name, cell)
    if os.path.isdir(work):
        shutil.rmtree(work)
    inner = internal_nodes(netlist, cell, ports)
    if LATCH_STATE_NODE not in subckt_nodes(netlist, cell) or LATCH_STATE_NODE in ports:
        raise CharError(f"{cell}: no internal node {LATCH_STATE_NODE} (the state node, a label of the layout) in "
                        f"{netlist}; its internal nets are {inner}")
    insts = latch_instances(roles, loads, pload)
    files, runs, w0, t1, tw = latch_deck(cell, ports, roles, states, insts, slews, cnr, N, netlist, inner, rec)
    if not 0 < pre < w0:
        raise CharError(f"char cap_pre {pre} s must lie between 0 and the edge window's start {w0} s")
    if not 0 < still_w < tw:
        raise CharError(f"char still_window {still_w} s must lie inside the edge window {tw} s")
    os.makedirs(work, exist_ok=True)
    for name, text in files.items():
        if name != "char.sp":
            with open(os.path.join(work, name), "w") as f:
                f.write(text)
    start = time.monotonic()
    log = common.run_ngspice(files["char.sp"], work, "char")
    wall = time.monotonic() - start
    ver = re.search(r"ngspice-(\d+)", log)

    # leakage: each state's operating point, its stored value read back from Q
    op = common.read_raw(os.path.join(work, "op.raw"))
    leak = []
    for n, st in enumerate(states):
        i, vq = op.get(f"i(vdd_st{n})"), op.get(f"v(out_st{n})")
        if i is None or vq is None or len(i) != 1:
            raise CharError(f"no operating point of state {st}")
        if abs(float(vq[0]) - (vdd if st[q] else 0.0)) >= settle:
            raise CharError(f"state {st}: {q} at {float(vq[0]):.4g} V in the operating point, not {st[q]}")
        leak.append({"state": st, "power_W": float(-i[0] * vdd)})

    def state_leak(vals):
        for L in leak:
            if L["state"] == vals:
                return L["power_W"]
        raise CharError(f"no leakage state {vals}")

    held = {}
    n1, n2 = len(slews), len(loads)

    def new_tabs():
        return {k: [[None] * n2 for _ in slews] for k in
                ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy",
                 "supply_energy_out_rise", "supply_energy_out_fall", "cap_in_rise", "cap_in_fall")}
    tabs = {"dq": new_tabs(), "cq": new_tabs()}
    ck = {v: {k: [None] * n1 for k in ("rise", "fall", "cap_rise", "cap_fall")} for v in (0, 1)}
    dd = {"rise": [None] * n1, "fall": [None] * n1}
    moves = {}
    for circ, nwin, i, raw in runs:
        tr = common.read_raw(os.path.join(work, raw))
        t = tr["time"]
        if t[-1] < (w0 + nwin * tw) * (1 - 1e-9):
            raise CharError(f"transient {raw} ended at {t[-1]} s, not {w0 + nwin * tw} s")
        for k, kind, pin, edges, c, hold, stored, kc in insts:
            if kc != circ:
                continue
            inner_n = [f"v(x{k}.{m})".lower() for m in inner]
            vin, vout, isup, iin = tr[f"v(in_{k})"], tr[f"v(out_{k})"], tr[f"i(vdd_{k})"], tr[f"i(vin_{k})"]
            for n, edge in enumerate(edges):
                a, b = w0 + n * tw, w0 + (n + 1) * tw
                what = f"{k} at slew {slews[i]:g} ns ({pin} {edge}, " \
                    + ", ".join(f"{p} {'high' if v else 'low'}" for p, v in hold.items()) \
                    + (f", {q} {stored} stored at the start" if stored is not None else "") + f", window {n + 1})"
                settled_check(tr, t, [f"v(in_{k})", f"v(out_{k})"] + inner_n, b, vdd, settle, what, still=inner_n,
                              since=b - still_w, held=held)
                odir = moved(t, vout, a, b, vdd, settle, vth, f"{what}: {q}")
                moves.setdefault((kind, pin, edge, tuple(sorted(hold.items()))), set()).add(odir)
                esup = vdd * -integral(t, isup, a, b)
                qv = (1 if odir == "rise" else 0) if odir else int(float(np.interp(b, t, vout)) > vdd / 2)
                sett = {din: None, en: None, q: qv}
                sett.update(hold)
                sett[pin] = 1 if edge == "rise" else 0
                eint = esup - state_leak(sett) * tw - (c * 1e-12 * vdd ** 2 if odir == "rise" else 0.0)
                charge = integral(t, iin, a - pre, b)     # Vin_<k> is an ammeter: + towards the source
                cap = charge / vdd if edge == "rise" else -charge / vdd
                if kind in ("dq", "cq"):
                    if odir is None:
                        continue            # judged below, with every instance of its set
                    j = loads.index(c)
                    tin = crossing(t, vin, vth * vdd, edge == "rise", a, b)
                    up = odir == "rise"
                    tout = crossing(t, vout, vth * vdd, up, a, b)
                    t20 = crossing(t, vout, lo * vdd, up, a, b)
                    t80 = crossing(t, vout, hi * vdd, up, a, b)
                    T = tabs[kind]
                    T[f"cell_{odir}"][i][j] = tout - tin
                    T[f"{odir}_transition"][i][j] = abs(t80 - t20)
                    T[f"{odir}_energy"][i][j] = eint
                    T[f"supply_energy_out_{odir}"][i][j] = esup
                    # the moving pin's whole-edge charge; in the CLK -> Q set it is CLK's
                    # with Q moving, kept for the record only (the pin's capacitance is the
                    # clock set's, with Q unchanged)
                    key = f"cap_in_{edge}" if kind == "dq" else f"cap_in_{odir}"
                    T[key][i][j] = cap
                elif kind == "ck":
                    v = hold[din]
                    ck[v][edge][i] = eint
                    ck[v][f"cap_{edge}"][i] = cap
                else:
                    dd[edge][i] = eint
        if not keep:
            os.remove(os.path.join(work, raw))
    # what the latch did, set by set: every instance of a set alike
    for key, got in sorted(moves.items(), key=str):
        if len(got) != 1:
            raise CharError(f"{q} moved {sorted(map(str, got))} in the instances of {key}: not alike")
    want = {("dq", din, "rise", ((en, 1),)): "rise", ("dq", din, "fall", ((en, 1),)): "fall",
            ("cq", en, "rise", ((din, 1),)): "rise", ("cq", en, "rise", ((din, 0),)): "fall",
            ("ck", en, "rise", ((din, 0),)): None, ("ck", en, "rise", ((din, 1),)): None,
            ("ck", en, "fall", ((din, 0),)): None, ("ck", en, "fall", ((din, 1),)): None,
            ("dd", din, "rise", ((en, 0),)): None, ("dd", din, "fall", ((en, 0),)): None}
    why = {"dq": f"{q} does not follow {din} while {en} is high (not transparent, or not positive unate)",
           "cq": f"{q} does not take {din} on {en}'s rise (not a rising_edge arc, or not non_unate)",
           "ck": f"{q} moved on an edge of {en} with {din} = {q} (the latch does not hold, or moves on "
                 f"{en}'s fall)",
           "dd": f"{q} moved on {din} while {en} is low (the latch is not opaque)"}
    for key, w in want.items():
        got = moves.get(key)
        if got is None:
            raise CharError(f"no instance of {key}")
        g = next(iter(got))
        if g != w:
            raise CharError(f"{key}: {q} went {g or 'nowhere'}, not {w or 'nowhere'}: {why[key[0]]}")
    if not keep:
        os.remove(os.path.join(work, "op.raw"))

    ip, jp = slews.index(pslew), loads.index(pload)
    smax = slews.index(max(slews))
    arcs = []
    for pin, kind, ttype, sense, how in (
            (din, "dq", "combinational", "positive_unate", f"{en} held high"),
            (en, "cq", "rising_edge", "non_unate",
             f"{en} rising; {din} steady from the start, high with {q} low stored ({q} rises) or low with {q} "
             f"high stored ({q} falls)")):
        T = tabs[kind]
        for name, tab in T.items():
            if any(x is None for row in tab for x in row):
                raise CharError(f"{pin} -> {q}: {name} not filled")
        arc = {"related_pin": pin, "pin": q, "side": {}, "held": how, "timing_type": ttype,
               "timing_sense": sense,
               "units": {k: ("s" if k.startswith("cell_") or k.endswith("_transition") else
                             "J" if "energy" in k else "F") for k in T}}
        arc.update(T)
        arc["max_capacitance_pF"] = max_capacitance(loads, T["rise_transition"][smax],
                                                    T["fall_transition"][smax], N.f("block.max_transition") * 1e-9)
        arcs.append(arc)
    clk_rise = [mean_of((ck[0]["rise"][i], ck[1]["rise"][i]), f"{en} rise energy") for i in range(n1)]
    clk_fall = [mean_of((ck[0]["fall"][i], ck[1]["fall"][i]), f"{en} fall energy") for i in range(n1)]
    return {"extraction": common.extraction_kind(N), "netlist": os.path.relpath(netlist, build),
            "ngspice": ver.group(0) if ver else "unknown", "ngspice_wall_s": round(wall, 1),
            "instances": len(insts),
            "slew_index_ns": slews, "load_index_pF": loads, "point": {"slew_ns": pslew, "load_pF": pload},
            "window_s": [w0, tw], "cap_window_s": [-pre, tw],
            "leakage": leak, "cell_leakage_power_W": mean_leakage(leak),
            "leakage_rule": N.s("char.leakage_rule"), "internal_nodes": inner,
            "held_by_charge": {n: {"least_V": min(v), "greatest_V": max(v), "windows": len(v)}
                               for n, v in sorted(held.items())},
            "latch": {"enable": en, "data_in": din, "output": q, "state": spec["latch"]["state"],
                      "transparent_while": f"{en} high ({q} followed {din} in every D -> Q instance)",
                      "opaque_while": f"{en} low ({q} held while {din} moved)",
                      "edge": f"{q} moves on {en}'s rise only"},
            "arcs": arcs,
            "pin_capacitance_F": {
                din: {"rise": tabs["dq"]["cap_in_rise"][ip][jp], "fall": tabs["dq"]["cap_in_fall"][ip][jp],
                      "at": {"slew_ns": pslew, "load_pF": pload, "arc": f"{din}->{q}"}},
                en: {"rise": mean_of((ck[0]["cap_rise"][ip], ck[1]["cap_rise"][ip]), f"{en} rise charge"),
                     "fall": mean_of((ck[0]["cap_fall"][ip], ck[1]["cap_fall"][ip]), f"{en} fall charge"),
                     "at": {"slew_ns": pslew, "load_pF": pload,
                            "arc": f"{en} edges with {q} unchanged, the mean of {din} = {q} = 0 and 1"}}},
            "pin_energy": {
                en: {"rise": clk_rise, "fall": clk_fall, "by_state": {f"{din}={q}={v}": ck[v] for v in (0, 1)},
                     "what": f"{en}'s edges with {q} unchanged: the mean over {din} = {q} = 0 and 1"},
                din: {"rise": dd["rise"], "fall": dd["fall"],
                      "what": f"{din}'s edges while {en} is low (rise with {q} = 0 stored, fall with {q} = 1)"}}}


def failed_extraction(cell, corner_name, status_path, line):
    """The record written instead of figures when the cell's extraction failed."""
    spec = common.cells_spec().get(cell, {})
    return {"cell": cell, "corner": corner_name, "kind": spec.get("kind"),
            "extraction_failed": line, "status_file": status_path, "commit": common.git_rev()}


def write_json(res, out):
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


def figures_of(outcome, out):
    """Copy an outcome to `out` when it holds measured figures; 1 when it is a failed extraction."""
    try:
        d = json.load(open(outcome))
    except (OSError, ValueError) as e:
        print(f"characterise: FAIL outcome {outcome} not read: {e}")
        return 1
    if not isinstance(d, dict) or "extraction_failed" in d or "cell" not in d:
        why = d.get("extraction_failed") if isinstance(d, dict) else None
        print(f"characterise: FAIL {outcome}: no figures"
              + (f": the extraction failed: {why}" if why else ": not an outcome of char/characterise.py"))
        return 1
    write_json(d, out)
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell")
    ap.add_argument("--corner")
    ap.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    ap.add_argument("--status", help="status file of the extraction run that wrote the cell's netlist")
    ap.add_argument("--out", help="output file (default <build>/char/<corner>/<cell>.json)")
    ap.add_argument("--figures-of", help="copy this outcome to --out if it holds figures; fail if not")
    ap.add_argument("--keep", action="store_true", help="keep the raw waveform files")
    ap.add_argument("--work", help="the run's folder (default <build>/char/<corner>/<cell>)")
    ap.add_argument("--input", choices=("driver", "ramp"), default="driver",
                    help="the inputs' waveform: the driver's (the default, the Liberty's) or a linear ramp "
                         "(only for the comparison of `make char-drive-compare`)")
    a = ap.parse_args(argv)
    if a.figures_of:
        if not a.out:
            ap.error("--figures-of needs --out")
        return figures_of(a.figures_of, a.out)
    if not a.cell or not a.corner:
        ap.error("--cell and --corner are required")
    out = a.out or os.path.join(a.build, "char", a.corner, f"{a.cell}.json")
    if a.status:
        try:
            ok, line = common.extraction_status(a.status)
        except CharError as e:
            print(f"characterise {a.cell} {a.corner}: FAIL {e}", file=sys.stderr)
            return 1
        if not ok:
            print(f"characterise {a.cell} {a.corner}: not measured, the extraction failed: {line}", file=sys.stderr)
            write_json(failed_extraction(a.cell, a.corner, a.status, line), out)
            return 0
        # the driver's waveform is made from the driver cell's own extraction:
        # when that failed, this cell is not measured either, and its record
        # quotes the driver's status line (anything else wrong with the drive
        # record stops below, with its own line)
        dpath = os.path.join(os.path.abspath(a.build), "char", a.corner, "drive.json")
        try:
            d = json.load(open(dpath))
        except (OSError, ValueError):
            d = None
        if a.input == "driver" and isinstance(d, dict) and isinstance(d.get("failed"), str):
            line = f"{d['failed']} (its input waveform, {dpath}, is recorded on that cell)"
            print(f"characterise {a.cell} {a.corner}: not measured, {line}", file=sys.stderr)
            write_json(failed_extraction(a.cell, a.corner, a.status, line), out)
            return 0
    try:
        res = characterise(a.cell, a.corner, os.path.abspath(a.build), a.keep, a.input,
                           os.path.abspath(a.work) if a.work else None)
    except CharError as e:
        print(f"characterise {a.cell} {a.corner}: FAIL {e}", file=sys.stderr)
        return 1
    write_json(res, out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
