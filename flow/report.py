"""flow/report.py -- the short sign-off report, reports/signoff.md.

What it is: two steps, each run by a make target.
  gates  (make signoff) runs `make -s <gate>` for every gate of the
         Makefile's GATES on the current build, and writes, per gate, what it
         ran and on what (the text below), its summary line as the gate
         printed it, and the command and the commit it ran on.  It refuses a
         tree with uncommitted changes to any tracked file (the report itself
         aside): the report names a committed tree, and
         tests/test_signoff_report.py fails when a file that a gate reads has
         changed since that commit.
  ci     (make signoff-ci CI_LOG=... CI_COMMIT=... CI_HOW=...) reads the output
         of a `.ci/run` on a fresh clone and adds its line to the report's CI
         section: the commit, the closing line `N passed, N failed` (and the
         tests that failed), the wall time and the cores, from the lines
         `ci: wall time ...` and the count that tests/run.py prints.  Earlier
         runs' lines stay while they are current.  The gates' part is kept.
  check  (make signoff-check) fails when the report is stale: it names no
         commit, or a tree with uncommitted changes, or a commit that is not
         in HEAD's history, or a file that a gate reads has changed since the
         commit it names (in a later commit or uncommitted); the same for the
         commit of each run of its CI section, whose counts it quotes.  The files a gate reads are every tracked
         file but those of NOT_READ below; tests/test_signoff_report.py checks
         that no gate's commands (make -n -B) name one of those.
What it is not: a gate; it reports what the gates and CI said, and fails if a
gate could not be run or CI's output has no count or wall time.

usage: python3 flow/report.py gates --out reports/signoff.md
       python3 flow/report.py ci --out reports/signoff.md --log CI_OUTPUT --commit C [--how TEXT]
       python3 flow/report.py check --out reports/signoff.md
"""
import argparse
import fnmatch
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

WHAT = {
    "check-mag": "reruns each cell's Magic script in batch mode and compares the .mag it writes with the committed one, timestamp lines set aside",
    "check-lef": "compares each committed LEF, and the merged lib/vaskel.lef, with the ones regenerated from the .mag",
    "check-template": "reads each cell's LEF: height, whole sites, the library's SITE, rails of the stated width, every signal pin on the pin layer covering enough track crossings",
    "drc-magic": "Magic DRC in style drc(full) on each cell placed between two tap cells and on the abutment array (three rows, the middle one mirrored, every pair of cells side by side upright and flipped)",
    "drc-klayout": "the kit's KLayout deck (sky130A_mr.drc, feol, beol and offgrid groups on) on the GDS that Magic wrote of the same placements",
    "lvs": "Netgen, with the kit's set-up, on the netlist Magic extracted from each cell's GDS against the cell's CDL; and the CDL's port order against the .mag's port indices",
    "rc1-check": "the rc1 netlist of each logic cell (extresist's resistors with each capacitor of the capacitance-only netlist once, flow/rc_once.py), read its own way by flow/rc1_check.py: sub-nodes joined into nets by the resistors and matched device terminal by device terminal; every net's and every net pair's capacitance within 1 % or 0.01 fF of the capacitance-only netlist's",
    "xor": "a KLayout XOR of diffusion, poly and met1 of each cell, in four orientations, against every cell of sky130_fd_sc_hd and sky130_fd_sc_hs",
    "arc-check": "re-simulates one arc per logic cell, and both arcs of each latch, with a separately written SPICE bench at every corner of the numbers file, at the datasheets' point, two points between grid points (the tables interpolated bilinearly) and the largest slew and load, and compares with the tables (5 % or 2 ps, the larger); for a latch also its latch group and each arc's timing type and sense against the bench's function, and its clock pin's energy with the output unchanged (5 % of the bench's clock cycle); a corner or a cell missing fails",
    "lib-check": "regenerates both Liberty files from ngspice runs on the extracted netlists and compares every figure with the committed ones (1 %, or 0.5 ps for times); every template's variables and indices and every table's own indices, in both files, against the numbers file",
    "verilog-check": "regenerates the Verilog models from the committed typical Liberty and compares; every specify delay against the Liberty at the stated point; iverilog in all four switch combinations",
    "sim-check": "the same vectors into iverilog on the Verilog model and into ngspice on the extracted netlist, at tt and ss, outputs compared at stated sample times; tap and filler get a DC test",
    "check-datasheet": "regenerates each datasheet from the views and the committed Liberty and compares with the committed one, the line naming the commit set aside",
    "block-sta-read": "OpenSTA reads both Liberty files; each library has its corner's name and holds every logic cell; any warning fails",
    "block-drc": "Magic DRC in style drc(full) on the flattened merged GDS, and the kit's KLayout deck on a copy with the pins also on drawing",
    "block-lvs": "Netgen: Magic's flattened extraction of the merged GDS against the routed netlist written with power pins and the cells' CDL",
    "block-sta": "OpenSTA at tt with nominal RC and at ss with maximum RC (OpenRCX SPEFs), with the SDC written from the specification's values: setup and hold slack, max transition, max capacitance, max fanout",
    "block-sdc-check": "the constraints as OpenSTA holds them (write_sdc read back), derates, limits and corner-RC pairs against the specification's values in tech/vaskel.tcl; every port of the routed netlist but the clock carries its input or output delay, and every output is a setup and hold endpoint at each corner",
    "block-sim": "ngspice on Magic's flattened extraction of the merged GDS with resistors and each capacitor once (rc1), one run per corner with the clock held high (every latch open) and every chain's and latch path's input driven by the driver's recorded edge of the SDC's input transition and every output loaded as the SDC says, at tt and ss, against OpenSTA's port-to-port delays with a SPEF of Magic's per-net capacitance and derates of 1; each chain and latch path (OpenSTA's two paths of a latch path joined at the latch's D), corner and edge within the numbers file's block_sim_rel",
    "block-flow": "OpenROAD-flow-scripts places and routes the block of inverter and buffer chains and a bank of latches between inverter chains on a platform written from the library's own LEF, Liberty and GDS; rows' and cells' SITE, every spine cell used, in-row tap distance, router DRC read strictly from its report and equal to the router's own final count in its log",
}


