#!/usr/bin/env python3
"""char/arc_check.py -- the arc-check gate: an independent bench against the Liberty tables.

What it is, in three steps:
  run    for one corner, wraps each cell's separately written bench (char/bench/
         <cell>.sp, .meas statements) with the corner's lines (models,
         extracted netlist, temperature, supply, the five points, the
         drive resistor of the charge measurement, thresholds) and with the
         input sources: for each point a two-terminal subcircuit
         vaskel_drive_<point> (out, ground) holding a PWL source of the
         driver's waveform (build/char/<corner>/drive.json, char
         drive_method), written here from the file's points by this
         script's own scaling (not char/drive.py's): its 20-80 % time the
         point's slew, its rise crossing 50 % at the bench's t_r and its fall
         at t_f.  A drive file that is missing or garbled stops the run (it
         is read when the first cell is benched); one that records a failed
         extraction of the driver cell names every cell under "failed" with
         that line;
         runs each cell's bench in its own ngspice session, and writes the
         .meas results to a JSON file (SI units).  A cell whose extraction
         failed (the Makefile's status file of the run that writes the
         netlist does not say ok) is not benched: the file names it under
         "failed", with the status line, and the check fails on it.
  merge  puts the results of single cells at one corner (the Makefile runs
         `run` once per cell, build/char/arc-cell/<corner>/<cell>.json, so
         that a change to one cell reruns its bench only) into one file of
         that corner; it fails on a result of another corner, Liberty,
         extraction, parameters or drive file, and on a cell given twice.
  check  requires one such file per corner of tech/vaskel.tcl (no corner
         missing, none twice, none unknown), each holding every logic and
         latch cell of char/cells.json; for each, reads the committed Liberty of its
         corner and compares the bench's delays and transitions with the
         tables at four points: the datasheets' point (a grid point), the two
         points of char arc_points (between grid points: the table value is
         interpolated bilinearly, as OpenSTA does) and the largest slew and
         load (a grid point); each within
         max(limit arc_rel * table value, limit arc_abs_ps).  One line per
         figure, then `arc-check: PASS|FAIL ...` naming the worst figure
         (the largest fraction of its allowance).  A cell named "failed"
         in a run gets its own FAIL line quoting the extraction's status
         line; the other cells are still compared.  Exit 0 only on PASS.
         A latch (check_latch): both arcs (from data_in and from the
         enable) so, at the same points; its latch group (enable, data_in)
         against the bench's function instance (Q follows D while CLK is
         high and holds while it is low: enable CLK, not !CLK); each arc's
         timing_type and timing_sense against Q's levels around CLK's rise
         and fall and D's edges; the enable pin's internal_power (its energy
         with Q unchanged, the mean of D = Q = 0 and 1) at the datasheets'
         slew and the largest against the bench's own instances, each of
         rise and fall within limit arc_energy_rel of the bench's energy over
         the whole cycle (rise plus fall).  One line each.
The bench shares no measuring code with char/characterise.py: its crossings,
integrals and windows are ngspice's .meas, on its own sources and timing
(the latch's bench sets no initial condition: it writes each stored value
through the latch itself, by a pulse of CLK).
What it is not: the lib-check (regenerated against committed Liberty).

usage: arc_check.py run --corner C --out FILE [--build DIR] CELL...
       arc_check.py merge --corner C --out FILE CELL_RESULT.json...
       arc_check.py check [--libdir DIR] RUN.json...
"""
import argparse
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, HERE)
import vnumbers  # noqa: E402
import liberty  # noqa: E402
from common import NETLIST_OF, CharError, extraction_status  # noqa: E402 -- the status file's reading only, no measuring code

# (bench measurement, Liberty table) compared by the gate, at each point of POINTS
GATE_FIGURES = [("rise_delay", "cell_rise"), ("fall_delay", "cell_fall"),
                ("rise_slew", "rise_transition"), ("fall_slew", "fall_transition")]
# the bench's points the gate compares (suffix of the .meas names): the datasheets'
# point, the two points between grid points, the largest slew and load
POINTS = ("p", "m1", "m2", "h")
# a latch's two arcs (char/bench/<latch>.sp): the bench's prefix and the related pin's role
LATCH_ARCS = (("dq", "data_in"), ("cq", "enable"))
# the points at which a latch's clock pin energy is compared (its bench's K instances)
ENERGY_POINTS = ("p", "h")


