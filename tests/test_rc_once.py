"""tests/test_rc_once.py -- the rc1 netlist (flow/rc_once.py) and its check (flow/rc1_check.py).

What it is: on every logic cell as built, the writer's netlist passes the
check (each net and pair within limit rc1_rel or rc1_abs_fF of the sim
netlist) and extresist's own netlist fails it (its couplings counted twice,
the internal net's couplings dropped).  Damaged copies of the buffer's rc1
netlist, each failing on the check's own verdict line for its own reason: one
coupling counted twice, a capacitor removed, a sub-node renamed in a device
line (the net in two parts) and in a capacitor line (a node of no net), a
garbled line, a missing netlist, a device of another width; a pair just past
the limit on each side (more and less) for each term of the limit (the 1 %
term on a copy with every capacitor scaled by 100, so that a pair is past
1 fF, and the 0.01 fF term), each failing while every other net and pair
passes, and just inside it passing; the largest difference reported, with
two unequal differences in both orders.  The writer refuses an rc netlist
that is missing, whose resistors join two nets' names, or whose device
differs from the sim netlist's.  The gate's form names a cell whose rc1
netlist was not written (its status file) in its own FAIL line, and the
Makefile's rule writes that status when the rc netlist is missing.
The routed block's merged GDS, extracted flat (sim and rc): its rc1 netlist
passes, extresist's fails.
What it is not: the gate's run on the build (tests/test_gates.py runs
`make rc1-check`).
"""
import os
import re
import shutil
import sys

import pytest

from conftest import BUILD, N, ROOT, last_line, make_var, run

RC_ONCE = [sys.executable, os.path.join(ROOT, "flow", "rc_once.py")]
LOGIC = make_var("LOGIC")
# the cells rc1-check takes: the logic and the sequential cells (the Makefile's LOGIC and SEQ)
RC1_CELLS = LOGIC + make_var("SEQ")
BUF = "vaskel_buf_x2"
REL, ABS = N.f("limit.rc1_rel"), N.f("limit.rc1_abs_fF")
EPS = 0.02   # a step past (or inside) the limit, as a fraction of it: the test's own "just"


@pytest.fixture(scope="module")
def ext():
    res = run(["make", "-s", *[os.path.join(BUILD, "ext", f"{c}.{k}.spice") for c in RC1_CELLS for k in ("sim", "rc1")]])
    assert res.returncode == 0, res.stdout + res.stderr
    return os.path.join(BUILD, "ext")


def check(cell, sim, rc1):
    res = run(RC_ONCE + ["check", "--cell", cell, "--sim", str(sim), "--rc1", str(rc1)])
    return res, last_line(res)


def failed(res, line, cell, why):
    assert res.returncode == 1, res.stdout + res.stderr
    assert line.startswith(f"rc1-check {cell}: FAIL "), res.stdout + res.stderr
    assert re.search(why, line), f"the verdict does not say {why!r}:\n{line}"


def fail_rows(res):
    return [ln for ln in res.stdout.splitlines() if ln.startswith("  ") and ln.endswith(" FAIL")]


def copy_with(tmp_path, cell, ext, edit_rc1=None, edit_sim=None, name="rc1"):
    sim = tmp_path / f"{cell}.sim.spice"
    rc1 = tmp_path / f"{cell}.{name}.spice"
    s = open(os.path.join(ext, f"{cell}.sim.spice")).read()
    r = open(os.path.join(ext, f"{cell}.rc1.spice")).read()
    sim.write_text(edit_sim(s) if edit_sim else s)
    rc1.write_text(edit_rc1(r) if edit_rc1 else r)
    return sim, rc1


def caps(text):
    return [ln for ln in text.splitlines() if ln[:1] and ln[:1] in "Cc"]


def fval(ln):
    return float(ln.split()[3].rstrip("f"))


#---- the netlists as built -----------------------------------------------------------------
@pytest.mark.parametrize("cell", RC1_CELLS)
def test_rc1_passes_on_every_logic_and_sequential_cell(ext, cell):
    res, line = check(cell, os.path.join(ext, f"{cell}.sim.spice"), os.path.join(ext, f"{cell}.rc1.spice"))
    print(res.stdout)
    assert res.returncode == 0 and line.startswith(f"rc1-check {cell}: PASS "), res.stdout + res.stderr
    rows = [ln for ln in res.stdout.splitlines() if ln.startswith(f"  {cell} ")]
    assert rows and all(ln.endswith(" ok") for ln in rows)
    # each net and pair of the sim netlist has its line
    sim = open(os.path.join(ext, f"{cell}.sim.spice")).read()
    pairs = {tuple(sorted(ln.split()[1:3])) for ln in caps(sim)}
    assert sum(1 for ln in rows if " pair " in ln) == len(pairs)


