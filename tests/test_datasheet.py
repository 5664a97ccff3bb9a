"""tests/test_datasheet.py -- the datasheet gate (flow/datasheet.py check).

What it is: the committed datasheets pass; a datasheet whose figure no longer
matches the committed Liberty, a missing datasheet, a garbled Liberty, and a
stated point that is not a table index point each fail.  Every figure of a
datasheet is a Liberty value at the stated point; arc-check and
tests/test_char_figures.py compare those values with independent simulation.
Each committed datasheet names the commit it was made on; that commit's tree,
checked out apart (a shared clone in tmp), makes the same datasheet, line for
line, and the commit is not marked "with uncommitted changes".  A datasheet
edited after it was made fails that comparison.
What it is not: a test of the Liberty's figures themselves.
"""
import os
import re
import sys

import pytest

from conftest import N, ROOT, make_var, run

sys.path.insert(0, os.path.join(ROOT, "flow"))
from datasheet import MADE_BY  # noqa: E402

CELLS = make_var("CELLS")
MADE_RX = re.compile(re.escape(MADE_BY) + r" ([0-9a-f]{7,40})( with uncommitted changes)?;")


def full_sha(rev, cwd=ROOT):
    r = run(["git", "rev-parse", "--verify", "--quiet", rev + "^{commit}"], cwd=cwd)
    return r.stdout.strip() if r.returncode == 0 else None


def commit_misses(texts, tmp):
    """Every way in which the datasheets {cell: text} are not what the commit
    each names makes: no commit line, a tree with uncommitted changes, a commit
    not in the history, or a text that differs from the one made there."""
    misses, by_commit = [], {}
    for cell, text in texts.items():
        m = MADE_RX.search(text)
        if not m:
            misses.append(f"{cell}: no line naming its commit")
        elif m.group(2):
            misses.append(f"{cell}: made on {m.group(1)} with uncommitted changes")
        elif not full_sha(m.group(1)):
            misses.append(f"{cell}: commit {m.group(1)} is not in the history")
        else:
            by_commit.setdefault(full_sha(m.group(1)), []).append(cell)
    for sha, cells in sorted(by_commit.items()):
        tree = os.path.join(str(tmp), sha[:12])
        for cmd in (["git", "clone", "-q", "--shared", "--no-checkout", ROOT, tree],
                    ["git", "-C", tree, "checkout", "-q", "--detach", sha]):
            r = run(cmd)
            if r.returncode != 0:
                misses.append(f"{' '.join(cmd[:3])}: {r.stderr.strip()}")
                return misses
        out = os.path.join(tree, "build", "datasheet")
        r = run([sys.executable, "flow/datasheet.py", "gen", "--out", out] + cells, cwd=tree)
        if r.returncode != 0:
            misses.append(f"datasheet gen on {sha[:12]} failed: {r.stdout}{r.stderr}")
            continue

        def norm(text, cwd):
            # the commit as each tree abbreviates it, resolved to its full id
            return MADE_RX.sub(lambda m: f"{MADE_BY} {full_sha(m.group(1), cwd)};", text)
        for cell in cells:
            made = norm(open(os.path.join(out, f"{cell}.md")).read(), tree)
            if norm(texts[cell], ROOT) != made:
                misses.append(f"{cell}: differs from what commit {sha[:12]} makes")
    return misses


def test_each_datasheet_is_what_its_commit_makes(tmp_path):
    texts = {c: open(os.path.join(ROOT, "cells", c, "datasheet.md")).read() for c in CELLS}
    assert commit_misses(texts, tmp_path) == []


@pytest.mark.parametrize("how", ["figure_edited", "uncommitted", "unknown_commit", "no_line"])
def test_datasheet_not_what_its_commit_makes_fails(tmp_path, how):
    cell = CELLS[0]
    text = open(os.path.join(ROOT, "cells", cell, "datasheet.md")).read()
    m = MADE_RX.search(text)
    assert m and not m.group(2)
    if how == "figure_edited":
        f = re.search(r"\| cell_rise \(ps\) \| ([0-9.]+) \|", text)
        text = text.replace(f.group(0), f.group(0).replace(f.group(1), f.group(1) + "1"), 1)
        want = "differs from what commit"
    elif how == "uncommitted":
        text = text.replace(m.group(0), m.group(0)[:-1] + " with uncommitted changes;")
        want = "with uncommitted changes"
    elif how == "unknown_commit":
        text = text.replace(m.group(0), f"{MADE_BY} 0000000;")
        want = "not in the history"
    else:
        text = text.replace(m.group(0), "")
        want = "no line naming its commit"
    miss = commit_misses({cell: text}, tmp_path)
    assert len(miss) == 1 and want in miss[0], miss


def check(copy):
    return run(["python3", "flow/datasheet.py", "check", "--out", copy.file("build/datasheet")] + CELLS,
               cwd=copy.path)


def test_committed_datasheets_pass(repo_copy):
    r = check(repo_copy)
    assert r.returncode == 0, r.stdout