class ArcError(RuntimeError):
    pass


#---- run ------------------------------------------------------------------------
def read_drive(path, corner, vdd):
    """The driver's waveform file, read and checked here: {edge: [(t, v)]},
    t in units of the edge's 20-80 % time from its 50 % crossing, v a fraction
    of VDD; or the string of a failed recording."""
    try:
        d = json.load(open(path))
    except OSError as e:
        raise ArcError(f"drive waveform {path} not read ({e.strerror})")
    except ValueError as e:
        raise ArcError(f"drive waveform {path} is not JSON ({e})")
    if not isinstance(d, dict):
        raise ArcError(f"drive waveform {path}: not a record")
    if isinstance(d.get("failed"), str):
        return d["failed"]
    if d.get("corner") != corner or not isinstance(d.get("vdd"), (int, float)) or abs(d["vdd"] - vdd) > 1e-9:
        raise ArcError(f"drive waveform {path}: of corner {d.get('corner')!r} at {d.get('vdd')!r} V, "
                       f"not {corner} at {vdd} V")
    out = {}
    for edge in ("rise", "fall"):
        try:
            t = [float(x) for x in d[edge]["t"]]
            v = [float(x) for x in d[edge]["v"]]
        except (KeyError, TypeError, ValueError) as e:
            raise ArcError(f"drive waveform {path}: {edge} not read ({e!r})")
        if len(t) < 5 or len(t) != len(v) or any(b <= a for a, b in zip(t, t[1:])):
            raise ArcError(f"drive waveform {path}: {edge}: not points in increasing time")
        k50 = [k for k, x in enumerate(v) if x == 0.5]
        k20 = [k for k, x in enumerate(v) if x == 0.2]
        k80 = [k for k, x in enumerate(v) if x == 0.8]
        if len(k50) != 1 or t[k50[0]] != 0.0 or len(k20) != 1 or len(k80) != 1 \
                or abs(abs(t[k80[0]] - t[k20[0]]) - 1) > 1e-6:
            raise ArcError(f"drive waveform {path}: {edge}: no single 50 % point at time 0 with the 20 and "
                           f"80 % points one unit apart")
        if (v[0] < v[-1]) != (edge == "rise"):
            raise ArcError(f"drive waveform {path}: {edge} runs the other way")
        out[edge] = list(zip(t, v))
    return out


def drive_subckts(wave, vdd, points, timing, smax):
    """The wrapper's input sources: .subckt vaskel_drive_<point> out, a PWL of
    the rise (50 % at t_r) and the fall (50 % at t_f) scaled to slew_<point>,
    from the rail and back to it.  timing: the bench's t_r, t_f and the
    bounds of its two halves t_a, t_b, t_c (s); the slowest rise must lie
    within [t_a, t_b] and the slowest fall within [t_b, t_c]."""
    t_r, t_f, t_a, t_b, t_c = timing
    for edge, t50, a, b in (("rise", t_r, t_a, t_b), ("fall", t_f, t_b, t_c)):
        w = wave[edge]
        if not (t50 + w[0][0] * smax > a and t50 + w[-1][0] * smax < b):
            raise ArcError(f"the {edge} at the slowest slew ({smax:g} s) spills out of the bench's window "
                           f"[{a:g}, {b:g}] s")
    lines = []
    for pt in points:
        words = []
        for edge, t50 in (("rise", "t_r"), ("fall", "t_f")):
            w = wave[edge]
            for k, (t, v) in enumerate(w):
                if k == 0:
                    v = 0.0 if edge == "rise" else 1.0       # from the rail ...
                elif k == len(w) - 1:
                    v = 1.0 if edge == "rise" else 0.0       # ... to the other
                words.append(f"{{{t50}+({t!r})*slew_{pt}}} {v * vdd:.12g}")
        lines.append(f".subckt vaskel_drive_{pt} out")
        lines.append("VD out 0 PWL(")
        lines += ["+ " + " ".join(words[k:k + 4]) for k in range(0, len(words), 4)]
        lines += ["+ )", ".ends"]
    return lines


