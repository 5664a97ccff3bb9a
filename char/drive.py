#!/usr/bin/env python3
"""char/drive.py -- the input waveform a real driver makes, recorded once per corner.

What it is:
  record  simulates in ngspice a chain of char drive_stages library cells
          (char drive_cell, on the extracted netlist the characterisation uses),
          each stage loaded by the next stage's input and by char drive_load,
          the first driven by a linear ramp (char drive_ramp, its 20-80 % time),
          and records the rising and the falling waveform at the input pin of
          stage char drive_stage.  Each edge is normalised: time in units of
          its own 20-80 % time with 0 at its 50 % crossing, voltage as a
          fraction of VDD, trimmed where it lies within char drive_trim of a
          rail (from the last crossing of that level before the 50 % point
          to the first after it).  Of the simulated samples, char
          drive_points are kept per edge (the 20, 50 and 80 % crossings and
          both trim ends always, then one by one the sample farthest from the
          line through those kept), and the largest distance of any sample
          from that line is written down ("interp_error", fraction of VDD).
          The same is done at the stage before, and the largest difference
          of the two normalised shapes is written down too
          ("change_from_previous_stage"): how far the first stage's ramp is
          still seen.  Writes <build>/char/<corner>/drive.json: the points,
          the parameters and the commit.  With --status (the status file of
          the driver cell's extraction), a status that is not "ok" writes a
          record of the failed extraction instead ("failed"), which load()
          refuses with that line.
  load(build, corner)      -> the record; raises DriveError (a CharError) on a
          missing, garbled or failed one, or one recorded with other
          parameters or another netlist kind than the numbers': the
          characterisation never falls back to a ramp.
  pwl(record, edge, t50, slew_s, vdd) -> [(t, v)]: the edge ('rise' or 'fall')
          scaled so that its 20-80 % time is slew_s and its 50 % crossing lies
          at t50 (both exactly: they are points of the record); it starts and
          ends exactly at the rails (the first and last points set to the
          rail, which the source then holds).
What it is not: a characteriser (char/characterise.py uses pwl()), nor a gate.

  report  (make char-drive-compare) the comparison of char/drive_report.txt:
          vaskel_inv_x1 characterised with the driver's waveform and with a
          linear ramp of the same 20-80 % time (characterise.py --input ramp,
          used there only), at the datasheets' point and two other table
          points, delay and transition each way; the command and the commit
          at its top.  Its second half, the chain delay each Liberty gives in
          STA against the block's transistor-level simulation, is written by
          chain_delay_section(), which says that it is not made yet.

usage: drive.py record --corner C [--build DIR] [--status FILE] [--out FILE]
       drive.py show --corner C [--build DIR]
       drive.py report --build DIR --out FILE --command CMD CORNER...
"""
import argparse
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
from common import CharError  # noqa: E402

EDGES = ("rise", "fall")
PARAM_KEYS = ("cell", "stages", "stage", "load_pF", "ramp_ns", "trim", "points", "max_step_s")


class DriveError(CharError):
    """A drive waveform that cannot be recorded or read."""


def params(N=None):
    """The recording's parameters, from the numbers (char drive_*)."""
    N = N or common.numbers()
    p = {"cell": N.s("char.drive_cell"), "stages": N.i("char.drive_stages"), "stage": N.i("char.drive_stage"),
         "load_pF": N.f("char.drive_load"), "ramp_ns": N.f("char.drive_ramp"), "trim": N.f("char.drive_trim"),
         "points": N.i("char.drive_points"), "max_step_s": N.f("char.drive_max_step")}
    if not 2 <= p["stage"] <= p["stages"] - 1:
        raise DriveError(f"char drive_stage {p['stage']}: must lie between 2 and drive_stages - 1 "
                         f"({p['stages'] - 1}), so that a stage before it is compared and a stage after it loads it")
    if not 0 < p["trim"] < 0.2:
        raise DriveError(f"char drive_trim {p['trim']}: must lie between 0 and the 20 % threshold")
    if p["points"] < 8:
        raise DriveError(f"char drive_points {p['points']}: fewer than 8")
    return p


