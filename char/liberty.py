"""char/liberty.py -- a strict reader of Liberty text, a writer's helpers, and
the figure-by-figure comparison of two Liberty files.

What it is:
  parse(text) -> Group      the whole file as a tree; any line it cannot place
                            in the grammar (group, simple attribute, complex
                            attribute) raises LibertyError with its line number
  compare(ref, got, ...)    every difference between a regenerated file (ref)
                            and a committed one (got): a missing or extra group
                            or attribute, a changed word, a number past the
                            tolerance.  Returns a list of strings; empty = equal.
  table(lib, cell, pin, related, kind)  one NLDM table as (index_1, index_2, values)
What it is not: a Liberty semantic checker (OpenSTA is one), nor a gate; the
gate is char/lib_check.py.
"""
import re


class LibertyError(ValueError):
    pass


class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = []      # (name, value string, line)
        self.complex = []    # (name, [values], line)
        self.groups = []

    def attr(self, name):
        v = [a[1] for a in self.attrs if a[0] == name]
        return v[0] if v else None

    def sub(self, kind, *args):
        return [g for g in self.groups if g.kind == kind and (not args or tuple(g.args) == args)]

    def key(self):
        """How this group is told from its siblings of the same kind."""
        k = [self.kind, ",".join(self.args)]
        for a in ("when", "related_pin", "related_pg_pin"):
            v = self.attr(a)
            if v is not None:
                k.append(f"{a}={v}")
        return "/".join(k)


_TOKEN = re.compile(r'''
    (?P<ws>[ \t\r]+) | (?P<nl>\n) | (?P<cont>\\[ \t]*\n) |
    (?P<comment>/\*.*?\*/) |
    (?P<str>"(?:[^"\\\n]|\\.)*") |
    (?P<word>[A-Za-z0-9_.+\-!\[\]$/<>'&|^*]+) |
    (?P<punct>[(){};:,])
''', re.S | re.X)


def _tokens(text):
    pos, line, out = 0, 1, []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        kind = m.lastgroup
        val = m.group(kind)
        if kind in ("word", "str", "punct"):
            out.append((kind, val, line))
        line += val.count("\n")
        pos = m.end()
    return out


def _unq(tok):
    k, v, _ = tok
    return v[1:-1] if k == "str" else v


def parse(text):
    toks = _tokens(text)
    i = 0

    def expect(val):
        nonlocal i
        if i >= len(toks) or toks[i][1] != val or toks[i][0] != "punct":
            ln = toks[i][2] if i < len(toks) else "end"
            got = toks[i][1] if i < len(toks) else "end of file"
            raise LibertyError(f"line {ln}: expected {val!r}, found {got!r}")
        i += 1

    def statement(parent):
        nonlocal i
        k, name, line = toks[i]
        if k != "word":
            raise LibertyError(f"line {line}: unexpected {name!r}")
        i += 1
        if i >= len(toks):
            raise LibertyError(f"line {line}: statement {name!r} cut off")
        if toks[i][1] == ":" and toks[i][0] == "punct":
            i += 1
            vals = []
            while i < len(toks) and not (toks[i][0] == "punct" and toks[i][1] in ";}"):
                if toks[i][0] == "punct" and toks[i][1] in "(){:,":
                    raise LibertyError(f"line {toks[i][2]}: unexpected {toks[i][1]!r} in {name}")
                vals.append(_unq(toks[i]))
                i += 1
            if len(vals) != 1:
                raise LibertyError(f"line {line}: attribute {name} has {len(vals)} values")
            expect(";")
            parent.attrs.append((name, vals[0], line))
            return
        expect("(")
        args = []
        while True:
            if i >= len(toks):
                raise LibertyError(f"line {line}: {name}( never closed")
            t = toks[i]
            if t[0] == "punct" and t[1] == ")":
                i += 1
                break
            if t[0] == "punct" and t[1] == ",":
                i += 1
                continue
            if t[0] == "punct":
                raise LibertyError(f"line {t[2]}: unexpected {t[1]!r} in {name}(...)")
            args.append(_unq(t))
            i += 1
        if i < len(toks) and toks[i][0] == "punct" and toks[i][1] == "{":
            i += 1
            g = Group(name, args, line)
            while True:
                if i >= len(toks):
                    raise LibertyError(f"line {line}: group {name} never closed")
                if toks[i][0] == "punct" and toks[i][1] == "}":
                    i += 1
                    break
                statement(g)
            if parent is not None:
                parent.groups.append(g)
            return g
        expect(";")
        parent.complex.append((name, args, line))

    if not toks:
        raise LibertyError("empty file")
    top = statement(None) if toks else None
    if not isinstance(top, Group) or top.kind != "library":
        raise LibertyError("the file is not one library group")
    if i != len(toks):
        raise LibertyError(f"line {toks[i][2]}: text after the library group")
    return top