def bench_timing(path):
    """The bench's t_r, t_f, t_a, t_b, t_c (s), from its .param lines."""
    text = open(path).read()
    got = {}
    for name in ("t_r", "t_f", "t_a", "t_b", "t_c"):
        m = re.search(r"(?im)^\.param\b.*\b%s=([0-9.]+)(n?)\b" % name, text)
        if not m:
            raise ArcError(f"{path}: no .param {name}")
        got[name] = float(m.group(1)) * (1e-9 if m.group(2) else 1.0)
    return got["t_r"], got["t_f"], got["t_a"], got["t_b"], got["t_c"]


def bench_ports(path):
    m = re.search(r"^\*\s*ports:\s*(.+)$", open(path).read(), re.M)
    if not m:
        raise ArcError(f"{path}: no '* ports:' line")
    return m.group(1).split()


def netlist_ports(path, cell):
    for ln in open(path).read().replace("\n+", " ").splitlines():
        w = ln.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return w[2:]
    raise ArcError(f"{path}: no .subckt {cell}")


def run(corner, cells, build, out):
    """One ngspice session per cell (each bench names its own nodes)."""
    N = vnumbers.load()
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    models = os.path.join(pdk, N.s("char.models"))
    if not os.path.isfile(models):
        raise ArcError(f"models {models} not found")
    kind = N.s("char.extraction")
    vdd = N.f(f"corner.{corner}.vdd")
    slews, loads = N.fl("char.slew_index"), N.fl("char.load_index")
    mids = [[float(x) for x in pt.split()] for pt in N.l("char.arc_points")]
    if len(mids) != 2 or any(len(m) != 2 for m in mids):
        raise ArcError(f"char arc_points {N.l('char.arc_points')}: not two points of slew and load")
    for s, c in mids:
        if s in slews or c in loads or not (min(slews) < s < max(slews) and min(loads) < c < max(loads)):
            raise ArcError(f"arc point ({s} ns, {c} pF) does not lie between grid points")
    par = {"vdd": vdd, "slew_p": N.f("char.point_slew") * 1e-9, "load_p": N.f("char.point_load") * 1e-12,
           "slew_l": min(slews) * 1e-9, "load_l": max(loads) * 1e-12, "slew_h": max(slews) * 1e-9,
           "load_h": max(loads) * 1e-12,
           "slew_m1": mids[0][0] * 1e-9, "load_m1": mids[0][1] * 1e-12,
           "slew_m2": mids[1][0] * 1e-9, "load_m2": mids[1][1] * 1e-12,
           "r_drive": N.f("char.bench_r_drive"),
           "vth": N.f("char.delay_threshold") / 100, "vlo": N.f("char.slew_lower") / 100,
           "vhi": N.f("char.slew_upper") / 100, "tmax": N.f("char.max_step")}
    res = {"corner": corner, "lib": N.s(f"corner.{corner}.lib"), "extraction": kind, "params": par,
           "cells": {}, "failed": {}}
    if kind not in NETLIST_OF:
        raise ArcError(f"char extraction is {kind!r}; it must be one of {', '.join(NETLIST_OF)}")
    suffix = NETLIST_OF[kind]
    dpath = os.path.join(build, "char", corner, "drive.json")
    wave = None             # read when the first cell is benched (a cell not benched needs none)
    res["drive"] = dpath
    for cell in cells:
        try:
            ok, line = extraction_status(os.path.join(build, "ext", f"{cell}.{suffix}.status"))
        except CharError as e:
            raise ArcError(f"{cell}: {e}")
        if not ok:
            res["failed"][cell] = line
            print(f"arc_check.py run {corner}: {cell} not benched, its extraction failed: {line}", file=sys.stderr)
            continue
        net = os.path.join(build, "ext", f"{cell}.{suffix}.spice")
        bench = os.path.join(HERE, "bench", f"{cell}.sp")
        for f in (net, bench):
            if not os.path.isfile(f):
                raise ArcError(f"{cell}: {f} not found")
        if bench_ports(bench) != netlist_ports(net, cell):
            raise ArcError(f"{cell}: bench ports {bench_ports(bench)}, netlist ports {netlist_ports(net, cell)}")
        if wave is None:
            wave = read_drive(dpath, corner, vdd)
        if isinstance(wave, str):
            res["failed"][cell] = f"{wave} (its input waveform, {dpath}, is recorded on that cell)"
            print(f"arc_check.py run {corner}: {cell} not benched, {res['failed'][cell]}", file=sys.stderr)
            continue
        lines = [f"* arc-check bench of {cell} at corner {corner}: the wrapper of char/arc_check.py",
                 f'.lib "{models}" {N.s(f"corner.{corner}.process")}',
                 f".temp {N.s(f'corner.{corner}.temp')}",
                 f".options gmin={N.s('char.gmin')}"]
        lines += [f".param {k}={v!r}" for k, v in par.items()]
        lines += drive_subckts(wave, vdd, ("p", "l", "h", "m1", "m2"), bench_timing(bench), max(slews) * 1e-9)
        lines += [f'.include "{net}"', f'.include "{bench}"', ".end", ""]
        work = os.path.join(build, "char", "arc", corner, cell)
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, ".spiceinit"), "w") as f:
            spinit = os.path.join(pdk, "libs.tech", "combined", "spinit")
            f.write((open(spinit).read() if os.path.isfile(spinit) else "") + "\nset num_threads=1\n")
        with open(os.path.join(work, "bench.sp"), "w") as f:
            f.write("\n".join(lines))
        try:
            r = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=work, capture_output=True, text=True,
                               stdin=subprocess.DEVNULL, env=dict(os.environ, OMP_NUM_THREADS="1"))
        except FileNotFoundError:
            raise ArcError("ngspice not found on PATH")
        log = r.stdout + r.stderr
        with open(os.path.join(work, "bench.log"), "w") as f:
            f.write(log)
        bad = [ln for ln in log.splitlines()
               if re.search(r"(?i)\berror\b|aborted|timestep too small|failed", ln)]
        if r.returncode != 0 or bad:
            raise ArcError(f"ngspice failed on {cell} at {corner} (exit {r.returncode}): {'; '.join(bad[:4])}")
        meas = {}
        for ln in log.splitlines():
            m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(\s|$)", ln)
            if m:
                meas[m.group(1)] = float(m.group(2))
        want = [w.lower() for w in re.findall(r"(?im)^\.meas\s+tran\s+(\w+)", open(bench).read())]
        missing = [w for w in want if w not in meas]
        if not want or missing:
            raise ArcError(f"{cell} at {corner}: no result for {missing or 'any .meas'}")
        res["cells"][cell] = {w: meas[w] for w in want}
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