# tracked files that no gate reads (fnmatch patterns), each with its reason:
# a change to one of them does not make the report stale
NOT_READ = [
    ("tests/*", "the tests of the gates; tests/run.py runs them, no gate reads them"),
    ("reports/signoff.md", "this report, written from the gates' output (reports/compare.md and "
     "reports/write-margin.txt are read: check-datasheet quotes them in the latch's datasheet)"),
    (".ci/*", "CI's script: runs the README's test command"),
    ("tools/*", "set-up: installs packages"),
    ("*README.md", "prose"),
    ("char/extraction.md", "prose on the extraction choice"),
    (".gitignore", "git's own"),
    ("requirements.txt", "Python packages, installed by tools/setup.sh"),
    ("pytest.ini", "pytest's options"),
    ("flow/unmet.py", "the unmet list, not a gate"),
    ("flow/unmet_rows.txt", "the unmet list's fixed rows"),
    ("flow/report.py", "this report's writer"),
    ("char/compare_extraction.py", "the cap/rc/rc1 comparison (make char-extraction), not a gate"),
]


def not_read(path):
    return any(fnmatch.fnmatch(path, pat) for pat, _ in NOT_READ)


def stale_files(commit, root=ROOT):
    """Files a gate reads that differ between `commit` and the working tree
    (later commits and uncommitted changes alike).  Raises on a git error."""
    r = subprocess.run(["git", "diff", "--name-only", commit, "--"], cwd=root, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    if r.returncode != 0:
        raise RuntimeError(f"git diff against {commit} failed: {r.stderr.strip()}")
    new = subprocess.run(["git", "ls-files", "--others", "--exclude-standard"], cwd=root, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL).stdout.split()
    return sorted(f for f in set(r.stdout.split()) | set(new) if not not_read(f))


def read_text(path, fail):
    """The file's text, or None after printing `fail` and the reason."""
    try:
        with open(path, errors="replace") as f:
            return f.read()
    except OSError as e:
        print(f"{fail}: {e}")
        return None


# one line of the CI section per run: its commit and its closing count
CI_LINE = re.compile(r"^- `bash \.ci/run` on a fresh clone of commit ([0-9a-f]{7,40}) .*closing line "
                     r"`(\d+) passed, (\d+) failed`", flags=re.M)


def not_current(commit, root):
    """Why a report naming `commit` is stale for the tree at `root`, or None."""
    anc = subprocess.run(["git", "merge-base", "--is-ancestor", commit, "HEAD"], cwd=root,
                         capture_output=True, stdin=subprocess.DEVNULL)
    if anc.returncode != 0:
        return f"the commit {commit} is not in HEAD's history"
    try:
        changed = stale_files(commit, root)
    except RuntimeError as e:
        return str(e)
    if changed:
        return (f"stale: files a gate reads changed since the commit {commit}: " + " ".join(changed[:10])
                + (" ..." if len(changed) > 10 else ""))
    return None


def check_step(a, root=ROOT):
    text = read_text(os.path.join(root, a.out), "report-check: FAIL no report")
    if text is None:
        return 1
    m = re.search(r"^Written by `make signoff`.* on commit ([0-9a-f]{7,40}), a tree with no uncommitted changes",
                  text, flags=re.M)
    if not m:
        print(f"report-check: FAIL {a.out} names no committed tree it was written on")
        return 1
    found = [("gates", m.group(1))]
    runs = CI_LINE.findall(text)
    if not runs:
        print(f"report-check: FAIL {a.out} has no CI section with a run's commit and closing count")
        return 1
    found += [("CI", c) for c, _, _ in runs]
    bad = 0
    for what, c in found:
        why = not_current(c, root)
        if why:
            print(f"report-check: FAIL {why} (the {what} commit)")
            bad += 1
        else:
            print(f"report-check: {what} commit {c}: no file a gate reads has changed since")
    for c, npass, nfail in runs:
        print(f"report-check: CI run of {c} quoted as {npass} passed, {nfail} failed")
    print(f"report-check: {'PASS' if not bad else 'FAIL'} {a.out}")
    return 1 if bad else 0


def sh(cmd):
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def head_commit():
    return sh(["git", "rev-parse", "--short", "HEAD"]).stdout.strip()


def changed_tracked(out):
    """Tracked files with uncommitted changes, the report itself aside."""
    return [ln[3:] for ln in sh(["git", "status", "--porcelain", "--untracked-files=no"]).stdout.splitlines()
            if ln[3:] != out]


def gates_step(a):
    dirty = changed_tracked(a.out)
    if dirty:
        print(f"report: FAIL uncommitted changes to {' '.join(dirty[:8])}: the report names a committed tree")
        return 1
    sha = head_commit()
    gates = sh(["make", "-s", "print-gates"]).stdout.split()
    if not gates:
        print("report: FAIL no gate list")
        return 1
    L = ["# Sign-off report", "",
         f"Written by `make signoff` (`python3 flow/report.py gates --out {a.out}`) on commit {sha}, "
         "a tree with no uncommitted changes: each gate below was run as `make -s <gate>` on that tree's "
         "build, and its summary line is quoted as it printed it.",
         ""]
    bad = 0
    for g in gates:
        r = sh(["make", "-s", g])
        lines = [ln for ln in (r.stdout + r.stderr).splitlines() if ln.strip()]
        summary = [ln for ln in lines if ": PASS" in ln or ": FAIL" in ln]
        last = summary[-1] if summary else (lines[-1] if lines else "(no output)")
        ok = r.returncode == 0 and ": PASS" in last
        bad += not ok
        L.append(f"## {g}")
        L.append("")
        L.append(f"- ran: {WHAT.get(g, 'see the Makefile and its fragment')}")
        L.append(f"- command: `make {g}`, commit {sha}")
        L.append(f"- figure: `{last}`")
        L.append("")
    write(a.out, "\n".join(L))
    print(f"report: {'PASS' if not bad else 'FAIL'} {len(gates) - bad} of {len(gates)} gates passed; wrote {a.out}")
    return 1 if bad else 0


def ci_step(a):
    log = read_text(a.log, "report: FAIL no CI output")
    if log is None:
        return 1
    count = re.findall(r"^(\d+) passed, (\d+) failed$", log, flags=re.M)
    wall = re.findall(r"^ci: wall time (\d+) s on (\d+) cores$", log, flags=re.M)
    if not count or not wall:
        print(f"report: FAIL CI output {a.log} has no {'closing count' if not count else 'wall time line'}")
        return 1
    (npass, nfail), (secs, cores) = count[-1], wall[-1]
    text = read_text(os.path.join(ROOT, a.out), "report: FAIL no report to add CI's section to")
    if text is None:
        return 1
    head, _, old_ci = text.partition("\n## CI\n")
    # earlier runs stay while no file a gate reads has changed since their commit
    kept = [ln for ln in old_ci.splitlines() if CI_LINE.match(ln) and not not_current(CI_LINE.match(ln).group(1), ROOT)]
    failed = re.findall(r"^FAILED (\S+)", log, flags=re.M)
    what_failed = f" (failed: {', '.join(failed)})" if int(nfail) and failed else ""
    line = (f"- `bash .ci/run` on a fresh clone of commit {a.commit} with a copy of shared/ beside it and HOME "
            f"an empty folder{', ' + a.how if a.how else ''}: closing line `{npass} passed, {nfail} failed`"
            f"{what_failed}, {secs} s wall time on {cores} cores (as the run counted them); the unmet list is in "
            "CI's output.")
    text = (head.rstrip("\n") + "\n\n## CI\n\n"
            "Each line is one run, written by `make signoff-ci` (`python3 flow/report.py ci`) from that run's "
            "output; a run's line is dropped once a file a gate reads has changed since its commit.\n\n"
            + "\n".join(kept + [line]) + "\n")
    write(a.out, text)
    print(f"report: PASS CI line written ({npass} passed, {nfail} failed, {secs} s on {cores} cores); "
          f"{len(kept)} earlier run(s) kept")
    return 0


def write(out, text):
    path = os.path.join(ROOT, out)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(text)


def main(argv):
    global ROOT
    ap = argparse.ArgumentParser()
    ap.add_argument("step", choices=("gates", "ci", "check"))
    ap.add_argument("--out", required=True)
    ap.add_argument("--root", default=ROOT, help="the repository (default: the one holding this script)")
    ap.add_argument("--log", help="ci: the output of .ci/run")
    ap.add_argument("--commit", help="ci: the commit the fresh clone was of")
    ap.add_argument("--how", default="", help="ci: how the run was confined, e.g. to two cores")
    a = ap.parse_args(argv)
    ROOT = os.path.abspath(a.root)
    if a.step == "gates":
        return gates_step(a)
    if a.step == "check":
        return check_step(a, ROOT)
    if not a.log or not a.commit:
        ap.error("ci takes --log and --commit")
    return ci_step(a)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