def parse_file(path):
    with open(path) as f:
        return parse(f.read())


#---- numbers ---------------------------------------------------------------------
_NUM = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def numbers_of(s):
    """The numbers of a value string ("0.1, 0.2"), or None if it is a word."""
    parts = [p.strip() for p in s.split(",")]
    if parts and all(_NUM.match(p) for p in parts):
        return [float(p) for p in parts]
    return None


def time_unit_s(lib):
    u = lib.attr("time_unit")
    m = re.match(r"^1(ns|ps|us)$", u or "")
    if not m:
        raise LibertyError(f"time_unit {u!r} not read")
    return {"ns": 1e-9, "ps": 1e-12, "us": 1e-6}[m.group(1)]


TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def table(lib, cell, pin, related, kind):
    """(index_1, index_2, values rows) of one timing or internal_power table."""
    c = lib.sub("cell", cell)
    if len(c) != 1:
        raise LibertyError(f"cell {cell}: {len(c)} groups")
    p = c[0].sub("pin", pin)
    if len(p) != 1:
        raise LibertyError(f"cell {cell} pin {pin}: {len(p)} groups")
    parent = "timing" if kind in TIME_TABLES else "internal_power"
    hits = [g for g in p[0].sub(parent) if g.attr("related_pin") == related]
    if len(hits) != 1:
        raise LibertyError(f"{cell}/{pin}: {len(hits)} {parent} groups related to {related}")
    t = hits[0].sub(kind)
    if len(t) != 1:
        raise LibertyError(f"{cell}/{pin}: {len(t)} {kind} tables")
    t = t[0]
    cx = {n: v for n, v, _ in t.complex}
    tmpl = lib.sub("power_lut_template" if parent == "internal_power" else "lu_table_template", *t.args)
    idx = {}
    for n in ("index_1", "index_2"):
        src = cx.get(n) or ({m: v for m, v, _ in tmpl[0].complex}.get(n) if tmpl else None)
        if src is None:
            raise LibertyError(f"{cell}/{pin} {kind}: no {n}")
        idx[n] = numbers_of(",".join(src))
    rows = [numbers_of(r) for r in cx.get("values", [])]
    if not rows or any(r is None or len(r) != len(idx["index_2"]) for r in rows) \
            or len(rows) != len(idx["index_1"]):
        raise LibertyError(f"{cell}/{pin} {kind}: values do not fit the indices")
    return idx["index_1"], idx["index_2"], rows


def table_1d(group, kind, lib):
    """(index_1, values) of a table of one variable (an input pin's own
    internal energy) in `group` (its internal_power group), its index its own
    or its template's."""
    t = group.sub(kind)
    if len(t) != 1:
        raise LibertyError(f"{len(t)} {kind} tables in {group.kind}")
    t = t[0]
    cx = {n: v for n, v, _ in t.complex}
    tmpl = lib.sub("power_lut_template", *t.args)
    if len(tmpl) != 1:
        raise LibertyError(f"{kind}: template {t.args} not in the library")
    if tmpl[0].attr("variable_2") is not None or "index_2" in cx:
        raise LibertyError(f"{kind}: not a table of one variable")
    src = cx.get("index_1") or {m: v for m, v, _ in tmpl[0].complex}.get("index_1")
    if src is None:
        raise LibertyError(f"{kind}: no index_1")
    idx = numbers_of(",".join(src))
    vals = numbers_of(",".join(cx.get("values", [])))
    if idx is None or vals is None or len(vals) != len(idx):
        raise LibertyError(f"{kind}: values do not fit the index")
    return idx, vals


