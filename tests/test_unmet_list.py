"""tests/test_unmet_list.py -- the unmet list (flow/unmet.py).

What it is: the list run on the tree and on copies: every cell of the
specification's section 2 that is not built is named; a new cell row in a
copy of the specification appears; a missing or garbled specification fails;
rows written at run time to build/unmet/*.txt appear; a view removed from a
repository copy appears, and goes again when the file is back; a fixed row
goes when the file that would hold its figure says it is met.
What it is not: a check of any figure itself.
"""
import os
import re
import shutil

import pytest

from conftest import CASES, N, ROOT, run

UNMET = os.path.join(ROOT, "flow", "unmet.py")
SHARED = os.environ.get("VASKEL_SHARED") or os.path.join(os.path.dirname(ROOT), "shared")
SPEC = os.path.join(SHARED, "specification.md")


def unmet(*args, env=None, root=ROOT):
    res = run(["python3", UNMET, "--root", root, *args], env=env, timeout=120)
    rows = [ln[len("unmet: "):] for ln in res.stdout.splitlines() if ln.startswith("unmet: ")]
    return res, rows


def ok(res, rows):
    """Exit 0, a last count line, and that count equal to the rows above it."""
    assert res.returncode == 0, res.stdout + res.stderr
    m = re.fullmatch(r"(\d+) rows", rows[-1])
    assert m and int(m.group(1)) == len(rows) - 1, rows[-1]
    return rows[:-1]


def spec_text():
    assert os.path.isfile(SPEC), f"no specification at {SPEC} (set VASKEL_SHARED)"
    return open(SPEC).read()


def section2_cells():
    """The cell names of section 2, read here independently of flow/unmet.py."""
    t = spec_text()
    s2 = t[t.index("\n## 2."):t.index("\n## 3.")]
    return re.findall(r"`(vaskel_\w+)`", "\n".join(ln for ln in s2.splitlines() if ln.startswith("|")))


def shared_copy(tmp_path, patch=None):
    d = tmp_path / "shared"
    d.mkdir()
    shutil.copy(SPEC, d / "specification.md")
    if patch:
        res = run(["patch", "-p1", "--batch", "--forward", "-i", os.path.join(CASES, patch)], cwd=str(d))
        assert res.returncode == 0, res.stdout + res.stderr
    return d


