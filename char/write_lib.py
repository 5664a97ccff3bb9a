#!/usr/bin/env python3
"""char/write_lib.py -- the Liberty file of one corner, from the measured figures.

What it is: reads build/char/<corner>/<cell>.outcome.json (written by
char/characterise.py) for each cell named, and writes one Liberty file:
header (units, thresholds, slew derate, nominal and operating conditions,
voltage map, table templates, all from tech/vaskel.tcl), then per cell its
area, pg_pins, leakage and, for logic cells, pins with their capacitance and
NLDM timing and internal-energy tables.  Nothing is measured here and no
figure is changed except for units (ns, pF, pJ, nW); cell_leakage_power is
the mean of the per-state leakage (char leakage_rule), as measured.
Each template's variables come from the numbers (char template_delay,
template_energy) and each index from the index its variable names (char
variable_index); lib-check holds the file to the same numbers.
Tap and fill cells get area and pg_pins only.  A latch (char/cells.json kind
"latch") gets its latch group (enable, data_in, as its entry says), its
enable pin `clock : true`, the timing_type each arc was measured as
(combinational from data_in, rising_edge from the enable), and on each input
pin an internal_power group of one variable (char template_energy_pin, the
pin's transition): the enable's energy with the output unchanged, data_in's
while opaque; its leakage_power groups' `when` name the output too.
The header's comment says which input waveform the tables are for (char
drive_*: the driver's waveform of char/drive.py, scaled to each slew); a
logic cell whose figures were measured with other inputs (another drive
record's parameters, or the comparison's --input ramp) is refused, but
with --input ramp, which make char-drive-compare alone passes: it writes a
Liberty of figures measured with linear ramps (characterise.py --input ramp,
read from --figures), whose header says so, for the comparison's STA only;
it is never a Liberty of the library (lib-check reads no such file).
A cell whose outcome is a failed extraction (no figures) is left out, and a
comment in its place quotes the extraction's status line; the file is still
written, so that lib-check runs, names the cell by its own FAIL line and
judges the rest.  `make char` and `make char-update` stop at such a cell.
What it is not: the characteriser, nor a gate.

usage: write_lib.py --corner CORNER --out FILE [--build DIR] [--figures DIR --input ramp] CELL...
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import common  # noqa: E402
import drive  # noqa: E402
from common import CharError  # noqa: E402
from liberty import Writer, fmt  # noqa: E402

PG_TYPE = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
FIGURED = ("logic", "latch")      # the kinds of char/cells.json with measured figures
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


def when_of(state):
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def pin_capacitance(c):
    """`capacitance` of an input: the larger of its rise and fall figures."""
    return max(c["rise"], c["fall"])


def output_max_capacitance(arcs):
    """max_capacitance of an output: the least over the arcs that end at it."""
    if not arcs:
        raise CharError("an output with no arc has no max_capacitance")
    return min(a["max_capacitance_pF"] for a in arcs)


def variable_index(N, variable):
    """The values of a template variable: the index char variable_index names for it."""
    vi = N.l("char.variable_index")
    m = dict(zip(vi[::2], vi[1::2]))
    if variable not in m:
        raise CharError(f"template variable {variable} has no index in char variable_index")
    return N.fl(f"char.{m[variable]}")


def index_text(vals):
    return '"' + ", ".join(fmt(v) for v in vals) + '"'


def row_list(vals, scale):
    return ", ".join(fmt(v / scale) for v in vals)


def write(corner_name, cells, build, figures=None, input_kind="driver"):
    N = common.numbers()
    cnr = common.corner(corner_name, N)
    vdd, slews, loads = cnr["vdd"], N.fl("char.slew_index"), N.fl("char.load_index")
    opc = cnr["lib"].split("_", 1)[1] if "_" in cnr["lib"] else cnr["lib"]
    w = Writer()
    w.open("library", cnr["lib"])
    dp = drive.params(N)
    if input_kind == "driver":
        shape = ("delays, transitions and energies for inputs of the shape a real driver makes, not a ramp: "
                 + drive.summary({"params": dp}) + " (char/drive.py)")
    elif input_kind == "ramp":
        shape = ("delays, transitions and energies for inputs driven by a linear ramp (characterise.py "
                 "--input ramp): a file of make char-drive-compare only, not the library's Liberty")
    else:
        raise CharError(f"input {input_kind!r}: driver or ramp")
    w.attr("comment", "Vaskel, SKY130 standard cells, corner " + corner_name + ": written by char/write_lib.py "
           "from ngspice runs of char/characterise.py on the Magic-extracted netlists. Every table holds "
           + shape + "; delay from the input's 50 % crossing. Internal energy "
           "excludes C_load*VDD^2 on an output rise (the switching energy); pin capacitance is the charge "
           "the input's source delivers over the whole edge, from before it until the input, the output and "
           "every internal node have settled, / VDD, at the datasheet point; each leakage_power group is one "
           "input state (its when); cell_leakage_power is the mean of those states; "
           "max_capacitance is the largest load index at which, and at every smaller one, both output "
           "transitions at the largest input slew are within the block's max_transition. A latch (its latch "
           "group's enable is its clock pin): the arc from data_in is measured with the enable held high, the "
           "rising_edge arc from the enable is its opening edge with data_in steady from before it; the enable's "
           "internal_power is its energy when the output does not change (the mean of data_in = output = 0 and 1), "
           "data_in's is its energy while the latch is opaque, each a table by the pin's own transition; each edge "
           "is measured from a settled state, the stored value set where the latch starts opaque; "
           "the leakage states are those of data_in, enable and output that can hold (the output equals data_in "
           "while the enable is high)", quote=True)
    w.attr("delay_model", "table_lookup")
    w.cx("technology", "cmos")
    w.attr("time_unit", "1ns", quote=True)
    w.attr("voltage_unit", "1V", quote=True)
    w.attr("current_unit", "1mA", quote=True)
    w.attr("pulling_resistance_unit", "1kohm", quote=True)
    w.attr("leakage_power_unit", "1nW", quote=True)
    w.cx("capacitive_load_unit", "1", "pf")
    dt, lo, hi = N.f("char.delay_threshold"), N.f("char.slew_lower"), N.f("char.slew_upper")
    for e in ("rise", "fall"):
        w.attr(f"input_threshold_pct_{e}", dt)
        w.attr(f"output_threshold_pct_{e}", dt)
        w.attr(f"slew_lower_threshold_pct_{e}", lo)
        w.attr(f"slew_upper_threshold_pct_{e}", hi)
    w.attr("slew_derate_from_library", N.f("char.slew_derate"))
    w.attr("nom_process", 1.0)
    w.attr("nom_temperature", cnr["temp"])
    w.attr("nom_voltage", vdd)
    for pg in ("VPWR", "VGND", "VPB", "VNB"):
        w.cx("voltage_map", pg, fmt(vdd if PG_TYPE[pg] in ("primary_power", "nwell") else 0.0))
    w.open("operating_conditions", opc)
    w.attr("process", 1.0)
    w.attr("temperature", cnr["temp"])
    w.attr("voltage", vdd)
    w.attr("tree_type", "balanced_tree")
    w.close()
    w.attr("default_operating_conditions", opc)
    # every input counts as this many fanout units, so the block's max fanout counts input pins
    w.attr("default_fanout_load", N.f("char.fanout_load"))
    n1, n2 = len(slews), len(loads)
    tmpl_d, tmpl_e, tmpl_p = f"vaskel_delay_{n1}x{n2}", f"vaskel_energy_{n1}x{n2}", f"vaskel_energy_{n1}"
    for kind, name, role in (("lu_table_template", tmpl_d, "delay"), ("power_lut_template", tmpl_e, "energy")):
        v1, v2 = N.l(f"char.template_{role}")
        # the measured tables are rows of input slew, columns of output load
        if (variable_index(N, v1), variable_index(N, v2)) != (slews, loads):
            raise CharError(f"char template_{role} {v1} {v2}: not an input slew and an output load")
        w.open(kind, name)
        w.attr("variable_1", v1)
        w.attr("variable_2", v2)
        w.cx("index_1", index_text(variable_index(N, v1)))
        w.cx("index_2", index_text(variable_index(N, v2)))
        w.close()
    # the input pins' own energy (a latch's clock pin with its output unchanged,
    # its data pin while opaque): one variable, the pin's input transition
    vp = N.l("char.template_energy_pin")
    if len(vp) != 1 or variable_index(N, vp[0]) != slews:
        raise CharError(f"char template_energy_pin {vp}: not one variable, an input slew")
    w.open("power_lut_template", tmpl_p)
    w.attr("variable_1", vp[0])
    w.cx("index_1", index_text(slews))
    w.close()

    left_out = []
    for cell in cells:
        path = os.path.join(figures or os.path.join(build, "char", corner_name), f"{cell}.outcome.json")
        if not os.path.isfile(path):
            raise CharError(f"no measured figures {path}")
        d = json.load(open(path))
        if d.get("cell") != cell or d.get("corner") != corner_name:
            raise CharError(f"{path} is not {cell} at {corner_name}")
        if "extraction_failed" in d:
            why = str(d["extraction_failed"]).replace("*/", "* /")
            w.comment(f"cell {cell} left out: not characterised, its extraction failed: {why}")
            left_out.append((cell, d["extraction_failed"]))
            continue
        if d["kind"] in FIGURED and (d["slew_index_ns"] != slews or d["load_index_pF"] != loads):
            raise CharError(f"{path}: measured on other slew or load indices than tech/vaskel.tcl's")
        if d["kind"] in FIGURED and input_kind == "ramp":
            if "ramp" not in d.get("drive", {}):
                raise CharError(f"{path}: not measured with the ramp (--input ramp)")
        elif d["kind"] in FIGURED and d.get("drive", {}).get("params") != dp:
            raise CharError(f"{path}: its inputs were not driven by the waveform of char drive_* "
                            f"({d.get('drive')!r}); the tables would not be for the header's input shape")
        w.open("cell", cell)
        w.attr("area", round(d["area_um2"], 6))
        pins = d["pins"]
        if d["kind"] in FIGURED:
            w.attr("cell_leakage_power", d["cell_leakage_power_W"] / NW)
            for L in sorted(d["leakage"], key=lambda L: when_of(L["state"])):
                w.open("leakage_power")
                w.attr("when", when_of(L["state"]), quote=True)
                w.attr("value", L["power_W"] / NW)
                w.close()
        for p in sorted(pins):
            if pins[p]["use"] in ("POWER", "GROUND"):
                if p not in PG_TYPE:
                    raise CharError(f"{cell}: supply pin {p} is none of {sorted(PG_TYPE)}")
                w.open("pg_pin", p)
                w.attr("pg_type", PG_TYPE[p])
                if PG_TYPE[p] in ("nwell", "pwell"):
                    w.attr("physical_connection", "device_layer")
                w.attr("voltage_name", p, quote=True)
                w.close()
        if d["kind"] not in FIGURED:
            w.close()
            continue
        spec = common.cells_spec()[cell]
        clocks = set()
        if d["kind"] == "latch":
            lt = spec["latch"]
            if (d["latch"]["enable"], d["latch"]["data_in"]) != (lt["enable"], lt["data_in"]):
                raise CharError(f"{path}: measured with enable {d['latch']['enable']} and data_in "
                                f"{d['latch']['data_in']}, char/cells.json says {lt['enable']} and {lt['data_in']}")
            w.open("latch", f'"{lt["state"]}"', f'"{lt["state"]}N"')
            w.attr("enable", lt["enable"], quote=True)
            w.attr("data_in", lt["data_in"], quote=True)
            w.close()
            clocks.add(lt["enable"])
        pgs = [p for p in pins if pins[p]["use"] in ("POWER", "GROUND")]
        bias = " ".join(p for p in ("VPB", "VNB") if p in pgs)
        arcs_by_out = {}
        for a in d["arcs"]:
            arcs_by_out.setdefault(a["pin"], []).append(a)
        funcs = spec["functions"]
        for p in sorted(pins):
            if pins[p]["use"] != "SIGNAL":
                continue
            w.open("pin", p)
            w.attr("direction", pins[p]["direction"].lower())
            if p in clocks:
                w.attr("clock", "true")
            if pins[p]["direction"] == "INPUT":
                c = d["pin_capacitance_F"][p]
                w.attr("capacitance", pin_capacitance(c) / PF)
                w.attr("rise_capacitance", c["rise"] / PF)
                w.attr("fall_capacitance", c["fall"] / PF)
            else:
                w.attr("function", funcs[p], quote=True)
                w.attr("max_capacitance", output_max_capacitance(arcs_by_out[p]))
            w.attr("related_power_pin", "VPWR", quote=True)
            w.attr("related_ground_pin", "VGND", quote=True)
            if bias:
                w.attr("related_bias_pin", bias, quote=True)
            pe = d.get("pin_energy", {}).get(p)
            if pe is not None:
                w.open("internal_power")
                for k in ("rise_power", "fall_power"):
                    table_1d(w, k, tmpl_p, slews, pe[k.replace("_power", "")], PJ)
                w.close()
            for a in sorted(arcs_by_out.get(p, []), key=lambda a: a["related_pin"]):
                w.open("timing")
                w.attr("related_pin", a["related_pin"], quote=True)
                w.attr("timing_sense", a["timing_sense"])
                w.attr("timing_type", a.get("timing_type", "combinational"))
                if a["side"]:
                    w.attr("when", when_of(a["side"]), quote=True)
                for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    table(w, k, tmpl_d, slews, loads, a[k], NS)
                w.close()
                w.open("internal_power")
                w.attr("related_pin", a["related_pin"], quote=True)
                if a["side"]:
                    w.attr("when", when_of(a["side"]), quote=True)
                for k in ("rise_power", "fall_power"):
                    table(w, k, tmpl_e, slews, loads, a[k.replace("_power", "_energy")], PJ)
                w.close()
            w.close()
        w.close()
    w.close()
    return w.text(), left_out


def table(w, kind, tmpl, index_1, index_2, rows, scale):
    """One table: rows along index_1 (the input slew), columns along index_2 (the load)."""
    if len(rows) != len(index_1) or any(len(r) != len(index_2) or None in r for r in rows):
        raise CharError(f"{kind}: table does not fill the indices")
    w.open(kind, tmpl)
    w.cx("index_1", index_text(index_1))
    w.cx("index_2", index_text(index_2))
    w.lines.append("  " * w.depth + "values ( \\")
    for k, r in enumerate(rows):
        w.lines.append("  " * (w.depth + 1) + '"' + row_list(r, scale) + '"'
                       + (", \\" if k < len(rows) - 1 else " \\"))
    w.lines.append("  " * w.depth + ") ;")
    w.close()


def table_1d(w, kind, tmpl, index_1, vals, scale):
    """One table of one variable (the pin's input transition)."""
    if len(vals) != len(index_1) or None in vals:
        raise CharError(f"{kind}: table does not fill its index")
    w.open(kind, tmpl)
    w.cx("index_1", index_text(index_1))
    w.cx("values", '"' + row_list(vals, scale) + '"')
    w.close()


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--build", default=os.path.join(common.ROOT, "build"))
    ap.add_argument("--figures", help="folder of the cells' <cell>.outcome.json (default <build>/char/<corner>)")
    ap.add_argument("--input", choices=("driver", "ramp"), default="driver",
                    help="the input shape the figures were measured with; ramp only for make char-drive-compare")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    if (a.input == "ramp") != bool(a.figures):
        ap.error("--input ramp goes with --figures (a folder apart from the library's figures), and only with it")
    try:
        text, left_out = write(a.corner, a.cells, os.path.abspath(a.build), a.figures, a.input)
    except (CharError, KeyError) as e:
        print(f"write_lib {a.corner}: FAIL {e!r}", file=sys.stderr)
        return 1
    for cell, why in left_out:
        print(f"write_lib {a.corner}: {cell} left out of {a.out}, its extraction failed: {why}", file=sys.stderr)
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w") as f:
        f.write(text)
    os.replace(a.out + ".tmp", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