def energy_unit_j(lib):
    """Joules of one unit of an internal energy table: capacitive_load_unit times
    voltage_unit squared."""
    cl = [v for n, v, _ in lib.complex if n == "capacitive_load_unit"]
    vu = lib.attr("voltage_unit")
    m = re.match(r"^1(m?V)$", vu or "")
    if len(cl) != 1 or len(cl[0]) != 2 or not m:
        raise LibertyError(f"capacitive_load_unit {cl} or voltage_unit {vu!r} not read")
    scale = {"pf": 1e-12, "ff": 1e-15}.get(cl[0][1].lower())
    if scale is None or numbers_of(cl[0][0]) is None:
        raise LibertyError(f"capacitive_load_unit {cl[0]} not read")
    return numbers_of(cl[0][0])[0] * scale * {"V": 1.0, "mV": 1e-3}[m.group(1)] ** 2


def interpolate(index_1, index_2, rows, x1, x2):
    """Value of a 2-D table at (x1, x2), bilinear between the grid points around
    it, as OpenSTA's table model does inside a table (x1 along index_1, the
    rows; x2 along index_2, the columns).  A point outside the indices raises:
    the gate compares only inside them."""
    def cell(idx, x, what):
        if len(idx) < 2 or any(b <= a for a, b in zip(idx, idx[1:])):
            raise LibertyError(f"{what} {idx} is not increasing")
        if not idx[0] - 1e-12 <= x <= idx[-1] + 1e-12:
            raise LibertyError(f"{x:g} lies outside {what} {idx}")
        k = max(0, min(len(idx) - 2, sum(1 for v in idx if v <= x) - 1))
        return k, (x - idx[k]) / (idx[k + 1] - idx[k])
    i, u = cell(index_1, x1, "index_1")
    j, v = cell(index_2, x2, "index_2")
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


#---- templates and indices against the numbers ------------------------------------------
# every table kind the writer may write, with the template kind and the role
# (char template_<role> in the numbers) its template must have; constraint
# tables are for the sequential cells to come
TABLE_ROLE = {"cell_rise": ("lu_table_template", "delay"), "cell_fall": ("lu_table_template", "delay"),
              "rise_transition": ("lu_table_template", "delay"), "fall_transition": ("lu_table_template", "delay"),
              "rise_power": ("power_lut_template", "energy"), "fall_power": ("power_lut_template", "energy"),
              "rise_constraint": ("lu_table_template", "constraint"),
              "fall_constraint": ("lu_table_template", "constraint")}
TEMPLATE_KINDS = ("lu_table_template", "power_lut_template")


def table_role(kind, pin_direction):
    """(template kind, role) of a table: an energy table on an input pin is
    the pin's own energy (role energy_pin, one variable), on an output pin an
    arc's (role energy)."""
    tkind, role = TABLE_ROLE[kind]
    if role == "energy" and pin_direction == "input":
        role = "energy_pin"
    return tkind, role