def test_names_every_cell_not_built(tmp_path):
    cells = section2_cells()
    assert len(cells) > 10
    rows = ok(*unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": SHARED}))
    for c in cells:
        built = os.path.isfile(os.path.join(ROOT, "cells", c, f"{c}.tcl"))
        named = [r for r in rows if r.startswith(f"{c} (") and " not built (specification, section 2" in r]
        assert len(named) == (0 if built else 1), (c, named)
    # the cells the tree holds are not called unbuilt, and appear only for their missing views
    for c in os.listdir(os.path.join(ROOT, "cells")):
        if c in cells:
            assert not any(r.startswith(f"{c} (") for r in rows), c


def test_release_is_cited(tmp_path):
    rows = ok(*unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": SHARED}))
    for c, rel in (("vaskel_puf64", "release 3"), ("vaskel_plat_x1", "release 2")):
        if not os.path.isfile(os.path.join(ROOT, "cells", c, f"{c}.tcl")):
            assert any(r.startswith(f"{c} (") and r.endswith(f"(specification, section 2, {rel})") for r in rows)


def test_new_cell_row_appears(tmp_path):
    d = shared_copy(tmp_path, "80_unmet_spec_new_cell.patch")
    base = ok(*unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": SHARED}))
    rows = ok(*unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": str(d)}))
    new = [r for r in rows if r.startswith("vaskel_nokitcell_x9 (")]
    assert len(new) == 1 and new[0].endswith("not built (specification, section 2, release 2)"), new
    assert not any("vaskel_nokitcell_x9" in r for r in base)
    # --spec names the file directly and wins over VASKEL_SHARED
    rows2 = ok(*unmet("--build", str(tmp_path / "build"), "--spec", str(d / "specification.md"),
                      env={"VASKEL_SHARED": SHARED}))
    assert rows2 == rows


def garble(text, how):
    if how == "no-section-2":
        return text.replace("\n## 2.", "\n## Two.")
    if how == "no-table":
        return "\n".join(ln for ln in text.splitlines() if not ln.startswith("|"))
    if how == "header":
        return text.replace("| cell | function |", "| name | function |", 1)
    if how == "separator":
        return text.replace("| cell | function |\n|---|---|", "| cell | function |\n| | |", 1)
    if how == "three-columns":
        return text.replace("| `vaskel_tap` | well", "| `vaskel_tap` | x | well", 1)
    if how == "no-corner":
        return re.sub(r"\((\w+), (-?\d+) C, ([\d.]+) V\)", "", text)
    if how == "binary":
        return "\x00\x01\xff garbage"
    if how == "empty":
        return ""
    raise ValueError(how)


@pytest.mark.parametrize("how", ["no-section-2", "no-table", "header", "separator", "three-columns",
                                 "no-corner", "binary", "empty"])
def test_garbled_spec_fails(tmp_path, how):
    d = tmp_path / "shared"
    d.mkdir()
    new = garble(spec_text(), how)
    assert new != spec_text()
    (d / "specification.md").write_text(new)
    res, rows = unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": str(d)})
    assert res.returncode != 0
    assert not any(re.fullmatch(r"\d+ rows", r) for r in rows)


def test_unquoted_cell_name_fails(tmp_path):
    d = shared_copy(tmp_path, "81_unmet_spec_name_unquoted.patch")
    res, rows = unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": str(d)})
    assert res.returncode != 0 and "cannot read the cell names" in res.stderr


def test_missing_spec_fails(tmp_path):
    d = tmp_path / "shared"
    d.mkdir()
    res, rows = unmet("--build", str(tmp_path / "build"), env={"VASKEL_SHARED": str(d)})
    assert res.returncode != 0 and "no specification" in res.stderr
    res, rows = unmet("--build", str(tmp_path / "build"), "--spec", str(d / "nothere.md"))
    assert res.returncode != 0


def test_default_spec_is_next_to_the_repo(tmp_path):
    """Without VASKEL_SHARED the specification is <repo>/../shared/specification.md."""
    repo = tmp_path / "repo"
    for sub in ("flow", "tech"):
        shutil.copytree(os.path.join(ROOT, sub), repo / sub, ignore=shutil.ignore_patterns("__pycache__"))
    env = {"VASKEL_SHARED": ""}
    res, _ = unmet("--build", str(tmp_path / "build"), env=env, root=str(repo))
    assert res.returncode != 0, "found a specification where none was put"
    shared_copy(tmp_path)
    ok(*unmet("--build", str(tmp_path / "build"), env=env, root=str(repo)))


def test_runtime_rows_appear(tmp_path):
    build = tmp_path / "build"
    base = ok(*unmet("--build", str(build), env={"VASKEL_SHARED": SHARED}))
    (build / "unmet").mkdir(parents=True)
    (build / "unmet" / "tests.txt").write_text("test tests/test_x.py::test_y: a made-up row of a test\n")
    (build / "unmet" / "other.txt").write_text("first made-up row of a step\n\nsecond made-up row of a step\n"
                                               "first made-up row of a step\n")
    rows = ok(*unmet("--build", str(build), env={"VASKEL_SHARED": SHARED}))
    assert len(rows) == len(base) + 3
    for want in ("test tests/test_x.py::test_y: a made-up row of a test [build/unmet/tests.txt]",
                 "first made-up row of a step [build/unmet/other.txt]",
                 "second made-up row of a step [build/unmet/other.txt]"):
        assert want in rows


CELL = "vaskel_inv_x1"


def view_rows(rows, cell):
    return [r for r in rows if r.startswith(f"{cell}: view ")]


def test_removed_datasheet_is_a_missing_view(repo_copy):
    p = repo_copy.path
    ds = repo_copy.file(f"cells/{CELL}/datasheet.md")
    args = ("--build", os.path.join(p, "build"), "--spec", SPEC)
    with open(ds, "w") as f:
        f.write(f"# {CELL}\n")
    rows = ok(*unmet(*args, root=p))
    assert not any("view datasheet" in r for r in view_rows(rows, CELL))
    os.remove(ds)
    rows = ok(*unmet(*args, root=p))
    assert f"{CELL}: view datasheet missing (cells/{CELL}/datasheet.md) (specification, section 3)" in rows


def liberty(cells_arcs):
    out = ["library (vaskel) {"]
    for c, arcs in cells_arcs:
        out.append(f'  cell ("{c}") {{')
        for a in arcs:
            out.append(f"    pin (D) {{ timing () {{ related_pin : \"CLK\"; timing_type : {a}; }} }}")
        out.append("  }")
    out.append("}")
    return "\n".join(out) + "\n"


def test_liberty_presence_and_arcs(repo_copy):
    """A cell's Liberty view and a latch's setup and hold arcs are read from the Liberty of each corner."""
    p = repo_copy.path
    args = ("--build", os.path.join(p, "build"), "--spec", SPEC)
    os.makedirs(repo_copy.file("lib"), exist_ok=True)
    libs = [repo_copy.file(f"lib/{N.s(f'corner.{k}.lib')}.lib") for k in ("tt", "ss")]
    latch = "vaskel_latch_x1"
    for lib in libs:
        with open(lib, "w") as f:
            f.write(liberty([(CELL, []), (latch, ["setup_rising", "hold_falling"])]))
    rows = ok(*unmet(*args, root=p))
    assert not any("Liberty" in r for r in view_rows(rows, CELL))
    assert not any(r.startswith(f"{latch}: setup and hold") for r in rows)
    # the slow corner's latch loses its hold arc; the typical one loses the inverter
    with open(libs[1], "w") as f:
        f.write(liberty([(CELL, []), (latch, ["setup_rising"])]))
    with open(libs[0], "w") as f:
        f.write(liberty([(latch, ["setup_rising", "hold_falling"])]))
    rows = ok(*unmet(*args, root=p))
    assert [r for r in rows if r.startswith(f"{latch}: setup and hold")] == [
        f"{latch}: setup and hold arcs, found by bisection in ngspice, in the Liberty at ss (specification, section 2, release 2)"]
    lib_rows = [r for r in view_rows(rows, CELL) if "Liberty" in r]
    assert len(lib_rows) == 1 and "Liberty at tt" in lib_rows[0]


def fixed(rows, text):
    return [r for r in rows if text in r]


def test_fixed_row_goes_when_its_report_says_met(repo_copy):
    p = repo_copy.path
    build = os.path.join(p, "build")
    args = ("--build", build, "--spec", SPEC)
    xor_row = "the KLayout XOR of diffusion, poly and met1"
    os.makedirs(os.path.join(build, "xor"))
    rep = os.path.join(build, "xor", "report.txt")
    with open(rep, "w") as f:
        f.write("xor: FAIL made-up\n")
    assert len(fixed(ok(*unmet(*args, root=p)), xor_row)) == 1
    with open(rep, "w") as f:
        f.write("xor: PASS made-up\n")
    assert fixed(ok(*unmet(*args, root=p)), xor_row) == []


#---- fault rows: cleared only by this run's passing tests (JUnit results) ------------
FAULT_ROW = "planted fault: a LEF pin moved off its shape"


def junit(tmp_path, cases, name="tests.xml"):
    """A JUnit file as pytest writes it: cases are (test name, fault or None, outcome)."""
    out = ['<?xml version="1.0" encoding="utf-8"?><testsuites><testsuite name="pytest">']
    for test, fault, outcome in cases:
        props = f'<properties><property name="fault" value="{fault}" /></properties>' if fault else ""
        tail = {"passed": "", "failed": '<failure message="x">x</failure>',
                "error": '<error message="x">x</error>', "skipped": '<skipped message="x" />'}[outcome]
        out.append(f'<testcase classname="tests.test_made_up" name="{test}" time="0.1">{props}{tail}</testcase>')
    out.append("</testsuite></testsuites>")
    path = tmp_path / name
    path.write_text("".join(out))
    return str(path)


def fault_rows(tmp_path, *extra):
    return fixed(ok(*unmet("--build", str(tmp_path / "build"), "--spec", SPEC, *extra)), FAULT_ROW)


def test_fault_row_without_results_stays(tmp_path):
    assert len(fault_rows(tmp_path)) == 1


def test_fault_row_goes_only_on_passing_tests(tmp_path):
    assert fault_rows(tmp_path, "--tests", junit(tmp_path, [("test_a", "lef-pin-moved", "passed"),
                                                          ("test_b", "lef-pin-moved", "passed")])) == []


@pytest.mark.parametrize("outcome", ["failed", "error", "skipped"])
@pytest.mark.parametrize("first", [True, False])
def test_fault_row_stays_when_one_test_did_not_pass(tmp_path, outcome, first):
    cases = [("test_a", "lef-pin-moved", outcome), ("test_b", "lef-pin-moved", "passed")]
    assert len(fault_rows(tmp_path, "--tests", junit(tmp_path, cases if first else cases[::-1]))) == 1


def test_fault_row_stays_when_its_test_did_not_run(tmp_path):
    # results of other tests, one of another fault and one without a marker, all passed
    cases = [("test_a", "spacing-cut", "passed"), ("test_b", None, "passed")]
    assert len(fault_rows(tmp_path, "--tests", junit(tmp_path, cases))) == 1


def test_fault_rule_does_not_read_the_tests_text(repo_copy):
    """A comment naming the fault in a test file clears nothing: only a result does."""
    with open(repo_copy.file("tests/test_made_up.py"), "w") as f:
        f.write('import pytest\n# fault: lef-pin-moved\n@pytest.mark.fault("lef-pin-moved")\ndef test_x():\n    pass\n')
    rows = ok(*unmet("--build", os.path.join(repo_copy.path, "build"), "--spec", SPEC, root=repo_copy.path))
    assert len(fixed(rows, FAULT_ROW)) == 1


@pytest.mark.parametrize("how", ["missing", "garbled", "empty"])
def test_unreadable_results_fail(tmp_path, how):
    path = tmp_path / "tests.xml"
    if how == "garbled":
        path.write_text('<?xml version="1.0"?><testsuites><testsuite><testcase name="x">')
    elif how == "empty":
        path.write_text("")
    res, rows = unmet("--build", str(tmp_path / "build"), "--spec", SPEC, "--tests", str(path))
    assert res.returncode == 2 and "test results" in res.stderr, res.stdout + res.stderr
    assert not any(re.fullmatch(r"\d+ rows", r) for r in rows)


def test_marker_reaches_the_results_end_to_end(repo_copy):
    """pytest, with the project's conftest, writes the marker's name into its JUnit file,
    and the unmet list reads it: a passing marked test clears the row, a failing one does not."""
    p = repo_copy.path
    for body, rows_left in (("pass", 0), ("assert False", 1)):
        with open(repo_copy.file("tests/test_made_up.py"), "w") as f:
            f.write(f'import pytest\n\n\n@pytest.mark.fault("lef-pin-moved")\ndef test_x():\n    {body}\n')
        xml = os.path.join(p, "build", "made_up.xml")
        res = run(["python3", "-m", "pytest", "-q", "-p", "no:xdist", "tests/test_made_up.py",
                   f"--junitxml={xml}", "-o", "junit_family=xunit2"], cwd=p, timeout=120)
        assert res.returncode == (0 if rows_left == 0 else 1), res.stdout + res.stderr
        rows = ok(*unmet("--build", os.path.join(p, "build"), "--spec", SPEC, "--tests", xml, root=p))
        assert len(fixed(rows, FAULT_ROW)) == rows_left


def test_fault_and_unmet_markers_together_fail(repo_copy):
    """An unmet test's failure is reported as a pass, so a fault test may not be one."""
    p = repo_copy.path
    with open(repo_copy.file("tests/test_made_up.py"), "w") as f:
        f.write('import pytest\n\n\n@pytest.mark.unmet("x")\n@pytest.mark.fault("lef-pin-moved")\n'
                'def test_x():\n    assert False\n')
    xml = os.path.join(p, "build", "made_up.xml")
    run(["python3", "-m", "pytest", "-q", "-p", "no:xdist", "tests/test_made_up.py",
         f"--junitxml={xml}", "-o", "junit_family=xunit2"], cwd=p, timeout=120)
    rows = ok(*unmet("--build", os.path.join(p, "build"), "--spec", SPEC, "--tests", xml, root=p))
    assert len(fixed(rows, FAULT_ROW)) == 1


#---- CI's wall time on the specification's core count -------------------------------
CI_ROW = f"CI ends within {N.s('limit.ci_minutes')} minutes"


def ci_rows(tmp_path, secs=None, cores=None):
    extra = [] if secs is None else ["--ci-seconds", str(secs), "--ci-cores", str(cores)]
    return fixed(ok(*unmet("--build", str(tmp_path / "build"), "--spec", SPEC, *extra)), CI_ROW)


def test_ci_row_limits(tmp_path):
    lim = int(N.f("limit.ci_minutes") * 60)
    cores = N.i("limit.ci_cores")
    assert ci_rows(tmp_path, lim, cores) == []              # at the limit, on the stated cores
    assert ci_rows(tmp_path, lim, cores - 1) == []          # fewer cores is a harder run
    past = ci_rows(tmp_path, lim + 1, cores)                # one second past
    assert len(past) == 1 and f"{lim + 1} s on {cores} cores, past {lim} s" in past[0]
    more = ci_rows(tmp_path, 1, cores + 1)                  # fast, but on one core too many
    assert len(more) == 1 and f"not a measurement on {cores} cores" in more[0]
    assert len(ci_rows(tmp_path)) == 1                      # not measured


def test_ci_arguments_go_together(tmp_path):
    res, _ = unmet("--build", str(tmp_path / "build"), "--spec", SPEC, "--ci-seconds", "10")
    assert res.returncode != 0


#---- the characterised netlist's known optimism ---------------------------------------
def test_characterised_netlist_row_follows_the_numbers(repo_copy):
    """The row is met on the rc1 netlist alone: cap (no resistors) and rc
    (couplings counted twice) each bring it back."""
    p = repo_copy.path
    args = ("--build", os.path.join(p, "build"), "--spec", SPEC)
    row = "the Liberty is not characterised on the rc1 netlist"
    assert N.s("char.extraction") == "rc1"
    assert fixed(ok(*unmet(*args, root=p)), row) == []
    t = repo_copy.file("tech/vaskel.tcl")
    text = open(t).read()
    assert "N char extraction            rc1 " in text
    for kind in ("cap", "rc"):
        open(t, "w").write(text.replace("N char extraction            rc1 ", f"N char extraction            {kind} "))
        assert len(fixed(ok(*unmet(*args, root=p)), row)) == 1, kind


#---- section 8: a figure per cell, not a mention of the kit's names -------------------
COMPARE_ROW = "comparison with the kit"


def compare_lines(cells, skip=None, commit="0123abc"):
    out = []
    for c in cells:
        for kit in ("hd", "hs"):
            if (c, kit) == skip:
                continue
            out.append(f"{c} vs sky130_fd_sc_{kit}__inv_1: area 4.0 / 3.75 um2, delay 70.1 / 60.2 ps, "
                       f"energy 1.5 / 1.2 fJ at 0.08 ns, 0.009 pF; make compare, commit {commit}")
    return "\n".join(out) + "\n"


def logic_cells():
    import json
    d = json.load(open(os.path.join(ROOT, "char", "cells.json")))
    return sorted(c for c, v in d.items() if not c.startswith("_") and v["kind"] not in ("tap", "fill"))


def compare_rows(tmp_path, text):
    rep = tmp_path / "build" / "compare" / "report.txt"
    rep.parent.mkdir(parents=True, exist_ok=True)
    rep.write_text(text)
    return fixed(ok(*unmet("--build", str(tmp_path / "build"), "--spec", SPEC)), COMPARE_ROW)


def test_compare_row_goes_on_a_figure_per_cell(tmp_path):
    cells = logic_cells()
    assert len(cells) >= 2
    assert compare_rows(tmp_path, compare_lines(cells)) == []


@pytest.mark.parametrize("kit", ["hd", "hs"])
@pytest.mark.parametrize("which", [0, -1])
def test_compare_row_stays_with_one_figure_missing(tmp_path, kit, which):
    cells = logic_cells()
    assert len(compare_rows(tmp_path, compare_lines(cells, skip=(cells[which], kit)))) == 1


def test_compare_row_stays_on_kit_names_alone(tmp_path):
    text = "".join(f"{c}: compared with sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hs__inv_1\n" for c in logic_cells())
    assert len(compare_rows(tmp_path, text)) == 1


def test_compare_row_stays_without_the_run(tmp_path):
    text = compare_lines(logic_cells()).replace("commit 0123abc", "")
    assert len(compare_rows(tmp_path, text)) == 1


def test_corner_rows_go_when_the_corner_is_built(repo_copy):
    p = repo_copy.path
    args = ("--build", os.path.join(p, "build"), "--spec", SPEC)
    rows = ok(*unmet(*args, root=p))
    cold = "a corner at -40 C, built through make"
    assert len(fixed(rows, cold)) == 1
    with open(repo_copy.file("tech/vaskel.tcl"), "a") as f:
        f.write("dict set ::vaskel::N corner cold process ss\n"
                "dict set ::vaskel::N corner cold temp -40\n"
                "dict set ::vaskel::N corner cold vdd 1.60\n"
                "dict set ::vaskel::N corner cold lib vaskel_ss_n40C_1v60\n"
                "dict lappend ::vaskel::N corners cold\n")
    # in the numbers but without its Liberty file it is not built
    assert len(fixed(ok(*unmet(*args, root=p)), cold)) == 1
    os.makedirs(repo_copy.file("lib"), exist_ok=True)
    with open(repo_copy.file("lib/vaskel_ss_n40C_1v60.lib"), "w") as f:
        f.write(liberty([]))
    assert fixed(ok(*unmet(*args, root=p)), cold) == []


@pytest.mark.parametrize("line", ["nosuchrule x | a row | section 5",
                                  "grep $B/x.txt ^x | only two columns",
                                  "grep $B/x.txt ^x( | a row | section 5"])
def test_garbled_fixed_rows_fail(tmp_path, line):
    rows_file = tmp_path / "rows.txt"
    rows_file.write_text("# a comment\n" + line + "\n")
    res, _ = unmet("--build", str(tmp_path / "build"), "--rows", str(rows_file), "--spec", SPEC)
    assert res.returncode != 0
