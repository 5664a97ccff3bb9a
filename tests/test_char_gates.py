"""tests/test_char_gates.py -- the lib-check and arc-check gates, and their limits.

What it is: tests that each gate fails on what it must catch and passes just
inside its limits:
  - the damaged copy "a Liberty delay halved" (tests/cases/50_*.patch) fails
    both gates, run through make on a patched copy of the repository;
  - a missing, a garbled, a cut-off Liberty file, and a missing or extra group
    or attribute, fail lib-check;
  - a figure just past 1 % or just past 0.5 ps (on each side) fails lib-check,
    just inside passes, and a change at one corner only is enough;
  - a table entry just past 5 % or just past 2 ps (each side, one corner
    only) fails arc-check, just inside passes; a missing or garbled bench
    result, a Liberty missing at one corner and a threshold that is not the
    bench's fail;
  - every logic cell (the Makefile's LOGIC, which must equal char/cells.json's
    logic cells, each with a bench) is in the arc-check's passing lines at
    its four points, and any one of its four timing entries at the
    datasheets' point halved at one corner fails both gates.  The limit
    cases above stay on CELL;
  - arc-check fails on a corner of the numbers without a bench result, a
    corner given twice or unknown, and a logic cell missing from one
    corner's results; at the interpolated points and the largest slew and
    load, a bench figure just past 5 % (each side, one corner) fails and
    just inside passes; its summary names the worst figure, in both orders;
  - lib-check holds every template's variables and indices and every
    table's own indices to the numbers: the two planted writer bugs
    (tests/cases/51_*, 52_*: the energy template's variables exchanged, the
    energy tables' own indices exchanged) each fail it on its own FAIL line
    naming the template or table, and so does each such exchange made in a
    committed file, for every table type written; a constraint table (for
    the cells to come) is held to its template the same way;
  - a failed extraction of a logic cell (damaged copy tests/cases/62_*:
    the inverter's capacitance extraction stops): make runs lib-check's and
    arc-check's recipes on the copy (make stops at each gate's own target and
    nowhere else), each gate names the cell by its own FAIL line quoting the
    extraction's status line at every corner, and fails; the inverter drives
    every cell's input waveform (char drive_cell), so each other logic cell
    is named too, quoting the inverter's status line, and the rest of the
    files (headers, templates, tap and fill cells) is still compared;
    `make char` and `make char-update` stop at the netlist and the committed
    Liberty is not touched.  The same by the gates'
    functions on copies of the main build's files: a failure at one corner
    only, a regenerated file that still holds the cell, a garbled outcome or
    bench record;
  - make's graph (conftest's gates_reading): the committed Liberty files
    (damaged copy 50) and each tree file the two gates read reach both, or
    the one that reads it.
Slow parts: the regenerated Liberty and the bench runs of the main build are
made once (make char and the bench files, under a lock) and shared; every
other case changes copies of files and runs only the comparison, but for the
damaged copy 62, which starts from the main build (conftest's take_build) so
that make remakes only what the changed extraction script reaches: the
extractions, the drive records (each a record of the failed extraction) and
the other cells' outcome and bench records at each corner.
What it is not: a test of the figures themselves (tests/test_char_figures.py).
"""
import fcntl
import json
import os
import re
import shutil
import sys

import pytest

from conftest import BUILD, N, ROOT, run

sys.path.insert(0, os.path.join(ROOT, "char"))
import arc_check  # noqa: E402
import common  # noqa: E402
import lib_check  # noqa: E402
import liberty  # noqa: E402

CORNERS = N.l("corners")
LIBNAME = {c: N.s(f"corner.{c}.lib") + ".lib" for c in CORNERS}
LIB = os.path.join(ROOT, "lib")
CELL = "vaskel_inv_x1"      # the cell of the limit cases (just past, one corner only)


def _cells_json():
    d = json.load(open(os.path.join(ROOT, "char", "cells.json")))
    return {k: v for k, v in d.items() if not k.startswith("_")}


def _makefile_logic():
    m = re.search(r"^LOGIC\s*:?=\s*(.*)$", open(os.path.join(ROOT, "Makefile")).read(), re.M)
    return m.group(1).split() if m else []


SPEC = _cells_json()
# every logic cell, of the Makefile's LOGIC or of char/cells.json (the two are tested to agree)
LOGIC_CELLS = list(dict.fromkeys(_makefile_logic() + [k for k, v in SPEC.items() if v["kind"] == "logic"]))
# the latches of char/cells.json (each in the Makefile's SEQ: tests/test_char_latch.py)
LATCH_CELLS = [k for k, v in SPEC.items() if v["kind"] == "latch"]
# every cell with measured figures: characterised from its extraction's status, benched by the arc-check
FIGURED_CELLS = sorted(LOGIC_CELLS + LATCH_CELLS)


def bench_arc(cell):
    """(output pin, input pin) of the arc the arc-check compares: the first in
    sorted order, as char/arc_check.py picks it, read from char/cells.json."""
    f = SPEC[cell]["functions"]
    return sorted((o, v) for o, e in f.items() for v in set(re.findall(r"[A-Za-z_]\w*", e)))[0]
REL, ABS_PS = N.f("limit.lib_rel"), N.f("limit.lib_abs_ps")
AREL, AABS_PS = N.f("limit.arc_rel"), N.f("limit.arc_abs_ps")


#---- shared: make, the main build's regenerated Liberty and bench results -------------
def make_cmd(*args):
    """make with char/char.mk, whether or not the Makefile includes it yet."""
    mk = open(os.path.join(ROOT, "Makefile")).read()
    inc = re.search(r"^\s*-?include\s+.*char/char\.mk", mk, re.M)
    return ["make", "-s", f"B={BUILD}"] + ([] if inc else ["-f", "Makefile", "-f", "char/char.mk"]) + list(args)


def arc_runs():
    return [os.path.join(BUILD, "char", "arc", f"{c}.json") for c in CORNERS]


