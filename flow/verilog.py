#!/usr/bin/env python3
#------------------------------------------------------------------------------
# flow/verilog.py -- Vaskel's Verilog models: the generator and the gate
# `verilog-check`.
#
# What it is:
#   gen    writes <out>/<cell>.v for each cell and the merged library file:
#          ports from the cell's schematic (.SUBCKT line and *.PININFO of its
#          CDL), the function from MODELS below, and one specify path per
#          Liberty timing arc whose rise and fall delays are the typical
#          Liberty's table values at the datasheets' stated point
#          (char point_slew, char point_load: table index points, never
#          interpolated).  Each file carries the USE_POWER_PINS and
#          FUNCTIONAL switches that flows expect.  A latch (MODELS "latch")
#          is behavioural code: a state reg, a notifier reg for the timing
#          checks (a change of it makes the state unknown), and an
#          edge-sensitive specify path for the Liberty's rising_edge or
#          falling_edge arc.
#   check  the gate: the committed files equal the regenerated ones; every
#          line of the committed files parses; every specify delay equals its
#          Liberty value and every Liberty arc has its specify path; the
#          Liberty function of each output equals the model's (for a latch:
#          the committed model, simulated over every state and input change,
#          follows the Liberty's latch group, and a change of its notifier
#          makes the output unknown); the models compile with iverilog in all
#          four switch combinations, Yosys reads the merged file, and the
#          timing models, simulated, show the specify delays.
# What it is not: a characteriser (the Liberty comes from char/), nor a
# writer of timing checks ($setuphold, $width: the next issue's) or of
# flip-flops: a timing_type other than combinational, rising_edge and
# falling_edge, or a `when` condition, is an error, never skipped.
# Exit status 0 only on PASS; the last line is `verilog-check: PASS|FAIL ...`.
#------------------------------------------------------------------------------
import argparse
import itertools
import os
import re
import shutil
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import vnumbers  # noqa: E402

# The function of each logic cell, as Verilog primitives, one per output:
# output -> (primitive, [inputs]).  Written from the specification's cell list,
# not from the layout or the Liberty, so that the check against the Liberty's
# function and sim-check against the extracted layout compare three sources.
# A latch is ("latch", [enable, data]): the output is the state, which takes
# the data while the enable is 1 and holds while it is 0.
MODELS = {
    "vaskel_inv_x1": {"Y": ("not", ["A"])},
    "vaskel_buf_x2": {"X": ("buf", ["A"])},
    "vaskel_latch_x1": {"Q": ("latch", ["CLK", "D"])},
}
PRIMS = {
    "not": lambda v: 1 - v[0],
    "buf": lambda v: v[0],
    "and": lambda v: int(all(v)),
    "nand": lambda v: 1 - int(all(v)),
    "or": lambda v: int(any(v)),
    "nor": lambda v: 1 - int(any(v)),
    "xor": lambda v: sum(v) % 2,
    "xnor": lambda v: 1 - sum(v) % 2,
}
# power ports in the kit's order of its Verilog models
PG_ORDER = ["VPWR", "VGND", "VPB", "VNB"]
PG_SUPPLY = {"VPWR": "supply1", "VGND": "supply0", "VPB": "supply1", "VNB": "supply0"}
SENSE = {"negative_unate": "-=>", "positive_unate": "+=>", "non_unate": "=>"}
SENSE_BACK = {v: k for k, v in SENSE.items()}
# an edge arc's specify path: (posedge CLK => (Q +: D)); its "sense" here is
# the text "posedge +: D" (edge, polarity of the output to the data, data)
EDGE = {"rising_edge": "posedge", "falling_edge": "negedge"}
EDGE_BACK = {v: k for k, v in EDGE.items()}


def sense_name(s):
    """A path's sense in the Liberty's words, for the report."""
    if s in SENSE_BACK:
        return SENSE_BACK[s]
    w = s.split()
    if len(w) == 3 and w[0] in EDGE_BACK:
        return f"{EDGE_BACK[w[0]]} (output {w[1]} {w[2]})"
    return s


class Fail(Exception):
    """A reason the gate fails; the message is one line of the report."""


#---- the schematic's ports ----------------------------------------------------
def read_cdl(path, cell):
    """Ports in .SUBCKT order and their PININFO direction (I, O, B)."""
    if not os.path.isfile(path):
        raise Fail(f"{cell}: no schematic {path}")
    ports, dirs = None, {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1] == cell:
                ports = w[2:]
            elif w and w[0].upper() == "*.PININFO":
                for item in w[1:]:
                    name, _, d = item.partition(":")
                    dirs[name] = d
    if ports is None:
        raise Fail(f"{cell}: no .SUBCKT {cell} line in {path}")
    for p in ports:
        if dirs.get(p) not in ("I", "O", "B"):
            raise Fail(f"{cell}: port {p} has no *.PININFO direction I, O or B in {path}")
    return ports, dirs


def cell_ports(cells_dir, cell, pg_pins):
    """(outputs, inputs, power) of a cell; power in the kit's order."""
    ports, dirs = read_cdl(os.path.join(cells_dir, cell, cell + ".cdl"), cell)
    outs = [p for p in ports if p not in pg_pins and dirs[p] == "O"]
    ins = [p for p in ports if p not in pg_pins and dirs[p] == "I"]
    other = [p for p in ports if p not in pg_pins and dirs[p] not in ("I", "O")]
    if other:
        raise Fail(f"{cell}: signal ports {other} are neither input nor output")
    pg = [p for p in PG_ORDER if p in ports]
    return outs, ins, pg


#---- Liberty reader -------------------------------------------------------------
class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = {}      # simple attributes: name -> value
        self.complex = {}    # complex attributes: name -> [args] (last one wins, as in Liberty)
        self.groups = []

    def sub(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or (g.args and g.args[0] == name))]


_TOK = re.compile(r'''
    (?P<ws>[ \t\r\n]+|\\\r?\n) |
    (?P<comment>/\*.*?\*/) |
    (?P<str>"(?:[^"\\\n]|\\.)*") |
    (?P<word>[A-Za-z0-9_.+\-!\[\]']+) |
    (?P<punct>[(){}:;,])
''', re.S | re.X)