@pytest.mark.parametrize("cell", RC1_CELLS)
def test_extresists_own_netlist_fails(ext, cell):
    """The rc netlist as Magic wrote it: its ground capacitors sum each net's
    total, couplings included, so each net's total is past the limit."""
    res, line = check(cell, os.path.join(ext, f"{cell}.sim.spice"), os.path.join(ext, f"{cell}.rc.spice"))
    failed(res, line, cell, r"nets and pairs past the limit")
    assert any(" net VGND:" in ln for ln in fail_rows(res)), res.stdout


def test_rc1_keeps_the_rc_devices_and_resistors(ext):
    rc = open(os.path.join(ext, f"{BUF}.rc.spice")).read().splitlines()
    rc1 = open(os.path.join(ext, f"{BUF}.rc1.spice")).read().splitlines()
    keep = [ln for ln in rc if ln[:1] and ln[:1] in "XxRr"]
    assert keep and [ln for ln in rc1 if ln[:1] and ln[:1] in "XxRr"] == keep
    assert all(fval(ln) > 0 for ln in caps("\n".join(rc1)))
    # no n * m product of sub-nodes: at most (nodes of N + nodes of M) elements per capacitor of the sim netlist
    assert len(caps("\n".join(rc1))) < 12 * len(caps(open(os.path.join(ext, f"{BUF}.sim.spice")).read()))


#---- damaged rc1 netlists: each fails on the check's own line ----------------------------------
def test_one_coupling_counted_twice_fails(ext, tmp_path):
    """The coupling of A to the internal net once more, between two of their nodes."""
    def twice(t):
        c = next(ln for ln in caps(open(os.path.join(ext, f"{BUF}.sim.spice")).read())
                 if {"A", "a_112_72#"} == set(ln.split()[1:3]))
        return t.replace(".ends", f"Cdup A a_112_72.n0 {c.split()[3]}\n.ends")
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, twice))
    failed(res, line, BUF, r"FAIL 3 of \d+ nets and pairs past the limit .*pair A - a_112_72# \+")
    assert sorted(ln.split()[1] for ln in fail_rows(res)) == ["net", "net", "pair"], res.stdout


def test_a_capacitor_removed_fails(ext, tmp_path):
    def drop(t):
        big = max(caps(t), key=fval)
        return t.replace(big + "\n", "")
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, drop))
    failed(res, line, BUF, r"nets and pairs past the limit .* -")


def test_subnode_renamed_in_a_device_line_fails(ext, tmp_path):
    """X3's gate on a node of its own: the internal net in two parts."""
    def rename(t):
        return re.sub(r"^(X3 \S+ )a_112_72\.t3 ", r"\1zz_renamed.t3 ", t, flags=re.M)
    sim, rc1 = copy_with(tmp_path, BUF, ext, rename)
    assert "zz_renamed.t3" in rc1.read_text()
    res, line = check(BUF, sim, rc1)
    failed(res, line, BUF, r"sim net a_112_72# is 2 unconnected parts in rc1")


def test_subnode_renamed_in_a_capacitor_line_fails(ext, tmp_path):
    def rename(t):
        ln = next(x for x in caps(t) if "a_112_72.t3" in x.split()[1:3])
        return t.replace(ln, ln.replace("a_112_72.t3", "zz_renamed.t3"))
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, rename))
    failed(res, line, BUF, r"rc1 nodes \['zz_renamed.t3'\] match no one sim net")


@pytest.mark.parametrize("which", ["sim", "rc1"])
def test_garbled_line_fails(ext, tmp_path, which):
    def garble(t):
        return t.replace(".ends", "C77 A 0.1f\n.ends")
    e = {"edit_rc1": garble} if which == "rc1" else {"edit_sim": garble}
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, **e))
    failed(res, line, BUF, rf"{which} netlist, line \d+: capacitor line not read: 'C77 A 0.1f'")