#---- the chain ----------------------------------------------------------------
def chain_deck(p, cnr, N, netlist, ports):
    """The chain's deck; node n<k> is the output of stage k and the input of
    stage k+1 (n0: the ramp).  The ramp rises at 1 ns and falls at 11 ns."""
    vdd = cnr["vdd"]
    frac = (N.f("char.slew_upper") - N.f("char.slew_lower")) / 100
    ramp = p["ramp_ns"] * 1e-9 / frac
    lines = [f"* chain of {p['stages']} {p['cell']} at corner {cnr['name']}: written by char/drive.py record",
             f'.lib "{common.models(N)}" {cnr["process"]}',
             f'.include "{netlist}"',
             f".option gmin={N.s('char.gmin')}",
             f".temp {cnr['temp']}",
             f"Vdd vp 0 {vdd}",
             f"Vin n0 0 PULSE(0 {vdd} 1e-9 {ramp:.6e} {ramp:.6e} {10e-9 - ramp:.6e} 40e-9)"]
    inp = [x for x in ports if x not in ("VPWR", "VPB", "VGND", "VNB")]
    if len(inp) != 2:
        raise DriveError(f"{p['cell']}: ports {ports}: not one input and one output besides the supplies")
    for k in range(1, p["stages"] + 1):
        conn = {"VPWR": "vp", "VPB": "vp", "VGND": "0", "VNB": "0"}
        a, y = inp        # the netlist's order: input first (A ... Y), checked by the caller
        conn[a], conn[y] = f"n{k - 1}", f"n{k}"
        lines += [f"X{k} {' '.join(conn[x] for x in ports)} {p['cell']}",
                  f"C{k} n{k} 0 {p['load_pF'] * 1e-12:.6e}"]
    tstop = 21e-9
    nodes = [f"v(n{p['stage'] - 2})", f"v(n{p['stage'] - 1})"]
    lines += [".control", "set filetype=binary",
              f"tran {p['max_step_s']:.3e} {tstop:.6e} 0 {p['max_step_s']:.3e}",
              "write chain.raw " + " ".join(nodes), "quit", ".endc", ".end", ""]
    return "\n".join(lines), tstop


def _cross(t, v, level, k0, k1):
    """Interpolated time of the crossing of `level` between samples k0 and k1 = k0 + 1."""
    return t[k0] + (level - v[k0]) * (t[k1] - t[k0]) / (v[k1] - v[k0])


