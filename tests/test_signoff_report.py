"""tests/test_signoff_report.py -- the sign-off report, reports/signoff.md, is current.

What it is: the report names the commit it was written on (make signoff) and
the commit of the CI run it quotes (make signoff-ci); `make signoff-check`
(flow/report.py check) fails when a file that a gate reads has changed since
either commit.  Here: the committed report passes that check; the files the
check takes as read by no gate are named by no gate's commands; and on a
clone of the repository, each way of being stale or unreadable fails it.
What it is not: a re-run of the gates (tests/test_gates.py runs each).
"""
import os
import re
import subprocess

import pytest

from conftest import ROOT, run

REPORT = "reports/signoff.md"
sys_path = os.path.join(ROOT, "flow")
import sys  # noqa: E402
sys.path.insert(0, sys_path)
import report  # noqa: E402  (flow/report.py)


def report_py(root, *args):
    """This tree's flow/report.py, on the repository `root`."""
    return run(["python3", os.path.join(ROOT, "flow", "report.py"), *args, "--out", REPORT, "--root", root], cwd=root)


def check(root):
    return report_py(root, "check")


def test_committed_report_is_current():
    res = run(["make", "-s", "signoff-check"])
    assert res.returncode == 0 and "report-check: PASS" in res.stdout, res.stdout + res.stderr


def test_no_gate_reads_a_file_taken_as_unread(tmp_path):
    """The commands of every gate, and of all they are made from (make -n -B), name no
    tracked file that the check sets aside as read by no gate.  make -n still runs a
    recipe line that names $(MAKE) (the block's flow): MAKE=true and an empty build
    folder make that line fail at once, and -k prints the rest."""
    gates = run(["make", "-s", "print-gates"]).stdout.split()
    assert gates
    res = run(["make", "-n", "-B", "-k", "MAKE=true", f"B={tmp_path}/build", *gates], timeout=600)
    for witness in ("flow/gates.py", "char/characterise.py", "netgen", "block/gates.py"):
        assert witness in res.stdout, f"make -n printed no {witness}:\n{res.stdout[-2000:]}{res.stderr[-2000:]}"
    assert not os.path.exists(tmp_path / "build"), "make -n wrote into its build folder"
    tracked = run(["git", "ls-files"]).stdout.split()
    named = [f for f in tracked if report.not_read(f) and re.search(rf"(^|[\s/=]){re.escape(f)}\b", res.stdout, re.M)]
    assert named == [], f"gates' commands name files the check takes as unread: {named}"
    # and the set aside files are few: every one of them is there for a stated reason
    assert all(reason for _, reason in report.NOT_READ)


#---- the check on a clone ----------------------------------------------------------
def git(cwd, *args):
    r = subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@localhost", *args], cwd=cwd,
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    assert r.returncode == 0, r.stdout + r.stderr
    return r.stdout.strip()


GOOD = """# Sign-off report

Written by `make signoff` (`python3 flow/report.py gates --out reports/signoff.md`) on commit {c}, a tree with no uncommitted changes: each gate below ...

## lvs

- figure: `lvs: PASS 4 of 4 clean`

## CI

- `bash .ci/run` on a fresh clone of commit {ci} with a copy of shared/ beside it and HOME an empty folder: closing line `{n} passed, {f} failed`, 900 s wall time on 2 cores (as the run counted them); the unmet list is in CI's output.
"""


@pytest.fixture
def clone(tmp_path):
    d = str(tmp_path / "clone")
    subprocess.run(["git", "clone", "-q", ROOT, d], check=True, capture_output=True, stdin=subprocess.DEVNULL)
    head = git(d, "rev-parse", "--short", "HEAD")
    return d, head


def write_report(d, text):
    os.makedirs(os.path.join(d, "reports"), exist_ok=True)
    with open(os.path.join(d, REPORT), "w") as f:
        f.write(text)


def commit_all(d, msg):
    git(d, "add", "-A")
    git(d, "commit", "-q", "-m", msg)


def test_fresh_report_passes_and_prose_changes_keep_it_fresh(clone):
    d, head = clone
    write_report(d, GOOD.format(c=head, ci=head, n=10, f=0))
    commit_all(d, "report")
    res = check(d)
    assert res.returncode == 0 and "report-check: PASS" in res.stdout, res.stdout
    with open(os.path.join(d, "README.md"), "a") as f:
        f.write("\nmore prose\n")
    commit_all(d, "prose")
    res = check(d)
    assert res.returncode == 0, res.stdout


@pytest.mark.parametrize("where", ["commit", "uncommitted", "untracked"])
def test_changed_gate_input_makes_it_stale(clone, where):
    d, head = clone
    write_report(d, GOOD.format(c=head, ci=head, n=10, f=0))
    commit_all(d, "report")
    if where == "untracked":
        os.makedirs(os.path.join(d, "cells", "vaskel_made_up"))
        with open(os.path.join(d, "cells", "vaskel_made_up", "vaskel_made_up.tcl"), "w") as f:
            f.write("# a new cell script\n")
    else:
        with open(os.path.join(d, "tech", "vaskel.tcl"), "a") as f:
            f.write("dict set ::vaskel::N made_up 1\n")
        if where == "commit":
            commit_all(d, "a gate input changed")
    res = check(d)
    assert res.returncode == 1 and "report-check: FAIL stale" in res.stdout, res.stdout
    assert ("vaskel_made_up.tcl" if where == "untracked" else "tech/vaskel.tcl") in res.stdout