def test_datasheet_figure_edited_fails(repo_copy):
    p = repo_copy.file("cells/vaskel_inv_x1/datasheet.md")
    text = open(p).read()
    m = re.search(r"\| cell_rise \(ps\) \| ([0-9.]+) \|", text)
    assert m
    open(p, "w").write(text.replace(m.group(0), m.group(0).replace(m.group(1), m.group(1) + "1"), 1))
    r = check(repo_copy)
    assert r.returncode == 1 and "vaskel_inv_x1: FAIL" in r.stdout


def test_liberty_changed_under_a_datasheet_fails(repo_copy):
    # the ss leakage moves: the committed datasheet no longer tells the Liberty's figure
    p = repo_copy.file(f"lib/{N.s('corner.ss.lib')}.lib")
    text = open(p).read()
    m = re.search(r"cell_leakage_power : ([0-9.e+-]+) ;", text)
    assert m
    open(p, "w").write(text.replace(m.group(0), f"cell_leakage_power : {float(m.group(1)) * 2:.7g} ;", 1))
    r = check(repo_copy)
    assert r.returncode == 1 and "vaskel_inv_x1: FAIL" in r.stdout


def test_missing_datasheet_fails(repo_copy):
    os.remove(repo_copy.file("cells/vaskel_tap/datasheet.md"))
    r = check(repo_copy)
    assert r.returncode == 1 and "vaskel_tap: FAIL" in r.stdout


def test_garbled_liberty_fails(repo_copy):
    p = repo_copy.file(f"lib/{N.s('corner.tt.lib')}.lib")
    text = open(p).read()      # read before the file is opened for writing, which empties it
    open(p, "w").write(text[:2000])
    assert check(repo_copy).returncode == 1


def test_stated_point_off_the_index_fails(repo_copy):
    p = repo_copy.file("tech/vaskel.tcl")
    text = open(p).read()
    old = re.search(r"dict set ::vaskel::N char point_slew\s+([0-9.]+)", text)
    assert old
    open(p, "w").write(text.replace(old.group(0), old.group(0).replace(old.group(1), "0.081")))
    r = check(repo_copy)
    assert r.returncode == 1 and "not an index point" in r.stdout


#---- the latch's drawing and device reasons, held to its CDL ---------------------------------
LATCH = "vaskel_latch_x1"


def gen_latch(copy):
    return run(["python3", "flow/datasheet.py", "gen", "--out", copy.file("build/datasheet"), LATCH], cwd=copy.path)


def test_latch_datasheet_has_its_parts(repo_copy):
    r = gen_latch(repo_copy)
    assert r.returncode == 0, r.stdout
    text = open(repo_copy.file(f"build/datasheet/{LATCH}.md")).read()
    for part in ("## Schematic (the CDL's circuit, drawn in text)", "| why this size |", "transparent while CLK is high",
                 "| D -> Q (positive_unate) | cell_rise (ps) |", "| CLK -> Q (non_unate, rising_edge) | cell_rise (ps) |",
                 "| CLK | internal energy of the clock pin, Q unchanged, input rise (fJ) |", "cell_leakage_power, the mean of the states",
                 "## Write margin", "## Comparison with the kit", f"{LATCH} vs sky130_fd_sc_hd__dlxtp_1:",
                 f"{LATCH} vs sky130_fd_sc_hs__dlxtp_1:", f"fo4 {LATCH} tt: D->Q "):
        assert part in text, part


@pytest.mark.parametrize("how,want", [
    ("device_dropped", "device XMN3 drawn 0 times, not once"),
    ("gate_changed", "XMN3 drawn with its gate on CLK, the CDL's is on clkb"),
    ("net_dropped", "nets of the CDL not in the drawing: pm")])
def test_latch_drawing_not_the_cdl_fails(repo_copy, how, want):
    p = repo_copy.file(f"cells/{LATCH}/schematic.txt")
    text = open(p).read()
    if how == "device_dropped":
        text = text.replace("[XMN3 g=clkb]", "[   ]")
    elif how == "gate_changed":
        text = text.replace("[XMN3 g=clkb]", "[XMN3 g=CLK]")
    else:
        text = text.replace(" pm ", " -- ")
    open(p, "w").write(text)
    r = gen_latch(repo_copy)
    assert r.returncode == 1 and f"datasheet {LATCH}: FAIL" in r.stdout and want in r.stdout, r.stdout


def test_latch_device_without_reason_fails(repo_copy):
    p = repo_copy.file(f"cells/{LATCH}/sizes.txt")
    text = open(p).read()
    assert "XMN6 XMP6 |" in text
    open(p, "w").write(text.replace("XMN6 XMP6 |", "XMP6 |"))
    r = gen_latch(repo_copy)
    assert r.returncode == 1 and "leave out ['XMN6']" in r.stdout, r.stdout


@pytest.mark.parametrize("report", ["reports/write-margin.txt", "reports/compare.md"])
def test_latch_datasheet_without_its_report_fails(repo_copy, report):
    os.remove(repo_copy.file(report))
    r = gen_latch(repo_copy)
    assert r.returncode == 1 and f"no {'write-margin' if 'margin' in report else 'comparison'} report" in r.stdout, r.stdout