def normalise(t, v, vdd, edge, trim, lo=0.2, hi=0.8):
    """(tn, vn, slew_s): the edge of v (its only one of that direction),
    time in units of its lo-hi time with 0 at its 50 % crossing, voltage as a
    fraction of vdd (rising for 'rise', falling for 'fall'), from the trim
    level's last crossing before the 50 % point to its first after it; the
    crossings of lo, 0.5, hi and both trim levels are points of the result."""
    x = np.asarray(v, float) / vdd
    t = np.asarray(t, float)
    s = 1.0 if edge == "rise" else -1.0
    y = s * (x - 0.5)                  # rises through 0 on the edge either way
    idx = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if len(idx) != 1:
        raise DriveError(f"{len(idx)} {edge} crossings of 50 % at the recorded stage, not one")
    k = int(idx[0])

    def before(level):            # last crossing (going the edge's way) of level at or before k
        yl = s * (x - level)
        j = np.nonzero((yl[:k + 1] < 0) & (yl[1:k + 2] >= 0))[0]
        if len(j) == 0:
            raise DriveError(f"{edge}: no crossing of {level:g} before the 50 % point")
        return int(j[-1])

    def after(level):             # first crossing at or after k
        yl = s * (x - level)
        j = np.nonzero((yl[k:-1] < 0) & (yl[k + 1:] >= 0))[0]
        if len(j) == 0:
            raise DriveError(f"{edge}: no crossing of {level:g} after the 50 % point")
        return int(j[0]) + k

    lv_lo, lv_hi = (lo, hi) if edge == "rise" else (hi, lo)
    tr_lo, tr_hi = (trim, 1 - trim) if edge == "rise" else (1 - trim, trim)
    t50 = _cross(t, x, 0.5, k, k + 1)
    j_lo = before(lv_lo)
    j_hi = after(lv_hi)
    t_lo = _cross(t, x, lv_lo, j_lo, j_lo + 1)
    t_hi = _cross(t, x, lv_hi, j_hi, j_hi + 1)
    slew = t_hi - t_lo
    if not slew > 0:
        raise DriveError(f"{edge}: 20-80 % time {slew} s")
    a = before(tr_lo)
    b = after(tr_hi)
    ta = _cross(t, x, tr_lo, a, a + 1)
    tb = _cross(t, x, tr_hi, b, b + 1)
    inner = [(t[i], x[i]) for i in range(a + 1, b + 1)]
    extra = [(ta, tr_lo), (t_lo, lv_lo), (t50, 0.5), (t_hi, lv_hi), (tb, tr_hi)]
    pts = sorted(set(inner + extra))
    # a sample within 1e-18 s of an added crossing is the crossing itself
    out = []
    for tt, vv in pts:
        if out and tt - out[-1][0] < 1e-18:
            if (tt, vv) in extra:
                out[-1] = (tt, vv)
            continue
        out.append((tt, vv))
    tn = np.array([(tt - t50) / slew for tt, _ in out])
    vn = np.array([vv for _, vv in out])
    return tn, vn, slew


def select(tn, vn, n, must):
    """Indices of n of the samples (tn, vn): those at the times `must`, then
    one at a time the sample farthest from the line through those kept.
    Returns (sorted indices, the largest distance left)."""
    keep = sorted({int(np.argmin(np.abs(tn - m))) for m in must} | {0, len(tn) - 1})
    while True:
        err = np.abs(vn - np.interp(tn, tn[keep], vn[keep]))
        j = int(np.argmax(err))
        if len(keep) >= n or err[j] == 0:
            return keep, float(err[j])
        keep = sorted(set(keep) | {j})


def shape_difference(a, b, edge):
    """Largest |va - vb| (fractions of VDD) of two normalised edges, each
    held at its end rails outside its points, over both sets of times."""
    (ta, va), (tb, vb) = a, b
    start, end = (0.0, 1.0) if edge == "rise" else (1.0, 0.0)
    ts = np.union1d(ta, tb)
    ia = np.interp(ts, ta, va, left=start, right=end)
    ib = np.interp(ts, tb, vb, left=start, right=end)
    return float(np.max(np.abs(ia - ib)))


