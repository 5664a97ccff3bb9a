"""tests/test_cells_netlists.py -- the latch's extracted netlists name its internal nets.

What it is: issue 7's plan fixes the names of vaskel_latch_x1's internal nets
clkb, db, X and y (labels in its layout that are not ports), so that benches
may drive or read them.  Each netlist the build extracts (lvs, sim and rc1)
must hold each name on a device terminal: the net itself, or in the rc1
netlist one of its sub-nodes <name>.<k>.  A copy whose layout has no such
labels must not pass the same check, so the check tells the two apart.
What it is not: an LVS (the lvs gate compares the devices and the ports).
"""
import os
import re

import pytest

from conftest import BUILD

CELL = "vaskel_latch_x1"
NAMES = ("clkb", "db", "X", "y")


def terminal_names(path):
    """The net names on the terminals of the netlist's devices (their first four nodes)."""
    text = open(path).read()
    devs = re.findall(r"^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__[np]fet_01v8\b", text, re.M)
    if not devs:
        raise AssertionError(f"{path}: no device line")
    return {n for d in devs for n in d}


def missing(path):
    nets = terminal_names(path)
    return [n for n in NAMES if not any(t == n or t.startswith(n + ".") for t in nets)]


@pytest.mark.parametrize("kind", ["lvs", "sim", "rc1"])
def test_latch_netlist_names_internal_nets(kind):
    path = os.path.join(BUILD, "ext", f"{CELL}.{kind}.spice")
    assert os.path.isfile(path), f"no {path} (make prereqs)"
    assert missing(path) == [], f"{path} does not name {missing(path)}"


def test_latch_layout_without_labels_names_none(repo_copy):
    repo_copy.take_build()
    p = repo_copy.file(f"cells/{CELL}/{CELL}.tcl")
    text = open(p).read()
    cut = re.sub(r"^        (clkb|db|X|y) +[0-9. ]+\n", "", text, flags=re.M)
    assert cut.count("\n") == text.count("\n") - len(NAMES), "the label lines were not found"
    open(p, "w").write(cut)
    res = repo_copy.make(repo_copy.file(f"build/ext/{CELL}.lvs.spice"))
    assert res.returncode == 0, res.stdout + res.stderr
    assert missing(repo_copy.file(f"build/ext/{CELL}.lvs.spice")) == list(NAMES)
