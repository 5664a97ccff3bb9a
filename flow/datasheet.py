"""flow/datasheet.py -- each cell's datasheet, from its views and the committed Liberty.

What it is: writes <out>/<cell>.md for each cell: function, pins, every
device's W and L (from the CDL), area (from the LEF), the figures of its
Liberty tables at the stated point (char point_slew, point_load) at every
corner, the template values the specification leaves to the project (from
tech/vaskel.tcl), the extraction choice, and the command and commit that made
it ("with uncommitted changes" after the commit id when the tree differs from
it).  `check` regenerates and compares with the committed datasheets, setting
aside only the line that names the commit; tests/test_datasheet.py holds that
line to the commit it names (the datasheets that commit's tree makes).
What it is not: a characteriser; every figure is read from lib/*.lib, which
char/ writes and lib-check holds to the regenerated Liberty.

usage: python3 flow/datasheet.py gen   --out DIR CELL...
       python3 flow/datasheet.py check --out DIR CELL...
"""
import argparse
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
import gates  # noqa: E402

MADE_BY = "Made by `make datasheets` (flow/datasheet.py) on commit"


class Fail(Exception):
    pass


def commit():
    """The commit of the tree, and "with uncommitted changes" when a tracked file differs from it."""
    r = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        return "(no commit)"
    d = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if d.returncode != 0:
        return r.stdout.strip() + " (state of the tree not read)"
    return r.stdout.strip() + (" with uncommitted changes" if d.stdout.strip() else "")


def banner(cell):
    """The 'What it is:' paragraph of the cell script's banner."""
    lines = open(os.path.join(ROOT, "cells", cell, f"{cell}.tcl")).read().splitlines()
    out = None
    for ln in lines:
        t = ln.lstrip("#").strip()
        if out is None:
            if t.startswith("What it is:"):
                out = [t[len("What it is:"):].strip()]
        elif not ln.startswith("#") or not t or t.startswith(("What it is not", "Run ", "Pins:", "----")):
            break
        else:
            out.append(t)
    if not out:
        raise Fail(f"{cell}.tcl: no 'What it is:' paragraph in its banner")
    return " ".join(out)


def devices(cell):
    """(name, model, drain gate source bulk, W, L) of every device line of the CDL."""
    path = os.path.join(ROOT, "cells", cell, f"{cell}.cdl")
    out, inside = [], False
    for ln in open(path).read().splitlines():
        w = ln.split()
        if not w or w[0].startswith("*"):
            continue
        if w[0].upper() == ".SUBCKT":
            inside = w[1] == cell
            continue
        if w[0].upper() == ".ENDS":
            inside = False
            continue
        if inside and w[0][0].upper() in "XM":
            params = dict(p.split("=", 1) for p in w if "=" in p)
            nets = [p for p in w[1:] if "=" not in p]
            if len(nets) != 5 or "W" not in params or "L" not in params:
                raise Fail(f"{cell}.cdl: unparsed device line {ln!r}")
            out.append((w[0], nets[4], " ".join(nets[:4]), float(params["W"]), float(params["L"])))
        elif inside:
            raise Fail(f"{cell}.cdl: unparsed line {ln!r}")
    return out


def fmt(x, unit_scale=1.0, nd=4):
    return f"{x * unit_scale:.{nd}g}"


def point_value(lib, cell, pin, related, kind, slew, load):
    i1, i2, rows = liberty.table(lib, cell, pin, related, kind)
    try:
        a, b = i1.index(slew), i2.index(load)
    except ValueError:
        raise Fail(f"the stated point ({slew} ns, {load} pF) is not an index point of {cell}/{pin} {kind}")
    return rows[a][b]


def cell_group(lib, cell):
    g = lib.sub("cell", cell)
    if len(g) != 1:
        raise Fail(f"{cell}: {len(g)} cell groups in the Liberty")
    return g[0]


# the netlist file of each `char extraction` kind (char/common.py's NETLIST_OF)
NETLIST_FILE = {"cap": "sim", "rc": "rc", "rc1": "rc1"}