def record(build, corner_name, status=None):
    N = common.numbers()
    p = params(N)
    cnr = common.corner(corner_name, N)
    kind = common.extraction_kind(N)
    res = {"corner": corner_name, "vdd": cnr["vdd"], "commit": common.git_rev(), "params": dict(p),
           "method": N.s("char.drive_method")}
    if status:
        ok, line = common.extraction_status(status)
        if not ok:
            res["failed"] = f"the extraction of the driver cell {p['cell']} failed: {line}"
            return res
    netlist = os.path.abspath(common.netlist_path(build, p["cell"], kind))
    ports = common.subckt_ports(netlist, p["cell"])
    spec = common.cells_spec().get(p["cell"], {})
    fn = spec.get("functions", {})
    if spec.get("kind") != "logic" or len(fn) != 1:
        raise DriveError(f"char drive_cell {p['cell']}: not a logic cell of char/cells.json with one output")
    (out, expr), = fn.items()
    sig = [x for x in ports if x not in ("VPWR", "VPB", "VGND", "VNB")]
    if sig != [expr.lstrip("!").strip(), out] or not expr.startswith("!"):
        raise DriveError(f"char drive_cell {p['cell']}: {out} = {expr}, ports {ports}: not an inverter "
                         f"whose netlist lists its input before its output")
    deck, tstop = chain_deck(p, cnr, N, netlist, ports)
    work = os.path.join(build, "char", corner_name, "drive")
    common.run_ngspice(deck, work, "chain")
    tr = common.read_raw(os.path.join(work, "chain.raw"))
    t = tr["time"]
    if t[-1] < tstop * (1 - 1e-9):
        raise DriveError(f"transient ended at {t[-1]} s, not {tstop} s")
    lo, hi = N.f("char.slew_lower") / 100, N.f("char.slew_upper") / 100
    vdd = cnr["vdd"]
    res.update({"extraction": kind, "netlist": os.path.relpath(netlist, build), "thresholds": [lo, 0.5, hi]})
    for edge in EDGES:
        tn, vn, slew = normalise(t, tr[f"v(n{p['stage'] - 1})"], vdd, edge, p["trim"], lo, hi)
        must = [tn[0], tn[-1], 0.0] + [float(tn[np.argmin(np.abs(vn - lv))]) for lv in (lo, hi)]
        keep, err = select(tn, vn, p["points"], must)
        tp, vp = np.round(tn[keep], 9), np.round(vn[keep], 9)
        # the kept crossings exactly: 0 at 50 %, the lo and hi points one unit apart
        for lv in (0.5, lo, hi):
            j = int(np.argmin(np.abs(vp - lv)))
            if abs(vp[j] - lv) > 1e-6:
                raise DriveError(f"{edge}: the {lv:g} crossing is not a kept point")
            vp[j] = lv
        tp[int(np.argmin(np.abs(vp - 0.5)))] = 0.0
        tn0, vn0, slew0 = normalise(t, tr[f"v(n{p['stage'] - 2})"], vdd, edge, p["trim"], lo, hi)
        res[edge] = {"t": [float(x) for x in tp], "v": [float(x) for x in vp], "slew_s": slew,
                     "interp_error": err, "samples": int(len(tn)),
                     "change_from_previous_stage": shape_difference((tn, vn), (tn0, vn0), edge),
                     "previous_stage_slew_s": slew0}
    check(res, os.path.join(build, "char", corner_name, "drive.json"))
    for f in ("chain.raw",):
        os.remove(os.path.join(work, f))
    return res


#---- reading it -----------------------------------------------------------------
def check(rec, path="drive record"):
    """Raise DriveError unless `rec` is a usable record: both edges, points
    in time order, voltages from the starting to the ending side, 50 % at
    time 0 and the 20 and 80 % points one unit apart."""
    if not isinstance(rec, dict):
        raise DriveError(f"{path}: not a drive record")
    if "failed" in rec:
        raise DriveError(f"{path}: no waveform recorded: {rec['failed']}")
    for k in ("params", "commit", "vdd", "thresholds") + EDGES:
        if k not in rec:
            raise DriveError(f"{path}: no {k!r}")
    missing = [k for k in PARAM_KEYS if k not in rec["params"]]
    if missing:
        raise DriveError(f"{path}: parameters {missing} missing")
    lo, mid, hi = rec["thresholds"]
    for edge in EDGES:
        e = rec[edge]
        try:
            t, v = np.array(e["t"], float), np.array(e["v"], float)
        except (KeyError, TypeError, ValueError) as err:
            raise DriveError(f"{path}: {edge}: points not read ({err!r})")
        if t.ndim != 1 or len(t) < 5 or len(t) != len(v) or not np.all(np.isfinite(t)) \
                or not np.all(np.isfinite(v)):
            raise DriveError(f"{path}: {edge}: not two equal lists of at least 5 numbers")
        if not np.all(np.diff(t) > 0):
            raise DriveError(f"{path}: {edge}: times not in increasing order")
        sv = v if edge == "rise" else 1 - v
        if not (sv[0] < lo and sv[-1] > hi and np.all((v >= -0.5) & (v <= 1.5))):
            raise DriveError(f"{path}: {edge}: the points do not run from one rail's side to the other")
        for lv in (lo, mid, hi):
            j = np.nonzero(v == lv)[0]
            if len(j) != 1:
                raise DriveError(f"{path}: {edge}: {len(j)} points at {lv:g} of VDD, not one")
        t50 = t[np.nonzero(v == mid)[0][0]]
        tl, th = t[np.nonzero(v == lo)[0][0]], t[np.nonzero(v == hi)[0][0]]
        if t50 != 0.0 or abs(abs(th - tl) - 1.0) > 1e-6:
            raise DriveError(f"{path}: {edge}: 50 % at {t50}, {lo:g}-{hi:g} time {abs(th - tl)}: "
                             f"not 0 and 1 (not normalised)")
    return rec