@pytest.mark.parametrize("which", ["sim", "rc1"])
def test_missing_netlist_fails(ext, tmp_path, which):
    sim, rc1 = copy_with(tmp_path, BUF, ext)
    os.remove(sim if which == "sim" else rc1)
    res, line = check(BUF, sim, rc1)
    failed(res, line, BUF, rf"no {which} netlist ")


def test_device_of_another_width_fails(ext, tmp_path):
    def wider(t):
        return re.sub(r"^(X4 .* )w=0\.65 ", r"\1w=0.66 ", t, flags=re.M)
    sim, rc1 = copy_with(tmp_path, BUF, ext, wider)
    assert "w=0.66" in rc1.read_text()
    res, line = check(BUF, sim, rc1)
    failed(res, line, BUF, r"device X4: sim sky130_fd_pr__nfet_01v8 w=0.65 l=0.15, rc1 sky130_fd_pr__nfet_01v8 w=0.66")


#---- just past the limit, each side, each term ----------------------------------------------
def scale(factor):
    def f(t):
        return re.sub(r"^(C\S* \S+ \S+ )([0-9.eE+-]+)f$",
                      lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.9g}f", t, flags=re.M)
    return f


def base(node):
    """The net name of an rc1 node of the buffer (a sub-node's suffix dropped)."""
    return re.sub(r"\.[tn][0-9]+$", "", node)


def plant(pair, delta):
    """Change the rc1 capacitance between the nets of `pair` (two rc1 nodes)
    by delta fF: an element added (more) or the pair's largest element made
    smaller (less)."""
    def f(t):
        if delta > 0:
            return t.replace(".ends", f"Cplant {pair[0]} {pair[1]} {delta:.9g}f\n.ends")
        nets = {base(n) for n in pair}
        ln = max((x for x in caps(t) if {base(n) for n in x.split()[1:3]} == nets), key=fval)
        assert fval(ln) > -delta
        w = ln.split()
        return t.replace(ln + "\n", f"{w[0]} {w[1]} {w[2]} {fval(ln) + delta:.9g}f\n")
    return f


# (term, factor on every capacitor, the rc1 nodes of the pair, the sim nets of the pair):
# the factor makes the pair's limit the term's (1 % of a pair past 1 fF, or 0.01 fF
# of one below it) while the limits of its two nets' totals are larger, so that
# the pair alone is past
CASES = [("rel", 100, ("VNB", "VPB"), ("VNB", "VPB")),
         ("abs", 5, ("X", "a_112_72.n0"), ("X", "a_112_72#"))]


@pytest.mark.parametrize("term,factor,nodes,nets", CASES, ids=[c[0] for c in CASES])
@pytest.mark.parametrize("sign", [1, -1], ids=["more", "less"])
@pytest.mark.parametrize("past", [True, False], ids=["past", "inside"])
def test_one_pair_at_the_limit(ext, tmp_path, term, factor, nodes, nets, sign, past):
    sim_text = scale(factor)(open(os.path.join(ext, f"{BUF}.sim.spice")).read())
    ref = sum(fval(ln) for ln in caps(sim_text) if set(ln.split()[1:3]) == set(nets))
    lim = max(REL * ref, ABS)
    assert (REL * ref > ABS) == (term == "rel"), (ref, term)
    delta = sign * lim * (1 + EPS if past else 1 - EPS)

    def edit(t):
        return plant(nodes, delta)(scale(factor)(t))
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, edit, scale(factor)))
    rows = fail_rows(res)
    if past:
        failed(res, line, BUF, rf"FAIL 1 of \d+ nets and pairs past the limit .*: pair {re.escape(' - '.join(sorted(nets)))} ")
        assert len(rows) == 1 and f" pair {' - '.join(sorted(nets))}:" in rows[0], res.stdout
    else:
        assert res.returncode == 0 and line.startswith(f"rc1-check {BUF}: PASS"), res.stdout
        assert re.search(rf"largest difference [-+][0-9.e-]+ fF on pair {re.escape(' - '.join(sorted(nets)))} ", line), line


