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


def cell_file(cell, name):
    return os.path.join(ROOT, "cells", cell, name)


def banner_lines(path):
    """The lines of a cell's text file below its '#' banner."""
    lines = open(path).read().splitlines()
    k = 0
    while k < len(lines) and lines[k].startswith("#"):
        k += 1
    return lines[k:]


def schematic(cell, devs):
    """The drawing of cells/<cell>/schematic.txt, or None when the cell has
    none; it must name every device of the CDL once, each with the CDL's gate
    net (`[name g=net]`), and every net of the CDL."""
    path = cell_file(cell, "schematic.txt")
    if not os.path.isfile(path):
        return None
    body = banner_lines(path)
    while body and not body[0].strip():
        body.pop(0)
    text = "\n".join(body)
    if not text.strip():
        raise Fail(f"{path}: no drawing")
    marks = re.findall(r"\[(\S+) g=(\S+?)\]", text)
    names = [m[0] for m in marks]
    for name, model, nets, _, _ in devs:
        if names.count(name) != 1:
            raise Fail(f"{path}: device {name} drawn {names.count(name)} times, not once")
        gate = nets.split()[1]
        if dict(marks)[name] != gate:
            raise Fail(f"{path}: {name} drawn with its gate on {dict(marks)[name]}, the CDL's is on {gate}")
    extra = sorted(set(names) - {d[0] for d in devs})
    if extra:
        raise Fail(f"{path}: devices not in the CDL: {', '.join(extra)}")
    words = set(re.findall(r"[A-Za-z_]\w*", re.sub(r"\[\S+ g=\S+?\]", " ", text)))
    nets = {n for d in devs for n in d[2].split()} - {"VNB", "VPB"}
    missing = sorted(nets - words)
    if missing:
        raise Fail(f"{path}: nets of the CDL not in the drawing: {', '.join(missing)}")
    return body


def size_reasons(cell, devs):
    """{device: reason} from cells/<cell>/sizes.txt, or None when the cell has
    none; every device of the CDL in exactly one group."""
    path = cell_file(cell, "sizes.txt")
    if not os.path.isfile(path):
        return None
    out = {}
    for ln in banner_lines(path):
        if not ln.strip():
            continue
        if " | " not in ln:
            raise Fail(f"{path}: unparsed line {ln!r}")
        names, why = ln.split(" | ", 1)
        for n in names.split():
            if n in out:
                raise Fail(f"{path}: {n} in two groups")
            out[n] = why.strip()
    names = {d[0] for d in devs}
    if set(out) != names:
        raise Fail(f"{path}: groups name {sorted(set(out) - names)} not in the CDL and leave out {sorted(names - set(out))}")
    return out


def report_lines(path, what):
    if not os.path.isfile(path):
        raise Fail(f"no {what} report {path}")
    return open(path).read().splitlines()


def write_margin_section(cell, N):
    """The committed report of the gate write-margin, this cell's lines and the run."""
    path = os.path.join(ROOT, "reports", "write-margin.txt")
    lines = report_lines(path, "write-margin")
    run = [ln.strip()[len("run: "):] for ln in lines if ln.strip().startswith("run: ")]
    got = re.findall(rf"^\s*(ok|FAIL)\s+write-margin {re.escape(cell)} (\S+) (\S+): V\(X\) ([-0-9.]+) V, V_M ([-0-9.]+) V, "
                     rf"VDD ([0-9.]+) V: margin ([-0-9.]+) VDD", "\n".join(lines), re.M)
    want = [(k, d) for k in N.l("corners") for d in ("write-high", "write-low")]
    if len(run) != 1 or sorted((g[1], g[2]) for g in got) != sorted(want):
        raise Fail(f"{path}: not one run line and a line per corner and direction for {cell}")
    L = ["## Write margin", "",
         f"The input path against the clocked feedback held on, on the extracted netlist "
         f"(`sim write_margin_method` in tech/vaskel.tcl): X written high (y held at VDD) and low (y held at 0), "
         f"with CLK high; the margin is how far past the forward inverter's threshold V_M the written X ends, "
         f"a fraction of VDD; `limit write_margin` is {N.s('limit.write_margin')}. From the committed report "
         f"`reports/write-margin.txt`: {run[0]}.", "",
         "| corner | direction | V(X) (V) | V_M (V) | margin (VDD) | verdict |", "|---|---|---|---|---|---|"]
    for ok, k, d, vx, vm, vdd, m in got:
        L.append(f"| {k} | {d} | {vx} | {vm} | {m} | {'at or above the limit' if ok == 'ok' else 'FAIL, below the limit'} |")
    L.append("")
    return L


def compare_section(cell):
    """The committed comparison report's lines of this cell, and its first line (the run)."""
    path = os.path.join(ROOT, "reports", "compare.md")
    lines = report_lines(path, "comparison")
    head = [ln for ln in lines if ln.startswith("# Comparison with the kit (specification, section 8):")]
    mine = [ln for ln in lines if ln.startswith(f"{cell} vs ") or ln.startswith(f"fo4 {cell} ")]
    if len(head) != 1 or not mine:
        raise Fail(f"{path}: no run line or no line of {cell}")
    return ["## Comparison with the kit", "",
            "Ours / the kit's, each figure the Liberty's table value at the point (the kit's at tt); "
            "from the committed report `reports/compare.md`, " + head[0].split(": ", 1)[1], "", "```"] + mine + ["```", ""]