def test_stale_ci_commit_alone_fails(clone):
    """The gates' commit is current, the CI run's is older than a gate input's change."""
    d, head = clone
    with open(os.path.join(d, "tech", "vaskel.tcl"), "a") as f:
        f.write("dict set ::vaskel::N made_up 1\n")
    commit_all(d, "a gate input changed")
    new = git(d, "rev-parse", "--short", "HEAD")
    write_report(d, GOOD.format(c=new, ci=head, n=10, f=0))
    commit_all(d, "report")
    res = check(d)
    assert res.returncode == 1 and re.search(rf"FAIL stale: .* since the commit {head}: .*\(the CI commit\)", res.stdout), res.stdout
    assert f"gates commit {new}: no file a gate reads has changed" in res.stdout


@pytest.mark.parametrize("how", ["missing", "no-commit", "dirty-tree", "no-ci", "not-in-history",
                                 "ci-not-in-history", "garbled"])
def test_unreadable_or_untrue_report_fails(clone, how):
    d, head = clone
    text = GOOD.format(c=head, ci=head, n=10, f=0)
    if how == "no-commit":
        text = text.replace(f"on commit {head}, ", "")
    elif how == "dirty-tree":
        text = text.replace("a tree with no uncommitted changes", "with uncommitted changes")
    elif how == "no-ci":
        text = text.split("## CI")[0]
    elif how == "ci-not-in-history":
        text = GOOD.format(c=head, ci="0123456789abc", n=10, f=0)
    elif how == "not-in-history":
        text = GOOD.format(c="0123456789abc", ci=head, n=10, f=0)
    elif how == "garbled":
        text = "\x00\x01 not a report"
    if how == "missing":
        if os.path.exists(os.path.join(d, REPORT)):
            os.remove(os.path.join(d, REPORT))
    else:
        write_report(d, text)
        commit_all(d, "report")
    res = check(d)
    assert res.returncode == 1 and "report-check: FAIL" in res.stdout, res.stdout


def test_report_writer_refuses_a_dirty_tree(clone):
    d, _ = clone
    with open(os.path.join(d, "tech", "vaskel.tcl"), "a") as f:
        f.write("# an uncommitted change\n")
    res = report_py(d, "gates")
    assert res.returncode == 1 and "uncommitted changes to tech/vaskel.tcl" in res.stdout, res.stdout


def test_check_quotes_each_runs_count(clone):
    """A run that failed is reported as it was, not hidden: the check quotes its count."""
    d, head = clone
    write_report(d, GOOD.format(c=head, ci=head, n=10, f=1))
    commit_all(d, "report")
    res = check(d)
    assert res.returncode == 0 and f"CI run of {head} quoted as 10 passed, 1 failed" in res.stdout, res.stdout


def test_ci_lines_stay_while_current_and_go_when_stale(clone, tmp_path):
    d, head = clone
    write_report(d, GOOD.format(c=head, ci=head, n=10, f=0).split("## CI")[0])
    log = tmp_path / "ci.txt"
    log.write_text("FAILED tests/test_x.py::test_y - AssertionError\nci: wall time 900 s on 2 cores\n"
                   "543 passed, 1 failed\n")
    assert report_py(d, "ci", "--log", str(log), "--commit", head).returncode == 0
    text = open(os.path.join(d, REPORT)).read()
    assert "`543 passed, 1 failed` (failed: tests/test_x.py::test_y), 900 s wall time on 2 cores" in text
    log.write_text("ci: wall time 400 s on 8 cores\n544 passed, 0 failed\n")
    assert report_py(d, "ci", "--log", str(log), "--commit", head).returncode == 0
    text = open(os.path.join(d, REPORT)).read()
    assert "900 s wall time on 2 cores" in text and "400 s wall time on 8 cores" in text
    commit_all(d, "report")
    # a gate's input changes: the earlier runs' lines go when the next run's is added
    with open(os.path.join(d, "tech", "vaskel.tcl"), "a") as f:
        f.write("dict set ::vaskel::N made_up 1\n")
    commit_all(d, "a gate input changed")
    new = git(d, "rev-parse", "--short", "HEAD")
    log.write_text("ci: wall time 410 s on 8 cores\n544 passed, 0 failed\n")
    assert report_py(d, "ci", "--log", str(log), "--commit", new).returncode == 0
    text = open(os.path.join(d, REPORT)).read()
    assert "410 s wall time" in text and "900 s" not in text and "400 s" not in text


@pytest.mark.parametrize("how", ["ok", "no-count", "no-wall", "missing"])
def test_ci_section_from_ci_output(clone, tmp_path, how):
    d, head = clone
    write_report(d, GOOD.format(c=head, ci=head, n=10, f=0).split("## CI")[0])
    log = tmp_path / "ci.txt"
    lines = ["unmet: 3 rows", "ci: wall time 812 s on 2 cores", "544 passed, 0 failed"]
    if how == "no-count":
        lines = lines[:2]
    elif how == "no-wall":
        lines = [lines[0], lines[2]]
    if how != "missing":
        log.write_text("\n".join(lines) + "\n")
    res = report_py(d, "ci", "--log", str(log), "--commit", head, "--how", "confined to two cores")
    if how != "ok":
        assert res.returncode == 1 and "report: FAIL" in res.stdout, res.stdout
        return
    assert res.returncode == 0, res.stdout
    text = open(os.path.join(d, REPORT)).read()
    assert "closing line `544 passed, 0 failed`, 812 s wall time on 2 cores" in text
    commit_all(d, "report")
    res = check(d)
    assert res.returncode == 0, res.stdout