def render(cell, N, libs, sha):
    slew, load = N.f("char.point_slew"), N.f("char.point_load")
    corners = N.l("corners")
    lef = gates.lef_macros(os.path.join(ROOT, "cells", cell, f"{cell}.lef"))[cell]
    w, h = lef["size"]
    sites = round(w / N.f("template.site.width"))
    L = []
    L.append(f"# {cell}")
    L.append("")
    b = banner(cell)
    L.append(b[:1].upper() + b[1:])
    L.append("")
    L.append(f"{MADE_BY} {sha}; every figure is read from the committed Liberty "
             + ", ".join(f"`lib/{N.s(f'corner.{c}.lib')}.lib`" for c in corners)
             + ", which `make char` wrote from ngspice runs on the cell's extracted netlist "
             f"`{N.s('char.extraction')}` (`build/ext/{cell}.{NETLIST_FILE.get(N.s('char.extraction'), '?')}.spice`, "
             f"the one `char extraction` names; why: {N.s('char.extraction_why')}).")
    L.append("")
    cg = {c: cell_group(libs[c], cell) for c in corners}
    # function
    funcs = [(p.args[0], p.attr("function")) for p in cg[corners[0]].sub("pin") if p.attr("function")]
    L.append("## Function")
    L.append("")
    L.append("; ".join(f"{o} = {f.strip(chr(34))}" for o, f in funcs) if funcs else "No logic.")
    L.append("")
    # pins
    L.append("## Pins")
    L.append("")
    L.append("| pin | use | layer (LEF) | " + " | ".join(f"capacitance {c} (pF)" for c in corners) + " |")
    L.append("|---|---|---|" + "---|" * len(corners))
    pins_rows_at = len(L)
    for pn, p in lef["pins"].items():
        layers = sorted({r[0] for r in p["rects"]})
        caps = []
        for c in corners:
            lp = cg[c].sub("pin", pn)
            v = lp[0].attr("capacitance") if lp else None
            caps.append(fmt(float(v)) if v is not None else "-")
        L.append(f"| {pn} | {(p['use'] or '').lower()} | {', '.join(layers)} | " + " | ".join(caps) + " |")
    if any(cg[corners[0]].sub("pin", pn) and cg[corners[0]].sub("pin", pn)[0].attr("capacitance")
           for pn in lef["pins"]):
        L.insert(pins_rows_at - 2, "An input's capacitance is the charge its driver delivers over a whole edge, "
                 "from before the edge until the input, the output and every internal node have settled, "
                 "divided by the supply, at the stated point; the larger of the rise and fall figures.")
        L.insert(pins_rows_at - 1, "")
    L.append("")
    # devices
    L.append("## Devices (from the CDL)")
    L.append("")
    devs = devices(cell)
    if devs:
        L.append("| device | model | drain gate source bulk | W (um) | L (um) |")
        L.append("|---|---|---|---|---|")
        for name, model, nets, wd, ln in devs:
            L.append(f"| {name} | `{model}` | {nets} | {wd:.2f} | {ln:.2f} |")
    else:
        L.append("None.")
    L.append("")
    L.append("## Area")
    L.append("")
    L.append(f"{w:.2f} x {h:.2f} um = {w * h:.4f} um^2 ({sites} site{'s' if sites != 1 else ''} of the library's SITE "
             f"`{N.s('template.site.name')}`).")
    L.append("")
    # figures
    arcs = []
    for p in cg[corners[0]].sub("pin"):
        for t in p.sub("timing"):
            arcs.append((p.args[0], t.attr("related_pin").strip('"'), t.attr("timing_sense")))
    L.append(f"## Figures at input transition {slew} ns and load {load} pF")
    L.append("")
    if arcs:
        L.append(f"The input transition is the 20-80 % time of an input of the shape a real driver makes, not "
                 f"of a ramp: the waveform at the input of stage {N.s('char.drive_stage')} of a chain of "
                 f"{N.s('char.drive_stages')} `{N.s('char.drive_cell')}`, each loaded by the next and "
                 f"{N.s('char.drive_load')} pF, scaled to that time (`char drive_method`); delays are from "
                 f"its 50 % crossing.")
        L.append("")
        L.append("| arc | figure | " + " | ".join(corners) + " |")
        L.append("|---|---|" + "---|" * len(corners))
        for out, rel, sense in arcs:
            for kind, unit, scale in (("cell_rise", "ps", 1e3), ("cell_fall", "ps", 1e3),
                                      ("rise_transition", "ps", 1e3), ("fall_transition", "ps", 1e3),
                                      ("rise_power", "fJ", 1e3), ("fall_power", "fJ", 1e3)):
                vals = [fmt(point_value(libs[c], cell, out, rel, kind, slew, load), scale)
                        for c in corners]
                name = {"rise_power": "internal energy, output rise",
                        "fall_power": "internal energy, output fall"}.get(kind, kind)
                L.append(f"| {rel} -> {out} ({sense}) | {name} ({unit}) | " + " | ".join(vals) + " |")
        for out, _, _ in arcs[:1]:
            vals = []
            for c in corners:
                lp = cg[c].sub("pin", out)
                vals.append(fmt(float(lp[0].attr("max_capacitance"))))
            L.append(f"| {out} | max_capacitance (pF) | " + " | ".join(vals) + " |")
    leak = [cg[c].attr("cell_leakage_power") for c in corners]
    states = [g.attr("when") for g in cg[corners[0]].sub("leakage_power")]
    for w in states:
        vals = []
        for c in corners:
            g = [x for x in cg[c].sub("leakage_power") if x.attr("when") == w]
            if len(g) != 1:
                raise Fail(f"{cell}: {len(g)} leakage_power groups when {w} at {c}")
            vals.append(fmt(float(g[0].attr("value"))))
        L.append(f"| - | leakage when {w} (nW) | " + " | ".join(vals) + " |")
    if all(v is not None for v in leak):
        L.append(f"| - | cell_leakage_power, the mean of the input states (nW) | "
                 + " | ".join(fmt(float(v)) for v in leak) + " |")
    if not arcs and all(v is None for v in leak):
        L.append("No timing, energy or leakage figures: the cell has no devices (area and power pins only).")
    L.append("")
    # template
    L.append("## Template values (tech/vaskel.tcl, the project's where the specification leaves them)")
    L.append("")
    L.append(f"- height {N.s('template.height')} um; SITE `{N.s('template.site.name')}` "
             f"{N.s('template.site.width')} x {N.s('template.height')} um, CLASS {N.s('template.site.class')}, "
             f"SYMMETRY {N.s('template.site.symmetry')}")
    L.append(f"- rails: {N.s('rail.bottom')} at the bottom edge, {N.s('rail.top')} at the top, each on "
             f"{' and '.join(N.l('rail.layers'))}: met1 {N.s('rail.met1_width')} um and li1 "
             f"{N.s('rail.li1_width')} um wide, centred on the edge, one mcon every {N.s('rail.mcon_pitch')} um")
    L.append(f"- pins: signal pins on {N.s('pin.layer')}, each covering at least {N.s('pin.min_access')} crossings "
             f"of the vertical tracks (x = {N.s('template.voffset')} + k * {N.s('template.vpitch')} um) with met1 "
             f"horizontal tracks {', '.join(N.l('pin.tracks'))} (y = {N.s('template.hoffset')} + k * "
             f"{N.s('template.hpitch')} um)")
    L.append(f"- nwell from y = {N.s('well.nwell_bottom')} to {N.s('well.nwell_top')} um, "
             f"{N.s('well.nwell_side')} um past each side edge; nsdm from y = {N.s('well.nsdm_bottom')} to "
             f"{N.s('well.implant_mid')} um, psdm from {N.s('well.implant_mid')} to {N.s('well.psdm_top')} um "
             f"(the tap cell swaps them around its taps, keeping {N.s('well.tap_band')} um by each rail and "
             f"{N.s('well.tap_mid_band')} um by the mid-line)")
    L.append(f"- largest distance between tap cells in a row: {N.s('well.max_tap_distance')} um")
    L.append("")
    return "\n".join(L) + "\n"


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("mode", choices=["gen", "check"])
    ap.add_argument("--out", required=True)
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    N = vnumbers.load()
    bad = 0
    try:
        libs = {c: liberty.parse_file(os.path.join(ROOT, "lib", N.s(f"corner.{c}.lib") + ".lib"))
                for c in N.l("corners")}
    except (OSError, liberty.LibertyError) as e:
        print(f"datasheet: FAIL Liberty unreadable: {e}")
        return 1
    os.makedirs(a.out, exist_ok=True)
    sha = commit()
    for cell in a.cells:
        try:
            text = render(cell, N, libs, sha)
        except (Fail, gates.Miss, liberty.LibertyError, OSError, KeyError, ValueError) as e:
            print(f"datasheet {cell}: FAIL {e}")
            bad += 1
            continue
        path = os.path.join(a.out, f"{cell}.md")
        open(path, "w").write(text)
        if a.mode == "check":
            committed = os.path.join(ROOT, "cells", cell, "datasheet.md")
            if not os.path.isfile(committed):
                print(f"datasheet {cell}: FAIL no {committed}")
                bad += 1
                continue
            drop = lambda t: [ln for ln in t.splitlines() if not ln.startswith(MADE_BY)]  # noqa: E731
            same = drop(open(committed).read()) == drop(text)
            print(f"datasheet {cell}: {'equal (the line naming the commit set aside)' if same else 'FAIL differs from ' + path}")
            bad += not same
        else:
            print(f"datasheet {cell}: written {path}")
    print(f"datasheet: {'PASS' if not bad else 'FAIL'} {len(a.cells) - bad} of {len(a.cells)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
