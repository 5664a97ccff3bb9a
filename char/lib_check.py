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
template_energy, template_constraint) and its indices, and every table's own
index_1 and index_2, the index its variable names (char variable_index); a
table kind it does not know fails.  A regenerated file from a writer with a
bug fails here, though it equals the committed one.
Prints one FAIL line per difference or miss, naming its group, template or
table, and `lib-check: PASS|FAIL ...`; exit 0 on PASS.
What it is not: a check of the figures against simulation (the arc-check is).

usage: lib_check.py --ref DIR --got DIR
"""
import argparse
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
    roles = {r: N.l(f"char.template_{r}") for r in ("delay", "energy", "constraint")}
    vi = N.l("char.variable_index")
    if len(vi) % 2:
        raise ValueError("char variable_index is not pairs of variable and index")
    return roles, {v: N.fl(f"char.{i}") for v, i in zip(vi[::2], vi[1::2])}


def check(ref_dir, got_dir, N=None):
    N = N or vnumbers.load()
    roles, var_index = numbers_tables(N)
    rel, abs_s = N.f("limit.lib_rel"), N.f("limit.lib_abs_ps") * 1e-12
    corners = N.l("corners")
    lines, misses, files = [], 0, 0
    if not corners:
        return ["lib-check: FAIL no corner in tech/vaskel.tcl"], 1
    for c in corners:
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
    lines.append(f"lib-check: {verdict} {files} of {len(corners)} Liberty files compared "
                 f"(within {rel * 100:g} %, or {abs_s * 1e12:g} ps for times; templates and indices "
                 f"against the numbers); {misses} miss(es)")
    return lines, 0 if verdict == "PASS" else 1


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--ref", required=True, help="folder of the regenerated Liberty files")
    ap.add_argument("--got", required=True, help="folder of the committed Liberty files")
    a = ap.parse_args(argv)
    lines, rc = check(a.ref, a.got)
    print("\n".join(lines))
    return rc


if __name__ == "__main__":
    sys.exit(main())
