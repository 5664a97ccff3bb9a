"""flow/unmet.py -- the unmet list: what the specification asks for and the tree lacks.

What it is: the one list of the specification's section 6, printed on every
run, one row a line ("unmet: <what> (specification, section ...)") and a last
line "unmet: N rows".  Its rows come from
  - the cell tables of the specification's section 2 (parsed, so a new cell
    row there is a new row here): a cell with no file at all is "not built";
    a cell with some is checked view by view (section 3: Magic script, .mag,
    GDS in the build folder, LEF, CDL, Verilog, datasheet, and its cell group
    in the Liberty file of each corner that section 3 names);
  - the flops and latches of releases 1 and 2 (a function naming a latch or a
    flip-flop), whose setup and hold arcs must be in the Liberty at each corner;
  - any cell whose function is reduced-swing, whose stated swing must be met
    (its report build/sim/<cell>.swing.txt, line "swing: PASS");
  - the fixed rows of flow/unmet_rows.txt, each printed while its rule, which
    looks at the file that would hold the figure, at the test results of this
    run (--tests), at CI's measured wall time (--ci-seconds, --ci-cores) or at
    the numbers, is not met;
  - every line of build/unmet/*.txt, written by other steps at run time
    (tests marked unmet write build/unmet/tests.txt).
What it is not: a gate.  It exits 0 whatever the rows; it exits 2 when the
specification cannot be found or parsed (no cell table in section 2, a table
row it cannot read, no corner in section 3) or a fixed row is garbled.

usage: python3 flow/unmet.py [--root REPO] [--build B] [--spec FILE] [--rows FILE]
                             [--tests JUNIT_XML] [--ci-seconds S --ci-cores N]
--tests is the JUnit file that tests/run.py has pytest write in the same run;
without it no fault row can clear.  --ci-seconds and --ci-cores are the wall
time and core count of the CI run so far (tests/run.py passes them under
.ci/run); without them the row of CI's time stays.
The specification is --spec, else $VASKEL_SHARED/specification.md, else
<root>/../shared/specification.md (CI clones the repository next to shared/).
"""
import argparse
import glob
import json
import os
import re
import sys
import xml.etree.ElementTree as ET

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import vnumbers  # noqa: E402


class SpecError(Exception):
    """The list cannot be made: the run fails."""


def cite(where):
    return f"(specification, {where})"


#---- the specification ---------------------------------------------------------
def sections(text):
    """{number: text} of the '## N. title' sections."""
    out = {}
    parts = re.split(r"^## (\d+)\.[^\n]*\n", text, flags=re.M)
    for i in range(1, len(parts) - 1, 2):
        out[parts[i]] = parts[i + 1]
    return out


def parse_cells(sec2):
    """[(cell, function, release label or None)] from section 2's tables, in order."""
    cells = []
    label = None
    header = sep = False
    for n, line in enumerate(sec2.splitlines(), 1):
        s = line.strip()
        m = re.match(r"^\*\*(Release \d+)\b", s)
        if m:
            label = m.group(1).lower()
        if not s.startswith("|"):
            header = sep = False
            continue
        cols = [c.strip() for c in s.strip("|").split("|")]
        if not header:
            if len(cols) != 2 or cols[0].lower() != "cell":
                raise SpecError(f"section 2, table line {n}: header is not '| cell | function |': {s}")
            header = True
            continue
        if not sep:
            if not all(re.fullmatch(r":?-{3,}:?", c) for c in cols):
                raise SpecError(f"section 2, table line {n}: no separator under the header: {s}")
            sep = True
            continue
        if len(cols) != 2:
            raise SpecError(f"section 2, table line {n}: not two columns: {s}")
        names = re.findall(r"`(vaskel_\w+)`", cols[0])
        rest = re.sub(r"`vaskel_\w+`", "", cols[0])
        if not names or not re.fullmatch(r"[\s,]*(and[\s,]*)?", rest):
            raise SpecError(f"section 2, table line {n}: cannot read the cell names: {s}")
        for c in names:
            cells.append((c, cols[1], label))
    if not cells:
        raise SpecError("section 2 holds no cell table")
    return cells


def parse_corners(sec3):
    """[(process, temp, vdd)] of section 3's Liberty corners, e.g. '(tt, 25 C, 1.80 V)'."""
    out = [(p, float(t), float(v)) for p, t, v in
           re.findall(r"\((\w+),\s*(-?\d+(?:\.\d+)?)\s*C,\s*(\d+(?:\.\d+)?)\s*V\)", sec3)]
    if not out:
        raise SpecError("section 3 names no Liberty corner like '(tt, 25 C, 1.80 V)'")
    return out


