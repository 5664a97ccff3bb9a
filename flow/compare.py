#!/usr/bin/env python3
"""flow/compare.py -- the comparison with the kit (specification section 8): `make compare`.

What it is: for every cell of char/cells.json but taps and fillers, its
figures from the committed Liberty at tt (lib/) beside those of its nearest
kit cell (`compare kit_cells`) in sky130_fd_sc_hd (`compare hd_lib`, under
$PDK_ROOT/$PDK) and in sky130_fd_sc_hs (`compare hs_lib`, under $FLOW_HOME),
at two points: `compare point` (0.05 ns input transition, 5 fF load) and the
datasheets' point (char point_slew, point_load).  Each figure is read from
the Liberty's own tables, interpolated bilinearly between the grid points
around the point (char/liberty.py's interpolate, as OpenSTA does; 1-D tables
linearly):
  area      the cell's `area` (um2)
  delay     the mean of cell_rise and cell_fall of the arc (ps)
  energy    the mean of rise_power and fall_power of the output's
            internal_power related to the arc's input: energy per
            transition, the internal energy as each Liberty books it
            (ours leaves out the load's C*VDD^2) (fJ)
For a latch also the arc from its enable (CLK -> Q, the opening edge), the
clock pin's own energy (the mean of its 1-D rise_power and fall_power at the
input transition: the clock's energy when Q does not change), and D -> Q as a
multiple of the FO4 delay of vaskel_inv_x1 (char/fo4.py's figures, make fo4)
at each corner.  One line per cell, kit library and point, in the form the
unmet list's compare_report rule reads, each naming the command and the
commit it ran on; the last line `compare: PASS|FAIL ...`.
What it is not: a gate of the library's quality; no limit is set on the
ratios.  Kit thresholds are 20-80 % slews and 50 % delays, as ours (checked).

usage: python3 flow/compare.py --fo4 FO4.json --out REPORT [--libdir lib] [--numbers FILE]
"""
import argparse
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "char"))
import vnumbers  # noqa: E402
import liberty  # noqa: E402

KITS = ("hd", "hs")
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80}


class Fail(Exception):
    pass


def shown(path):
    """A path as the report names it: relative to the tree when inside it."""
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def git_rev():
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    rev = r.stdout.strip() if r.returncode == 0 else "unknown"
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return rev + (" with uncommitted changes" if d.returncode != 0 or d.stdout.strip() else "")


#---- reading a library: the header and the cells wanted, not all of a kit's 400 --------------
def carve(text, cells):
    """The library's text with only the named cell groups kept (the header,
    templates included, and each cell group whole, found by matching braces
    outside strings and comments).  A cell not found raises Fail."""
    starts = {}
    for c in cells:
        m = re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(c), text, re.M)
        if not m:
            raise Fail(f"no cell {c}")
        starts[c] = m.start()
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    if not first:
        raise Fail("no cell group at all")

    def group_end(pos):
        depth, k, n = 0, text.index("{", pos), len(text)
        while k < n:
            ch = text[k]
            if ch == '"':
                k = text.index('"', k + 1)
            elif text.startswith("/*", k):
                k = text.index("*/", k) + 1
            elif ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if depth == 0:
                    return k + 1
            k += 1
        raise Fail("a cell group is never closed")
    parts = [text[:first.start()]]
    try:
        parts += [text[starts[c]:group_end(starts[c])] + "\n" for c in cells]
    except ValueError:
        raise Fail("an unclosed string or comment")
    return "".join(parts) + "}\n"


def read_lib(path, cells):
    if not os.path.isfile(path):
        raise Fail(f"no Liberty {path}")
    try:
        return liberty.parse(carve(open(path, errors="replace").read(), cells))
    except (liberty.LibertyError, ValueError) as e:
        raise Fail(f"{path}: {e}")


def check_units(lib, path):
    if liberty.time_unit_s(lib) != 1e-9:
        raise Fail(f"{path}: time_unit is not 1ns")
    cap = [v for n, v, _ in lib.complex if n == "capacitive_load_unit"]
    if not cap or [x.strip().lower() for x in cap[0]] not in (["1", "pf"], ["1.0000000000", "pf"]):
        raise Fail(f"{path}: capacitive_load_unit {cap} is not 1 pf")
    if (lib.attr("voltage_unit") or "").strip('"') != "1V":
        raise Fail(f"{path}: voltage_unit is not 1V")
    for k, v in THRESHOLDS.items():
        got = lib.attr(k)
        if got is None or abs(float(got) - v) > 1e-9:
            raise Fail(f"{path}: {k} is {got}, not {v}")