def merge(corner, parts, out):
    """One corner's results from the results of single cells (run with one
    cell each): their cells and failed cells put together.  Every part must be
    of this corner, with the same Liberty, extraction, parameters and drive
    file, and no cell may come twice."""
    res = None
    for path in parts:
        try:
            r = json.load(open(path))
        except (OSError, ValueError) as e:
            raise ArcError(f"{path}: not read ({e})")
        if not isinstance(r, dict) or not isinstance(r.get("cells"), dict) or not isinstance(r.get("failed"), dict):
            raise ArcError(f"{path}: not a result of arc_check.py run")
        if r.get("corner") != corner:
            raise ArcError(f"{path}: of corner {r.get('corner')!r}, not {corner}")
        if res is None:
            res = {k: v for k, v in r.items() if k not in ("cells", "failed")}
            res["cells"], res["failed"] = {}, {}
        else:
            for k in ("lib", "extraction", "params", "drive"):
                if r.get(k) != res.get(k):
                    raise ArcError(f"{path}: its {k} differs from the other results' ({r.get(k)!r})")
        for part in ("cells", "failed"):
            for cell, v in r[part].items():
                if cell in res["cells"] or cell in res["failed"]:
                    raise ArcError(f"{path}: cell {cell} given twice")
                res[part][cell] = v
    if res is None:
        raise ArcError("no result to merge")
    with open(out + ".tmp", "w") as f:
        json.dump(res, f, indent=1, sort_keys=True)
    os.replace(out + ".tmp", out)


#---- check ----------------------------------------------------------------------
def allowed(table_value_s, rel, abs_s):
    return max(rel * abs(table_value_s), abs_s)


def logic_cells():
    with open(os.path.join(HERE, "cells.json")) as f:
        d = json.load(f)
    return sorted(k for k, v in d.items() if not k.startswith("_") and v.get("kind") == "logic")