def pin_energy_rows(libs, cell, corners, slew):
    """Rows of each input pin's own internal energy (1-D tables by input
    transition): the clock's energy when Q does not change, a D edge while opaque."""
    rows = []
    pins = [p.args[0] for p in cell_group(libs[corners[0]], cell).sub("pin")
            if any(g.attr("related_pin") is None for g in p.sub("internal_power"))]
    for pn in pins:
        for kind, edge in (("rise_power", "rise"), ("fall_power", "fall")):
            vals = []
            for c in corners:
                p = cell_group(libs[c], cell).sub("pin", pn)[0]
                g = [x for x in p.sub("internal_power") if x.attr("related_pin") is None]
                if len(g) != 1 or len(g[0].sub(kind)) != 1:
                    raise Fail(f"{cell}/{pn}: not one internal_power with one {kind} at {c}")
                tab = g[0].sub(kind)[0]
                cx = {n: v for n, v, _ in tab.complex}
                tmpl = libs[c].sub("power_lut_template", *tab.args)
                src = cx.get("index_1") or ([v for n, v, _ in tmpl[0].complex if n == "index_1"] or [[]])[0] if tmpl \
                    else cx.get("index_1", [])
                idx = liberty.numbers_of(",".join(src))
                v = liberty.numbers_of(",".join(cx.get("values", [])))
                if not idx or not v or len(idx) != len(v) or slew not in idx:
                    raise Fail(f"{cell}/{pn} {kind}: the stated slew {slew} ns is not an index point")
                vals.append(fmt(v[idx.index(slew)], 1e3))
            latch = cell_group(libs[corners[0]], cell).sub("latch")
            what = "internal energy of the pin"
            if latch and pn == latch[0].attr("enable"):
                what = "internal energy of the clock pin, Q unchanged"
            elif latch and pn == latch[0].attr("data_in"):
                what = f"internal energy of the pin while opaque ({latch[0].attr('enable')} low)"
            rows.append(f"| {pn} | {what}, input {edge} (fJ) | " + " | ".join(vals) + " |")
    return rows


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
    latch = cg[corners[0]].sub("latch")
    if latch:
        en, din = latch[0].attr("enable"), latch[0].attr("data_in")
        L.append("")
        L.append(f"{latch[0].args[0]} is the state of a latch (the Liberty's latch group: enable {en}, data_in {din}): "
                 f"transparent while {en} is high, {latch[0].args[0]} following {din}; opaque while {en} is low, "
                 f"holding the value {din} had when {en} fell.")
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
    reasons = size_reasons(cell, devs)
    if devs and reasons:
        L.append("| device | model | drain gate source bulk | W (um) | L (um) | why this size |")
        L.append("|---|---|---|---|---|---|")
        for name, model, nets, wd, ln in devs:
            L.append(f"| {name} | `{model}` | {nets} | {wd:.2f} | {ln:.2f} | {reasons[name]} |")
    elif devs:
        L.append("| device | model | drain gate source bulk | W (um) | L (um) |")
        L.append("|---|---|---|---|---|")
        for name, model, nets, wd, ln in devs:
            L.append(f"| {name} | `{model}` | {nets} | {wd:.2f} | {ln:.2f} |")
    else:
        L.append("None.")
    L.append("")
    drawing = schematic(cell, devs)
    if drawing:
        L.append("## Schematic (the CDL's circuit, drawn in text)")
        L.append("")
        L.append(f"From `cells/{cell}/schematic.txt`; flow/datasheet.py holds it to the CDL: every device drawn "
                 f"once with the CDL's gate net, every net named.")
        L.append("")
        L += ["```"] + drawing + ["```", ""]
    L.append("## Area")
    L.append("")
    L.append(f"{w:.2f} x {h:.2f} um = {w * h:.4f} um^2 ({sites} site{'s' if sites != 1 else ''} of the library's SITE "
             f"`{N.s('template.site.name')}`).")
    L.append("")
    # figures
    arcs = []
    for p in cg[corners[0]].sub("pin"):
        for t in p.sub("timing"):
            if not t.sub("cell_rise"):
                continue        # a constraint (setup, hold), not a delay arc
            tt_ = t.attr("timing_type")
            sense = t.attr("timing_sense") + (f", {tt_}" if tt_ and tt_ != "combinational" else "")
            arcs.append((p.args[0], t.attr("related_pin").strip('"'), sense))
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
        L += pin_energy_rows(libs, cell, corners, slew)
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
        L.append(f"| - | cell_leakage_power, the mean of the {'states' if latch else 'input states'} (nW) | "
                 + " | ".join(fmt(float(v)) for v in leak) + " |")
    if not arcs and all(v is None for v in leak):
        L.append("No timing, energy or leakage figures: the cell has no devices (area and power pins only).")
    L.append("")
    if latch:
        L += write_margin_section(cell, N)
        L += compare_section(cell)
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
