"""tests/test_gates.py -- every gate of the sign-off, on the library as built.

What it is: one test per gate make target (the list is the Makefile's GATES,
printed by `make print-gates`); each runs `make <gate>` on the main build and
passes only if it exited 0, its last line is a gate's summary `<name>: PASS`
and no line is a summary `<name>: FAIL`.
What it is not: a test of the gates themselves (test_cells_gates.py,
test_cells_faults.py and the other areas' tests do that).
"""
import re

import pytest

from conftest import ROOT, run

# every gate runs in the main build; they run one after another on one worker,
# with the other tests that run a gate there (xdist group "main_build")
pytestmark = pytest.mark.xdist_group("main_build")


def gate_targets():
    res = run(["make", "-s", "print-gates"], cwd=ROOT)
    if res.returncode != 0 or not res.stdout.split():
        raise RuntimeError("make print-gates gave no gate list: " + res.stderr)
    return res.stdout.split()


# gates that fail on the current tree: each a row of the unmet list, with its reason
UNMET = {}


def gate_params():
    return [pytest.param(t, marks=pytest.mark.unmet(UNMET[t])) if t in UNMET else t for t in gate_targets()]


@pytest.mark.parametrize("target", gate_params())
def test_gate(target):
    res = run(["make", "-s", target], cwd=ROOT)
    out = res.stdout + res.stderr
    print(out)
    assert res.returncode == 0, f"make {target} failed:\n{out[-4000:]}"
    lines = [ln for ln in res.stdout.splitlines() if ln.strip()]
    assert lines and re.match(r"[\w-]+: PASS\b", lines[-1]), f"make {target}: its last line is no PASS summary:\n{out[-4000:]}"
    assert not re.search(r"^[\w-]+: FAIL\b", out, re.M), f"make {target} printed a FAIL summary:\n{out[-4000:]}"