def latch_cells():
    """{cell: its latch entry (enable, data_in, state)} of char/cells.json."""
    with open(os.path.join(HERE, "cells.json")) as f:
        d = json.load(f)
    return {k: v["latch"] for k, v in d.items() if not k.startswith("_") and v.get("kind") == "latch"}


def worst_of(figures):
    """(fraction of allowance, name) of the figure nearest its limit or past
    it: the largest fraction; (0.0, "") when there is none."""
    worst = (0.0, "")
    for q, name in figures:
        if q > worst[0]:
            worst = (q, name)
    return worst


def check(runs, libdir):
    N = vnumbers.load()
    rel, abs_s = N.f("limit.arc_rel"), N.f("limit.arc_abs_ps") * 1e-12
    st = {"lines": [], "fails": 0, "n": 0, "figures": [], "gone": set()}
    if not runs:
        return ["arc-check: FAIL no bench results given"], 1
    want_corners, latches = N.l("corners"), latch_cells()
    want_cells = sorted(logic_cells() + list(latches))
    seen = {}
    for path in runs:
        try:
            r = json.load(open(path))
            corner = r["corner"]
            if corner not in want_corners:
                raise ValueError(f"corner {corner!r} is not one of the numbers' {want_corners}")
            if corner in seen:
                raise ValueError(f"corner {corner} given twice ({seen[corner]} and {path})")
            seen[corner] = path
            failed = r.get("failed", {})
            if not isinstance(failed, dict):
                raise ValueError(f"its 'failed' is not a mapping of cell to status line: {failed!r}")
            for cell, why in sorted(failed.items()):
                st["lines"].append(f"arc-check: {corner}: FAIL {cell}: not benched, its extraction failed: {why}")
                st["fails"] += 1
                st["gone"].add(cell)
            missing = [c for c in want_cells if c not in r["cells"] and c not in failed]
            if missing:
                st["lines"].append(f"arc-check: {corner}: FAIL no bench result of the cell(s) {missing}")
                st["fails"] += 1
            if r["cells"] or not failed:     # a run whose every cell failed has said so above
                check_one(r, libdir, rel, abs_s, st, latches, N.f("limit.arc_energy_rel"))
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as e:
            st["lines"].append(f"arc-check: {path}: FAIL not read: {e!r}")
            st["fails"] += 1
    for c in want_corners:
        if c not in seen:
            st["lines"].append(f"arc-check: {c}: FAIL no bench result at this corner of the numbers")
            st["fails"] += 1
    n, fails = st["n"], st["fails"]
    worst = worst_of(st["figures"])
    verdict = "PASS" if fails == 0 and n > 0 else "FAIL"
    st["lines"].append(f"arc-check: {verdict} {max(n - fails, 0)} of {n} figures within "
                       f"max({rel * 100:g} %, {abs_s * 1e12:g} ps)"
                       + (f" (a latch's clock energy within {N.f('limit.arc_energy_rel') * 100:g} % of the bench's "
                          f"cycle, its latch group and arc types as the bench shows them)" if latches else "")
                       + f" at {len(seen)} of {len(want_corners)} "
                       f"corner(s), {len(want_cells)} cell(s) each ({len(want_cells) - len(latches)} logic, "
                       f"{len(latches)} latch); "
                       f"worst {worst[1] or '-'} at {worst[0]:.2f} of its allowance; {fails} miss(es)"
                       + (f"; not benched (extraction failed): {', '.join(sorted(st['gone']))}"
                          if st["gone"] else ""))
    return st["lines"], 0 if verdict == "PASS" else 1