def read_spec(path):
    if not os.path.isfile(path):
        raise SpecError(f"no specification at {path}")
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except (OSError, UnicodeDecodeError) as e:
        raise SpecError(f"cannot read the specification {path}: {e}")
    secs = sections(text)
    for k in ("2", "3"):
        if k not in secs:
            raise SpecError(f"the specification {path} has no section {k}")
    return parse_cells(secs["2"]), parse_corners(secs["3"])


#---- the tree ------------------------------------------------------------------
def nonempty(path):
    return os.path.isfile(path) and os.path.getsize(path) > 0


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as f:
            return f.read()
    except OSError:
        return None


def liberty_cells(path):
    """{cell: text of its group} of a Liberty file; {} if there is none."""
    text = read(path)
    if text is None:
        return {}
    marks = [(m.start(), m.group(1)) for m in
             re.finditer(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', text, flags=re.M)]
    out = {}
    for i, (pos, name) in enumerate(marks):
        end = marks[i + 1][0] if i + 1 < len(marks) else len(text)
        out[name] = text[pos:end]
    return out


class Tree:
    def __init__(self, root, build, N, tests=None, ci=None):
        self.root, self.build, self.N = root, build, N
        self.tests = tests      # path of this run's JUnit results, or None
        self.ci = ci            # (wall seconds, cores) of this CI run, or None
        self._faults = None
        self.corners = {}
        for k in N.l("corners"):
            self.corners[k] = dict(process=N.s(f"corner.{k}.process"), temp=N.f(f"corner.{k}.temp"),
                                   vdd=N.f(f"corner.{k}.vdd"), lib=N.s(f"corner.{k}.lib"))
        self._libs = {}

    def p(self, rel):
        if rel.startswith("$B/"):
            return os.path.join(self.build, rel[3:])
        return os.path.join(self.root, rel)

    def fault_results(self):
        """{fault: [(test, passed)]} of this run's tests; {} without --tests."""
        if self._faults is None:
            self._faults = junit_faults(self.tests) if self.tests else {}
        return self._faults

    def lib_path(self, k):
        return self.p(f"lib/{self.corners[k]['lib']}.lib")

    def lib(self, k):
        if k not in self._libs:
            self._libs[k] = liberty_cells(self.lib_path(k))
        return self._libs[k]

    def corner_for(self, proc, temp, vdd):
        for k, c in self.corners.items():
            if c["process"] == proc and c["temp"] == temp and abs(c["vdd"] - vdd) < 1e-9:
                return k
        return None


VIEWS = [  # (name, path; {c} the cell), as section 3 lists them
    ("Magic script", "cells/{c}/{c}.tcl"),
    (".mag", "cells/{c}/{c}.mag"),
    ("GDS, built", "$B/cells/{c}.gds"),
    ("LEF", "cells/{c}/{c}.lef"),
    ("CDL", "cells/{c}/{c}.cdl"),
    ("Verilog", "cells/{c}/{c}.v"),
    ("datasheet", "cells/{c}/datasheet.md"),
]


def fmt_corner(proc, temp, vdd):
    return f"{proc}, {temp:g} C, {vdd:.2f} V"


def cell_rows(tree, cells, corners):
    rows = []
    spec_corners = [(c, tree.corner_for(*c)) for c in corners]
    for c, k in spec_corners:
        if k is None:
            rows.append(f"corner ({fmt_corner(*c)}) is not a corner of the numbers, so nothing is characterised at it {cite('section 3')}")
    for cell, func, label in cells:
        where = "section 2" + (f", {label}" if label else "")
        missing = []
        for view, pat in VIEWS:
            path = tree.p(pat.format(c=cell))
            if not nonempty(path):
                missing.append((view, pat.format(c=cell).replace("$B", "build")))
        for c, k in spec_corners:
            view = f"Liberty at {c[0]} ({fmt_corner(*c)})"
            if k is None or cell not in tree.lib(k):
                where_lib = f"lib/{tree.corners[k]['lib']}.lib" if k else "no Liberty file"
                missing.append((view, where_lib))
        if len(missing) == len(VIEWS) + len(spec_corners):
            rows.append(f"{cell} ({func}) not built {cite(where)}")
            continue
        for view, path in missing:
            rows.append(f"{cell}: view {view} missing ({path}) {cite('section 3')}")
    return rows


def seq_rows(tree, cells, corners):
    """Setup and hold arcs of the flops and latches of releases 1 and 2."""
    rows = []
    for cell, func, label in cells:
        if label not in ("release 1", "release 2"):
            continue
        if not re.search(r"\blatch\b|flip-flop", func, flags=re.I):
            continue
        lacking = []
        for c in corners:
            k = tree.corner_for(*c)
            group = tree.lib(k).get(cell, "") if k else ""
            has = all(re.search(rf'timing_type\s*:\s*"?{t}_(rising|falling)', group) for t in ("setup", "hold"))
            if not has:
                lacking.append(c[0])
        if lacking:
            rows.append(f"{cell}: setup and hold arcs, found by bisection in ngspice, in the Liberty at "
                        + " and ".join(lacking) + f" {cite('section 2, release 2')}")
    return rows


def swing_rows(tree, cells):
    rows = []
    for cell, func, label in cells:
        if re.search(r"reduced[- ]swing", func, flags=re.I):
            rep = tree.p(f"$B/sim/{cell}.swing.txt")
            if not re.search(r"^swing: PASS", read(rep) or "", flags=re.M):
                rows.append(f"{cell}: the reduced-swing cell's stated swing reached (build/sim/{cell}.swing.txt) {cite('section 4, item 3')}")
    return rows


#---- the fixed rows ------------------------------------------------------------
def subst(text, N):
    def one(m):
        v = N.l(m.group(1))
        return " to ".join(v) if len(v) == 2 else N.s(m.group(1))
    return re.sub(r"\{([\w.]+)\}", one, text)


def rule_met(tree, rule, lineno):
    parts = rule.split(None, 2 if rule.startswith("grep ") else 1)
    kind = parts[0]
    if kind == "grep" and len(parts) == 3:
        rx = re.compile(parts[2], flags=re.M)
        for f in sorted(glob.glob(tree.p(parts[1]))):
            t = read(f)
            if t is not None and rx.search(t):
                return True
        return False
    if kind == "corner_temp" and len(parts) == 2:
        t = float(parts[1])
        return any(c["temp"] == t and nonempty(tree.lib_path(k)) for k, c in tree.corners.items())
    if kind == "corners_more" and len(parts) == 2:
        return sum(nonempty(tree.lib_path(k)) for k in tree.corners) > int(parts[1])
    if kind == "fault" and len(parts) == 2:
        runs = tree.fault_results().get(parts[1], [])
        return bool(runs) and all(ok for _, ok in runs)
    if kind == "ci_time" and len(parts) == 1:
        if tree.ci is None:
            return False
        secs, cores = tree.ci
        return cores <= tree.N.i("limit.ci_cores") and secs <= tree.N.f("limit.ci_minutes") * 60
    if kind == "number_not" and len(parts) == 2:
        key, _, value = parts[1].partition(" ")
        if not value:
            raise SpecError(f"fixed rows, line {lineno}: number_not takes a key and a value: {rule}")
        return tree.N.s(key) != value
    if kind == "compare_report" and len(parts) == 2:
        return compare_report_met(tree, tree.p(parts[1]))
    if kind == "cell_glob" and len(parts) == 2:
        for d in glob.glob(tree.p(f"cells/{parts[1]}")):
            c = os.path.basename(d)
            if nonempty(os.path.join(d, f"{c}.tcl")):
                return True
        return False
    raise SpecError(f"fixed rows, line {lineno}: unknown or incomplete rule: {rule}")


#---- rules that read this run's results -------------------------------------------
def junit_faults(path):
    """{fault name: [(test id, passed)]} of a JUnit file written by pytest, for
    the tests that carry a `fault` property (tests/conftest.py).  A test that
    failed, erred or was skipped did not pass."""
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as e:
        raise SpecError(f"the test results {path} cannot be read: {e}")
    out = {}
    for case in root.iter("testcase"):
        names = [p.get("value") for p in case.iter("property") if p.get("name") == "fault"]
        if not names:
            continue
        passed = all(case.find(k) is None for k in ("failure", "error", "skipped"))
        tid = f"{case.get('classname')}::{case.get('name')}"
        for n in names:
            out.setdefault(n, []).append((tid, passed))
    return out


def compare_cells(tree):
    """Cells that have a kit counterpart: every cell of char/cells.json that is
    not a tap or a filler (cells with area only have no delay or energy)."""
    path = os.path.join(tree.root, "char", "cells.json")
    try:
        with open(path) as f:
            spec = json.load(f)
    except (OSError, ValueError) as e:
        raise SpecError(f"cannot read {path}: {e}")
    return sorted(c for c, v in spec.items() if not c.startswith("_") and v.get("kind") not in ("tap", "fill"))


COMPARE_LINE = (r"^{cell} vs (sky130_fd_sc_{kit}__\w+): area [\d.]+ / [\d.]+ um2, "
                r"delay [\d.]+ / [\d.]+ ps, energy [\d.]+ / [\d.]+ fJ\b.*\bcommit [0-9a-f]{{7,40}}\b")


def compare_report_met(tree, path):
    """Section 8: a line per cell and kit library with area, delay and energy,
    ours / the kit's, naming the commit of the run; a mention of the kit's
    names is not enough."""
    text = read(path)
    if text is None:
        return False
    for cell in compare_cells(tree):
        for kit in ("hd", "hs"):
            if not re.search(COMPARE_LINE.format(cell=re.escape(cell), kit=kit), text, flags=re.M):
                return False
    return True


def ci_row_note(tree):
    if tree.ci is None:
        return "not measured: this run was not given CI's wall time"
    secs, cores = tree.ci
    limit = tree.N.f("limit.ci_minutes") * 60
    if cores > tree.N.i("limit.ci_cores"):
        return f"this run: {secs} s on {cores} cores, not a measurement on {tree.N.i('limit.ci_cores')} cores"
    return f"this run: {secs} s on {cores} cores, past {limit:g} s"


def fixed_rows(tree, path):
    text = read(path)
    if text is None:
        raise SpecError(f"no fixed rows file {path}")
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        cols = [c.strip() for c in s.split(" | ")]
        if len(cols) != 3 or not all(cols):
            raise SpecError(f"fixed rows, line {n}: not 'rule | row | section': {s}")
        rule, what, where = cols
        try:
            met = all(rule_met(tree, r.strip(), n) for r in rule.split(" && "))
        except re.error as e:
            raise SpecError(f"fixed rows, line {n}: bad regular expression: {e}")
        if not met:
            text = subst(what, tree.N)
            if rule.strip() == "ci_time":
                text += f" ({ci_row_note(tree)})"
            rows.append(f"{text} {cite(where)}")
    return rows


def runtime_rows(build):
    rows = []
    for f in sorted(glob.glob(os.path.join(build, "unmet", "*.txt"))):
        for line in (read(f) or "").splitlines():
            row = f"{line.strip()} [build/unmet/{os.path.basename(f)}]"
            # a step that appends on every run repeats its rows: one unmet thing is one row
            if line.strip() and row not in rows:
                rows.append(row)
    return rows


def spec_path(args, root):
    if args.spec:
        return args.spec
    shared = os.environ.get("VASKEL_SHARED") or os.path.join(os.path.dirname(root), "shared")
    return os.path.join(shared, "specification.md")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--root", default=os.path.dirname(HERE))
    ap.add_argument("--build")
    ap.add_argument("--spec")
    ap.add_argument("--rows", default=os.path.join(HERE, "unmet_rows.txt"))
    ap.add_argument("--tests", help="this run's JUnit results (tests/run.py)")
    ap.add_argument("--ci-seconds", type=int, help="CI's wall time so far")
    ap.add_argument("--ci-cores", type=int, help="the cores CI ran on")
    args = ap.parse_args(argv)
    if (args.ci_seconds is None) != (args.ci_cores is None):
        ap.error("--ci-seconds and --ci-cores go together")
    root = os.path.abspath(args.root)
    build = os.path.abspath(args.build or os.environ.get("VASKEL_BUILD") or os.path.join(root, "build"))
    spec = spec_path(args, root)
    try:
        cells, corners = read_spec(spec)
        N = vnumbers.load(os.path.join(root, "tech", "vaskel.tcl"))
        ci = (args.ci_seconds, args.ci_cores) if args.ci_seconds is not None else None
        tree = Tree(root, build, N, tests=args.tests, ci=ci)
        rows = cell_rows(tree, cells, corners)
        rows += seq_rows(tree, cells, corners)
        rows += swing_rows(tree, cells)
        rows += fixed_rows(tree, args.rows)
        rows += runtime_rows(build)
    except (SpecError, RuntimeError, KeyError, ValueError) as e:
        print(f"unmet: ERROR {e}; the list cannot be made", file=sys.stderr)
        print("unmet: ERROR the list cannot be made")
        return 2
    for r in rows:
        print(f"unmet: {r}")
    print(f"unmet: {len(rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())