def load(build, corner):
    """The record of <build>/char/<corner>/drive.json, checked; DriveError when
    it is missing, garbled or the record of a failed recording."""
    path = os.path.join(build, "char", corner, "drive.json")
    try:
        with open(path) as f:
            rec = json.load(f)
    except OSError as e:
        raise DriveError(f"drive waveform {path} not read ({e.strerror}); make it with `make {path}`")
    except ValueError as e:
        raise DriveError(f"drive waveform {path} is not JSON ({e})")
    check(rec, f"drive waveform {path}")
    if rec.get("corner") != corner:
        raise DriveError(f"drive waveform {path} is of corner {rec.get('corner')!r}, not {corner}")
    N = common.numbers()
    if rec["params"] != params(N) or rec.get("extraction") != common.extraction_kind(N):
        raise DriveError(f"drive waveform {path} was recorded with other parameters or netlist than char drive_* "
                         f"and char extraction say; make it again")
    return rec


def pwl(rec, edge, t50, slew_s, vdd):
    """[(t, v)] of the edge scaled to 20-80 % time slew_s with its 50 %
    crossing at t50, from rail to rail."""
    if edge not in EDGES:
        raise DriveError(f"edge {edge!r}: not rise or fall")
    if not slew_s > 0:
        raise DriveError(f"slew {slew_s}: not positive")
    e = rec[edge]
    # the record's unit of time is its own 20-80 % time
    pts = [(t50 + tn * slew_s, vn * vdd) for tn, vn in zip(e["t"], e["v"])]
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    pts[0] = (pts[0][0], start)
    pts[-1] = (pts[-1][0], end)
    return pts


def extent(rec):
    """(lead, tail): the largest time before its 50 % point at which an edge
    leaves its rail, and after it at which it reaches the other, in units of
    the 20-80 % time, over both edges."""
    return max(-rec[e]["t"][0] for e in EDGES), max(rec[e]["t"][-1] for e in EDGES)


def summary(rec):
    p = rec["params"]
    return (f"the input waveform of a {p['cell']} stage: stage {p['stage']} of a chain of {p['stages']}, each "
            f"loaded by the next and {p['load_pF']:g} pF, the first driven by a {p['ramp_ns']:g} ns ramp; "
            f"normalised to its 20-80 % time and scaled to the index's slew, trimmed within {p['trim']:g} of "
            f"VDD of the rails, {p['points']} points per edge")


#---- the comparison report (make char-drive-compare) --------------------------------
REPORT_CELL = "vaskel_inv_x1"
FIGURES = (("cell_rise", "delay, output rising"), ("cell_fall", "delay, output falling"),
           ("rise_transition", "transition, output rising"), ("fall_transition", "transition, output falling"))


def report_points(N):
    """(slew ns, load pF) of the report: the datasheets' point, a slow input on
    a middle load and the slowest input on the datasheets' load."""
    slews, loads = N.fl("char.slew_index"), N.fl("char.load_index")
    return [(N.f("char.point_slew"), N.f("char.point_load")), (slews[-3], loads[-3]), (slews[-1], N.f("char.point_load"))]