@pytest.fixture(scope="session")
def built():
    """build/lib/<corner>.lib and build/char/arc/<corner>.json, made once for all workers."""
    os.makedirs(os.path.join(BUILD, "char"), exist_ok=True)
    with open(os.path.join(BUILD, "char", ".test.lock"), "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        res = run(make_cmd("char", *arc_runs()), cwd=ROOT)
        fcntl.flock(lk, fcntl.LOCK_UN)
    assert res.returncode == 0, f"make char failed:\n{res.stdout[-3000:]}{res.stderr[-3000:]}"
    return os.path.join(BUILD, "lib")


def copy_libs(tmp_path, src=LIB):
    d = tmp_path / "lib"
    d.mkdir()
    for c in CORNERS:
        shutil.copy(os.path.join(src, LIBNAME[c]), d / LIBNAME[c])
    return str(d)


def table_row_span(text, cell, pin, kind, row):
    """(start, end) of the `row`-th quoted values row of a table in the text."""
    c = text.index(f"cell ({cell})")
    p = text.index(f"pin ({pin})", c)
    t = text.index(f"{kind} (", p)
    v = text.index("values (", t)
    rows = list(re.finditer(r'"([^"]*)"', text[v:]))
    return v + rows[row].start(1), v + rows[row].end(1)


def get_entry(path, kind, i, j, cell=CELL, pin="Y"):
    text = open(path).read()
    a, b = table_row_span(text, cell, pin, kind, i)
    return float(text[a:b].split(",")[j])


def set_entry(path, kind, i, j, value, cell=CELL, pin="Y"):
    text = open(path).read()
    a, b = table_row_span(text, cell, pin, kind, i)
    nums = [x.strip() for x in text[a:b].split(",")]
    nums[j] = f"{value:.10g}"
    open(path, "w").write(text[:a] + ", ".join(nums) + text[b:])


def set_attr(path, name, value, nth=0):
    text = open(path).read()
    ms = list(re.finditer(r"(\b%s : )([^;]+)( ;)" % re.escape(name), text))
    m = ms[nth]
    open(path, "w").write(text[:m.start(2)] + value + text[m.end(2):])


def lib_verdict(ref, got):
    lines, rc = lib_check.check(ref, got)
    return rc, "\n".join(lines)


#---- lib-check ------------------------------------------------------------------------
@pytest.mark.xdist_group("main_build")  # runs a gate in the main build: one worker at a time
def test_lib_check_committed_equals_regenerated(built):
    res = run(make_cmd("lib-check"), cwd=ROOT)
    print(res.stdout)
    assert res.returncode == 0 and "lib-check: PASS" in res.stdout


@pytest.mark.fault("liberty-delay-halved")
@pytest.mark.xdist_group("main_build")  # runs a gate in the main build: one worker at a time
def test_damaged_copy_delay_halved_fails_both_gates(built, repo_copy):
    repo_copy.patch("50_liberty_delay_halved.patch")
    libdir = repo_copy.file("lib")
    # the patch did halve the entry (guards against a patch that applies to nothing)
    halved = get_entry(os.path.join(libdir, LIBNAME["tt"]), "cell_fall", 2, 3)
    assert halved == pytest.approx(get_entry(os.path.join(LIB, LIBNAME["tt"]), "cell_fall", 2, 3) / 2, rel=1e-6)
    # each gate's own FAIL line for this entry, and its FAIL verdict; nothing else fails
    r1 = run(make_cmd("lib-check", f"LIB_DIR={libdir}"), cwd=ROOT)
    fails = [ln for ln in r1.stdout.splitlines() if "FAIL" in ln]
    assert r1.returncode != 0 and fails and fails[-1].startswith("lib-check: FAIL 2 of 2 Liberty files compared"), \
        r1.stdout + r1.stderr
    half = f"{get_entry(os.path.join(LIB, LIBNAME['tt']), 'cell_fall', 2, 3) / 2:.6f}"[:6]   # its first digits
    assert len(fails) == 2 and re.match(r"^lib-check: tt: FAIL .*cell\(vaskel_inv_x1\)/pin\(Y\)/timing\(\)/"
                                        r"cell_fall\(.*\): values\[2\]#3 committed " + re.escape(half), fails[0]), r1.stdout
    r2 = run(make_cmd("arc-check", f"LIB_DIR={libdir}"), cwd=ROOT)
    fails = [ln for ln in r2.stdout.splitlines() if "FAIL" in ln]
    assert r2.returncode != 0 and fails and fails[-1].startswith("arc-check: FAIL "), r2.stdout + r2.stderr
    # the entry is the datasheets' point and a corner of the grid cell around the first interpolated point
    assert re.match(r"^arc-check: vaskel_inv_x1 tt cell_fall p at .*: FAIL$", fails[0]), r2.stdout
    assert all(re.match(r"^arc-check: vaskel_inv_x1 tt cell_fall (p|m1) at .*: FAIL$", ln) for ln in fails[:-1]), \
        r2.stdout


@pytest.mark.parametrize("corner", CORNERS)
def test_lib_check_missing_file_fails(built, tmp_path, corner):
    d = copy_libs(tmp_path)
    os.remove(os.path.join(d, LIBNAME[corner]))
    rc, out = lib_verdict(built, d)
    assert rc == 1 and re.search(r"^lib-check: %s: FAIL committed .* missing$" % corner, out, re.M), out


@pytest.mark.parametrize("how", ["junk_line", "cut_off", "unbalanced", "no_semicolon", "empty", "binary"])
def test_lib_check_garbled_file_fails(built, tmp_path, how):
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME["ss"])
    text = open(p).read()
    if how == "junk_line":
        text = text.replace("  cell (vaskel_inv_x1) {", "  this line is not Liberty\n  cell (vaskel_inv_x1) {")
    elif how == "cut_off":
        text = text[: len(text) // 2]
    elif how == "unbalanced":
        text = text.replace("    pg_pin (VGND) {\n", "    pg_pin (VGND) {\n    {\n", 1)
    elif how == "no_semicolon":
        text = text.replace("direction : input ;", "direction : input", 1)
    elif how == "empty":
        text = ""
    elif how == "binary":
        open(p, "wb").write(b"\x00\xff\xfe" * 100)
        text = None
    if text is not None:
        open(p, "w").write(text)
    rc, out = lib_verdict(built, d)
    assert rc == 1 and "not read" in out, out


@pytest.mark.parametrize("how", ["extra_attr", "missing_attr", "extra_group", "missing_group",
                                 "changed_word", "extra_row_item"])
def test_lib_check_structure_changes_fail(tmp_path, how):
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME["tt"])
    text = open(p).read()
    if how == "extra_attr":
        text = text.replace("direction : input ;", "direction : input ;\n      max_transition : 1.5 ;", 1)
    elif how == "missing_attr":
        text = text.replace("        timing_sense : negative_unate ;\n", "", 1)
    elif how == "extra_group":
        text = text.replace("    pg_pin (VGND) {", "    leakage_power () {\n      when : \"A&A\" ;\n"
                            "      value : 1 ;\n    }\n    pg_pin (VGND) {", 1)
    elif how == "missing_group":
        text = re.sub(r"    pg_pin \(VNB\) \{.*?\n    \}\n", "", text, count=1, flags=re.S)
    elif how == "changed_word":
        text = text.replace("timing_sense : negative_unate", "timing_sense : positive_unate", 1)
    elif how == "extra_row_item":
        a, b = table_row_span(text, CELL, "Y", "cell_rise", 0)
        text = text[:b] + ", 0.5" + text[b:]
    assert text != open(p).read(), "the change did not apply"
    open(p, "w").write(text)
    rc, out = lib_verdict(LIB, d)
    assert rc == 1 and "lib-check: FAIL" in out, out


# a figure well above 50 ps, where 1 % is past 0.5 ps: cell_rise at the largest slew and load
BIG = ("cell_rise", 6, 6)
# a figure well below 50 ps, where 0.5 ps is past 1 %: fall_transition at the smallest slew and load
SMALL = ("fall_transition", 0, 0)


