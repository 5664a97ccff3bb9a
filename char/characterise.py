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
    if spec["kind"] != "logic":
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