@pytest.mark.parametrize("order", [0, 1])
def test_largest_difference_names_the_larger(ext, tmp_path, order):
    """Two pairs inside the limit by unequal fractions of it, the larger on
    either pair: the verdict names the one nearer its limit (every capacitor
    scaled by 100, so that the two pairs' limits are their 1 % and their nets'
    limits larger)."""
    pairs = [("VGND", "VPWR"), ("VPWR", "X")]
    fr = [0.5, 0.8] if order == 0 else [0.8, 0.5]
    sim_text = scale(100)(open(os.path.join(ext, f"{BUF}.sim.spice")).read())
    lims = [max(REL * sum(fval(ln) for ln in caps(sim_text) if set(ln.split()[1:3]) == set(p)), ABS) for p in pairs]

    def edit(t):
        t = scale(100)(t)
        for p, f, lim in zip(pairs, fr, lims):
            t = plant(p, lim * f)(t)
        return t
    res, line = check(BUF, *copy_with(tmp_path, BUF, ext, edit, scale(100)))
    assert res.returncode == 0, res.stdout
    big = pairs[fr.index(0.8)]
    assert re.search(rf"largest difference \+[0-9.]+ fF on pair {' - '.join(big)} \(0\.800 of its limit\)", line), line


#---- the writer refuses what it cannot match -------------------------------------------------
def write(tmp_path, rc_text=None, sim_text=None, ext=None):
    sim, rc = tmp_path / "in.sim.spice", tmp_path / "in.rc.spice"
    sim.write_text(sim_text if sim_text is not None else open(os.path.join(ext, f"{BUF}.sim.spice")).read())
    if rc_text is not None:
        rc.write_text(rc_text)
    res = run(RC_ONCE + ["write", "--cell", BUF, "--sim", str(sim), "--rc", str(rc), "--out", str(tmp_path / "o.spice")])
    return res, last_line(res)


def test_writer_fails_without_the_rc_netlist(ext, tmp_path):
    res, line = write(tmp_path, None, ext=ext)
    assert res.returncode == 1 and line.startswith(f"rc_once: FAIL {BUF}: no rc netlist "), line
    assert not (tmp_path / "o.spice").exists()


def test_writer_fails_on_resistors_joining_two_names(ext, tmp_path):
    rc = open(os.path.join(ext, f"{BUF}.rc.spice")).read()
    rc = re.sub(r"^(R\d+ a_112_72\.n2 )a_112_72\.t3 ", r"\1zz_renamed.t3 ", rc, count=1, flags=re.M)
    assert "zz_renamed.t3" in rc
    res, line = write(tmp_path, rc, ext=ext)
    assert res.returncode == 1 and re.search(r"are joined by resistors but name 2 nets", line), line


def test_writer_fails_on_a_device_that_differs(ext, tmp_path):
    rc = open(os.path.join(ext, f"{BUF}.rc.spice")).read()
    rc = re.sub(r"^(X4 .* )w=0\.65 ", r"\1w=0.66 ", rc, flags=re.M)
    res, line = write(tmp_path, rc, ext=ext)
    assert res.returncode == 1 and line.startswith(f"rc_once: FAIL {BUF}: device X4: "), line


def test_writer_fails_on_a_device_terminal_on_another_net(ext, tmp_path):
    rc = open(os.path.join(ext, f"{BUF}.rc.spice")).read()
    rc = re.sub(r"^X4 VGND\.t0 A\.t0 ", "X4 VGND.t0 X.t0 ", rc, flags=re.M)
    assert "X4 VGND.t0 X.t0 " in rc
    res, line = write(tmp_path, rc, ext=ext)
    assert res.returncode == 1 and "device X4 terminal 2: rc node X.t0 is on the net of sim" in line, line


#---- the gate's form, and the Makefile's status of a netlist not written ----------------------
def test_gate_names_a_netlist_not_written(ext, tmp_path):
    for c in LOGIC:
        for k in ("sim", "rc1"):
            shutil.copy(os.path.join(ext, f"{c}.{k}.spice"), tmp_path)
        (tmp_path / f"{c}.rc1.status").write_text(f"ok {c}: written by the test\n")
    (tmp_path / f"{BUF}.rc1.status").write_text(f"FAIL {BUF}: no rc1 netlist, the rc extraction failed: x\n")
    res = run(RC_ONCE + ["gate", "--ext-dir", str(tmp_path), *LOGIC])
    assert res.returncode == 1 and last_line(res) == f"rc1-check: FAIL 1 of {len(LOGIC)} cells: {BUF}", res.stdout
    assert f"rc1-check {BUF}: FAIL the rc1 netlist was not written: FAIL {BUF}: no rc1 netlist, " \
           "the rc extraction failed: x" in res.stdout.splitlines()
    for c in LOGIC:
        if c != BUF:
            assert re.search(rf"^rc1-check {c}: PASS ", res.stdout, re.M), res.stdout
    os.remove(tmp_path / f"{BUF}.rc1.status")
    res = run(RC_ONCE + ["gate", "--ext-dir", str(tmp_path), *LOGIC])
    assert res.returncode == 1 and f"rc1-check {BUF}: FAIL the rc1 netlist was not written: no status file" in res.stdout