def test_lib_check_test_figures_are_where_each_term_governs():
    for c in CORNERS:
        p = os.path.join(LIB, LIBNAME[c])
        assert get_entry(p, *BIG) * REL > 1.5 * ABS_PS * 1e-3, f"{c}: 1 % does not govern the BIG figure"
        assert get_entry(p, *SMALL) * REL < 0.5 * ABS_PS * 1e-3, f"{c}: 0.5 ps does not govern the SMALL figure"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_lib_check_rel_term_each_side_one_corner(tmp_path, corner, sign, past, fails):
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME[corner])
    v = get_entry(p, *BIG)
    set_entry(p, *BIG, v * (1 + sign * REL * past))
    rc, out = lib_verdict(LIB, d)
    assert (rc == 1) == fails, out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_lib_check_abs_term_each_side_one_corner(tmp_path, corner, sign, past, fails):
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME[corner])
    v = get_entry(p, *SMALL)
    set_entry(p, *SMALL, v + sign * ABS_PS * 1e-3 * past)   # ns
    rc, out = lib_verdict(LIB, d)
    assert (rc == 1) == fails, out


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("what", ["capacitance", "value"])
def test_lib_check_non_time_figure_has_no_abs_term(tmp_path, sign, what):
    # the pin capacitance and a leakage value are not times: 0.5 ps must not widen them
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME["tt"])
    text = open(p).read()
    v = float(re.search(r"\b%s : ([^;]+) ;" % what, text).group(1))
    set_attr(p, what, f"{v * (1 + sign * REL * 1.01):.10g}")
    rc, out = lib_verdict(LIB, d)
    assert rc == 1, out
    set_attr(p, what, f"{v * (1 + sign * REL * 0.99):.10g}")
    rc, out = lib_verdict(LIB, d)
    assert rc == 0, out


def test_lib_check_load_index_is_not_a_time(tmp_path):
    # index_2 of a delay table is a load: a change of 0.4 "ps" worth must fail
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME["tt"])
    text = open(p).read()
    i = text.index("cell_rise (")
    j = text.index("index_2 (\"", i) + len("index_2 (\"")
    first = text[j:text.index(",", j)]
    text = text[:j] + f"{float(first) + 0.0004:.10g}" + text[j + len(first):]
    open(p, "w").write(text)
    rc, out = lib_verdict(LIB, d)
    assert rc == 1, out


#---- arc-check ------------------------------------------------------------------------
POINT = (N.fl("char.slew_index").index(N.f("char.point_slew")),
         N.fl("char.load_index").index(N.f("char.point_load")))
FIG = {"cell_rise": "rise_delay_p", "cell_fall": "fall_delay_p",
       "rise_transition": "rise_slew_p", "fall_transition": "fall_slew_p"}


def arc_verdict(libdir, runs):
    lines, rc = arc_check.check(runs, libdir)
    return rc, "\n".join(lines)


def test_arc_check_passes_on_committed(built):
    rc, out = arc_verdict(LIB, arc_runs())
    print(out)
    assert rc == 0 and "arc-check: PASS" in out
    # every logic cell is checked, each of its four figures at each of the four points at each corner
    for cell in LOGIC_CELLS:
        for c in CORNERS:
            for tab in FIG:
                for pt in arc_check.POINTS:
                    assert re.search(r"^arc-check: %s %s %s %s at .*: ok$" % (cell, c, tab, pt), out, re.M), \
                        f"no ok line for {cell} {c} {tab} {pt}"
    assert f"at {len(CORNERS)} of {len(CORNERS)} corner(s), {len(FIGURED_CELLS)} cell(s) each " \
           f"({len(LOGIC_CELLS)} logic, {len(LATCH_CELLS)} latch)" in out


def test_logic_cells_are_the_makefiles_and_each_has_a_bench():
    logic = [k for k, v in SPEC.items() if v["kind"] == "logic"]
    assert sorted(_makefile_logic()) == sorted(logic), "Makefile LOGIC and char/cells.json's logic cells differ"
    for cell in FIGURED_CELLS:
        assert os.path.isfile(os.path.join(ROOT, "char", "bench", f"{cell}.sp")), f"{cell} has no bench"


def test_arc_check_figures_are_where_5pc_governs(built):
    # of CELL, on which the limit cases below run (another cell may have a figure where 2 ps governs)
    for r in arc_runs():
        meas = json.load(open(r))["cells"][CELL]
        for tab, m in FIG.items():
            assert meas[m] * AREL > AABS_PS * 1e-12 * 1.1, f"{r}: 5 % does not govern {tab}"


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_each_cells_entry_halved_fails_both_gates(built, tmp_path, cell, corner, table):
    """Every logic cell, not only the one of the damaged copy: one table entry
    at the datasheets' point halved at one corner fails lib-check and arc-check,
    and the arc-check names the cell and the table."""
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME[corner])
    out_pin = bench_arc(cell)[0]
    v = get_entry(p, table, *POINT, cell=cell, pin=out_pin)
    set_entry(p, table, *POINT, v / 2, cell=cell, pin=out_pin)
    assert get_entry(p, table, *POINT, cell=cell, pin=out_pin) == pytest.approx(v / 2, rel=1e-6)
    rc, out = lib_verdict(LIB, d)
    assert rc == 1 and table in out, out
    rc, out = arc_verdict(d, arc_runs())
    assert rc == 1 and re.search(r"^arc-check: %s %s %s p .*FAIL$" % (cell, corner, table), out, re.M), out


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("side", ["above", "below"])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_arc_check_rel_term_each_side_one_corner(built, tmp_path, corner, table, side, past, fails):
    """The committed entry is set so that |bench - table| = past * 5 % of the table."""
    d = copy_libs(tmp_path)
    b = json.load(open(os.path.join(BUILD, "char", "arc", f"{corner}.json")))["cells"][CELL][FIG[table]] * 1e9
    t = b / (1 - AREL * past) if side == "above" else b / (1 + AREL * past)
    set_entry(os.path.join(d, LIBNAME[corner]), table, *POINT, t)
    rc, out = arc_verdict(d, runs_following(tmp_path, d, corner, table))
    assert (rc == 1) == fails, out


def runs_following(tmp_path, libdir, corner, table):
    """Bench results in which CELL's figure at the interpolated points of one
    corner and table equals the (changed) table there: the datasheets' point
    is a corner of the grid cell around the first interpolated point, so a
    change of its entry would move that point too; this leaves the point alone
    under test."""
    par = json.load(open(arc_runs()[0]))["params"]

    def edit(c, r):
        if c == corner:
            for pt in ("m1", "m2"):
                r["cells"][CELL][FIG[table][:-2] + "_" + pt] = table_at(libdir, c, CELL, table, pt, par)
    return run_copies(tmp_path, edit)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_arc_check_abs_term_each_side_one_corner(built, tmp_path, corner, side, past, fails):
    """A table entry of 20 ps, where 5 % is 1 ps, so 2 ps governs; the bench
    result of that corner is set 2 ps * past away from it."""
    d = copy_libs(tmp_path)
    set_entry(os.path.join(d, LIBNAME[corner]), "cell_fall", *POINT, 0.020)
    runs = runs_following(tmp_path, d, corner, "cell_fall")
    r = json.load(open(runs[CORNERS.index(corner)]))
    r["cells"][CELL]["fall_delay_p"] = (20 + side * AABS_PS * past) * 1e-12
    open(runs[CORNERS.index(corner)], "w").write(json.dumps(r))
    assert 0.020 * AREL < AABS_PS * 1e-3
    rc, out = arc_verdict(d, runs)
    assert (rc == 1) == fails, out