def check_one(r, libdir, rel, abs_s, st, latches=None, erel=None):
    lines = st["lines"]
    lib = liberty.parse_file(os.path.join(libdir, r["lib"] + ".lib"))
    tu = liberty.time_unit_s(lib)
    if not r["cells"]:
        raise ValueError("no cell in the bench results")
    thr = {"vth": ("input_threshold_pct_rise", "output_threshold_pct_rise",
                   "input_threshold_pct_fall", "output_threshold_pct_fall"),
           "vlo": ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall"),
           "vhi": ("slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")}
    for p, names in thr.items():
        for a in names:
            v = lib.attr(a)
            if v is None or abs(float(v) / 100 - r["params"][p]) > 1e-9:
                lines.append(f"arc-check: {r['corner']}: FAIL the Liberty's {a} is {v}, the bench used "
                             f"{r['params'][p] * 100:g}")
                st["fails"] += 1
    for cell, meas in sorted(r["cells"].items()):
        if latches and cell in latches:
            check_latch(r, lib, tu, cell, meas, latches[cell], rel, abs_s, erel, st)
            continue
        for pt in POINTS:
            ps, pl = r["params"][f"slew_{pt}"] / tu, r["params"][f"load_{pt}"] / 1e-12
            for m, tab in GATE_FIGURES:
                st["n"] += 1
                try:
                    i1, i2, vals = liberty.table(lib, cell, *_arc(lib, cell), tab)
                    if pt in ("p", "h"):     # grid points: the entry itself
                        tv = vals[_index(i1, ps)][_index(i2, pl)] * tu
                    else:
                        tv = liberty.interpolate(i1, i2, vals, ps, pl) * tu
                    bv = float(meas[f"{m}_{pt}"])
                except (liberty.LibertyError, ValueError, KeyError) as e:
                    lines.append(f"arc-check: {cell} {r['corner']} {tab} {pt}: FAIL {e!r}")
                    st["fails"] += 1
                    continue
                lim = allowed(tv, rel, abs_s)
                ok = abs(bv - tv) <= lim
                st["figures"].append((abs(bv - tv) / lim, f"{cell} {r['corner']} {tab} {pt}"))
                lines.append(f"arc-check: {cell} {r['corner']} {tab} {pt} at ({ps:g} ns, {pl:g} pF): "
                             f"table{'' if pt in ('p', 'h') else ' (interpolated)'} "
                             f"{tv * 1e12:.2f} ps, bench {bv * 1e12:.2f} ps, off {(bv - tv) * 1e12:+.2f} ps, "
                             f"allowed {lim * 1e12:.2f} ps: {'ok' if ok else 'FAIL'}")
                st["fails"] += 0 if ok else 1


def level(v, vdd, what):
    """0 or 1 of a bench level (within a tenth of VDD of a rail), else ValueError."""
    if abs(v) < 0.1 * vdd:
        return 0
    if abs(v - vdd) < 0.1 * vdd:
        return 1
    raise ValueError(f"{what} at {v:.4g} V, on neither rail")


def latch_function(meas, vdd):
    """(enable, data_in) the bench's function instance shows: Q's levels at the
    times of its sequence (CLK high with D rising then falling, CLK low with D
    moving three times, CLK rising with D high).  Enable "CLK" when Q followed
    D while CLK was high and held while it was low, "!CLK" for the reverse,
    None for neither; data_in "D" when Q followed D at all, else None."""
    q = {k: level(meas[f"f_q_{k}"], vdd, f"f_q_{k}") for k in "abcdefg"}
    follows_high = (q["a"], q["b"], q["c"]) == (0, 1, 0)
    holds_low = q["d"] == q["e"] == q["f"] == q["c"]
    follows_low = (q["d"], q["e"], q["f"]) == (1, 0, 1)
    holds_high = q["a"] == q["b"] == q["c"]
    if follows_high and holds_low and q["g"] == 1:
        return "CLK", "D"
    if follows_low and holds_high:
        return "!CLK", "D"
    return None, ("D" if follows_high or follows_low else None)


def clock_arc(meas, vdd):
    """(timing_type, timing_sense) of the arc from CLK the bench shows: Q's
    levels before CLK's rise, after it and after CLK's fall, with D high and
    Q low held (cr) and with D low and Q high held (cf)."""
    lv = {x: [level(meas[f"{x}_q_{k}"], vdd, f"{x}_q_{k}") for k in ("before", "after_rise", "after_fall")]
          for x in ("cr", "cf")}
    on_rise = {x: lv[x][1] != lv[x][0] for x in lv}
    on_fall = {x: lv[x][2] != lv[x][1] for x in lv}
    if all(on_rise.values()) and not any(on_fall.values()):
        ttype = "rising_edge"
    elif all(on_fall.values()) and not any(on_rise.values()):
        ttype = "falling_edge"
    else:
        ttype = None
    ups = {x: lv[x][2] > lv[x][0] for x in lv}
    sense = "non_unate" if ttype and ups["cr"] != ups["cf"] else None
    return ttype, sense