def check_tables(lib, roles, variable_index):
    """Every template's variables and indices, and every table's own indices,
    against the numbers: `roles` {role: [variable_1, variable_2]} (char
    template_<role>), `variable_index` {variable: [index values]} (char
    variable_index and the index it names).  Returns one string per miss,
    each naming the template or the table; empty = all agree."""
    out = []

    def same(a, b):
        return a is not None and len(a) == len(b) and all(abs(x - y) <= 1e-9 * max(1.0, abs(y))
                                                          for x, y in zip(a, b))

    def idx_of(g):
        return {n: numbers_of(",".join(v)) for n, v, _ in g.complex if n.startswith("index_")}

    templates = {}
    for kind in TEMPLATE_KINDS:
        for g in lib.sub(kind):
            name = ",".join(g.args)
            templates[(kind, name)] = g
            variables = [g.attr(f"variable_{k}") for k in (1, 2, 3) if g.attr(f"variable_{k}") is not None]
            idx = idx_of(g)
            if sorted(idx) != [f"index_{k + 1}" for k in range(len(variables))]:
                out.append(f"template {name} ({kind}): variables {variables}, indices {sorted(idx)}")
                continue
            for k, v in enumerate(variables, 1):
                if v not in variable_index:
                    out.append(f"template {name} ({kind}): variable_{k} {v} is no variable of char variable_index")
                elif not same(idx[f"index_{k}"], variable_index[v]):
                    out.append(f"template {name} ({kind}): index_{k} {idx[f'index_{k}']} is not the index of "
                               f"its variable_{k} {v}, {variable_index[v]}")

    def walk(g, where, pin_dir=None):
        for s in g.groups:
            here = f"{where}/{s.kind}({','.join(s.args)})" +                 (f"[{s.attr('related_pin')}]" if s.attr("related_pin") else "")
            if s.kind in TEMPLATE_KINDS and g is lib:
                continue
            has_values = any(n == "values" for n, _, _ in s.complex)
            if s.kind in TABLE_ROLE:
                tkind, role = table_role(s.kind, pin_dir)
                name = ",".join(s.args)
                tg = templates.get((tkind, name))
                want = roles.get(role)
                if tg is None:
                    out.append(f"table {s.kind} of {here}: template {name} ({tkind}) not in the file")
                    continue
                variables = [tg.attr(f"variable_{k}") for k in (1, 2, 3) if tg.attr(f"variable_{k}") is not None]
                if want is None:
                    out.append(f"table {s.kind} of {here}: no char template_{role} in the numbers")
                    continue
                if variables != want:
                    out.append(f"template {name} ({tkind}) of table {s.kind} of {here}: variables {variables}, "
                               f"the numbers' char template_{role} says {want}")
                    continue
                own = idx_of(s)
                for k, v in enumerate(variables, 1):
                    n = f"index_{k}"
                    if n in own and not same(own[n], variable_index.get(v, [])):
                        out.append(f"table {s.kind} of {here}: its own {n} {own[n]} is not the index of "
                                   f"template {name}'s variable_{k} {v}, {variable_index.get(v)}")
                extra = sorted(n for n in own if int(n.split("_")[1]) > len(variables))
                if extra:
                    out.append(f"table {s.kind} of {here}: {extra} beyond its template's variables")
            elif has_values:
                out.append(f"table {s.kind} of {here}: a table kind lib-check does not know")
            walk(s, here, s.attr("direction") if s.kind == "pin" else pin_dir)

    walk(lib, f"library({','.join(lib.args)})")
    return out