@pytest.mark.parametrize("how", ["missing", "garbled", "no_cell_figure", "none"])
def test_arc_check_bad_bench_result_fails(built, tmp_path, how):
    runs = []
    for c in CORNERS:
        p = tmp_path / f"{c}.json"
        shutil.copy(os.path.join(BUILD, "char", "arc", f"{c}.json"), p)
        runs.append(str(p))
    if how == "missing":
        os.remove(runs[1])
    elif how == "garbled":
        open(runs[0], "w").write('{"corner": "tt", "cells": ')
    elif how == "no_cell_figure":
        r = json.load(open(runs[0]))
        del r["cells"][CELL]["rise_delay_p"]
        open(runs[0], "w").write(json.dumps(r))
    elif how == "none":
        runs = []
    lines, rc = arc_check.check(runs, LIB)
    assert rc == 1 and "arc-check: FAIL" in lines[-1], "\n".join(lines)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("how", ["missing", "garbled"])
def test_arc_check_missing_or_garbled_liberty_fails(built, tmp_path, corner, how):
    d = copy_libs(tmp_path)
    p = os.path.join(d, LIBNAME[corner])
    if how == "missing":
        os.remove(p)
    else:
        text = open(p).read()        # read before the file is opened for writing, which empties it
        assert "timing () {" in text
        open(p, "w").write(text.replace("timing () {", "timing () {{", 1))
    rc, out = arc_verdict(d, arc_runs())
    assert rc == 1 and "arc-check: FAIL" in out, out


def test_arc_check_bench_fails_without_netlist(tmp_path):
    res = run([sys.executable, "char/arc_check.py", "run", "--corner", "tt", "--build", str(tmp_path),
               "--out", str(tmp_path / "tt.json"), CELL], cwd=ROOT)
    assert res.returncode == 1 and "arc-check: FAIL" in res.stdout and not (tmp_path / "tt.json").exists()


@pytest.mark.parametrize("cell", LOGIC_CELLS + ["vaskel_tap"])
def test_characteriser_fails_without_its_inputs(tmp_path, cell):
    res = run([sys.executable, "char/characterise.py", "--cell", cell, "--corner", "tt",
               "--build", str(tmp_path)], cwd=ROOT)
    assert res.returncode == 1 and "FAIL" in res.stderr
    assert not (tmp_path / "char" / "tt" / f"{cell}.json").exists()


def test_arc_check_threshold_not_the_benchs_fails(built, tmp_path):
    d = copy_libs(tmp_path)
    set_attr(os.path.join(d, LIBNAME["ss"]), "slew_upper_threshold_pct_fall", "90")
    rc, out = arc_verdict(d, arc_runs())
    assert rc == 1 and "slew_upper_threshold_pct_fall" in out, out


def test_arc_check_bench_fails_on_wrong_port_order(built, tmp_path):
    """The bench states its port order; a netlist with two ports swapped is refused."""
    ext = tmp_path / "build" / "ext"
    ext.mkdir(parents=True)
    kind = common.NETLIST_OF[N.s("char.extraction")]
    text = open(os.path.join(BUILD, "ext", f"{CELL}.{kind}.spice")).read()
    text = re.sub(r"(\.subckt %s) A VGND" % CELL, r"\1 VGND A", text)
    (ext / f"{CELL}.{kind}.spice").write_text(text)
    (ext / f"{CELL}.{kind}.status").write_text(f"ok {CELL}: written by the test\n")
    res = run([sys.executable, "char/arc_check.py", "run", "--corner", "tt", "--build", str(tmp_path / "build"),
               "--out", str(tmp_path / "tt.json"), CELL], cwd=ROOT)
    assert res.returncode == 1 and "ports" in res.stdout, res.stdout + res.stderr


#---- arc-check: every corner of the numbers, every logic cell ----------------------------
def run_copies(tmp_path, edit=None):
    """Copies of the main build's bench results, one per corner; edit(corner, dict) may change each."""
    runs = []
    for c in CORNERS:
        r = json.load(open(os.path.join(BUILD, "char", "arc", f"{c}.json")))
        if edit:
            edit(c, r)
        p = tmp_path / f"run_{c}.json"
        p.write_text(json.dumps(r))
        runs.append(str(p))
    return runs


@pytest.mark.parametrize("corner", CORNERS)
def test_arc_check_fails_on_a_missing_corner(built, tmp_path, corner):
    """The results of every other corner pass; the corner left out fails on its own line."""
    runs = [r for r, c in zip(run_copies(tmp_path), CORNERS) if c != corner]
    rc, out = arc_verdict(LIB, runs)
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    assert rc == 1 and fails[0] == f"arc-check: {corner}: FAIL no bench result at this corner of the numbers", out
    assert len(fails) == 2 and fails[-1].startswith("arc-check: FAIL "), out


@pytest.mark.parametrize("how", ["twice", "unknown"])
def test_arc_check_fails_on_a_corner_twice_or_unknown(built, tmp_path, how):
    runs = run_copies(tmp_path)
    if how == "twice":
        runs = runs + [runs[0]]
    else:
        r = json.load(open(runs[-1]))
        r["corner"] = "nokit"
        open(runs[-1], "w").write(json.dumps(r))
    rc, out = arc_verdict(LIB, runs)
    assert rc == 1, out
    want = "given twice" if how == "twice" else "is not one of the numbers'"
    assert re.search(r"^arc-check: .*: FAIL not read: .*%s" % want, out, re.M), out