def chain_delay_section(corners, chain):
    """The chain-delay half of the comparison: OpenSTA's port-to-port delay of
    every chain of the routed block with each Liberty (the library's, made
    with the driver's waveform, and one made with ramps) against the
    transistor-level simulation of the block's own extracted layout, as the
    gate block-sim reads them (block/blocksim.py's readers).  chain: the
    folders {'sim', 'sta_driver', 'sta_ramp', 'libdir_driver', 'libdir_ramp'}."""
    sys.path.insert(0, os.path.join(common.ROOT, "block"))
    import blocksim
    N = common.numbers()
    out = ["2. Chain delay in STA against the block's simulation, with each Liberty",
           "   The routed block's chains (port to port, with the flow's port buffers), simulated by ngspice on",
           "   Magic's flattened extraction with resistors and each capacitor once (the gate block-sim's runs),",
           "   and timed by OpenSTA with the same parasitics and derates of 1, once with the library's Liberty",
           "   (every cell characterised with the driver's waveform) and once with a Liberty of the same cells",
           "   characterised with linear ramps (write_lib.py --input ramp); the input port is driven alike in both",
           "   STA runs (the SDC's input transition) and, in the simulation, by the driver's waveform of that",
           "   20-80 % time.  Delay in ps; difference = (STA - sim) / sim.",
           f"   Liberty files: driver {os.path.relpath(chain['libdir_driver'], common.ROOT)}, "
           f"ramp {os.path.relpath(chain['libdir_ramp'], common.ROOT)}",
           "",
           f"{'corner':7s} {'chain':>5s} {'edge':9s} {'sim':>9s} {'STA driver':>11s} {'diff %':>7s} "
           f"{'STA ramp':>9s} {'diff %':>7s}"]
    worst = {"driver": 0.0, "ramp": 0.0}
    for c in corners:
        try:
            sta = {k: blocksim.parse_sta(os.path.join(chain[f"sta_{k}"], f"{c}.paths.rpt"), N)
                   for k in ("driver", "ramp")}
            sims = {}
            for f in sorted(os.listdir(chain["sim"])):
                if f.startswith(f"{c}.") and f.endswith(".txt"):
                    res, facts, problems = blocksim.parse_sim(os.path.join(chain["sim"], f))
                    if problems:
                        raise DriveError(f"simulation {f}: {problems[0]}")
                    sims.update(res)
        except (blocksim.Miss, OSError) as e:
            raise DriveError(f"chain delays at {c}: {e}")
        if not sims:
            raise DriveError(f"chain delays at {c}: no simulation result in {chain['sim']}")
        for key in sorted(sims):
            for k in ("driver", "ramp"):
                if key not in sta[k]:
                    raise DriveError(f"chain delays at {c}: chain {key[0]} edge {key[1]} not in the STA of the {k} Liberty")
            sim = sims[key]["delay_ps"]
            row = []
            for k in ("driver", "ramp"):
                d = sta[k][key]["delay_ps"]
                rel = (d - sim) / sim
                worst[k] = max(worst[k], abs(rel))
                row.append(f"{d:11.1f} {100 * rel:+7.2f}" if k == "driver" else f"{d:9.1f} {100 * rel:+7.2f}")
            out.append(f"{c:7s} {key[0]:5d} {key[1] + '->' + sims[key]['out']:9s} {sim:9.1f} {row[0]} {row[1]}")
    out += ["", f"   largest |difference|: driver {100 * worst['driver']:.2f} %, ramp {100 * worst['ramp']:.2f} % "
                f"(the gate block-sim's limit: {100 * N.f('limit.block_sim_rel'):g} %)"]
    return out