#---- comparison ---------------------------------------------------------------------
def compare(ref, got, rel, abs_time_s, where=""):
    """Differences of `got` (committed) from `ref` (regenerated).  A number
    passes when |got - ref| <= rel * |ref|, or, for a time figure (the values
    and indices of cell_rise, cell_fall, rise_transition, fall_transition),
    when |got - ref| <= abs_time_s (index_2, a load, is not a time)."""
    tu = time_unit_s(ref)
    if time_unit_s(got) != tu:
        return [f"{where}time_unit differs"]
    abs_u = abs_time_s / tu
    out = []

    def num_ok(r, g, is_time):
        d = abs(g - r)
        return d <= rel * abs(r) or (is_time and d <= abs_u)

    def walk(a, b, path, is_time):
        here = f"{path}{a.kind}({','.join(a.args)})"
        # simple attributes
        an = [x[0] for x in a.attrs]
        bn = [x[0] for x in b.attrs]
        for n in sorted(set(an) | set(bn)):
            if an.count(n) != bn.count(n):
                out.append(f"{here}: attribute {n} {an.count(n)} times regenerated, {bn.count(n)} committed")
                continue
            for (_, va, _), (_, vb, lb) in zip([x for x in a.attrs if x[0] == n],
                                                [x for x in b.attrs if x[0] == n]):
                cmp_value(here, n, va, vb, lb, is_time)
        # complex attributes
        an = [x[0] for x in a.complex]
        bn = [x[0] for x in b.complex]
        for n in sorted(set(an) | set(bn)):
            if an.count(n) != bn.count(n):
                out.append(f"{here}: {n}(...) {an.count(n)} times regenerated, {bn.count(n)} committed")
                continue
            for (_, va, _), (_, vb, lb) in zip([x for x in a.complex if x[0] == n],
                                                [x for x in b.complex if x[0] == n]):
                if len(va) != len(vb):
                    out.append(f"{here}: {n}(...) has {len(vb)} items committed, {len(va)} regenerated (line {lb})")
                    continue
                for k, (xa, xb) in enumerate(zip(va, vb)):
                    # in a time table the values and index_1 (input transition) are times; index_2 is a load
                    cmp_value(here, f"{n}[{k}]", xa, xb, lb, is_time and n in ("values", "index_1"))
        # groups
        ka = {}
        for g in a.groups:
            ka.setdefault(g.key(), []).append(g)
        kb = {}
        for g in b.groups:
            kb.setdefault(g.key(), []).append(g)
        for k in sorted(set(ka) | set(kb)):
            la, lb_ = ka.get(k, []), kb.get(k, [])
            if len(la) != len(lb_):
                out.append(f"{here}: group {k} {len(la)} times regenerated, {len(lb_)} committed")
                continue
            for ga, gb in zip(la, lb_):
                walk(ga, gb, here + "/", is_time or ga.kind in TIME_TABLES)

    def cmp_value(here, n, va, vb, lb, is_time):
        na, nb = numbers_of(va), numbers_of(vb)
        if na is None or nb is None:
            if va != vb:
                out.append(f"{here}: {n} is {vb!r} committed (line {lb}), {va!r} regenerated")
            return
        if len(na) != len(nb):
            out.append(f"{here}: {n} has {len(nb)} numbers committed (line {lb}), {len(na)} regenerated")
            return
        for k, (x, y) in enumerate(zip(na, nb)):
            if not num_ok(x, y, is_time):
                d = y - x
                out.append(f"{here}: {n}#{k} committed {y:.6g} (line {lb}), regenerated {x:.6g}: "
                           f"off by {d:+.4g} ({(d / x * 100) if x else float('inf'):+.3g} %)")

    if ref.args != got.args:
        out.append(f"{where}library name {got.args} committed, {ref.args} regenerated")
    walk(ref, got, where, False)
    return out


#---- writing --------------------------------------------------------------------------
def fmt(x):
    """Numbers as the writer prints them: 7 significant digits, no exponent
    where it can be helped, so a diff reads."""
    if x == 0:
        return "0"
    s = f"{x:.7g}"
    if "e" in s:
        s = f"{x:.6e}"
    return s


class Writer:
    def __init__(self):
        self.lines, self.depth = [], 0

    def open(self, kind, *args):
        self.lines.append("  " * self.depth + f"{kind} ({', '.join(args)}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.lines.append("  " * self.depth + "}")

    def attr(self, name, value, quote=False):
        v = f'"{value}"' if quote else (fmt(value) if isinstance(value, (int, float)) else value)
        self.lines.append("  " * self.depth + f"{name} : {v} ;")

    def cx(self, name, *vals):
        self.lines.append("  " * self.depth + f"{name} ({', '.join(vals)}) ;")

    def comment(self, text):
        self.lines.append("  " * self.depth + f"/* {text} */")

    def text(self):
        return "\n".join(self.lines) + "\n"