@pytest.mark.parametrize("cell", FIGURED_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_arc_check_fails_on_a_missing_cell(built, tmp_path, cell, corner):
    """One logic cell's results left out at one corner: that line fails, every other figure passes."""
    runs = run_copies(tmp_path, lambda c, r: r["cells"].pop(cell) if c == corner else None)
    rc, out = arc_verdict(LIB, runs)
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    assert rc == 1 and fails[0] == f"arc-check: {corner}: FAIL no bench result of the cell(s) ['{cell}']", out
    assert len(fails) == 2, out


#---- arc-check between grid points and at the largest slew and load ----------------------
def table_at(libdir, corner, cell, table, pt, par):
    L = liberty.parse_file(os.path.join(libdir, LIBNAME[corner]))
    out, inp = bench_arc(cell)
    i1, i2, vals = liberty.table(L, cell, out, inp, table)
    return liberty.interpolate(i1, i2, vals, par[f"slew_{pt}"] * 1e9, par[f"load_{pt}"] * 1e12) * 1e-9


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("pt", ["m1", "m2", "h"])
@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_arc_check_other_points_each_side_one_corner(built, tmp_path, corner, pt, table, sign, past, fails):
    """The bench's figure at an interpolated point, or at the largest slew and
    load, is set past * the allowance away from the (interpolated) table value
    at one corner; every other figure is as measured."""
    par = json.load(open(arc_runs()[0]))["params"]
    tv = table_at(LIB, corner, CELL, table, pt, par)
    lim = arc_check.allowed(tv, AREL, AABS_PS * 1e-12)
    key = FIG[table][:-2] + "_" + pt

    def edit(c, r):
        if c == corner:
            r["cells"][CELL][key] = tv + sign * lim * past
    rc, out = arc_verdict(LIB, run_copies(tmp_path, edit))
    assert (rc == 1) == fails, out
    line = [ln for ln in out.splitlines() if ln.startswith(f"arc-check: {CELL} {corner} {table} {pt} at")]
    assert len(line) == 1 and line[0].endswith(": FAIL" if fails else ": ok"), out


@pytest.mark.parametrize("order", [0, 1])
def test_arc_check_names_the_worst_figure_in_both_orders(built, tmp_path, order):
    """Two figures set at 0.99 and 0.97 of their allowance (above every measured
    one), at the first and the last corner, in both orders: the summary names
    the 0.99 one (the least would name the other, or a measured one)."""
    par = json.load(open(arc_runs()[0]))["params"]
    first, last = (CORNERS[0], LOGIC_CELLS[0]), (CORNERS[-1], LOGIC_CELLS[-1])
    big, small = (first, last) if order == 0 else (last, first)
    setting = {big: 0.99, small: 0.97}

    def edit(c, r):
        for (cc, cell), q in setting.items():
            if cc == c:
                tv = table_at(LIB, c, cell, "cell_rise", "p", par)
                r["cells"][cell]["rise_delay_p"] = tv + q * arc_check.allowed(tv, AREL, AABS_PS * 1e-12)
    rc, out = arc_verdict(LIB, run_copies(tmp_path, edit))
    assert rc == 0, out
    assert f"worst {big[1]} {big[0]} cell_rise p at 0.99 of its allowance" in out.splitlines()[-1], out


#---- lib-check: templates and table indices against the numbers ---------------------------
def write_lib_in(copy_root, libdir, corner):
    """The copy's char/write_lib.py on the main build's measured figures."""
    cells = [c for c in SPEC]
    return run([sys.executable, "char/write_lib.py", "--corner", corner, "--build", BUILD,
                "--out", os.path.join(libdir, LIBNAME[corner])] + cells, cwd=copy_root)


@pytest.mark.parametrize("case,named", [
    ("51_liberty_energy_template_variables_exchanged.patch",
     r"FAIL (regenerated|committed) \S+: template vaskel_energy_7x7 \(power_lut_template\) of table rise_power "),
    ("52_liberty_energy_table_indices_exchanged.patch",
     r"FAIL (regenerated|committed) \S+: table rise_power of .*: its own index_1 ")])
def test_planted_writer_bug_fails_lib_check_by_name(built, repo_copy, case, named):
    """The planted bug is in the copy's writer; its Liberty is committed with it
    (as a real bug would be), so committed and regenerated files agree, and only
    the check against the numbers can catch it: lib-check's own FAIL lines name
    the template or the table, at every corner, and the verdict is FAIL."""
    repo_copy.patch(case)
    reg = repo_copy.file("build/lib")
    os.makedirs(reg)
    for c in CORNERS:
        for d in (reg, repo_copy.file("lib")):
            r = write_lib_in(repo_copy.path, d, c)
            assert r.returncode == 0, r.stdout + r.stderr
    res = run([sys.executable, "char/lib_check.py", "--ref", reg, "--got", repo_copy.file("lib")], cwd=repo_copy.path)
    fails = [ln for ln in res.stdout.splitlines() if "FAIL" in ln]
    assert res.returncode == 1 and fails[-1].startswith("lib-check: FAIL 2 of 2"), res.stdout + res.stderr
    for c in CORNERS:
        assert re.search(r"^lib-check: %s: %s" % (c, named), res.stdout, re.M), res.stdout
    # nothing but the template or the tables (the two files agree with each other)
    assert all(re.search(r": (template vaskel_energy|table (rise|fall)_power)", ln) for ln in fails[:-1]), res.stdout


def test_committed_liberty_templates_and_indices_agree_with_the_numbers():
    roles, vi = lib_check.numbers_tables(N)
    for c in CORNERS:
        assert liberty.check_tables(liberty.parse_file(os.path.join(LIB, LIBNAME[c])), roles, vi) == []


def swap_first(text, a, b, start=0):
    """Exchange the first line holding `a` and the next holding `b` after `start`."""
    i = text.index(a, start)
    j = text.index(b, i)
    la = text[text.rindex("\n", 0, i) + 1:text.index("\n", i)]
    lb = text[text.rindex("\n", 0, j) + 1:text.index("\n", j)]
    return text[:text.rindex("\n", 0, i) + 1] + la.replace(a, b) + text[text.index("\n", i):text.rindex("\n", 0, j) + 1] \
        + lb.replace(b, a) + text[text.index("\n", j):]


@pytest.mark.parametrize("what,named", [
    ("delay_template_variables", r"template vaskel_delay_7x7 \(lu_table_template\)"),
    ("energy_template_variables", r"template vaskel_energy_7x7 \(power_lut_template\)"),
    ("delay_template_indices", r"template vaskel_delay_7x7 \(lu_table_template\): index_1"),
    ("energy_template_indices", r"template vaskel_energy_7x7 \(power_lut_template\): index_1"),
    ("cell_rise_indices", r"table cell_rise of .*: its own index_1"),
    ("cell_fall_indices", r"table cell_fall of .*: its own index_1"),
    ("rise_transition_indices", r"table rise_transition of .*: its own index_1"),
    ("fall_transition_indices", r"table fall_transition of .*: its own index_1"),
    ("rise_power_indices", r"table rise_power of .*: its own index_1"),
    ("fall_power_indices", r"table fall_power of .*: its own index_1")])
def test_lib_check_exchanged_variables_or_indices_fail_by_name(tmp_path, what, named):
    """In the committed file of one corner (and in the regenerated one, so that
    the two still agree): the exchange fails lib-check on its own FAIL line."""
    (tmp_path / "got").mkdir()
    (tmp_path / "ref").mkdir()
    d, r = copy_libs(tmp_path / "got"), copy_libs(tmp_path / "ref")
    for folder in (d, r):
        p = os.path.join(folder, LIBNAME["ss"])
        text = open(p).read()
        if "_template_" in what:
            start = text.index("vaskel_delay_7x7" if what.startswith("delay") else "vaskel_energy_7x7")
            a, b = ("variable_1", "variable_2") if what.endswith("variables") else ("index_1", "index_2")
        else:
            start = text.index(what[:-len("_indices")] + " (")
            a, b = "index_1", "index_2"
        new = swap_first(text, a, b, start)
        assert new != text
        open(p, "w").write(new)
    rc, out = lib_verdict(r, d)
    assert rc == 1 and re.search(r"^lib-check: ss: FAIL committed \S+: %s" % named, out, re.M), out
    assert not re.search(r"^lib-check: tt: FAIL", out, re.M), out


CONSTRAINT_LIB = '''library (x) {
  lu_table_template (vaskel_constraint_2x2) {
    variable_1 : %s ;
    variable_2 : %s ;
    index_1 ("%s") ;
    index_2 ("%s") ;
  }
  cell (c) {
    pin (D) {
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (vaskel_constraint_2x2) {
          index_1 ("%s") ;
          index_2 ("%s") ;
          values ("1, 2", "3, 4") ;
        }
      }
    }
  }
}
'''


@pytest.mark.parametrize("case", ["right", "variables_exchanged", "own_index_wrong", "unknown_table"])
def test_constraint_tables_are_held_to_the_numbers(case):
    """The path for the constraint tables of the cells to come: a two-point
    setup table on the numbers' own template variables passes; the variables
    exchanged, or its own index not its variable's, or a table kind lib-check
    does not know, fail by name.  The slew index here has two points only, as
    the check reads the indices from the arguments it is given."""
    roles, _ = lib_check.numbers_tables(N)
    v1, v2 = roles["constraint"]
    vi = {v1: [0.1, 0.5], v2: [0.2, 0.4]}
    a, b = (v2, v1) if case == "variables_exchanged" else (v1, v2)
    own1 = "0.2, 0.4" if case == "own_index_wrong" else "0.1, 0.5"
    text = CONSTRAINT_LIB % (a, b, ", ".join(map(str, vi[a])), ", ".join(map(str, vi[b])), own1, "0.2, 0.4")
    if case == "unknown_table":
        text = text.replace("rise_constraint (", "rise_constraintx (")
    miss = liberty.check_tables(liberty.parse(text), roles, vi)
    if case == "right":
        assert miss == []
    elif case == "variables_exchanged":
        assert len(miss) == 1 and miss[0].startswith("template vaskel_constraint_2x2 (lu_table_template) of table "
                                                     "rise_constraint"), miss
    elif case == "own_index_wrong":
        assert len(miss) == 1 and miss[0].startswith("table rise_constraint of ") and "own index_1" in miss[0], miss
    else:
        assert len(miss) == 1 and "a table kind lib-check does not know" in miss[0], miss


#---- a failed extraction: each gate's own verdict ----------------------------------------
NET_KIND = {"cap": "sim", "rc": "rc", "rc1": "rc1"}[N.s("char.extraction")]
INV = "vaskel_inv_x1"


def gate_lines(out, name):
    return [ln for ln in out.splitlines() if ln.startswith(f"{name}: ")]


def test_failed_extraction_named_by_lib_check_and_arc_check(repo_copy):
    """Damaged copy 62: the inverter's capacitance extraction stops with a Tcl
    error.  Each gate's recipe runs (make's only errors are the two gates' own
    targets, so no step before them stopped make), prints its own FAIL line naming the
    inverter and quoting the extraction's status line at every corner, and fails.
    The inverter is also the driver of every cell's input waveform (char
    drive_cell, char/drive.py): its failed extraction is recorded in
    drive.json, so no other logic cell is characterised or benched either
    (there is no fall-back to a ramp); each gate names each of them by its
    own FAIL line quoting the inverter's status line.  Neither `make char`
    nor `make char-update` passes: each stops at the netlist with the status line."""
    from test_cells_faults import make_errors
    assert NET_KIND in ("sim", "rc1"), "damaged copy 62 breaks the capacitance run; char extraction reads no sim netlist"
    repo_copy.take_build()
    repo_copy.patch("62_extract_inv_sim_fails.patch")
    # both gates in one make, -k so that the second runs after the first failed,
    # two jobs (the buffer's characterisation at each corner takes most of the time),
    # output kept together per target
    res = repo_copy.make("-k", "-j2", "-Otarget", "lib-check", "arc-check")
    out = res.stdout + res.stderr
    assert res.returncode != 0, out
    assert sorted(make_errors(out)) == ["arc-check", "lib-check"], \
        f"make stopped at {make_errors(out)}, not at the two gates alone:\n{out}"
    outs = {t: "\n".join(gate_lines(res.stdout, t)) for t in ("lib-check", "arc-check")}
    for target, lines in outs.items():
        assert lines.splitlines()[-1].startswith(f"{target}: FAIL ") and INV in lines.splitlines()[-1], out
    sim_status = open(repo_copy.file(f"build/ext/{INV}.sim.status")).read().strip()
    assert sim_status.startswith(f"FAIL {INV}: Magic's sim extraction exited 1 (vaskel: deliberate test bug"), sim_status
    # the status the gates quote: that of the characterised netlist, which names the failed sim run
    status = open(repo_copy.file(f"build/ext/{INV}.{NET_KIND}.status")).read().strip()
    assert status == sim_status or status == f"FAIL {INV}: no rc1 netlist, the sim extraction failed: {sim_status}", status
    lib_out, arc_out = outs["lib-check"], outs["arc-check"]
    assert N.s("char.drive_cell") == INV, "damaged copy 62 breaks the driver's extraction; char drive_cell is not it"
    others = [cell for cell in FIGURED_CELLS if cell != INV]
    for c in CORNERS:
        assert f"lib-check: {c}: FAIL {INV}: not characterised, its extraction failed: {status}; " \
               f"its committed figures are not compared" in lib_out.splitlines(), lib_out
        assert f"arc-check: {c}: FAIL {INV}: not benched, its extraction failed: {status}" in arc_out.splitlines(), \
            arc_out
        drv = os.path.join(repo_copy.file("build"), "char", c, "drive.json")
        why = f"the extraction of the driver cell {INV} failed: {status} (its input waveform, {drv}, " \
              f"is recorded on that cell)"
        for cell in others:
            assert f"lib-check: {c}: FAIL {cell}: not characterised, its extraction failed: {why}; " \
                   f"its committed figures are not compared" in lib_out.splitlines(), lib_out
            assert f"arc-check: {c}: FAIL {cell}: not benched, its extraction failed: {why}" \
                in arc_out.splitlines(), arc_out
    # nothing else is a miss: lib-check compared both files (headers, templates, tap and fill cells)
    n_fail = len(CORNERS) * len(FIGURED_CELLS)
    gone = ", ".join(sorted(FIGURED_CELLS))
    fails = [ln for ln in gate_lines(lib_out, "lib-check") if "FAIL" in ln]
    assert len(fails) == n_fail + 1 and fails[-1].startswith(
        f"lib-check: FAIL {len(CORNERS)} of {len(CORNERS)} Liberty files compared") \
        and fails[-1].endswith(f"{n_fail} miss(es); not characterised (extraction failed): {gone}"), lib_out
    fails = [ln for ln in gate_lines(arc_out, "arc-check") if "FAIL" in ln]
    assert len(fails) == n_fail + 1 and fails[-1].endswith(f"not benched (extraction failed): {gone}"), arc_out
    assert not re.search(r"^arc-check: \S+ \S+ \S+ \S+ at .*: ok$", arc_out, re.M), arc_out
    # the regenerated Liberty leaves every logic cell out, saying why
    for c in CORNERS:
        text = open(repo_copy.file(f"build/lib/{LIBNAME[c]}")).read()
        for cell in FIGURED_CELLS:
            assert f"cell ({cell})" not in text and f"/* cell {cell} left out: not characterised" in text
    # `make char` and `make char-update` stop at the netlist, with the status line; lib/ is not touched
    net = repo_copy.file(f"build/ext/{INV}.{NET_KIND}.spice")
    for target in ("char", "char-update"):
        res = repo_copy.make(target)
        out = res.stdout + res.stderr
        assert res.returncode != 0 and make_errors(out) == [net], out
        assert status in res.stdout.splitlines(), out
    assert repo_copy.changed_files() == {"flow/magic/extract.tcl"}


def outcome_copies(tmp_path, failed=None):
    """A build folder with copies of the main build's outcome files; the
    outcome of (corner, cell) in `failed` is a failed extraction's record."""
    b = tmp_path / "build"
    for c in CORNERS:
        (b / "char" / c).mkdir(parents=True)
        for cell in SPEC:
            dst = b / "char" / c / f"{cell}.outcome.json"
            if failed and (c, cell) in failed:
                dst.write_text(json.dumps({"cell": cell, "corner": c, "kind": "logic",
                                           "extraction_failed": failed[(c, cell)]}))
            else:
                shutil.copy(os.path.join(BUILD, "char", c, f"{cell}.outcome.json"), dst)
    return str(b), [str(b / "char" / c / f"{cell}.outcome.json") for c in CORNERS for cell in SPEC]


def regenerate(build, libdir):
    os.makedirs(libdir, exist_ok=True)
    for c in CORNERS:
        r = run([sys.executable, "char/write_lib.py", "--corner", c, "--build", build,
                 "--out", os.path.join(libdir, LIBNAME[c])] + list(SPEC), cwd=ROOT)
        assert r.returncode == 0, r.stdout + r.stderr
    return libdir


@pytest.mark.parametrize("corner", CORNERS)
def test_lib_check_names_a_failed_extraction_at_one_corner(built, tmp_path, corner):
    """The outcome of CELL at one corner is a failed extraction: the writer
    leaves it out of that corner's file only, and lib-check fails on one line
    naming it and quoting the status line; every other figure is compared and
    equal (no other miss)."""
    why = f"FAIL {CELL}: Magic's sim extraction exited 1; log x"
    b, outcomes = outcome_copies(tmp_path, {(corner, CELL): why})
    reg = regenerate(b, str(tmp_path / "reg"))
    rc, out = lib_verdict_outcomes(reg, LIB, outcomes)
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    assert rc == 1 and fails == [
        f"lib-check: {corner}: FAIL {CELL}: not characterised, its extraction failed: {why}; "
        f"its committed figures are not compared", fails[-1]], out
    assert fails[-1].endswith(f"1 miss(es); not characterised (extraction failed): {CELL}"), out
    for c in CORNERS:
        assert (f"cell ({CELL})" in open(os.path.join(reg, LIBNAME[c])).read()) == (c != corner)
    # the same files with every outcome good: the gate passes (what the failure alone changes)
    b2, good = outcome_copies(tmp_path / "good")
    rc, out = lib_verdict_outcomes(regenerate(b2, str(tmp_path / "reg2")), LIB, good)
    assert rc == 0, out


def lib_verdict_outcomes(ref, got, outcomes):
    lines, rc = lib_check.check(ref, got, outcomes=outcomes)
    return rc, "\n".join(lines)


def test_lib_check_fails_when_a_failed_cell_is_still_in_the_regenerated_file(built, tmp_path):
    b, outcomes = outcome_copies(tmp_path, {("tt", CELL): f"FAIL {CELL}: x"})
    rc, out = lib_verdict_outcomes(built, LIB, outcomes)
    assert rc == 1 and re.search(rf"^lib-check: tt: FAIL regenerated \S+ holds \['{CELL}'\], whose extraction failed$",
                                 out, re.M), out


@pytest.mark.parametrize("how", ["garbled", "missing", "unknown_corner"])
def test_lib_check_bad_outcome_file_fails(built, tmp_path, how):
    b, outcomes = outcome_copies(tmp_path)
    p = outcomes[0]
    if how == "garbled":
        open(p, "w").write('{"cell": ')
    elif how == "missing":
        os.remove(p)
    else:
        d = json.load(open(p))
        d["corner"] = "nokit"
        open(p, "w").write(json.dumps(d))
    rc, out = lib_verdict_outcomes(built, LIB, outcomes)
    assert rc == 1 and re.search(rf"^lib-check: FAIL outcome {re.escape(p)} not read: ", out, re.M), out


@pytest.mark.parametrize("corner", CORNERS)
def test_arc_check_names_a_failed_extraction_at_one_corner(built, tmp_path, corner):
    """CELL's bench result at one corner replaced by its failed extraction (as
    `arc_check.py run` records it): one FAIL line naming it with the status
    line, every other figure still compared and within its allowance."""
    why = f"FAIL {CELL}: Magic's sim extraction exited 1; log x"

    def edit(c, r):
        if c == corner:
            del r["cells"][CELL]
            r["failed"] = {CELL: why}
    rc, out = arc_verdict(LIB, run_copies(tmp_path, edit))
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    assert rc == 1 and fails == [f"arc-check: {corner}: FAIL {CELL}: not benched, its extraction failed: {why}",
                                 fails[-1]], out
    assert fails[-1].endswith(f"1 miss(es); not benched (extraction failed): {CELL}"), out
    n_ok = len(re.findall(r"^arc-check: .*: ok$", out, re.M))
    # a latch's lines: its latch group, each arc's type and tables, the clock energy's rise and fall
    latch_lines = 1 + len(arc_check.LATCH_ARCS) * (1 + len(arc_check.POINTS) * len(arc_check.GATE_FIGURES)) \
        + 2 * len(arc_check.ENERGY_POINTS)
    assert n_ok == (len(LOGIC_CELLS) * len(CORNERS) - 1) * len(FIG) * len(arc_check.POINTS) \
        + len(LATCH_CELLS) * len(CORNERS) * latch_lines, out


def test_arc_check_garbled_failed_record_fails(built, tmp_path):
    def edit(c, r):
        r["failed"] = ["not a mapping"]
    rc, out = arc_verdict(LIB, run_copies(tmp_path, edit))
    assert rc == 1 and re.search(r"^arc-check: \S+: FAIL not read: ValueError", out, re.M), out


def test_arc_check_bench_names_a_failed_extraction(built, tmp_path):
    """`arc_check.py run` on a build whose CELL status says FAIL: exit 0, CELL
    under "failed" with the status line, and no ngspice run for it; without a
    status file the run fails and writes nothing."""
    ext = tmp_path / "build" / "ext"
    ext.mkdir(parents=True)
    why = f"FAIL {CELL}: Magic's {NET_KIND} extraction exited 1; log x"
    (ext / f"{CELL}.{NET_KIND}.status").write_text(why + "\n")
    out = tmp_path / "tt.json"
    res = run([sys.executable, "char/arc_check.py", "run", "--corner", "tt", "--build", str(tmp_path / "build"),
               "--out", str(out), CELL], cwd=ROOT)
    assert res.returncode == 0, res.stdout + res.stderr
    r = json.load(open(out))
    assert r["failed"] == {CELL: why} and r["cells"] == {}
    assert not (tmp_path / "build" / "char" / "arc" / "tt" / CELL).exists()
    os.remove(ext / f"{CELL}.{NET_KIND}.status")
    os.remove(out)
    res = run([sys.executable, "char/arc_check.py", "run", "--corner", "tt", "--build", str(tmp_path / "build"),
               "--out", str(out), CELL], cwd=ROOT)
    assert res.returncode == 1 and re.search(rf"^arc-check: FAIL bench at tt: {CELL}: no status file ", res.stdout,
                                             re.M) and not out.exists(), res.stdout + res.stderr


def test_characteriser_records_a_failed_extraction_and_copies_only_figures(tmp_path):
    """characterise.py --status on a FAIL status writes the record, not
    figures, and runs no ngspice; --figures-of refuses to copy that record
    (naming the extraction) and copies an outcome with figures; without its
    status file it fails and writes nothing."""
    st = tmp_path / "x.status"
    why = f"FAIL {CELL}: Magic's sim extraction exited 1; log x"
    st.write_text(why + "\n")
    out = tmp_path / "o.json"
    res = run([sys.executable, "char/characterise.py", "--cell", CELL, "--corner", "tt", "--build",
               str(tmp_path), "--status", str(st), "--out", str(out)], cwd=ROOT)
    assert res.returncode == 0, res.stdout + res.stderr
    d = json.load(open(out))
    assert d["extraction_failed"] == why and d["cell"] == CELL and "arcs" not in d
    assert not (tmp_path / "char").exists()
    res = run([sys.executable, "char/characterise.py", "--figures-of", str(out), "--out", str(tmp_path / "f.json")],
              cwd=ROOT)
    assert res.returncode == 1 and f"the extraction failed: {why}" in res.stdout
    assert not (tmp_path / "f.json").exists()
    good = os.path.join(BUILD, "char", "tt", f"{CELL}.outcome.json")
    res = run([sys.executable, "char/characterise.py", "--figures-of", good, "--out", str(tmp_path / "f.json")],
              cwd=ROOT)
    assert res.returncode == 0 and json.load(open(tmp_path / "f.json")) == json.load(open(good))
    # without its status file nothing is written
    os.remove(st)
    os.remove(out)
    res = run([sys.executable, "char/characterise.py", "--cell", CELL, "--corner", "tt", "--build",
               str(tmp_path), "--status", str(st), "--out", str(out)], cwd=ROOT)
    assert res.returncode == 1 and "FAIL no status file" in res.stderr and not out.exists(), res.stderr


#---- make's graph: what the two gates read ---------------------------------------------
def reached(graph, target):
    seen, todo = set(), [target]
    while todo:
        x = todo.pop()
        if x not in seen:
            seen.add(x)
            todo.extend(graph.get(x, ()))
    return seen


def test_gates_graph_names_what_lib_check_and_arc_check_read(repo_copy):
    """The committed Liberty (damaged copy 50 changes one) reaches both gates in
    make's database (conftest's gates_reading), and so does each tree file both
    gates' scripts open or import; the characteriser, the writer and lib-check's
    script reach lib-check alone, the bench files and arc-check's script
    arc-check alone (make's database read once, followed as gates_reading does)."""
    gates = ["lib-check", "arc-check"]
    repo_copy.patch("50_liberty_delay_halved.patch")
    changed = repo_copy.changed_files()
    assert changed == {f"lib/{LIBNAME['tt']}"}, changed
    assert repo_copy.gates_reading(changed, gates) == gates
    graph = repo_copy.make_database(gates)
    seen = {g: reached(graph, g) for g in gates}
    want = {f: gates for f in [f"lib/{LIBNAME[c]}" for c in CORNERS] + [
        "char/liberty.py", "char/cells.json", "char/common.py", "char/drive.py", "tech/vaskel.tcl",
        "flow/vnumbers.py"]}
    want.update({f: ["lib-check"] for f in ("char/lib_check.py", "char/characterise.py", "char/write_lib.py")})
    want.update({f: ["arc-check"] for f in ["char/arc_check.py"] + [f"char/bench/{c}.sp" for c in FIGURED_CELLS]})
    for f, g in want.items():
        assert [x for x in gates if f in seen[x]] == g, (f, g)


#---- arc_check.py merge: one corner's results from the results of single cells -------------
def _part(tmp_path, name, corner="tt", cells=None, failed=None, **over):
    r = {"corner": corner, "lib": "vaskel_tt_025C_1v80", "extraction": "rc1", "params": {"vdd": 1.8},
         "drive": "build/char/tt/drive.json", "cells": cells or {}, "failed": failed or {}}
    r.update(over)
    p = tmp_path / f"{name}.json"
    p.write_text(json.dumps(r))
    return str(p)


def _merge(tmp_path, parts, corner="tt"):
    out = tmp_path / "merged.json"
    res = run([sys.executable, "char/arc_check.py", "merge", "--corner", corner, "--out", str(out)] + parts, cwd=ROOT)
    return res, out


def test_arc_merge_puts_the_cells_together(tmp_path):
    a = _part(tmp_path, "a", cells={"vaskel_inv_x1": {"d": 1.0}})
    b = _part(tmp_path, "b", failed={"vaskel_buf_x2": "FAIL vaskel_buf_x2: Magic's sim extraction exited 1"})
    res, out = _merge(tmp_path, [a, b])
    assert res.returncode == 0, res.stdout + res.stderr
    d = json.load(open(out))
    assert d["cells"] == {"vaskel_inv_x1": {"d": 1.0}} and list(d["failed"]) == ["vaskel_buf_x2"]
    assert d["corner"] == "tt" and d["params"] == {"vdd": 1.8}


@pytest.mark.parametrize("how", ["other_corner", "cell_twice", "cell_twice_failed", "params_differ", "drive_differs",
                                 "garbled", "none"])
def test_arc_merge_refuses_results_that_do_not_belong_together(tmp_path, how):
    a = _part(tmp_path, "a", cells={"vaskel_inv_x1": {"d": 1.0}})
    if how == "other_corner":
        parts = [a, _part(tmp_path, "b", corner="ss", cells={"vaskel_buf_x2": {"d": 1.0}})]
        why = "of corner 'ss', not tt"
    elif how == "cell_twice":
        parts = [a, _part(tmp_path, "b", cells={"vaskel_inv_x1": {"d": 2.0}})]
        why = "cell vaskel_inv_x1 given twice"
    elif how == "cell_twice_failed":
        parts = [a, _part(tmp_path, "b", failed={"vaskel_inv_x1": "FAIL x"})]
        why = "cell vaskel_inv_x1 given twice"
    elif how == "params_differ":
        parts = [a, _part(tmp_path, "b", cells={"vaskel_buf_x2": {}}, params={"vdd": 1.6})]
        why = "its params differs"
    elif how == "drive_differs":
        parts = [a, _part(tmp_path, "b", cells={"vaskel_buf_x2": {}}, drive="build/char/ss/drive.json")]
        why = "its drive differs"
    elif how == "garbled":
        g = tmp_path / "g.json"
        g.write_text(open(a).read()[:40])
        parts = [a, str(g)]
        why = "not read"
    else:
        parts = []
        why = "no result to merge"
    res, out = _merge(tmp_path, parts)
    assert res.returncode == 1 and not out.exists(), res.stdout + res.stderr
    assert re.search(rf"^arc-check: FAIL results of tt not put together: .*{re.escape(why)}", res.stdout, re.M), \
        res.stdout