def test_rc_netlist_missing_fails_the_gate_by_its_line(repo_copy):
    """The rc netlist removed after its run said ok: the Makefile's rc1 rule
    writes a FAIL status with the writer's line, the gate names it, and the
    other cells pass."""
    b = repo_copy.take_build()
    os.remove(os.path.join(b, "ext", f"{BUF}.rc.spice"))
    os.utime(os.path.join(b, "ext", f"{BUF}.rc.status"))
    res = repo_copy.make("rc1-check")
    out = res.stdout + res.stderr
    assert res.returncode != 0 and last_line(res) == f"rc1-check: FAIL 1 of {len(RC1_CELLS)} cells: {BUF}", out
    assert re.search(rf"^rc1-check {BUF}: FAIL the rc1 netlist was not written: FAIL {BUF}: flow/rc_once.py wrote "
                     rf"no rc1 netlist: rc_once: FAIL {BUF}: no rc netlist ", res.stdout, re.M), out


def test_writer_takes_a_net_extresist_left_whole(ext, tmp_path):
    """extresist leaves some nets without sub-nodes, under their '#' name (the
    inverter's gate cut off in damaged copy 20): the buffer's internal net as
    one node `a_112_72#`, its resistors gone.  The rc1 netlist passes the check."""
    rc = open(os.path.join(ext, f"{BUF}.rc.spice")).read()
    lines = [ln for ln in rc.splitlines() if not (ln[:1] == "R" and "a_112_72." in ln)]
    rc = re.sub(r"\ba_112_72\.[tn][0-9]+", "a_112_72#", "\n".join(lines) + "\n")
    res, line = write(tmp_path, rc, ext=ext)
    assert res.returncode == 0, line
    res, line = check(BUF, tmp_path / "in.sim.spice", tmp_path / "o.spice")
    assert res.returncode == 0 and line.startswith(f"rc1-check {BUF}: PASS"), res.stdout


#---- the routed block, flattened (the block-sim gate's use) ------------------------------------
def test_flat_block_rc1_passes(tmp_path):
    """The block's merged GDS, extracted flat by flow/magic/extract.tcl (sim and
    rc, VASKEL_FLAT=1, one Magic run each as the Makefile runs them): the writer's
    rc1 netlist passes the check (the substrate is VGND there) and extresist's
    own netlist fails it.  The flow's GDS comes from make (built by prereqs)."""
    top = N.s("block.design")
    gds = os.path.join(BUILD, "block", "flow", "results", "vaskel", "chains", "base", "6_final.gds")
    res = run(["make", "-s", gds])
    assert res.returncode == 0 and os.path.isfile(gds), res.stdout + res.stderr
    magic = ["magic", "-dnull", "-noconsole", "-rcfile",
             os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech", "magic", os.environ["PDK"] + ".magicrc")]
    for kind in ("sim", "rc"):
        d = tmp_path / kind
        d.mkdir()
        res = run(magic + [os.path.join(ROOT, "flow", "magic", "extract.tcl")], cwd=str(d),
                  env={"VASKEL_CELL": top, "VASKEL_GDS": gds, "VASKEL_FLAT": "1", "VASKEL_NETLISTS": kind})
        assert res.returncode == 0 and (d / f"{top}.{kind}.spice").is_file(), res.stdout[-2000:] + res.stderr[-2000:]
    sim, rc, rc1 = tmp_path / "sim" / f"{top}.sim.spice", tmp_path / "rc" / f"{top}.rc.spice", tmp_path / f"{top}.rc1.spice"
    res = run(RC_ONCE + ["write", "--cell", top, "--sim", str(sim), "--rc", str(rc), "--out", str(rc1)])
    assert res.returncode == 0 and ", substrate VGND," in last_line(res), res.stdout + res.stderr
    print(last_line(res))
    res, line = check(top, sim, rc1)
    print(line)
    assert res.returncode == 0 and line.startswith(f"rc1-check {top}: PASS "), res.stdout[-3000:]
    res, line = check(top, sim, rc)
    assert res.returncode == 1 and " net VGND +" in line, line