#---- figures --------------------------------------------------------------------------------
TRANSITION = ("input_net_transition", "input_transition_time", "related_pin_transition")
LOAD = ("total_output_net_capacitance",)


def template_vars(lib, kind, name):
    g = lib.sub(kind, name)
    if len(g) != 1:
        raise Fail(f"template {name}: {len(g)} groups")
    return [g[0].attr(f"variable_{k}") for k in (1, 2) if g[0].attr(f"variable_{k}") is not None]


def value_at(lib, cell, pin, related, kind, slew, load):
    """A 2-D table's value at (slew ns, load pF), bilinear, whichever order its variables take."""
    i1, i2, rows = liberty.table(lib, cell, pin, related, kind)
    t = _table_group(lib, cell, pin, related, kind)
    variables = template_vars(lib, "power_lut_template" if kind.endswith("_power") else "lu_table_template", t.args[0])
    if variables[:1] and variables[0] in TRANSITION and variables[1:] and variables[1] in LOAD:
        return liberty.interpolate(i1, i2, rows, slew, load)
    if variables[:1] and variables[0] in LOAD and variables[1:] and variables[1] in TRANSITION:
        return liberty.interpolate(i1, i2, rows, load, slew)
    raise Fail(f"{cell}/{pin} {kind}: template variables {variables} are not a transition and a load")


def _table_group(lib, cell, pin, related, kind):
    p = lib.sub("cell", cell)[0].sub("pin", pin)[0]
    parent = "timing" if kind in liberty.TIME_TABLES else "internal_power"
    return [g for g in p.sub(parent) if g.attr("related_pin") == related][0].sub(kind)[0]


def interp1(idx, vals, x):
    if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])) or len(vals) != len(idx):
        raise Fail(f"1-D table {idx} not increasing or not its values")
    if not idx[0] - 1e-12 <= x <= idx[-1] + 1e-12:
        raise Fail(f"{x:g} lies outside {idx}")
    k = max(0, min(len(idx) - 2, sum(1 for v in idx if v <= x) - 1))
    u = (x - idx[k]) / (idx[k + 1] - idx[k])
    return (1 - u) * vals[k] + u * vals[k + 1]


def pin_energy(lib, cell, pin, slew):
    """The mean of rise_power and fall_power of the pin's own internal_power
    (1-D by input transition; several groups, as the kit writes one per
    `when`, are averaged).  Returns (energy, groups)."""
    p = lib.sub("cell", cell)[0].sub("pin", pin)
    if len(p) != 1:
        raise Fail(f"{cell}: {len(p)} pins {pin}")
    groups = [g for g in p[0].sub("internal_power") if g.attr("related_pin") is None]
    if not groups:
        raise Fail(f"{cell}/{pin}: no internal_power of the pin's own")
    vals = []
    for g in groups:
        for kind in ("rise_power", "fall_power"):
            t = g.sub(kind)
            if len(t) != 1:
                raise Fail(f"{cell}/{pin}: {len(t)} {kind} tables")
            cx = {n: v for n, v, _ in t[0].complex}
            tmpl = lib.sub("power_lut_template", t[0].args[0])
            tv = [tmpl[0].attr("variable_1")] if tmpl else [None]
            if tmpl and (tmpl[0].attr("variable_2") is not None or tv[0] not in TRANSITION):
                raise Fail(f"{cell}/{pin} {kind}: template {t[0].args[0]} is not 1-D by input transition")
            src = cx.get("index_1") or ([v for n, v, _ in tmpl[0].complex if n == "index_1"][0] if tmpl else None)
            if src is None or "values" not in cx:
                raise Fail(f"{cell}/{pin} {kind}: no index_1 or values")
            idx = liberty.numbers_of(",".join(src))
            v = liberty.numbers_of(",".join(cx["values"]))
            vals.append(interp1(idx, v, slew))
    return sum(vals) / len(vals), len(groups)


def cell_figures(lib, cell, arcs, slew, load, clock=None):
    """{"area", arcs: {(out, rel): {"rise","fall","delay","erise","efall","energy"}}, "clock_energy"}; SI-free units of the Liberty (ns, pJ)."""
    g = lib.sub("cell", cell)
    if len(g) != 1:
        raise Fail(f"no cell {cell}")
    out = {"area": float(g[0].attr("area")), "arcs": {}}
    for o, r in arcs:
        f = {k: value_at(lib, cell, o, r, k, slew, load) for k in ("cell_rise", "cell_fall", "rise_power", "fall_power")}
        out["arcs"][(o, r)] = {"rise": f["cell_rise"], "fall": f["cell_fall"],
                               "delay": (f["cell_rise"] + f["cell_fall"]) / 2,
                               "erise": f["rise_power"], "efall": f["fall_power"],
                               "energy": (f["rise_power"] + f["fall_power"]) / 2}
    if clock:
        out["clock_energy"] = pin_energy(lib, cell, clock, slew)[0]
    return out