def data_arc(meas, vdd):
    """(timing_type, timing_sense) of the arc from D with CLK held high."""
    b, r, f = (level(meas[f"dq_q_{k}"], vdd, f"dq_q_{k}") for k in ("before", "after_rise", "after_fall"))
    if (b, r, f) == (0, 1, 0):
        return "combinational", "positive_unate"
    if (b, r, f) == (1, 0, 1):
        return "combinational", "negative_unate"
    return None, None


def clock_energy(meas, vdd, pt):
    """{'rise', 'fall'}: the clock pin's energy with Q unchanged at point pt,
    the mean over D = Q = 0 and 1 of the supply energy over each half, less
    the held state's leakage over it (the bench's own held instances)."""
    out = {}
    for edge, clk in (("rise", 1), ("fall", 0)):
        vals = []
        for v in (0, 1):
            leak = -meas[f"ileak_d{v}clk{clk}q{v}"] * vdd
            vals.append(-meas[f"qsup_k{v}_{edge}_{pt}"] * vdd - leak * meas["t_half"])
        out[edge] = sum(vals) / len(vals)
    return out


def check_latch(r, lib, tu, cell, meas, spec, rel, abs_s, erel, st):
    """A latch: both arcs' four tables at the points, the latch group, each
    arc's timing_type and timing_sense, and the clock pin's energy, each
    against the bench; one line each."""
    lines, corner, vdd = st["lines"], r["corner"], r["params"]["vdd"]
    c = lib.sub("cell", cell)
    if len(c) != 1:
        lines.append(f"arc-check: {cell} {corner}: FAIL {len(c)} cell groups in the Liberty")
        st["fails"] += 1
        st["n"] += 1
        return
    c = c[0]
    q = [p.args[0] for p in c.sub("pin") if p.attr("direction") == "output"]
    out = q[0] if len(q) == 1 else None

    def verdict(name, ok, text):
        st["n"] += 1
        st["fails"] += 0 if ok else 1
        lines.append(f"arc-check: {cell} {corner} {name}: {text}: {'ok' if ok else 'FAIL'}")

    # the latch group against the bench's function
    try:
        en, din = latch_function(meas, vdd)
        g = c.sub("latch")
        got = (g[0].attr("enable"), g[0].attr("data_in")) if len(g) == 1 else None
        verdict("latch", got == (en, din),
                f"Liberty {'latch group with enable ' + repr(got[0]) + ', data_in ' + repr(got[1]) if got else str(len(g)) + ' latch groups'}; "
                f"the bench: Q follows {din or 'no pin'} while {en or 'neither level of CLK'} is high")
    except (ValueError, KeyError) as e:
        verdict("latch", False, f"not read: {e!r}")
    # each arc: its timing_type and timing_sense, then its tables at the points
    for prefix, role in LATCH_ARCS:
        pin = spec[role]
        try:
            want = data_arc(meas, vdd) if prefix == "dq" else clock_arc(meas, vdd)
            t = [g for g in c.sub("pin", out)[0].sub("timing") if g.attr("related_pin") == pin] if out else []
            got = (t[0].attr("timing_type"), t[0].attr("timing_sense")) if len(t) == 1 else None
            verdict(f"arc/{pin}", got == want, f"Liberty {pin} -> {out}: {got}; the bench: {want}")
        except (ValueError, KeyError) as e:
            verdict(f"arc/{pin}", False, f"not read: {e!r}")
        for pt in POINTS:
            ps, pl = r["params"][f"slew_{pt}"] / tu, r["params"][f"load_{pt}"] / 1e-12
            for m, tab in GATE_FIGURES:
                name = f"{tab}/{pin} {pt}"
                st["n"] += 1
                try:
                    i1, i2, vals = liberty.table(lib, cell, out, pin, tab)
                    if pt in ("p", "h"):
                        tv = vals[_index(i1, ps)][_index(i2, pl)] * tu
                    else:
                        tv = liberty.interpolate(i1, i2, vals, ps, pl) * tu
                    bv = float(meas[f"{prefix}_{m}_{pt}"])
                except (liberty.LibertyError, ValueError, KeyError, TypeError) as e:
                    lines.append(f"arc-check: {cell} {corner} {name}: FAIL {e!r}")
                    st["fails"] += 1
                    continue
                lim = allowed(tv, rel, abs_s)
                ok = abs(bv - tv) <= lim
                st["fails"] += 0 if ok else 1
                st["figures"].append((abs(bv - tv) / lim, f"{cell} {corner} {name}"))
                lines.append(f"arc-check: {cell} {corner} {name} at ({ps:g} ns, {pl:g} pF): "
                             f"table{'' if pt in ('p', 'h') else ' (interpolated)'} "
                             f"{tv * 1e12:.2f} ps, bench {bv * 1e12:.2f} ps, off {(bv - tv) * 1e12:+.2f} ps, "
                             f"allowed {lim * 1e12:.2f} ps: {'ok' if ok else 'FAIL'}")
    # the clock pin's energy with Q unchanged, by CLK's transition
    clk = spec["enable"]
    for pt in ENERGY_POINTS:
        ps = r["params"][f"slew_{pt}"] / tu
        try:
            be = clock_energy(meas, vdd, pt)
            lim = erel * (abs(be["rise"]) + abs(be["fall"]))
            ip = [g for g in c.sub("pin", clk)[0].sub("internal_power")] if c.sub("pin", clk) else []
            if len(ip) != 1:
                raise ValueError(f"{len(ip)} internal_power groups on pin {clk}")
        except (ValueError, KeyError, TypeError) as e:
            verdict(f"energy/{clk} {pt}", False, f"not read: {e!r}")
            continue
        for edge in ("rise", "fall"):
            name = f"{edge}_power/{clk} {pt}"
            st["n"] += 1
            try:
                i1, vals = liberty.table_1d(ip[0], f"{edge}_power", lib)
                tv = vals[_index(i1, ps)] * liberty.energy_unit_j(lib)
            except (liberty.LibertyError, ValueError, KeyError, TypeError) as e:
                lines.append(f"arc-check: {cell} {corner} {name}: FAIL {e!r}")
                st["fails"] += 1
                continue
            bv = be[edge]
            ok = abs(bv - tv) <= lim
            st["fails"] += 0 if ok else 1
            st["figures"].append((abs(bv - tv) / lim, f"{cell} {corner} {name}"))
            lines.append(f"arc-check: {cell} {corner} {name} at ({ps:g} ns): table {tv * 1e15:.3f} fJ, bench "
                         f"{bv * 1e15:.3f} fJ, off {(bv - tv) * 1e15:+.3f} fJ, allowed {lim * 1e15:.3f} fJ "
                         f"({erel * 100:g} % of the bench's cycle): {'ok' if ok else 'FAIL'}")