def lib_tokens(text, path):
    pos, line, out = 0, 1, []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise Fail(f"Liberty {path}: line {line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        s = m.group(kind)
        if kind == "str":
            out.append(("val", s[1:-1], line))
        elif kind == "word":
            out.append(("val", s, line))
        elif kind == "punct":
            out.append((s, s, line))
        line += s.count("\n")
        pos = m.end()
    return out


def lib_parse(path):
    """The whole file as a tree of Groups; any token out of place raises."""
    if not os.path.isfile(path):
        raise Fail(f"no Liberty file {path}")
    with open(path) as f:
        return lib_parse_text(f.read(), path)


def lib_parse_text(text, path):
    """lib_parse on a text; `path` names it in the reasons."""
    toks = lib_tokens(text, path)
    i = 0

    def expect(kind):
        nonlocal i
        if i >= len(toks) or toks[i][0] != kind:
            got = toks[i] if i < len(toks) else ("end of file", "", toks[-1][2] if toks else 0)
            raise Fail(f"Liberty {path}: line {got[2]}: expected {kind!r}, found {got[1] or got[0]!r}")
        i += 1
        return toks[i - 1]

    def statements(parent, top):
        nonlocal i
        while i < len(toks):
            if toks[i][0] == "}":
                if top:
                    raise Fail(f"Liberty {path}: line {toks[i][2]}: unmatched '}}'")
                return
            name = expect("val")[1]
            line = toks[i - 1][2]
            if i < len(toks) and toks[i][0] == ":":
                i += 1
                val = expect("val")[1]
                expect(";")
                parent.attrs[name] = val
            elif i < len(toks) and toks[i][0] == "(":
                i += 1
                args = []
                # a file that ends inside the parentheses fails at expect()
                while i < len(toks) and toks[i][0] != ")":
                    args.append(expect("val")[1])
                    if i < len(toks) and toks[i][0] == ",":
                        i += 1
                    elif i < len(toks) and toks[i][0] != ")":
                        raise Fail(f"Liberty {path}: line {toks[i][2]}: expected ',' or ')' in {name}(...)")
                expect(")")
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    g = Group(name, args, line)
                    statements(g, False)
                    expect("}")
                    parent.groups.append(g)
                else:
                    expect(";")
                    parent.complex[name] = args
            else:
                got = toks[i] if i < len(toks) else ("end of file", "", line)
                raise Fail(f"Liberty {path}: line {got[2]}: expected ':' or '(' after {name!r}")
        if not top:
            raise Fail(f"Liberty {path}: end of file inside a group (missing '}}')")

    root = Group("<file>", [], 0)
    statements(root, True)
    libs = root.sub("library")
    if len(libs) != 1 or root.attrs or root.complex or len(root.groups) != 1:
        raise Fail(f"Liberty {path}: the file must hold exactly one library group")
    return libs[0]


def _floats(s, what):
    try:
        return [float(x) for x in s.replace(",", " ").split()]
    except ValueError:
        raise Fail(f"{what}: not a list of numbers: {s!r}")


TIME_UNITS = {"1ns": 1.0, "100ps": 0.1, "10ps": 0.01, "1ps": 0.001}   # ns per Liberty time unit
CAP_UNITS = {"pf": 1.0, "ff": 0.001}                                    # pF per Liberty cap unit


class Liberty:
    def __init__(self, path):
        self.path = path
        self.lib = lib_parse(path)
        self.name = self.lib.args[0] if self.lib.args else ""
        tu = self.lib.attrs.get("time_unit")
        if tu not in TIME_UNITS:
            raise Fail(f"Liberty {path}: time_unit {tu!r} is not one of {sorted(TIME_UNITS)}")
        self.ns = TIME_UNITS[tu]
        cu = self.lib.complex.get("capacitive_load_unit")
        if not cu or len(cu) != 2 or cu[1].lower() not in CAP_UNITS:
            raise Fail(f"Liberty {path}: capacitive_load_unit {cu!r} is not (n, pf|ff)")
        self.pf = float(cu[0]) * CAP_UNITS[cu[1].lower()]
        self.templates = {g.args[0]: g for g in self.lib.sub("lu_table_template")}

    def cell(self, name):
        c = self.lib.sub("cell", name)
        return c[0] if len(c) == 1 else None

    def point(self, table, slew_ns, load_pf, what):
        """The table value at (slew, load), both of which must be index points."""
        tmpl = self.templates.get(table.args[0] if table.args else "")
        if tmpl is None:
            raise Fail(f"{what}: no lu_table_template {table.args!r}")
        var = {tmpl.attrs.get("variable_1"): "index_1", tmpl.attrs.get("variable_2"): "index_2"}
        want = {"input_net_transition": slew_ns / self.ns, "total_output_net_capacitance": load_pf / self.pf}
        if set(var) != set(want):
            raise Fail(f"{what}: template {tmpl.args[0]} has variables {sorted(k for k in var if k)}, "
                       f"not input_net_transition and total_output_net_capacitance")
        pos = {}
        for v, idx in var.items():
            src = table.complex.get(idx) or tmpl.complex.get(idx)
            if not src:
                raise Fail(f"{what}: no {idx}")
            axis = _floats(src[0], what)
            hit = [k for k, x in enumerate(axis) if abs(x - want[v]) <= 1e-9 * max(1.0, abs(want[v]))]
            if len(hit) != 1:
                raise Fail(f"{what}: the stated point {v} = {want[v]:g} is not an index point of {axis}")
            pos[idx] = hit[0]
        rows = table.complex.get("values")
        if not rows:
            raise Fail(f"{what}: no values")
        row = rows[pos["index_1"]].replace(",", " ").split() if pos["index_1"] < len(rows) else []
        if pos["index_2"] >= len(row):
            raise Fail(f"{what}: values table is smaller than its index")
        tok = row[pos["index_2"]]
        _floats(tok, what)
        return tok

    def latch(self, cell):
        """(state, state_n, enable, data_in) of the cell's latch group, or None."""
        c = self.cell(cell)
        if c is None:
            raise Fail(f"{cell}: not in Liberty {self.name}")
        gs = c.sub("latch")
        if c.sub("ff") or c.sub("ff_bank") or c.sub("latch_bank") or c.sub("statetable"):
            raise Fail(f"{cell}: a flip-flop, bank or state table in the Liberty is not written yet")
        if not gs:
            return None
        if len(gs) != 1 or len(gs[0].args) != 2:
            raise Fail(f"{cell}: the Liberty's latch group must be one, latch (state, state_n)")
        g = gs[0]
        if any(k in g.attrs for k in ("clear", "preset", "clear_preset_var1", "clear_preset_var2")):
            raise Fail(f"{cell}: a latch with clear or preset is not written yet")
        if not g.attrs.get("enable") or not g.attrs.get("data_in"):
            raise Fail(f"{cell}: the Liberty's latch group needs enable and data_in")
        return g.args[0], g.args[1], g.attrs["enable"], g.attrs["data_in"]

    def edge_sense(self, cell, to, ttype, what):
        """The "sense" text of an edge arc's specify path: the edge, and the
        output's polarity to the data (+: where the output's function is the
        state, -: where it is the state's complement)."""
        lat = self.latch(cell)
        if lat is None:
            raise Fail(f"{what}: timing_type {ttype} on a cell without a latch group")
        state, state_n, _, data = lat
        fn = (self.function(cell, to) or "").replace(" ", "")
        pol = {state: "+:", state_n: "-:"}.get(fn)
        if pol is None:
            raise Fail(f"{what}: function {fn!r} is not the latch's {state} or {state_n}")
        if not re.fullmatch(r"\w+", data):
            raise Fail(f"{what}: data_in {data!r} is not a pin")
        return f"{EDGE[ttype]} {pol} {data}"

    def arcs(self, cell, slew_ns, load_pf):
        """[(from, to, sense, rise_token, fall_token)] of a cell, rise/fall in ns-text."""
        c = self.cell(cell)
        if c is None:
            raise Fail(f"{cell}: not in Liberty {self.name}")
        out = []
        for pin in c.sub("pin"):
            for t in pin.sub("timing"):
                to = pin.args[0]
                what = f"{cell} timing of {to}"
                if "when" in t.attrs or "sdf_cond" in t.attrs:
                    raise Fail(f"{what}: conditional arcs (when) are not written yet")
                ttype = t.attrs.get("timing_type", "combinational")
                if ttype not in ("combinational",) + tuple(EDGE):
                    raise Fail(f"{what}: timing_type {ttype} is not written yet")
                sense = t.attrs.get("timing_sense")
                if ttype in EDGE:
                    # the opening edge of a latch: the output takes the data,
                    # either way (the kit's models book it non_unate)
                    if sense not in (None, "non_unate"):
                        raise Fail(f"{what}: timing_type {ttype} with timing_sense {sense!r}, not non_unate")
                elif sense not in SENSE:
                    raise Fail(f"{what}: timing_sense {sense!r}")
                rel = t.attrs.get("related_pin", "").split()
                if not rel:
                    raise Fail(f"{what}: no related_pin")
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    tabs = t.sub(kind)
                    if len(tabs) != 1:
                        raise Fail(f"{what}: {len(tabs)} {kind} tables")
                    vals.append(self.to_ns(self.point(tabs[0], slew_ns, load_pf, f"{what} {kind}")))
                for r in rel:
                    s = self.edge_sense(cell, to, ttype, what) if ttype in EDGE else SENSE[sense]
                    out.append((r, to, s, vals[0], vals[1]))
        return out

    def to_ns(self, tok):
        return tok if self.ns == 1.0 else repr(float(tok) * self.ns)

    def function(self, cell, pin):
        c = self.cell(cell)
        p = c.sub("pin", pin) if c is not None else []
        return p[0].attrs.get("function") if p else None


#---- Liberty boolean functions ------------------------------------------------
def lib_eval(expr, env):
    """Value 0/1 of a Liberty function: ! ' & * | + ^ ( ) and space as AND."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[01]|[!'&*|+^()]|\S", expr)
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take():
        nonlocal i
        i += 1
        return toks[i - 1]

    def p_or():
        v = p_xor()
        while peek() in ("|", "+"):
            take()
            v = v | p_xor()
        return v

    def p_xor():
        v = p_and()
        while peek() == "^":
            take()
            v = v ^ p_and()
        return v

    def p_and():
        v = p_not()
        while peek() in ("&", "*") or (peek() is not None and (peek() in ("!", "(") or re.match(r"\w", peek()))):
            if peek() in ("&", "*"):
                take()
            v = v & p_not()
        return v

    def p_not():
        if peek() == "!":
            take()
            return 1 - p_not()
        v = p_atom()
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def p_atom():
        t = take() if peek() is not None else None
        if t == "(":
            v = p_or()
            if take() != ")":
                raise Fail(f"function {expr!r}: missing ')'")
            return v
        if t in ("0", "1"):
            return int(t)
        if t in env:
            return env[t]
        raise Fail(f"function {expr!r}: unknown name {t!r}")

    v = p_or()
    if i != len(toks):
        raise Fail(f"function {expr!r}: cannot read from {toks[i]!r}")
    return v


def net_eval(prims, out, env):
    """Value of `out` in a net of primitives [(prim, output, [inputs])]."""
    val = dict(env)
    for _ in range(len(prims) + 1):
        for prim, o, ins in prims:
            if o not in val and all(x in val for x in ins):
                val[o] = PRIMS[prim]([val[x] for x in ins])
    if out not in val:
        raise Fail(f"output {out} is not driven by the primitives from {sorted(env)}")
    return val[out]


#---- the generator ---------------------------------------------------------------
def prim_text(prim, ins):
    """A primitive as a Liberty-style expression, for the banner."""
    if prim == "latch":
        return f"{ins[1]} while {ins[0]} is 1, held while {ins[0]} is 0 (a latch)"
    op = {"and": " & ", "nand": " & ", "or": " | ", "nor": " | ", "xor": " ^ ", "xnor": " ^ "}
    if prim in ("not", "buf"):
        return ("!" if prim == "not" else "") + ins[0]
    body = op[prim].join(ins)
    return f"!({body})" if prim in ("nand", "nor", "xnor") else f"({body})"


def guard(cell):
    return cell.upper() + "_V"


def gen_cell(cell, outs, ins, pg, arcs, libname, slew, load):
    """Text of one cell's Verilog model."""
    logic = bool(outs or ins)
    if logic and cell not in MODELS:
        raise Fail(f"{cell}: has signal ports but no function in MODELS of flow/verilog.py")
    if logic and sorted(MODELS[cell]) != sorted(outs):
        raise Fail(f"{cell}: MODELS outputs {sorted(MODELS[cell])} are not the schematic's {sorted(outs)}")
    if not logic and arcs:
        raise Fail(f"{cell}: Liberty has timing arcs but the cell has no signal ports")
    if logic and sum(MODELS[cell][o][0] == "latch" for o in outs) > 1:
        raise Fail(f"{cell}: more than one latch output is not written yet")
    L = []
    a = L.append
    a("//" + "-" * 78)
    if logic:
        fn = "; ".join(f"{o} = {prim_text(*MODELS[cell][o])}" for o in outs)
        a(f"// {cell} -- Verilog model: {fn}.")
        a("// What it is: the function (with FUNCTIONAL) or the function and its specify")
        a(f"// delays, which are the table values of the Liberty {libname} at input")
        a(f"// transition {slew:g} ns and load {load:g} pF (rise, fall); with USE_POWER_PINS the")
        a("// module has its power ports.  What it is not: a model of power: the power")
        a("// ports carry no logic.  Written by flow/verilog.py; `make verilog-update`.")
    else:
        a(f"// {cell} -- Verilog model of a cell without logic: no contents.")
        a("// What it is: a module with its power ports under USE_POWER_PINS and")
        a("// without ports otherwise, as flows expect.  What it is not: a model of")
        a("// the ties or the capacitance.  Written by flow/verilog.py; `make verilog-update`.")
    a("//" + "-" * 78)
    a(f"`ifndef {guard(cell)}")
    a(f"`define {guard(cell)}")
    a("`timescale 1ns / 1ps")
    a("`default_nettype none")
    a("`celldefine")
    a("`ifdef USE_POWER_PINS")
    a(f"module {cell} ({', '.join(outs + ins + pg)});")
    for p in outs:
        a(f"    output {p};")
    for p in ins + pg:
        a(f"    input {p};")
    a("`else")
    a(f"module {cell} ({', '.join(outs + ins)});")
    for p in outs:
        a(f"    output {p};")
    for p in ins:
        a(f"    input {p};")
    for p in pg:
        a(f"    {PG_SUPPLY[p]} {p};")
    a("`endif")
    # instances are numbered per primitive, as in the kit's models: an
    # inverter is not0 and buf0, a buffer buf0 (the function) and buf1 (the
    # output), so no two instances share a name whatever the function
    count = {}

    def inst(prim):
        count[prim] = count.get(prim, -1) + 1
        return f"{prim}{count[prim]}"
    for o in outs:
        prim, pins = MODELS[cell][o]
        if prim == "latch":
            en, d = pins
            a(f"    // IQ, the state: {d} while {en} is 1, held while {en} is 0; with {en}")
            a(f"    // neither 0 nor 1 it is kept only where {d} equals it.  The notifier")
            a("    // is the timing checks' (the next issue's $setuphold and $width):")
            a("    // any change of it makes IQ unknown, as in the kit's latch")
            a("    // primitives; nothing drives it yet.")
            a("    reg notifier;")
            a("    reg IQ;")
            a("    always @(notifier)")
            a("        IQ = 1'bx;")
            a(f"    always @({en} or {d})")
            a(f"        if ({en} === 1'b1) IQ = {d};")
            a(f"        else if ({en} !== 1'b0 && IQ !== {d}) IQ = 1'bx;")
            a(f"    buf {inst('buf')} ({o}, IQ);")
            continue
        name = inst(prim)
        a(f"    wire {name}_out_{o};")
        a(f"    {prim} {name} ({name}_out_{o}, {', '.join(pins)});")
        a(f"    buf {inst('buf')} ({o}, {name}_out_{o});")
    if logic:
        a("`ifndef FUNCTIONAL")
        a("    specify")
        for frm, to, sense, rise, fall in arcs:
            w = sense.split()
            if len(w) == 3:     # an edge arc: "posedge +: D"
                a(f"        ({w[0]} {frm} => ({to} {w[1]} {w[2]})) = ({rise}, {fall});")
            else:
                a(f"        ({frm} {sense} {to}) = ({rise}, {fall});")
        a("    endspecify")
        a("`endif")
    a("endmodule")
    a("`endcelldefine")
    a("`default_nettype wire")
    a(f"`endif // {guard(cell)}")
    return "\n".join(L) + "\n"


def merged_text(cell_texts):
    head = ["//" + "-" * 78,
            "// vaskel.v -- the Verilog models of every Vaskel cell, in one file.",
            "// What it is: the per-cell models, concatenated in the library's cell",
            "// order.  What it is not: a source: edit nothing here; `make verilog-update`.",
            "//" + "-" * 78]
    return "\n".join(head) + "\n" + "".join(cell_texts)


def load_setup(numbers):
    try:
        N = vnumbers.load(numbers) if numbers else vnumbers.load()
        return N, N.f("char.point_slew"), N.f("char.point_load"), N.l("device.pg_pins")
    except (KeyError, RuntimeError, ValueError) as e:
        raise Fail(f"numbers: {e}")


def generate(args):
    N, slew, load, pg_pins = load_setup(args.numbers)
    lib = Liberty(args.liberty)
    texts = {}
    for cell in args.cells:
        outs, ins, pg = cell_ports(args.cells_dir, cell, pg_pins)
        arcs = lib.arcs(cell, slew, load) if (outs or ins) else []
        texts[cell] = gen_cell(cell, outs, ins, pg, arcs, lib.name, slew, load)
    return texts


def cmd_gen(args):
    try:
        texts = generate(args)
    except Fail as e:
        print(f"verilog: FAIL {e}")
        return 1
    os.makedirs(args.out, exist_ok=True)
    for cell, t in texts.items():
        with open(os.path.join(args.out, cell + ".v"), "w") as f:
            f.write(t)
    os.makedirs(os.path.dirname(os.path.abspath(args.merged)), exist_ok=True)
    with open(args.merged, "w") as f:
        f.write(merged_text([texts[c] for c in args.cells]))
    print(f"verilog: wrote {len(texts)} cell models and {args.merged}")
    return 0


#---- the parser of the committed files -------------------------------------------
_V = [
    ("comment", re.compile(r"^\s*(//.*)?$")),
    ("pp", re.compile(r"^`(ifndef|define|ifdef|endif|else|timescale|default_nettype|celldefine|endcelldefine)\b(.*)$")),
    ("module", re.compile(r"^module\s+(\w+)\s*\(([\w\s,]*)\)\s*;$")),
    ("decl", re.compile(r"^\s+(input|output|wire|reg|supply0|supply1)\s+(\w+)\s*;$")),
    ("prim", re.compile(r"^\s+(not|buf|and|nand|or|nor|xor|xnor)\s+(\w+)\s*\(\s*(\w+)\s*((?:,\s*\w+\s*)+)\)\s*;$")),
    ("specify", re.compile(r"^\s+specify$")),
    ("endspecify", re.compile(r"^\s+endspecify$")),
    ("path", re.compile(r"^\s+\(\s*(\w+)\s*(-=>|\+=>|=>)\s*(\w+)\s*\)\s*=\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;$")),
    # an edge-sensitive path: (posedge CLK => (Q +: D)) = (rise, fall);
    ("edge_path", re.compile(r"^\s+\(\s*(posedge|negedge)\s+(\w+)\s*=>\s*\(\s*(\w+)\s*([-+]:)\s*(\w+)\s*\)\s*\)"
                             r"\s*=\s*\(\s*([-+0-9.eE]+)\s*,\s*([-+0-9.eE]+)\s*\)\s*;$")),
    # the latch's state update (gen_cell): two always blocks of one statement each
    ("always", re.compile(r"^\s+always @\((\w+(?: or \w+)*)\)$")),
    ("set_x", re.compile(r"^\s+(\w+) = 1'bx;$")),
    ("latch_if", re.compile(r"^\s+if \((\w+) === 1'b([01])\) (\w+) = (\w+);$")),
    ("latch_else", re.compile(r"^\s+else if \((\w+) !== 1'b([01]) && (\w+) !== (\w+)\) (\w+) = 1'bx;$")),
    ("endmodule", re.compile(r"^endmodule$")),
]
_PP_ARGS = {
    "timescale": re.compile(r"^\s+1ns / 1ps$"),
    "default_nettype": re.compile(r"^\s+(none|wire)$"),
    "ifdef": re.compile(r"^\s+(USE_POWER_PINS)$"),
    "ifndef": re.compile(r"^\s+(FUNCTIONAL|\w+_V)$"),
    "define": re.compile(r"^\s+\w+_V$"),
    "endif": re.compile(r"^(\s+//.*)?$"),
    "else": re.compile(r"^$"),
    "celldefine": re.compile(r"^$"),
    "endcelldefine": re.compile(r"^$"),
}


def parse_verilog(path):
    """{module: {'paths': [(from, sense, to, rise, fall, line)], 'ports': {variant: [...]}}}.
    Every line must be one of the forms the generator writes; any other raises."""
    if not os.path.isfile(path):
        raise Fail(f"no Verilog file {path}")
    mods, cur, stack, in_spec = {}, None, [], False
    with open(path) as f:
        lines = f.read().split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    for n, line in enumerate(lines, 1):
        where = f"{path}:{n}"
        kind, m = None, None
        for k, rx in _V:
            m = rx.match(line)
            if m:
                kind = k
                break
        if kind is None:
            raise Fail(f"{where}: unparsed line {line!r}")
        if kind == "comment":
            continue
        if kind == "pp":
            d, rest = m.group(1), m.group(2)
            if not _PP_ARGS[d].match(rest):
                raise Fail(f"{where}: unparsed line {line!r}")
            if d in ("ifdef", "ifndef"):
                stack.append(rest.strip())
            elif d == "else":
                if not stack or stack[-1].endswith(":else"):
                    raise Fail(f"{where}: `else without `if")
                stack[-1] += ":else"
            elif d == "endif":
                if not stack:
                    raise Fail(f"{where}: `endif without `if")
                stack.pop()
            continue
        if kind == "module":
            # the header is written twice: with power ports under `ifdef
            # USE_POWER_PINS, without them under its `else
            variant = {"USE_POWER_PINS": "pp", "USE_POWER_PINS:else": "nopp"}.get(stack[-1] if stack else None)
            if variant is None:
                raise Fail(f"{where}: module header outside `ifdef USE_POWER_PINS / `else")
            if cur is not None and not (cur == m.group(1) and variant == "nopp"):
                raise Fail(f"{where}: module inside module {cur}")
            cur = m.group(1)
            mod = mods.setdefault(cur, {"paths": [], "ports": {}, "prims": [], "behav": [], "regs": []})
            if variant in mod["ports"]:
                raise Fail(f"{where}: module {cur} written twice for the same switches")
            mod["ports"][variant] = [p.strip() for p in m.group(2).split(",") if p.strip()]
            continue
        if cur is None:
            raise Fail(f"{where}: {kind} outside a module: {line!r}")
        if kind == "endmodule":
            if any(x.startswith("USE_POWER_PINS") for x in stack):
                raise Fail(f"{where}: endmodule inside `ifdef USE_POWER_PINS")
            cur = None
        elif kind == "specify":
            if stack[-1:] != ["FUNCTIONAL"] or in_spec:
                raise Fail(f"{where}: specify outside `ifndef FUNCTIONAL")
            in_spec = True
        elif kind == "endspecify":
            in_spec = False
        elif kind == "path":
            if not in_spec:
                raise Fail(f"{where}: path outside specify")
            mods[cur]["paths"].append((m.group(1), m.group(2), m.group(3), m.group(4), m.group(5), n))
        elif kind == "edge_path":
            if not in_spec:
                raise Fail(f"{where}: path outside specify")
            sense = f"{m.group(1)} {m.group(4)} {m.group(5)}"
            mods[cur]["paths"].append((m.group(2), sense, m.group(3), m.group(6), m.group(7), n))
        elif kind in ("always", "set_x", "latch_if", "latch_else"):
            if in_spec:
                raise Fail(f"{where}: {kind} inside specify")
            # the function is judged by simulation (check_latch), not here
            mods[cur]["behav"].append((kind, n))
        elif kind == "decl" and m.group(1) == "reg":
            mods[cur]["regs"].append(m.group(2))
        elif kind == "prim":
            mods[cur]["prims"].append((m.group(1), m.group(3), [x.strip() for x in m.group(4).split(",") if x.strip()]))
    if stack or cur is not None or in_spec:
        raise Fail(f"{path}: ends inside a block (`ifdef, module or specify left open)")
    return mods


#---- the gate ----------------------------------------------------------------------
def same_text(a, b, what):
    if not os.path.isfile(a):
        return [f"{what}: no committed file {a}"]
    if not os.path.isfile(b):
        return [f"{what}: no regenerated file {b}"]
    ta, tb = open(a).read(), open(b).read()
    if ta == tb:
        return []
    la, lb = ta.split("\n"), tb.split("\n")
    for k, (x, y) in enumerate(itertools.zip_longest(la, lb), 1):
        if x != y:
            return [f"{what}: committed {a} differs from regenerated {b} at line {k}: {x!r} vs {y!r}"]
    return [f"{what}: differs"]


def check_specify(cell, mods, lib, slew, load, where):
    errs = []
    mod = mods.get(cell)
    if mod is None:
        return [f"{cell}: no module {cell} in {where}"], 0
    want = {(f, t): (s, r, fa) for f, t, s, r, fa in lib.arcs(cell, slew, load)}
    have = {}
    for f, s, t, r, fa, n in mod["paths"]:
        if (f, t) in have:
            errs.append(f"{cell}: {where}:{n}: path {f}->{t} written twice")
        have[(f, t)] = (s, r, fa, n)
    for key in sorted(set(want) | set(have)):
        f, t = key
        if key not in have:
            errs.append(f"{cell}: Liberty arc {f}->{t} has no specify path in {where}")
            continue
        if key not in want:
            errs.append(f"{cell}: {where}:{have[key][3]}: specify path {f}->{t} is not a Liberty arc")
            continue
        s, r, fa, n = have[key]
        ws, wr, wf = want[key]
        if s != ws:
            errs.append(f"{cell}: {where}:{n}: path {f}->{t} sense {sense_name(s)}, Liberty {sense_name(ws)}")
        if float(r) != float(wr):
            errs.append(f"{cell}: {where}:{n}: path {f}->{t} rise {r} ns, Liberty {wr} ns")
        if float(fa) != float(wf):
            errs.append(f"{cell}: {where}:{n}: path {f}->{t} fall {fa} ns, Liberty {wf} ns")
    return errs, len(want)


def check_ports(cell, mods, outs, ins, pg, where):
    mod = mods.get(cell)
    if mod is None:
        return [f"{cell}: no module {cell} in {where}"]
    errs = []
    for variant, want in (("pp", outs + ins + pg), ("nopp", outs + ins)):
        got = mod["ports"].get(variant)
        if got != want:
            errs.append(f"{cell}: {where}: ports {'with' if variant == 'pp' else 'without'} USE_POWER_PINS "
                        f"are {got}, the schematic's are {want}")
    return errs


def check_function(cell, outs, ins, lib, prims):
    """The Liberty function of each output equals the committed model's primitives."""
    errs = []
    for o in outs:
        fn = lib.function(cell, o)
        if fn is None:
            errs.append(f"{cell}: Liberty has no function for output {o}")
            continue
        for bits in itertools.product((0, 1), repeat=len(ins)):
            env = dict(zip(ins, bits))
            if lib_eval(fn, env) != net_eval(prims, o, env):
                errs.append(f"{cell}: Liberty function of {o} {fn!r} differs from the model at {env}")
                break
    return errs


def iverilog_compile(files, work):
    """Each file compiles on its own in all four switch combinations."""
    errs, n = [], 0
    for f in files:
        for pp, fu in itertools.product((False, True), repeat=2):
            defs = (["-DUSE_POWER_PINS"] if pp else []) + (["-DFUNCTIONAL"] if fu else [])
            r = subprocess.run(["iverilog", "-g2005", "-gspecify", *defs, "-o", os.path.join(work, "compile.vvp"), f],
                               capture_output=True, text=True, stdin=subprocess.DEVNULL)
            n += 1
            if r.returncode != 0 or r.stderr.strip():
                errs.append(f"iverilog {' '.join(defs) or '(no switches)'} {f}: rc {r.returncode}: "
                            f"{(r.stderr or r.stdout).strip().splitlines()[:2]}")
    return errs, n


def yosys_read(path):
    """Yosys reads the merged file as flows do: -DFUNCTIONAL with and without
    power ports, and the timing model with -specify (without it Yosys rejects
    every specify path, the kit's models too)."""
    errs, n = [], 0
    for opts in (["-DFUNCTIONAL"], ["-DFUNCTIONAL", "-DUSE_POWER_PINS"], ["-specify"], ["-specify", "-DUSE_POWER_PINS"]):
        r = subprocess.run(["yosys", "-q", "-p", f"read_verilog {' '.join(opts)} {path}; hierarchy -check"],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        n += 1
        if r.returncode != 0:
            errs.append(f"yosys read_verilog {' '.join(opts)} {path}: rc {r.returncode}: "
                        f"{[ln for ln in (r.stdout + r.stderr).splitlines() if 'ERROR' in ln][:1]}")
    return errs, n


def sensitize(prims, out, ins, frm):
    """Values of the other inputs under which `out` follows `frm`, or None."""
    others = [x for x in ins if x != frm]
    for bits in itertools.product((0, 1), repeat=len(others)):
        env = dict(zip(others, bits))
        v0 = net_eval(prims, out, {**env, frm: 0})
        v1 = net_eval(prims, out, {**env, frm: 1})
        if v0 != v1:
            return env
    return None


def iverilog_delays(cell, vfile, outs, ins, pg, paths, prims, work):
    """Simulate the timing model (both power switches): each path's output
    moves after its specify delay, rounded to the 1 ps precision."""
    errs, n = [], 0
    for pp in (False, True):
        L = ["`timescale 1ns / 1ps", "module tb;"]
        L += [f"    reg {p};" for p in ins + (pg if pp else [])]
        L += [f"    wire {p};" for p in outs]
        conns = ", ".join(f".{p}({p})" for p in outs + ins + (pg if pp else []))
        L.append(f"    {cell} dut ({conns});")
        L.append("    realtime t0;")
        L.append("    initial begin")
        for p in pg if pp else []:
            L.append(f"        {p} = 1'b{1 if PG_SUPPLY[p] == 'supply1' else 0};")
        for frm, s, to, r, f, _ in paths:
            env = sensitize(prims, to, ins, frm)
            if env is None:
                errs.append(f"{cell}: no input values make {to} follow {frm}")
                continue
            for x in ins:
                L.append(f"        {x} = 1'b{env.get(x, 0)};")
            L.append("        #10;")
            for v in (1, 0):
                L.append(f"        t0 = $realtime; {frm} = 1'b{v};")
                L.append(f"        @({to}); $display(\"DELAY {frm} {to} {v} %0.4f %b\", $realtime - t0, {to});")
                L.append("        #10;")
        L += ["        $display(\"DONE\");", "        $finish;", "    end", "endmodule"]
        tb = os.path.join(work, f"tb_{cell}_{'pp' if pp else 'nopp'}.v")
        with open(tb, "w") as fh:
            fh.write("\n".join(L) + "\n")
        vvp = tb[:-2] + ".vvp"
        defs = ["-DUSE_POWER_PINS"] if pp else []
        r = subprocess.run(["iverilog", "-g2005", "-gspecify", *defs, "-o", vvp, vfile, tb],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if r.returncode != 0:
            errs.append(f"{cell}: timing testbench does not compile: {r.stderr.strip()[:200]}")
            continue
        r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
        got = {}
        for line in r.stdout.splitlines():
            w = line.split()
            if w[:1] == ["DELAY"] and len(w) == 6:
                got[(w[1], w[2], int(w[3]))] = (float(w[4]), w[5])
        if "DONE" not in r.stdout.split():
            errs.append(f"{cell}: timing testbench did not finish: {r.stdout[-200:]!r}")
            continue
        for frm, s, to, r_, f_, line in paths:
            for v in (1, 0):
                key = (frm, to, v)
                if key not in got:
                    errs.append(f"{cell}: timing testbench has no result for {frm}={v}")
                    continue
                t, ov = got[key]
                # the output's direction follows the sense; its delay is rise or fall accordingly
                oval = {"-=>": 1 - v, "+=>": v}.get(s)
                if oval is None:
                    oval = int(ov) if ov in "01" else -1
                want = float(r_) if oval == 1 else float(f_)
                n += 1
                if ov != str(oval) or abs(t - want) > 0.0005 + 1e-9:
                    errs.append(f"{cell}: simulated {frm}={v} -> {to}={ov} after {t:.4f} ns; "
                                f"the specify path says {to}={oval} after {want} ns "
                                f"({'with' if pp else 'without'} USE_POWER_PINS)")
    return errs, n


#---- latches: the Liberty's latch group as a reference, and the model simulated --
STEP_NS = 10.0   # time between the input changes of the latch testbenches


class LatchRef:
    """The Liberty's latch group as a state machine: a state (0, 1 or None,
    unknown) and the inputs; the state takes data_in while enable is 1.
    A node is (state, inputs as a tuple in `ins` order)."""

    def __init__(self, lib, cell, outs, ins):
        lat = lib.latch(cell)
        if lat is None:
            raise Fail(f"{cell}: the model has a state but the Liberty has no latch group")
        self.state, self.state_n, self.enable, self.data = lat
        self.ins, self.outs = ins, outs
        self.fns = {}
        for o in outs:
            fn = lib.function(cell, o)
            if fn is None:
                raise Fail(f"{cell}: Liberty has no function for output {o}")
            self.fns[o] = fn
        # every name must be known: a typo in the Liberty is a reason, not a guess
        for bits in itertools.product((0, 1), repeat=len(ins) + 1):
            self.next(bits[0], tuple(bits[1:]))
            for o in outs:
                self.out(bits[0], tuple(bits[1:]), o)

    def env(self, inputs):
        return dict(zip(self.ins, inputs))

    def next(self, q, inputs):
        e = self.env(inputs)
        return lib_eval(self.data, e) if lib_eval(self.enable, e) else q

    def out(self, q, inputs, o):
        if q is None:
            return None
        return lib_eval(self.fns[o], {**self.env(inputs), self.state: q, self.state_n: 1 - q})

    def start(self):
        """The first input vector (in counting order) that enables the latch, and its node."""
        for bits in itertools.product((0, 1), repeat=len(self.ins)):
            if lib_eval(self.enable, self.env(bits)):
                return (self.next(None, bits), bits)
        raise Fail(f"latch enable {self.enable!r} is never 1")

    def moves(self, node):
        """[(pin, new value, next node)] of every single input change."""
        q, inputs = node
        out = []
        for k, p in enumerate(self.ins):
            nb = inputs[:k] + (1 - inputs[k],) + inputs[k + 1:]
            out.append((p, nb[k], (self.next(q, nb), nb)))
        return out

    def route(self, node, want):
        """The shortest list of moves from node to a node for which want(node,
        move) holds, that move last; None if there is none."""
        seen, todo = {node}, [(node, [])]
        while todo:
            nxt = []
            for n, path in todo:
                for mv in self.moves(n):
                    if want(n, mv):
                        return path + [mv]
                    if mv[2] not in seen:
                        seen.add(mv[2])
                        nxt.append((mv[2], path + [mv]))
            todo = nxt
        return None

    def cover(self):
        """(start node, moves) visiting every move from every node the start reaches."""
        start = node = self.start()
        done, walk = set(), []
        while True:
            path = self.route(node, lambda n, mv: (n, mv[0]) not in done)
            if path is None:
                return start, walk
            for mv in path:
                done.add((node, mv[0]))
                walk.append(mv)
                node = mv[2]


def latch_tb(cell, outs, ins, pg, pp, start, steps, probe=None):
    """A testbench: inputs at `start`, then one step every STEP_NS ns; each step
    is ("in", pin, value) or ("notifier",); the outputs are printed just before
    the next step (SAMPLE k pin value).  probe=(k, to): the time from step k to
    the next change of `to` is printed (DELAY k value ns)."""
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"    reg {p};" for p in ins + (pg if pp else [])]
    L += [f"    wire {p};" for p in outs]
    conns = ", ".join(f".{p}({p})" for p in outs + ins + (pg if pp else []))
    L.append(f"    {cell} dut ({conns});")
    L.append("    realtime t0;")
    L.append("    initial begin")
    for p in pg if pp else []:
        L.append(f"        {p} = 1'b{1 if PG_SUPPLY[p] == 'supply1' else 0};")
    L += [f"        {p} = 1'b{v};" for p, v in zip(ins, start)]
    for k, st in enumerate(steps):
        L.append(f"        #{STEP_NS - 1:g};")
        L += [f"        $display(\"SAMPLE {k} {o} %b\", {o});" for o in outs]
        L.append("        #1;")
        if st[0] == "in":
            act = f"{st[1]} = 1'b{st[2]};"
        else:
            # the timing checks' toggle: x becomes 0, 0 becomes 1, 1 becomes 0
            act = "dut.notifier = (dut.notifier === 1'b0) ? 1'b1 : 1'b0;"
        if probe and probe[0] == k:
            L.append(f"        t0 = $realtime; {act}")
            L.append(f"        @({probe[1]}); $display(\"DELAY {k} %b %0.4f\", {probe[1]}, $realtime - t0);")
            L.append(f"        #{STEP_NS - 1:g};")
        else:
            L.append(f"        {act}")
    L.append(f"        #{STEP_NS - 1:g};")
    L += [f"        $display(\"SAMPLE {len(steps)} {o} %b\", {o});" for o in outs]
    L += ["        $display(\"DONE\");", "        $finish;", "    end", "endmodule"]
    return "\n".join(L) + "\n"


def run_tb(cell, vfile, text, name, defs, work):
    """Compile and run a testbench; (stdout lines) or raises Fail."""
    tb = os.path.join(work, f"tb_{cell}_{name}.v")
    with open(tb, "w") as fh:
        fh.write(text)
    vvp = tb[:-2] + ".vvp"
    r = subprocess.run(["iverilog", "-g2005", "-gspecify", *defs, "-o", vvp, vfile, tb],
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise Fail(f"{cell}: the {name} testbench does not compile ({' '.join(defs) or 'no switches'}): "
                   f"{r.stderr.strip()[:200]}")
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
    if "DONE" not in r.stdout.split():
        raise Fail(f"{cell}: the {name} testbench did not finish ({' '.join(defs) or 'no switches'}): "
                   f"{r.stdout[-200:]!r}")
    return r.stdout.splitlines()


def check_latch(cell, vfile, mods, outs, ins, pg, lib, work):
    """The committed model against the Liberty's latch group: every move from
    every state (a walk from the first enabling input vector), then the
    notifier changed with the latch closed and with it open, then the walk
    again from the unknown state; in all four switch combinations.  The
    samples are taken STEP_NS - 1 ns after each step, past every specify delay."""
    errs, n = [], 0
    ref = LatchRef(lib, cell, outs, ins)
    start, walk = ref.cover()
    steps = [("in", p, v) for p, v, _ in walk]
    want = []          # the reference's outputs before each step and after the last
    node = start
    for p, v, nxt in walk:
        want.append(node)
        node = nxt
    regs = mods[cell]["regs"]
    has_notifier = "notifier" in regs
    if not has_notifier:
        errs.append(f"{cell}: the model declares no notifier reg (the timing checks' notifier)")
    else:
        # close the latch, change the notifier; open it, change it; then walk again
        for enabled in (0, 1):
            path = ref.route(node, lambda nd, mv, e=enabled: lib_eval(ref.enable, ref.env(mv[2][1])) == e) or []
            for p, v, nxt in path:
                steps.append(("in", p, v))
                want.append(node)
                node = nxt
            steps.append(("notifier",))
            want.append(node)
            node = (None, node[1])
        for p, v, _ in walk:
            # the same changes from the unknown state: it stays unknown until the latch opens
            steps.append(("in", p, v))
            want.append(node)
            k = ins.index(p)
            nb = node[1][:k] + (v,) + node[1][k + 1:]
            node = (ref.next(node[0], nb), nb)
    want.append(node)
    longest = max([float(x) for pth in mods[cell]["paths"] for x in pth[3:5]] or [0.0])
    if longest >= STEP_NS - 1:
        return errs + [f"{cell}: a specify delay of {longest} ns is not shorter than the testbench's "
                       f"sampling time ({STEP_NS - 1:g} ns)"], n
    for pp, fu in itertools.product((False, True), repeat=2):
        defs = (["-DUSE_POWER_PINS"] if pp else []) + (["-DFUNCTIONAL"] if fu else [])
        name = "latch_" + ("pp" if pp else "nopp") + ("_func" if fu else "")
        try:
            lines = run_tb(cell, vfile, latch_tb(cell, outs, ins, pg, pp, start[1], steps), name, defs, work)
        except Fail as e:
            errs.append(str(e))
            continue
        got = {}
        for line in lines:
            w = line.split()
            if w[:1] == ["SAMPLE"] and len(w) == 4:
                got[(int(w[1]), w[2])] = w[3].lower()
        bad = 0
        for k, nd in enumerate(want):
            for o in outs:
                n += 1
                exp = ref.out(nd[0], nd[1], o)
                exp = "x" if exp is None else str(exp)
                g = got.get((k, o))
                if g != exp and bad < 3:
                    what = "the start" if k == 0 else (
                        "the notifier's change" if steps[k - 1][0] == "notifier" else f"{steps[k - 1][1]}={steps[k - 1][2]}")
                    at = " ".join(f"{p}={v}" for p, v in zip(ins, nd[1]))
                    errs.append(f"{cell}: step {k} (after {what}; {at}): the model gives {o}={g}, the Liberty's "
                                f"latch (enable {ref.enable!r}, data_in {ref.data!r}) gives {o}={exp} "
                                f"({' '.join(defs) or 'no switches'})")
                if g != exp:
                    bad += 1
        if bad > 3:
            errs.append(f"{cell}: {bad - 3} more steps differ ({' '.join(defs) or 'no switches'})")
    return errs, n


def latch_delays(cell, vfile, outs, ins, pg, paths, lib, work):
    """Each specify path of a latch, simulated: a move of its input that
    changes the output, found on the Liberty's latch group (an edge path: that
    edge), reached from the start; the output moves after the path's delay."""
    errs, n = [], 0
    ref = LatchRef(lib, cell, outs, ins)
    start = ref.start()
    for frm, s, to, r_, f_, _ in paths:
        w = s.split()
        edge = {"posedge": 1, "negedge": 0}.get(w[0]) if len(w) == 3 else None
        for v in (1, 0):
            def want(nd, mv):
                if mv[0] != frm or (edge is not None and mv[1] != edge):
                    return False
                a, b = ref.out(nd[0], nd[1], to), ref.out(mv[2][0], mv[2][1], to)
                return a is not None and a == 1 - v and b == v
            route = ref.route(start, want)
            if route is None:
                errs.append(f"{cell}: no move of {frm} makes {to} go to {v} (the Liberty's latch group)")
                continue
            steps = [("in", p, x) for p, x, _ in route]
            # the path's own rule for the output's value after the move
            last = route[-1][2][1]
            env = dict(zip(ins, last))
            oval = {"+=>": env[frm], "-=>": 1 - env[frm]}.get(s)
            if edge is not None:
                oval = env.get(w[2], -1) if w[1] == "+:" else 1 - env.get(w[2], 2)
            if oval is None:
                oval = v
            want_t = float(r_) if oval == 1 else float(f_)
            for pp in (False, True):
                defs = ["-DUSE_POWER_PINS"] if pp else []
                name = f"delay_{frm}_{to}_{v}_{'pp' if pp else 'nopp'}"
                try:
                    lines = run_tb(cell, vfile, latch_tb(cell, outs, ins, pg, pp, start[1], steps,
                                                         probe=(len(steps) - 1, to)), name, defs, work)
                except Fail as e:
                    errs.append(str(e))
                    continue
                res = [ln.split() for ln in lines if ln.startswith("DELAY ")]
                if len(res) != 1 or len(res[0]) != 4:
                    errs.append(f"{cell}: timing testbench has no result for {frm}={last[ins.index(frm)]}")
                    continue
                ov, t = res[0][2], float(res[0][3])
                n += 1
                if ov != str(oval) or abs(t - want_t) > 0.0005 + 1e-9:
                    errs.append(f"{cell}: simulated {frm}={last[ins.index(frm)]} -> {to}={ov} after {t:.4f} ns; "
                                f"the specify path {frm}->{to} ({sense_name(s)}) says {to}={oval} after {want_t} ns "
                                f"({'with' if pp else 'without'} USE_POWER_PINS)")
    return errs, n


def cmd_check(args):
    errs = []
    try:
        N, slew, load, pg_pins = load_setup(args.numbers)
        lib = Liberty(args.liberty)
    except Fail as e:
        print(f"  {e}")
        print(f"verilog-check: FAIL {e}")
        return 1
    work = tempfile.mkdtemp(prefix="verilog-check.", dir=args.work)
    narcs = ncomp = ndel = nseq = 0
    committed = []
    for cell in args.cells:
        try:
            outs, ins, pg = cell_ports(args.cells_dir, cell, pg_pins)
            vfile = os.path.join(args.cells_dir, cell, cell + ".v")
            committed.append(vfile)
            errs += same_text(vfile, os.path.join(args.regen, cell + ".v"), cell)
            mods = parse_verilog(vfile)
            errs += check_ports(cell, mods, outs, ins, pg, vfile)
            if set(mods) != {cell}:
                errs.append(f"{cell}: {vfile} holds modules {sorted(mods)}, not just {cell}")
            if outs or ins:
                e, k = check_specify(cell, mods, lib, slew, load, vfile)
                errs += e
                narcs += k
                if lib.latch(cell) is not None or mods[cell]["regs"] or mods[cell]["behav"]:
                    e, k = check_latch(cell, vfile, mods, outs, ins, pg, lib, work)
                    errs += e
                    nseq += k
                    e, k = latch_delays(cell, vfile, outs, ins, pg, mods[cell]["paths"], lib, work)
                else:
                    errs += check_function(cell, outs, ins, lib, mods[cell]["prims"])
                    e, k = iverilog_delays(cell, vfile, outs, ins, pg, mods[cell]["paths"], mods[cell]["prims"], work)
                errs += e
                ndel += k
            elif mods.get(cell, {}).get("paths"):
                errs.append(f"{cell}: a cell without logic has specify paths")
        except Fail as e:
            errs.append(str(e))
    try:
        errs += same_text(args.merged, args.regen_merged, "merged library")
        mods = parse_verilog(args.merged)
        if list(mods) != list(args.cells):
            errs.append(f"{args.merged}: modules {list(mods)}, the library's cells are {list(args.cells)}")
        for cell in args.cells:
            if cell in mods and cell in MODELS:
                e, _ = check_specify(cell, mods, lib, slew, load, args.merged)
                errs += e
        committed.append(args.merged)
    except Fail as e:
        errs.append(str(e))
    e, ncomp = iverilog_compile([f for f in committed if os.path.isfile(f)], work)
    errs += e
    nyos = 0
    if os.path.isfile(args.merged):
        e, nyos = yosys_read(args.merged)
        errs += e
    shutil.rmtree(work, ignore_errors=True)
    for line in errs:
        print(f"  {line}")
    stated = f"{len(args.cells)} cells, {narcs} arcs against {lib.name} at {slew:g} ns / {load:g} pF"
    if errs:
        print(f"verilog-check: FAIL {len(errs)} problems; {stated}")
        return 1
    print(f"verilog-check: PASS {stated}; committed = regenerated; "
          f"{ncomp} iverilog compiles (4 switch sets per file); {nyos} yosys reads of the merged file; "
          f"{ndel} simulated delays equal their specify; {nseq} latch samples follow the Liberty's latch group")
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("gen", "check"):
        p = sub.add_parser(name)
        p.add_argument("--liberty", required=True, help="the typical-corner Liberty")
        p.add_argument("--cells-dir", required=True, help="folder of cells/<cell>/<cell>.cdl (and .v)")
        p.add_argument("--numbers", default=None, help="the numbers file (default tech/vaskel.tcl)")
        p.add_argument("cells", nargs="+")
    g = sub.choices["gen"]
    g.add_argument("--out", required=True, help="folder for <cell>.v")
    g.add_argument("--merged", required=True, help="the merged library file to write")
    c = sub.choices["check"]
    c.add_argument("--regen", required=True, help="folder of the regenerated <cell>.v")
    c.add_argument("--regen-merged", required=True)
    c.add_argument("--merged", required=True, help="the committed merged library file")
    c.add_argument("--work", default=None, help="folder for the testbenches")
    args = ap.parse_args(argv)
    if args.cmd == "check" and args.work:
        os.makedirs(args.work, exist_ok=True)
    return cmd_gen(args) if args.cmd == "gen" else cmd_check(args)


if __name__ == "__main__":
    sys.exit(main())