#---- the report -------------------------------------------------------------------------------
def our_arcs(lib, cell, spec):
    """[(out, related)] of the cell, the data arc first; for a latch D -> Q and CLK -> Q."""
    if spec.get("kind") == "latch":
        q = list(spec["functions"])[0]
        return [(q, spec["latch"]["data_in"]), (q, spec["latch"]["enable"])]
    arcs = []
    for p in lib.sub("cell", cell)[0].sub("pin"):
        for t in p.sub("timing"):
            arcs.append((p.args[0], t.attr("related_pin")))
    if len(arcs) != 1:
        raise Fail(f"{cell}: {len(arcs)} arcs in our Liberty; the comparison takes a cell of one arc or a latch")
    return arcs


def ps(x):
    return f"{x * 1e3:.2f}"


def fj(x):
    return f"{x * 1e3:.3f}"


def run(a):
    N = vnumbers.load(a.numbers) if a.numbers else vnumbers.load()
    rev = git_rev()
    spec = {k: v for k, v in json.load(open(os.path.join(ROOT, "char", "cells.json"))).items() if not k.startswith("_")}
    cells = sorted(c for c, v in spec.items() if v.get("kind") not in ("tap", "fill"))
    kv = N.l("compare.kit_cells")
    kit_of = dict(zip(kv[0::2], kv[1::2]))
    pv = N.l("compare.kit_pins")
    pin_map = dict(zip(pv[0::2], pv[1::2]))
    points = [tuple(N.fl("compare.point")), (N.f("char.point_slew"), N.f("char.point_load"))]
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    kit_path = {"hd": os.path.join(pdk, N.s("compare.hd_lib")),
                "hs": os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), N.s("compare.hs_lib"))}
    corners = N.l("corners")
    ours_path = {k: os.path.join(a.libdir, N.s(f"corner.{k}.lib") + ".lib") for k in corners}
    run_note = f"make compare, commit {rev}"
    lines, errs = [], []
    head = [f"# Comparison with the kit (specification, section 8): `make compare` (flow/compare.py) on commit {rev}.",
            f"# Ours: the committed Liberty {shown(ours_path['tt'])} (tt; {shown(ours_path[corners[-1]])} for the "
            f"FO4 lines at {corners[-1]}); the kit's: {kit_path['hd']} and {kit_path['hs']}.",
            "# Each figure is the Liberty's table value at the point, bilinear between grid points (1-D tables "
            "linearly); delay = mean of cell_rise and cell_fall, energy = mean of rise_power and fall_power "
            "(energy per transition, the internal energy as each Liberty books it: ours leaves out the load's C*VDD^2, "
            "as its header says), ours / the kit's.",
            "# The libraries split an edge pair's energy between output rise and output fall differently (the kit "
            "books a large negative energy on the fall), so the mean per transition is the figure compared; "
            "both halves are given in brackets."]
    try:
        fo4 = json.load(open(a.fo4))
        fo4_s = {k: float(fo4["corners"][k]["fo4_s"]) for k in corners}
        head.append(f"# FO4 of vaskel_inv_x1 ({fo4['command']}, char/fo4.py, on commit {fo4['commit']}): "
                    + ", ".join(f"{k} {fo4_s[k] * 1e12:.2f} ps" for k in corners) + "; a latch's D->Q is given "
                    "as a multiple of it (Sequential Circuit Design, VLSI II, slide 47, puts this latch at 1.5 to 2 FO4).")
    except (OSError, ValueError, KeyError, TypeError) as e:
        fo4_s = None
        errs.append(f"FO4 figures {a.fo4} not read ({e})")
    libs = {}
    try:
        want_ours = [c for c in cells]
        text = {k: open(ours_path[k]).read() if os.path.isfile(ours_path[k]) else None for k in corners}
        for k in corners:
            if text[k] is None:
                raise Fail(f"no Liberty {shown(ours_path[k])}")
            have = [c for c in want_ours if re.search(r'^\s*cell\s*\(\s*"?%s"?\s*\)' % c, text[k], re.M)]
            for c in want_ours:
                if c not in have:
                    errs.append(f"{c}: not in our Liberty {shown(ours_path[k])}")
            libs[("ours", k)] = liberty.parse(carve(text[k], have)) if have else None
    except (Fail, liberty.LibertyError) as e:
        errs.append(f"our Liberty: {e}")
    for kit in KITS:
        names = [f"sky130_fd_sc_{kit}__{kit_of[c]}" for c in cells if c in kit_of]
        try:
            libs[kit] = read_lib(kit_path[kit], names)
            check_units(libs[kit], kit_path[kit])
        except Fail as e:
            errs.append(f"kit {kit}: {e}")
    for c in cells:
        if c not in kit_of:
            errs.append(f"{c}: no kit cell named in compare kit_cells")
            continue
        ours = libs.get(("ours", "tt"))
        if ours is None or not ours.sub("cell", c):
            continue
        try:
            arcs = our_arcs(ours, c, spec[c])
        except Fail as e:
            errs.append(str(e))
            continue
        clock = spec[c]["latch"]["enable"] if spec[c].get("kind") == "latch" else None
        for kit in KITS:
            if kit not in libs:
                continue
            kc = f"sky130_fd_sc_{kit}__{kit_of[c]}"
            karcs = [(pin_map.get(o, o), pin_map.get(r, r)) for o, r in arcs]
            for slew, load in points:
                try:
                    mine = cell_figures(ours, c, arcs, slew, load, clock)
                    theirs = cell_figures(libs[kit], kc, karcs, slew, load, pin_map.get(clock, clock) if clock else None)
                except (Fail, liberty.LibertyError, IndexError) as e:
                    errs.append(f"{c} vs {kc} at {slew} ns, {load} pF: {e}")
                    continue
                m0, t0 = mine["arcs"][arcs[0]], theirs["arcs"][karcs[0]]
                ln = (f"{c} vs {kc}: area {mine['area']:.4f} / {theirs['area']:.4f} um2, "
                      f"delay {ps(m0['delay'])} / {ps(t0['delay'])} ps, energy {fj(m0['energy'])} / {fj(t0['energy'])} fJ "
                      f"({arcs[0][1]}->{arcs[0][0]}: rise {ps(m0['rise'])} / {ps(t0['rise'])} ps, fall {ps(m0['fall'])} / "
                      f"{ps(t0['fall'])} ps; energy output rise {fj(m0['erise'])} / {fj(t0['erise'])} fJ, output fall "
                      f"{fj(m0['efall'])} / {fj(t0['efall'])} fJ)")
                if clock:
                    m1, t1 = mine["arcs"][arcs[1]], theirs["arcs"][karcs[1]]
                    ln += (f"; {arcs[1][1]}->{arcs[1][0]} delay {ps(m1['delay'])} / {ps(t1['delay'])} ps (rise "
                           f"{ps(m1['rise'])} / {ps(t1['rise'])}, fall {ps(m1['fall'])} / {ps(t1['fall'])}), energy "
                           f"{fj(m1['energy'])} / {fj(t1['energy'])} fJ; {clock} pin energy {fj(mine['clock_energy'])} / "
                           f"{fj(theirs['clock_energy'])} fJ")
                    if fo4_s:
                        ln += (f"; {arcs[0][1]}->{arcs[0][0]} {m0['delay'] * 1e-9 / fo4_s['tt']:.2f} / "
                               f"{t0['delay'] * 1e-9 / fo4_s['tt']:.2f} FO4 (tt)")
                ln += f" at {slew:g} ns, {load:g} pF; {run_note}"
                lines.append(ln)
        # our latch's D -> Q in FO4 at every corner, from our own Liberty of that corner
        if clock and fo4_s:
            for k in corners:
                lk = libs.get(("ours", k))
                if lk is None or not lk.sub("cell", c):
                    continue
                for slew, load in points:
                    try:
                        d = cell_figures(lk, c, arcs[:1], slew, load)["arcs"][arcs[0]]["delay"]
                    except (Fail, liberty.LibertyError) as e:
                        errs.append(f"{c} at {k}: {e}")
                        continue
                    lines.append(f"fo4 {c} {k}: {arcs[0][1]}->{arcs[0][0]} {ps(d)} ps = {d * 1e-9 / fo4_s[k]:.2f} FO4 "
                                 f"(FO4 {fo4_s[k] * 1e12:.2f} ps) at {slew:g} ns, {load:g} pF; {run_note}")
    out = head + lines + [f"problem: {e}" for e in errs]
    n = len(lines)
    out.append(f"compare: {'PASS' if not errs else 'FAIL'} {n} lines; {len(errs)} problems")
    text = "\n".join(out) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    open(a.out, "w").write(text)
    print(text, end="")
    return 1 if errs else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--fo4", required=True, help="char/fo4.py's fo4.json")
    ap.add_argument("--out", required=True)
    ap.add_argument("--libdir", default=os.path.join(ROOT, "lib"))
    ap.add_argument("--numbers")
    return run(ap.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