def _arc(lib, cell):
    c = lib.sub("cell", cell)
    if len(c) != 1:
        raise liberty.LibertyError(f"cell {cell}: {len(c)} groups in the Liberty")
    arcs = [(p.args[0], t.attr("related_pin")) for p in c[0].sub("pin") for t in p.sub("timing")]
    if not arcs:
        raise liberty.LibertyError(f"cell {cell} has no timing arc in the Liberty")
    return sorted(arcs)[0]


def _index(idx, v):
    for k, x in enumerate(idx):
        if abs(x - v) <= 1e-9 * max(1.0, abs(v)):
            return k
    raise ValueError(f"{v:g} is not on the table's index {idx}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run")
    r.add_argument("--corner", required=True)
    r.add_argument("--out", required=True)
    r.add_argument("--build", default=os.path.join(ROOT, "build"))
    r.add_argument("cells", nargs="+")
    m = sub.add_parser("merge")
    m.add_argument("--corner", required=True)
    m.add_argument("--out", required=True)
    m.add_argument("parts", nargs="*")
    c = sub.add_parser("check")
    c.add_argument("--libdir", default=os.path.join(ROOT, "lib"))
    c.add_argument("runs", nargs="*")
    a = ap.parse_args(argv)
    if a.cmd == "merge":
        try:
            merge(a.corner, a.parts, a.out)
        except ArcError as e:
            print(f"arc-check: FAIL results of {a.corner} not put together: {e}")
            return 1
        return 0
    if a.cmd == "run":
        try:
            run(a.corner, a.cells, os.path.abspath(a.build), a.out)
        except ArcError as e:
            print(f"arc-check: FAIL bench at {a.corner}: {e}")
            return 1
        return 0
    lines, rc = check(a.runs, a.libdir)
    print("\n".join(lines))
    return rc


if __name__ == "__main__":
    sys.exit(main())
