#!/usr/bin/env python3
"""char/lib_check.py -- the lib-check gate: committed Liberty against regenerated Liberty.

What it is: for every corner of tech/vaskel.tcl, reads <ref>/<lib>.lib (made
by `make char` from this tree) and <got>/<lib>.lib (committed), each with the
strict reader of char/liberty.py, and lists every difference: a missing or
extra group or attribute, a changed word, a number off by more than
limit lib_rel of the regenerated one, or, for time figures (cell_rise,
cell_fall, rise_transition, fall_transition), by more than both that and
limit lib_abs_ps.  A missing file or a line the reader cannot place fails.
No line is set aside: the writer puts no date or run stamp in the file.
Both files are also held to the numbers on their own: every template's
variable_1 and variable_2 must be those of its role (char template_delay,
template_energy, template_energy_pin, template_constraint) and its indices, and every table's own
index_1 and index_2, the index its variable names (char variable_index); a
table kind it does not know fails.  A regenerated file from a writer with a
bug fails here, though it equals the committed one.
Given the characterisation's outcome files (build/char/<corner>/<cell>.outcome.json,
the Makefile passes every one), a cell whose extraction failed (its outcome
holds no figures, and the regenerated file leaves the cell out) gets its own
FAIL line, naming the cell and quoting the extraction's status line; the
committed file's group of that cell is then not compared, and every other
cell, template and header line still is.  An outcome file that cannot be
read fails too.
Prints one FAIL line per difference or miss, naming its group, template or
table, and `lib-check: PASS|FAIL ...` (naming any cell not characterised);
exit 0 on PASS.
What it is not: a check of the figures against simulation (the arc-check is).

usage: lib_check.py --ref DIR --got DIR [OUTCOME.json...]
"""
import argparse
import json
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, HERE)
import vnumbers  # noqa: E402
import liberty  # noqa: E402


def numbers_tables(N):
    """{role: [variable_1, variable_2]} and {variable: index values} of the numbers."""
    roles = {r: N.l(f"char.template_{r}") for r in ("delay", "energy", "energy_pin", "constraint")}
    vi = N.l("char.variable_index")
    if len(vi) % 2:
        raise ValueError("char variable_index is not pairs of variable and index")
    return roles, {v: N.fl(f"char.{i}") for v, i in zip(vi[::2], vi[1::2])}


def failed_extractions(outcomes, corners):
    """({corner: {cell: status line}} of the outcomes that hold a failed
    extraction, [FAIL lines of outcome files that cannot be read])."""
    failed, bad = {}, []
    for p in outcomes:
        try:
            d = json.load(open(p))
            cell, corner = d["cell"], d["corner"]
            if corner not in corners:
                raise ValueError(f"corner {corner!r} is not one of the numbers' {corners}")
        except (OSError, ValueError, KeyError, TypeError) as e:
            bad.append(f"lib-check: FAIL outcome {p} not read: {e!r}")
            continue
        if "extraction_failed" in d:
            failed.setdefault(corner, {})[cell] = str(d["extraction_failed"])
    return failed, bad


def check(ref_dir, got_dir, N=None, outcomes=()):
    N = N or vnumbers.load()
    roles, var_index = numbers_tables(N)
    rel, abs_s = N.f("limit.lib_rel"), N.f("limit.lib_abs_ps") * 1e-12
    corners = N.l("corners")
    lines, misses, files = [], 0, 0
    if not corners:
        return ["lib-check: FAIL no corner in tech/vaskel.tcl"], 1
    failed, bad = failed_extractions(outcomes, corners)
    lines += bad
    misses += len(bad)
    for c in corners:
        for cell, why in sorted(failed.get(c, {}).items()):
            lines.append(f"lib-check: {c}: FAIL {cell}: not characterised, its extraction failed: {why}; "
                         f"its committed figures are not compared")
            misses += 1
        name = N.s(f"corner.{c}.lib") + ".lib"
        trees = {}
        for side, d in (("regenerated", ref_dir), ("committed", got_dir)):
            p = os.path.join(d, name)
            try:
                trees[side] = liberty.parse_file(p)
            except FileNotFoundError:
                lines.append(f"lib-check: {c}: FAIL {side} {p} missing")
            except (liberty.LibertyError, UnicodeDecodeError) as e:
                lines.append(f"lib-check: {c}: FAIL {side} {p} not read: {e}")
        if len(trees) != 2:
            misses += 1
            continue
        gone = failed.get(c, {})
        if gone:
            # the regenerated file left these cells out: compare everything else
            trees["committed"].groups = [g for g in trees["committed"].groups
                                         if not (g.kind == "cell" and g.args and g.args[0] in gone)]
            still = [g.args[0] for g in trees["regenerated"].groups if g.kind == "cell" and g.args[0] in gone]
            if still:
                lines.append(f"lib-check: {c}: FAIL regenerated {name} holds {still}, whose extraction failed")
                misses += 1
        try:
            diffs = liberty.compare(trees["regenerated"], trees["committed"], rel, abs_s, where=f"{name}: ")
        except liberty.LibertyError as e:
            diffs = [f"{name}: {e}"]
        files += 1
        lines += [f"lib-check: {c}: FAIL {d}" for d in diffs]
        misses += len(diffs)
        for side in ("regenerated", "committed"):
            t_miss = liberty.check_tables(trees[side], roles, var_index)
            lines += [f"lib-check: {c}: FAIL {side} {name}: {m}" for m in t_miss]
            misses += len(t_miss)
    verdict = "PASS" if misses == 0 and files == len(corners) else "FAIL"
    gone = sorted({cell for f in failed.values() for cell in f})
    lines.append(f"lib-check: {verdict} {files} of {len(corners)} Liberty files compared "
                 f"(within {rel * 100:g} %, or {abs_s * 1e12:g} ps for times; templates and indices "
                 f"against the numbers); {misses} miss(es)"
                 + (f"; not characterised (extraction failed): {', '.join(gone)}" if gone else ""))
    return lines, 0 if verdict == "PASS" else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ref", required=True, help="folder of the regenerated Liberty files")
    ap.add_argument("--got", required=True, help="folder of the committed Liberty files")
    ap.add_argument("outcomes", nargs="*", help="the characterisation's outcome files (<cell>.outcome.json)")
    a = ap.parse_args(argv)
    lines, rc = check(a.ref, a.got, outcomes=a.outcomes)
    print("\n".join(lines))
    return rc


if __name__ == "__main__":
    sys.exit(main())