def report(build, corners, command, chain):
    N = common.numbers()
    pts = report_points(N)
    slews, loads = N.fl("char.slew_index"), N.fl("char.load_index")
    rev = common.git_rev()
    data, commits = {}, set()
    for c in corners:
        for kind in ("driver", "ramp"):
            path = os.path.join(build, "char", "drive-compare", kind, c, f"{REPORT_CELL}.json")
            try:
                d = json.load(open(path))
            except (OSError, ValueError) as e:
                raise DriveError(f"{path} not read ({e})")
            want = "ramp" if kind == "ramp" else "params"
            if want not in d.get("drive", {}):
                raise DriveError(f"{path}: not characterised with the {kind} input")
            data[(c, kind)] = d
            commits.add(d["commit"])
    if commits != {rev}:
        raise DriveError(f"the characterisations ran on {sorted(commits)}, the tree is at {rev}: remake them")
    out = [f"drive comparison of {REPORT_CELL} (commit {rev})",
           f"command: {command}",
           "",
           f"{REPORT_CELL} (A -> Y) characterised by char/characterise.py at each corner twice: its input driven",
           "by the driver's waveform (the Liberty's method, char drive_method) and by a linear ramp of the same",
           "20-80 % time (characterise.py --input ramp, the method before).  Delay 50 % to 50 %, transition",
           "20-80 %, ps; difference = driver - ramp.",
           ""]
    for c in corners:
        rec = data[(c, "driver")]["drive"]
        out.append(f"drive waveform at {c}: recorded on commit {rec['commit']}; "
                   + ", ".join(f"{k} {v}" for k, v in sorted(rec["params"].items())))
    out += ["", "1. Table points",
            f"{'corner':7s} {'slew ns':>8s} {'load pF':>8s} {'figure':28s} {'driver':>9s} {'ramp':>9s} "
            f"{'diff':>8s} {'diff %':>7s}"]
    for c in corners:
        for s_, l_ in pts:
            i, j = slews.index(s_), loads.index(l_)
            for tab, name in FIGURES:
                a = data[(c, "driver")]["arcs"][0][tab][i][j] * 1e12
                b = data[(c, "ramp")]["arcs"][0][tab][i][j] * 1e12
                out.append(f"{c:7s} {s_:8g} {l_:8g} {name:28s} {a:9.2f} {b:9.2f} {a - b:+8.2f} "
                           f"{100 * (a - b) / b:+7.1f}")
    out += [""] + chain_delay_section(corners, chain) + [""]
    return "\n".join(out)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("record")
    r.add_argument("--corner", required=True)
    r.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    r.add_argument("--status", help="status file of the driver cell's extraction")
    r.add_argument("--out")
    s = sub.add_parser("show")
    s.add_argument("--corner", required=True)
    s.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    q = sub.add_parser("report")
    q.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    q.add_argument("--out", required=True)
    q.add_argument("--command", required=True)
    for k in ("sim", "sta-driver", "sta-ramp", "libdir-driver", "libdir-ramp"):
        q.add_argument(f"--{k}", required=True, help="the chain half: block-sim's results and the two STA runs")
    q.add_argument("corners", nargs="+")
    a = ap.parse_args(argv)
    build = os.path.abspath(a.build)
    if a.cmd == "report":
        try:
            text = report(build, a.corners, a.command, {k: getattr(a, k) for k in ("sim", "sta_driver", "sta_ramp", "libdir_driver", "libdir_ramp")})
        except CharError as e:
            print(f"drive report: FAIL {e}")
            return 1
        with open(a.out, "w") as f:
            f.write(text)
        print(text)
        return 0
    if a.cmd == "show":
        try:
            rec = load(build, a.corner)
        except CharError as e:
            print(f"drive {a.corner}: FAIL {e}")
            return 1
        for edge in EDGES:
            e = rec[edge]
            print(f"{edge}: {len(e['t'])} points from {e['t'][0]:.3f} to {e['t'][-1]:.3f} units of "
                  f"{e['slew_s'] * 1e12:.2f} ps; interpolation error {e['interp_error']:.2e}, change from the "
                  f"previous stage {e['change_from_previous_stage']:.2e} of VDD")
        return 0
    out = a.out or os.path.join(build, "char", a.corner, "drive.json")
    try:
        rec = record(build, a.corner, a.status)
    except CharError as e:
        print(f"drive {a.corner}: FAIL {e}", file=sys.stderr)
        return 1
    if "failed" in rec:
        print(f"drive {a.corner}: not recorded, {rec['failed']}", file=sys.stderr)
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out + ".tmp", "w") as f:
        json.dump(rec, f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
