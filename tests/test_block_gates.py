"""tests/test_block_gates.py -- the routed block's gates on edited copies of their reports.

What it is: each test copies the reports that the one real run of the block
wrote under build/block (built once by `make block-prereqs`), removes,
garbles or edits one of them, and runs block/gates.py on the copy: every
gate must fail on a missing or garbled input, on a value just past its
limit on either side, at either corner alone, and its worst value must be
the worst whatever the order of the inputs.  Also the helpers that
test_block_faults.py uses.
What it is not: a run of the flow (test_block_faults.py runs the tools on
damaged copies), nor the gates on the current block (tests/test_gates.py).
"""
import fcntl
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILD, N, ROOT, run

BB = os.path.join(BUILD, "block")
GATES = os.path.join(ROOT, "block", "gates.py")
CORNERS = N.l("corners")
RES = os.path.join(BB, "flow", "results", "vaskel", "chains", "base")
FLOW_LOGS = os.path.join(BB, "flow", "logs", "vaskel", "chains", "base")
# one unit of the last digit OpenSTA prints in the block's reports: a value
# this far from a limit is just past it (the gates take half of it as rounding)
DIGITS = N.i("block.report_digits")
UNIT = 10.0 ** -DIGITS


def fmt(x):
    """A figure as OpenSTA prints it in the block's reports."""
    return f"{x:.{DIGITS}f}"


def makefile_cells(name):
    """A cell list of the Makefile (LOGIC, TAP, FILLS), so the tests follow it."""
    with open(os.path.join(ROOT, "Makefile")) as f:
        m = re.search(rf"^{name}\s*:=\s*(.*)$", f.read(), re.M)
    assert m, f"no {name} := in the Makefile"
    return m.group(1).split()


LOGIC = makefile_cells("LOGIC")
SEQ = makefile_cells("SEQ")
# the cells OpenSTA must find in each corner's Liberty (block.mk's BLOCK_LIB_CELLS)
LOGIC_CELLS = " ".join(LOGIC + SEQ)
SPINE_CELLS = " ".join(LOGIC + SEQ + makefile_cells("TAP") + makefile_cells("FILLS"))
INV_CELLS = " ".join(c for c in LOGIC if c.startswith("vaskel_inv_"))
BUF_CELLS = " ".join(c for c in LOGIC if c.startswith("vaskel_buf_"))
LATCH_CELLS = " ".join(c for c in SEQ if c.startswith("vaskel_latch_"))
NA, NB = (int(x) for x in N.l("block.latch_chain"))
NCH = len(N.l("block.chains")) + len(N.l("block.buffer_chains"))
# the latch of each latch path (block/chains.tcl: stage NA of path i)
LATCHES = [f"c{i}_u{NA}" for i in range(NCH, NCH + N.i("block.latches"))]


#---- helpers, also for test_block_faults.py ------------------------------------
def make_files(root):
    """-f arguments: the Makefile, and block/block.mk where it does not include it yet."""
    with open(os.path.join(root, "Makefile")) as f:
        mk = f.read()
    if re.search(r"^\s*-?include\s+block/block\.mk\b", mk, re.M):
        return []
    return ["-f", "Makefile", "-f", "block/block.mk"]


def make(root, *args, timeout=1800):
    return run(["make", "-s", *make_files(root), *args], cwd=root, timeout=timeout)


@pytest.fixture(scope="session")
def block_built():
    """The block's reports in build/block, from one real run; built here if missing."""
    os.makedirs(BUILD, exist_ok=True)
    with open(os.path.join(BUILD, ".block.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        res = make(ROOT, "block-prereqs")
        fcntl.flock(lock, fcntl.LOCK_UN)
    assert res.returncode == 0, "make block-prereqs failed:\n" + (res.stdout + res.stderr)[-4000:]
    return BB


def gate(name, *args, gates=GATES, env=None):
    e = dict(os.environ)
    if env:
        e.update(env)
    return subprocess.run([sys.executable, gates, name, *args], capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, env=e)


def passes(res, name):
    out = res.stdout + res.stderr
    assert res.returncode == 0 and f"block-{name}: PASS" in out, f"block-{name} failed:\n{out}"
    return out


def fails(res, name, why):
    """The gate's own verdict is FAIL, and one of its own lines (the problem
    lines `  block-<name>: ...` or the summary) gives the reason `why` (a
    regular expression).  A crash, a make error elsewhere or a gate that never
    ran has no such line, and fails the test."""
    out = res.stdout + res.stderr
    assert res.returncode != 0, f"block-{name} passed a damaged input:\n{out}"
    head = f"block-{name}: "
    own = [ln.strip()[len(head):] for ln in out.splitlines() if ln.strip().startswith(head)]
    assert any(ln.startswith("FAIL") for ln in own), f"no 'block-{name}: FAIL' line:\n{out}"
    assert any(re.search(why, ln) for ln in own), f"block-{name} failed, but not for {why!r}:\n{out}"
    return out


def copy_dir(src, dst):
    shutil.copytree(src, dst)
    return str(dst)


def edit(path, fn):
    with open(path) as f:
        text = f.read()
    new = fn(text)
    assert new != text, f"the edit changed nothing in {path}"
    with open(path, "w") as f:
        f.write(new)


def sub1(pattern, repl, text, flags=re.M):
    new, n = re.subn(pattern, repl, text, count=1, flags=flags)
    assert n == 1, f"no match for {pattern!r}"
    return new


#---- sta-read -----------------------------------------------------------------
@pytest.fixture
def sta_read(block_built, tmp_path):
    d = copy_dir(os.path.join(block_built, "sta_read"), tmp_path / "sta_read")
    return os.path.join(d, "read.rpt"), os.path.join(d, "read.log")


def test_sta_read_passes_as_built(sta_read):
    passes(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read")


def test_sta_read_fails_on_removed_report(sta_read):
    os.remove(sta_read[0])
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", "no report")


def test_sta_read_fails_on_garbled_report(sta_read):
    edit(sta_read[0], lambda t: t.replace("found", "fnd", 1))
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", r"read\.rpt: unparsed line 'cell \S+ \S+ fnd'")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_read_fails_on_a_missing_cell_at_one_corner(sta_read, corner):
    edit(sta_read[0], lambda t: sub1(rf"^cell {corner} vaskel_inv_x1 found$",
                                     f"cell {corner} vaskel_inv_x1 missing", t))
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", f"corner {corner}: no cell vaskel_inv_x1")


def test_sta_read_fails_on_swapped_libraries(sta_read):
    a, b = (N.s(f"corner.{c}.lib") for c in CORNERS[:2])
    edit(sta_read[0], lambda t: t.replace(a, "@").replace(b, a).replace("@", b))
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", f"library {b}, not {a}")


def test_sta_read_fails_on_a_warning_in_the_log(sta_read):
    with open(sta_read[1], "a") as f:
        f.write("Warning: vaskel_ss_100C_1v60.lib line 12, cell vaskel_inv_x1 not found.\n")
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", "OpenSTA: Warning")


def test_sta_read_fails_on_a_corner_not_read(sta_read):
    c = CORNERS[-1]
    edit(sta_read[0], lambda t: "\n".join(ln for ln in t.splitlines() if f" {c} " not in ln) + "\n")
    fails(gate("sta-read", *sta_read, *LOGIC_CELLS.split()), "sta-read", f"corner {c}: no library read")


#---- flow ---------------------------------------------------------------------
@pytest.fixture
def facts(block_built, tmp_path):
    d = tmp_path / "check"
    d.mkdir()
    f = shutil.copy(os.path.join(block_built, "check", "flow.facts"), d / "flow.facts")
    drc = shutil.copy(os.path.join(block_built, "flow", "reports", "vaskel", "chains", "base",
                                   "5_route_drc.rpt"), d / "5_route_drc.rpt")
    log = shutil.copy(os.path.join(FLOW_LOGS, "5_2_route.log"), d / "5_2_route.log")
    return str(f), str(drc), str(log)


def flow_gate(facts, gates=GATES):
    return gate("flow", facts[0], facts[1], facts[2], SPINE_CELLS, INV_CELLS, BUF_CELLS, LATCH_CELLS, gates=gates)


def set_taps(facts, row, xs):
    edit(facts[0], lambda t: sub1(rf"^taps {row}( .*)?$", f"taps {row} " + " ".join(f"{x:.3f}" for x in xs), t))


def test_flow_passes_as_built(facts):
    out = passes(flow_gate(facts), "flow")
    assert f"rows of {N.s('template.site.name')}" in out


def test_flow_fails_on_removed_facts(facts):
    os.remove(facts[0])
    fails(flow_gate(facts), "flow", "no report")


def test_flow_fails_on_facts_cut_short(facts):
    edit(facts[0], lambda t: t.replace("\nend\n", "\n"))
    fails(flow_gate(facts), "flow", "no 'end' line")


def test_flow_fails_on_a_garbled_line(facts):
    edit(facts[0], lambda t: sub1(r"^placement ok$", "placement", t))
    fails(flow_gate(facts), "flow", "unparsed line 'placement'")


def test_flow_fails_on_a_row_of_another_site(facts):
    edit(facts[0], lambda t: sub1(r"^(row ROW_3 site )\S+", r"\1unithd", t))
    fails(flow_gate(facts), "flow", "rows of another site than vaskel_site: ROW_3 unithd")


def test_flow_fails_on_a_cell_of_another_site(facts):
    edit(facts[0], lambda t: sub1(r"^(msite vaskel_inv_x1 )\S+", r"\1unithd", t))
    fails(flow_gate(facts), "flow", "cells of another site than vaskel_site: vaskel_inv_x1 unithd")


@pytest.mark.parametrize("cell", SPINE_CELLS.split())
def test_flow_fails_on_a_spine_cell_not_used(facts, cell):
    edit(facts[0], lambda t: sub1(rf"^msite {cell} \S+\n", "", sub1(rf"^master {cell} \d+\n", "", t)))
    fails(flow_gate(facts), "flow", f"cell {cell} of the spine not used")


def test_flow_fails_on_an_inserted_cell(facts):
    edit(facts[0], lambda t: sub1(r"^(master vaskel_tap \d+)$",
                                  r"\1\nmaster sky130_fd_sc_hd__buf_1 1\nmsite sky130_fd_sc_hd__buf_1 vaskel_site", t))
    fails(flow_gate(facts), "flow", "not of the library's spine: sky130_fd_sc_hd__buf_1")


def test_flow_fails_on_one_chain_cell_fewer(facts):
    # the inverter stages: of the inverter chains and of the latch paths
    want = sum(int(x) for x in N.l("block.chains")) + N.i("block.latches") * (NA + NB)
    edit(facts[0], lambda t: sub1(rf"^master vaskel_inv_x1 {want}$", f"master vaskel_inv_x1 {want - 1}", t))
    fails(flow_gate(facts), "flow", f"{want - 1} inverters, the chains, port buffers and clock tree have {want}")


def inst_line(text, name):
    m = re.search(rf"^inst {re.escape(name)} .*$", text, re.M)
    assert m, f"no inst {name}"
    return m.group(0)


def port_buffer(text):
    """A port buffer of the real run: an inst line not of a chain stage."""
    m = re.search(r"^inst (?!c\d+_u\d+ )(\S+) vaskel_buf_\S+ .*$", text, re.M)
    assert m, "the real run has no port buffer"
    return m.group(0)


@pytest.mark.parametrize("stage", ["c0_u3", "c4_u0"])
def test_flow_fails_on_a_chain_stage_removed(facts, stage):
    # the stage's line gone, and its master's count one less
    def drop(t):
        m = inst_line(t, stage).split()[2]
        n = int(re.search(rf"^master {m} (\d+)$", t, re.M).group(1))
        return sub1(rf"^master {m} \d+$", f"master {m} {n - 1}", t.replace(inst_line(t, stage) + "\n", ""))
    edit(facts[0], drop)
    fails(flow_gate(facts), "flow", f"stage {stage} missing")


def test_flow_fails_on_a_stage_of_the_other_kind(facts):
    # an inverter stage made a buffer, the counts kept
    edit(facts[0], lambda t: sub1(r"^(inst c1_u2 )vaskel_inv_x1 A=(\S+) Y=(\S+)$", r"\1vaskel_buf_x2 A=\2 X=\3", t))
    fails(flow_gate(facts), "flow", "chain 1: stage c1_u2 is vaskel_buf_x2, not one of vaskel_inv_x1")


def test_flow_fails_on_a_broken_chain(facts):
    edit(facts[0], lambda t: sub1(r"^(inst c2_u5 \S+ A=)\S+", r"\1c9_n9", t))
    fails(flow_gate(facts), "flow", "chain 2: stages c2_u4 and c2_u5 share no net")


def test_flow_fails_on_a_buffer_inserted_in_a_chain(facts):
    edit(facts[0], lambda t: sub1(r"^(master vaskel_buf_x2 )(\d+)$", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", t))
    edit(facts[0], lambda t: t.replace("\nend\n", "\ninst rebuffer1 vaskel_buf_x2 A=c3_n5 X=net99\nend\n"))
    fails(flow_gate(facts), "flow", "inserted vaskel_buf_x2 rebuffer1 is not a buffer on one data port's net")


def test_flow_fails_on_an_inverter_on_a_port(facts):
    edit(facts[0], lambda t: sub1(r"^(master vaskel_inv_x1 )(\d+)$", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", t))
    edit(facts[0], lambda t: t.replace("\nend\n", "\ninst extra1 vaskel_inv_x1 A=in0 Y=net98\nend\n"))
    fails(flow_gate(facts), "flow", "inserted vaskel_inv_x1 extra1 is not a buffer on one data port's net")


def test_flow_fails_on_a_buffer_on_the_clock_port(facts):
    clk = N.s("block.clock")
    edit(facts[0], lambda t: sub1(r"^(master vaskel_buf_x2 )(\d+)$", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", t))
    # a buffer on the clock port that leads to no latch: no part of the clock tree
    edit(facts[0], lambda t: t.replace("\nend\n", f"\ninst clkbuf1 vaskel_buf_x2 A={clk} X=net97\nend\n"))
    fails(flow_gate(facts), "flow", "clock tree buffer clkbuf1 \\(vaskel_buf_x2\\) drives net net97, on which no latch "
                                    "enable or tree buffer hangs")


def test_flow_fails_on_two_buffers_on_one_port(facts):
    def add(t):
        line = port_buffer(t)
        twin = line.replace(f"inst {line.split()[1]} ", "inst twin1 ", 1)
        t = sub1(r"^(master vaskel_buf_x2 )(\d+)$", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", t)
        return t.replace("\nend\n", f"\n{twin}\nend\n")
    edit(facts[0], add)
    fails(flow_gate(facts), "flow", r"port \S+: 2 port buffers")


def test_flow_fails_on_a_buffer_count_that_disagrees(facts):
    edit(facts[0], lambda t: sub1(r"^(master vaskel_buf_x2 )(\d+)$", lambda m: f"{m.group(1)}{int(m.group(2)) + 1}", t))
    fails(flow_gate(facts), "flow", "buffers, the chains, port buffers and clock tree have")


def test_flow_fails_on_port_buffers_where_the_numbers_allow_none(facts, repo_copy):
    # a copy of the tree whose numbers file has `block port_buffers 0`: the
    # real run's port buffers are then too many for the copy's gate
    edit(repo_copy.file("tech/vaskel.tcl"),
         lambda t: sub1(r"^(dict set ::vaskel::N block port_buffers\s+)1\b", r"\g<1>0", t))
    fails(flow_gate(facts, gates=repo_copy.file("block/gates.py")), "flow", r"port buffers, more than 0 on each of")


def test_flow_fails_on_facts_without_instances(facts):
    edit(facts[0], lambda t: re.sub(r"^inst .*\n", "", t, flags=re.M))
    fails(flow_gate(facts), "flow", "no port or inst lines")


#---- flow: the latch paths and the clock tree -----------------------------------
CLK = N.s("block.clock")


def facts_insts(text):
    """{instance: (cell, {pin: net})} and {port: net} of a facts file, read here."""
    insts, ports = {}, {}
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0] == "inst":
            insts[w[1]] = (w[2], dict(x.split("=", 1) for x in w[3:]))
        elif w and w[0] == "port":
            ports[w[1]] = w[2]
    return insts, ports


def test_flow_clock_tree_reaches_every_latch(facts):
    """Read here from the real run's facts, without block/gates.py: every
    latch's CLK net is driven by a buffer of the library that no chain holds,
    and following each such buffer's input back reaches the clock port
    through buffers only; no latch's CLK is on the port's net.  The routed
    netlist holds those buffers, and the CTS log says it built them."""
    text = open(facts[0]).read()
    insts, ports = facts_insts(text)
    buf = BUF_CELLS.split()[0]
    drivers = {}
    for name, (cell, conn) in insts.items():
        for pin in ("X", "Y", "Q"):
            if pin in conn:
                drivers[conn[pin]] = (name, cell)
    assert LATCHES and all(insts[lt][0] in LATCH_CELLS.split() for lt in LATCHES), LATCHES
    tree = set()
    for lt in LATCHES:
        net = insts[lt][1]["CLK"]
        assert net != ports[CLK], f"{lt}'s CLK on the clock port's net straight"
        levels = 0
        while net != ports[CLK]:
            name, cell = drivers[net]
            assert cell == buf and not re.fullmatch(r"c\d+_u\d+", name), (lt, net, name, cell)
            tree.add(name)
            net = insts[name][1]["A"]
            levels += 1
            assert levels < 20, f"{lt}: no way back to the clock port"
    with open(os.path.join(RES, "6_final.v")) as f:
        routed = f.read()
    for name in tree:
        assert re.search(rf"^\s*{buf}\s+{re.escape(name)}\s*\(", routed, re.M), name
    with open(os.path.join(FLOW_LOGS, "4_1_cts.log")) as f:
        cts = f.read()
    m = re.search(r"\[INFO CTS-0018\]\s+Created (\d+) clock buffers\.", cts)
    assert m and int(m.group(1)) >= 1, cts[-2000:]
    # a tree: more than one buffer, the root and what it drives
    assert len(tree) >= 2, tree


def latch_clk(text, latch):
    return re.search(rf"^inst {latch} \S+ .*\bCLK=(\S+)", text, re.M).group(1)


def set_latch_clk(t, latch, net):
    return sub1(rf"^(inst {latch} \S+ .*\bCLK=)\S+", rf"\g<1>{net}", t)


def test_flow_passes_latches_and_tree_as_built(facts):
    out = passes(flow_gate(facts), "flow")
    m = re.search(r"clock tree (\d+) buffers in (\d+) levels to (\d+) latch enables", out)
    assert m and int(m.group(1)) >= 2 and int(m.group(2)) >= 1 and int(m.group(3)) == len(LATCHES), out
    assert f"{len(LATCHES)} latch stages" in out


def test_flow_fails_on_a_latch_clocked_by_the_port_straight(facts):
    lt = LATCHES[-1]
    edit(facts[0], lambda t: set_latch_clk(t, lt, CLK))
    out = fails(flow_gate(facts), "flow", rf"latch {lt}: its enable is on the clock port's net {CLK} straight")
    assert len(re.findall(r"latch c\d+_u\d+: its enable", out)) == 1, out


def test_flow_fails_on_a_latch_clocked_from_off_the_tree(facts):
    # one latch's enable on a net of a chain
    lt = LATCHES[0]
    edit(facts[0], lambda t: set_latch_clk(t, lt, "c0_n3"))
    out = fails(flow_gate(facts), "flow", rf"latch {lt}: its enable is on net c0_n3, not on the clock tree")
    assert len(re.findall(r"latch c\d+_u\d+: its enable", out)) == 1, out


def test_flow_fails_without_a_clock_tree(facts):
    # every latch on the port, the tree's buffers gone (their count with them)
    def strip(t):
        insts, _ = facts_insts(t)
        tree = [n for n, (c, conn) in insts.items() if c in BUF_CELLS.split() and not re.fullmatch(r"c\d+_u\d+", n)
                and any(latch_clk(t, lt) in conn.values() for lt in LATCHES)]
        tree += [n for n, (c, conn) in insts.items() if conn.get("A") == CLK]
        tree = sorted(set(tree))
        assert tree
        for lt in LATCHES:
            t = set_latch_clk(t, lt, CLK)
        for n in tree:
            t = t.replace(inst_line(t, n) + "\n", "")
        n = int(re.search(r"^master vaskel_buf_x2 (\d+)$", t, re.M).group(1))
        return sub1(r"^master vaskel_buf_x2 \d+$", f"master vaskel_buf_x2 {n - len(tree)}", t)
    edit(facts[0], strip)
    out = fails(flow_gate(facts), "flow", rf"no clock tree: no buffer between the clock port {CLK} and the latches")
    assert len(re.findall(r"its enable is on the clock port's net", out)) == len(LATCHES), out


def test_flow_fails_on_another_load_on_the_clock_tree(facts):
    # a chain's inverter fed from a net of the tree
    def rewire(t):
        net = latch_clk(t, LATCHES[0])
        return sub1(r"^(inst c0_u2 vaskel_inv_x1 A=)\S+", rf"\g<1>{net}", t)
    edit(facts[0], rewire)
    fails(flow_gate(facts), "flow", r"clock tree net \S+: pin A of vaskel_inv_x1 c0_u2, neither a tree buffer's input "
                                    r"nor a latch's enable")


def test_flow_fails_on_a_latch_of_the_wrong_cell(facts):
    lt = LATCHES[1]
    edit(facts[0], lambda t: sub1(rf"^(inst {lt} )vaskel_latch_x1 CLK=\S+ D=(\S+) Q=(\S+)$", r"\1vaskel_buf_x2 A=\2 X=\3", t))
    fails(flow_gate(facts), "flow", rf"stage {lt} is vaskel_buf_x2, not one of {LATCH_CELLS}")


def test_flow_fails_on_a_latch_count_that_disagrees(facts):
    n = len(LATCHES)
    edit(facts[0], lambda t: sub1(rf"^master vaskel_latch_x1 {n}$", f"master vaskel_latch_x1 {n + 1}", t))
    fails(flow_gate(facts), "flow", rf"{n + 1} latches, the chains, port buffers and clock tree have {n}")


@pytest.mark.parametrize("order", ["more_first", "more_last"])
def test_flow_most_sinks_on_a_tree_net_is_the_most(facts, order):
    # latches moved between the tree's last two nets, so that one carries two more
    # than the other, in either order: the summary gives the larger count
    text = open(facts[0]).read()
    nets = sorted({latch_clk(text, lt) for lt in LATCHES})
    assert len(nets) >= 2, f"the real tree drives the latches from one net: {nets}"
    a, b = (nets[-2], nets[-1]) if order == "more_first" else (nets[-1], nets[-2])
    on_b = [lt for lt in LATCHES if latch_clk(text, lt) == b]
    edit(facts[0], lambda t: set_latch_clk(t, on_b[0], a))
    text = open(facts[0]).read()
    want = max(sum(1 for lt in LATCHES if latch_clk(text, lt) == n) for n in nets)
    out = passes(flow_gate(facts), "flow")
    assert f"at most {want} sinks on a net of it" in out, out


LIMIT = N.f("well.max_tap_distance")
SITE_W = N.f("template.site.width")


def test_flow_tap_distance_at_the_limit_passes(facts):
    set_taps(facts, "ROW_4", [10.0, 10.0 + LIMIT, 10.0 + 2 * LIMIT - SITE_W])
    passes(flow_gate(facts), "flow")


# one step of the manufacturing grid, and one site
@pytest.mark.parametrize("past", [N.f("template.grid"), SITE_W])
def test_flow_tap_distance_just_past_fails(facts, past):
    set_taps(facts, "ROW_4", [10.0, 10.0 + LIMIT + past])
    fails(flow_gate(facts), "flow", rf"ROW_4: taps {LIMIT + past:.3f} um apart")


@pytest.mark.parametrize("order", ["long_first", "long_last"])
def test_flow_largest_tap_distance_is_the_largest(facts, order):
    gaps = [LIMIT + 0.05, 5.0] if order == "long_first" else [5.0, LIMIT + 0.05]
    xs = [10.0, 10.0 + gaps[0], 10.0 + gaps[0] + gaps[1]]
    set_taps(facts, "ROW_2", xs)
    out = fails(flow_gate(facts), "flow", "ROW_2: taps")
    assert f"largest in-row tap distance {LIMIT + 0.05:.3f} um" in out


def test_flow_fails_on_one_tap_in_a_long_row(facts):
    set_taps(facts, "ROW_5", [30.0])
    fails(flow_gate(facts), "flow", "ROW_5: 1 tap")


def test_flow_fails_on_a_row_not_filled(facts):
    edit(facts[0], lambda t: sub1(r"^filled ROW_6 (\S+)$", "filled ROW_6 68.640", t))
    fails(flow_gate(facts), "flow", "ROW_6: cells cover 68.64")


def test_flow_fails_on_illegal_placement(facts):
    edit(facts[0], lambda t: sub1(r"^placement ok$", "placement FAIL [ERROR DPL-0033] detailed placement checks failed.", t))
    fails(flow_gate(facts), "flow", "placement: FAIL")


def test_flow_fails_on_an_unrouted_net(facts):
    edit(facts[0], lambda t: sub1(r"^unrouted 0 ?$", "unrouted 1 c0_n3", t))
    fails(flow_gate(facts), "flow", "1 unrouted nets: c0_n3")


# the router's DRC report, written here in its own form (three lines a
# violation); the real run's report is empty, its log says 0
VIOLATION = ("  violation type: Short\n"
             "    srcs: net:c0_n1 net:c0_n2 \n"
             "    bbox = ( 10.1, 10.1 ) - ( 10.2, 10.2 ) on Layer met1\n")


def set_log_count(facts, n):
    """The router log's final count made n (its last 'Number of violations' line)."""
    t = open(facts[2]).read()
    m = list(re.finditer(r"^(\[INFO DRT-0199\]\s+Number of violations = )\d+\.$", t, re.M))
    assert m, "the real log has no final count"
    with open(facts[2], "w") as f:
        f.write(t[:m[-1].start()] + f"{m[-1].group(1)}{n}." + t[m[-1].end():])


def write_report(facts, text):
    with open(facts[1], "w") as f:
        f.write(text)


def test_flow_real_run_has_an_empty_report_and_a_log_of_0(facts):
    # the case the gate reads an empty report as 0 in: the router's log says 0
    assert os.path.getsize(facts[1]) == 0
    out = passes(flow_gate(facts), "flow")
    assert f"router DRC 0, its log 0 (limit {N.i('limit.drc_errors')})" in out


def test_flow_fails_on_a_router_violation(facts):
    # one violation, in the report and in the log: just past the limit of 0
    assert N.i("limit.drc_errors") == 0, "the cases below are written for a limit of 0"
    write_report(facts, VIOLATION)
    set_log_count(facts, 1)
    out = fails(flow_gate(facts), "flow", r"router DRC: 1 violations \(limit 0\)")
    assert "router's log says" not in out


@pytest.mark.parametrize("report,log", [(1, 0), (0, 1), (1, 2)])
def test_flow_fails_when_report_and_log_disagree(facts, report, log):
    # (0, 1) is the empty report of a run that ended with a violation
    write_report(facts, VIOLATION * report)
    set_log_count(facts, log)
    fails(flow_gate(facts), "flow", rf"the report holds {report} violations, the router's log says {log}")


@pytest.mark.parametrize("cut", ["inside_a_record", "inside_a_line"])
def test_flow_fails_on_a_router_report_cut_in_the_middle(facts, cut):
    text = VIOLATION * 2
    text = text[:len(VIOLATION) + VIOLATION.index("    bbox")] if cut == "inside_a_record" else text[:-12]
    write_report(facts, text)
    set_log_count(facts, 2)
    fails(flow_gate(facts), "flow", "cut inside a violation" if cut == "inside_a_record" else "last line not ended")


@pytest.mark.parametrize("old,new", [("violation type:", "violation kind:"), ("srcs:", "sources:"),
                                     ("on Layer met1", "on met1")])
def test_flow_fails_on_a_reworded_router_report(facts, old, new):
    write_report(facts, VIOLATION.replace(old, new))
    set_log_count(facts, 1)
    fails(flow_gate(facts), "flow", r"line \d+ is not the (violation type|srcs|bbox) line of a violation")


def test_flow_fails_on_removed_router_report(facts):
    os.remove(facts[1])
    fails(flow_gate(facts), "flow", "no router DRC report")


def test_flow_fails_on_removed_router_log(facts):
    os.remove(facts[2])
    fails(flow_gate(facts), "flow", "no report .*5_2_route.log")


def test_flow_fails_on_a_router_log_without_its_count(facts):
    edit(facts[2], lambda t: re.sub(r"Number of violations = ", "Violations: ", t))
    fails(flow_gate(facts), "flow", "no 'Number of violations = N.' line")


def test_flow_fails_on_a_router_log_cut_before_the_router_finished(facts):
    edit(facts[2], lambda t: t[:t.index("[INFO DRT-0198] Complete detail routing.")])
    fails(flow_gate(facts), "flow", "the router did not finish")


def test_flow_fails_on_a_router_log_of_another_report(facts):
    edit(facts[2], lambda t: t.replace("5_route_drc.rpt", "5_route_drc_other.rpt"))
    fails(flow_gate(facts), "flow", "writes its DRC report to .*5_route_drc_other.rpt")


def test_flow_fails_on_a_log_not_of_the_route_step(facts):
    shutil.copy(os.path.join(FLOW_LOGS, "5_1_grt.log"), facts[2])
    fails(flow_gate(facts), "flow", "no detailed_route command")


#---- drc ----------------------------------------------------------------------
@pytest.fixture
def drc(block_built, tmp_path):
    d = tmp_path / "drc"
    d.mkdir()
    return (str(shutil.copy(os.path.join(block_built, "drc", "magic.rpt"), d)),
            str(shutil.copy(os.path.join(block_built, "drc", "klayout.xml"), d)))


def test_drc_passes_as_built(drc):
    passes(gate("drc", *drc), "drc")


@pytest.mark.parametrize("which", [0, 1])
def test_drc_fails_on_a_removed_report(drc, which):
    os.remove(drc[which])
    fails(gate("drc", *drc), "drc", f"no report .*{re.escape(os.path.basename(drc[which]))}")


def test_drc_fails_on_a_garbled_magic_report(drc):
    edit(drc[0], lambda t: re.sub(r"errors (\d+)\s*$", r"errs \1", t))
    fails(gate("drc", *drc), "drc", "not a magic_drc count line")


def test_drc_fails_on_one_magic_error(drc):
    top = N.s("block.design")
    edit(drc[0], lambda t: sub1(r"^magic_drc .*$", "error: Metal1 width < 0.14um (met1.1) at 2.000 2.000 2.100 2.100 um\n"
                                f"magic_drc {top} style drc(full) errors 1", t))
    fails(gate("drc", *drc), "drc", "Magic drc\\(full\\): 1 errors")


def test_drc_fails_on_a_magic_count_that_disagrees(drc):
    edit(drc[0], lambda t: re.sub(r"errors 0\s*$", "errors 1\n", t))
    fails(gate("drc", *drc), "drc", "error lines but the count says")


def test_drc_fails_without_magics_own_count(drc):
    edit(drc[0], lambda t: sub1(r"^# magic_drc_count .*\n", "", t))
    fails(gate("drc", *drc), "drc", "no single '# magic_drc_count")


@pytest.mark.parametrize("listed,counted", [(0, 1), (1, 0)])
def test_drc_fails_when_the_list_and_magics_count_disagree(drc, listed, counted):
    """One error in the list and none in Magic's own count, or the other way round:
    each figure alone is just past the limit of 0, and they disagree."""
    assert N.i("limit.drc_errors") == 0, "the cases below are written for a limit of 0"
    top = N.s("block.design")
    err = "error: Metal1 width < 0.14um (met1.1) at 2.000 2.000 2.100 2.100 um\n" * listed
    edit(drc[0], lambda t: sub1(r"^# magic_drc_count .*\n(magic_drc .*)$",
                                f"# magic_drc_count {top} {counted}\n{err}magic_drc {top} style drc(full) errors {listed}", t))
    fails(gate("drc", *drc), "drc", rf"the list \({listed}\) and Magic's count \({counted}\) disagree")


def test_drc_fails_on_one_klayout_item(drc):
    item = ("<item><tags/><category>'m1.1'</category><cell>vaskel_chains</cell><visited>false</visited>"
            "<multiplicity>1</multiplicity><values><value>polygon: (0,0;0,0.1;0.1,0.1;0.1,0)</value></values></item>")
    edit(drc[1], lambda t: sub1(r"<items\s*/>|<items>", "<items>" + item + ("</items>" if "<items/>" in t or "<items />" in t else ""), t))
    fails(gate("drc", *drc), "drc", "KLayout: m1.1 1")


def test_drc_fails_on_a_garbled_klayout_report(drc):
    edit(drc[1], lambda t: t[: len(t) // 2])
    fails(gate("drc", *drc), "drc", "not a report database")


def test_drc_fails_on_a_klayout_report_with_no_rule_run(drc):
    edit(drc[1], lambda t: re.sub(r"<categories>.*</categories>", "<categories/>", t, flags=re.S))
    fails(gate("drc", *drc), "drc", "rule groups not run")


#---- lvs ----------------------------------------------------------------------
@pytest.fixture
def lvs(block_built, tmp_path):
    d = tmp_path / "lvs"
    d.mkdir()
    src = os.path.join(block_built, "lvs")
    return tuple(str(shutil.copy(os.path.join(src, f), d)) for f in ("lvs.rpt", "lvs.json", "netlist.v"))


CDLS = [os.path.join(ROOT, "cells", c, f"{c}.cdl") for c in SPINE_CELLS.split()]


def lvs_gate(lvs):
    return gate("lvs", *lvs, *CDLS)


def test_lvs_passes_as_built(lvs):
    passes(lvs_gate(lvs), "lvs")


@pytest.mark.parametrize("which,why", [(0, "no report .*lvs.rpt"), (1, "lvs.json: not a Netgen JSON report"),
                                       (2, "no report .*netlist.v")])
def test_lvs_fails_on_a_removed_input(lvs, which, why):
    os.remove(lvs[which])
    fails(lvs_gate(lvs), "lvs", why)


def test_lvs_fails_on_a_report_cut_before_its_result(lvs):
    edit(lvs[0], lambda t: t[: t.index("Final result")])
    fails(lvs_gate(lvs), "lvs", "no final result")


def test_lvs_fails_on_a_mismatch(lvs):
    edit(lvs[0], lambda t: t.replace("Final result: Circuits match uniquely.", "Final result: Netlists do not match."))
    fails(lvs_gate(lvs), "lvs", r"final result 'Netlists do not match\.', not 'Circuits match uniquely\.'")


def test_lvs_fails_on_property_errors_despite_a_unique_match(lvs):
    edit(lvs[0], lambda t: t.replace("Final result: Circuits match uniquely.",
                                     "Final result: Circuits match uniquely.\nProperty errors were found."))
    fails(lvs_gate(lvs), "lvs", "Property errors were found")


def test_lvs_fails_on_property_errors_in_the_json(lvs):
    import json
    data = json.load(open(lvs[1]))
    data[-1]["properties"] = [[["X0", "w", 0.65], ["X0", "w", 0.66]]]
    json.dump(data, open(lvs[1], "w"))
    fails(lvs_gate(lvs), "lvs", "1 property errors")


def test_lvs_fails_on_a_bad_net_in_the_json(lvs):
    import json
    data = json.load(open(lvs[1]))
    data[-1]["badnets"] = [[["c0_n1"], ["c0_n1"]]]
    json.dump(data, open(lvs[1], "w"))
    fails(lvs_gate(lvs), "lvs", "1 bad nets")


def test_lvs_fails_on_a_garbled_json(lvs):
    edit(lvs[1], lambda t: t[: len(t) // 2])
    fails(lvs_gate(lvs), "lvs", "not a Netgen JSON report")


def test_lvs_fails_when_the_layout_lacks_a_cell_of_the_netlist(lvs):
    # one more inverter in the routed netlist than Netgen saw in the layout
    edit(lvs[2], lambda t: t.replace("endmodule", " vaskel_inv_x1 extra (.A(in0), .Y(out0), .VGND(VGND), .VNB(VGND), "
                                                  ".VPB(VPWR), .VPWR(VPWR));\nendmodule"))
    fails(lvs_gate(lvs), "lvs", "the routed netlist's cells")


#---- sta ----------------------------------------------------------------------
@pytest.fixture
def sta(block_built, tmp_path):
    d = copy_dir(os.path.join(block_built, "sta"), tmp_path / "sta")
    shutil.copy(os.path.join(RES, "6_final.v"), os.path.join(d, "6_final.v"))
    return d


def set_slack(path, endpoint, slack):
    edit(path, lambda t: sub1(rf"^({re.escape(endpoint)} \(output\)\s+\S+\s+\S+\s+)\S+ \((MET|VIOLATED)\)$",
                              rf"\g<1>{fmt(slack)} ({'VIOLATED' if slack < 0 else 'MET'})", t))


def summary(out, name):
    lines = [ln for ln in out.splitlines() if ln.startswith(f"block-{name}: ")]
    assert len(lines) == 1, out
    return lines[0]


def corner_part(out, corner):
    """The block-sta summary's part of one corner."""
    m = re.search(rf"\b{corner} setup (\S+) hold (\S+) ns, slew and capacitance at most (\d+)% and (\d+)%",
                  summary(out, "sta"))
    assert m, out
    return m


def test_sta_passes_as_built(sta):
    passes(gate("sta", sta), "sta")


@pytest.mark.parametrize("f", ["setup.rpt", "hold.rpt", "limits.rpt"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_removed_report(sta, corner, f):
    os.remove(os.path.join(sta, f"{corner}.{f}"))
    fails(gate("sta", sta), "sta", f"no report .*{corner}.{f}")


def test_sta_fails_on_a_removed_fanout_report(sta):
    os.remove(os.path.join(sta, "fanout.rpt"))
    fails(gate("sta", sta), "sta", "no report .*fanout.rpt")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_garbled_report(sta, corner):
    edit(os.path.join(sta, f"{corner}.setup.rpt"), lambda t: t.replace("(MET)", "(MT)", 1))
    fails(gate("sta", sta), "sta", f"{corner}.setup.rpt: unparsed")


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_slack_just_past_zero_at_one_corner_fails(sta, corner, kind):
    set_slack(os.path.join(sta, f"{corner}.{kind}.rpt"), "out0", -UNIT)
    out = fails(gate("sta", sta), "sta", rf"^{corner}: {kind} slack {-UNIT}$")
    other = [c for c in CORNERS if c != corner]
    for c in other:
        assert f"{c}: {kind} slack" not in out


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_sta_slack_of_zero_passes(sta, kind):
    for c in CORNERS:
        set_slack(os.path.join(sta, f"{c}.{kind}.rpt"), "out0", 0.0)
    passes(gate("sta", sta), "sta")


@pytest.mark.parametrize("order", ["least_first", "least_last"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_worst_slack_is_the_least(sta, corner, kind, order):
    # two endpoints, the lesser slack below every other endpoint's, in both
    # orders: the least is judged, and reported at its corner
    path = os.path.join(sta, f"{corner}.{kind}.rpt")
    ends = ["out0", "out1"] if order == "least_first" else ["out1", "out0"]
    set_slack(path, ends[0], -2 * UNIT)
    set_slack(path, ends[1], 3.0)
    fails(gate("sta", sta), "sta", rf"^{corner}: {kind} slack {-2 * UNIT}$")


@pytest.mark.parametrize("order", ["least_first", "least_last"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reported_slack_is_the_least(sta, corner, kind, order):
    # both slacks met: the one the summary gives at that corner is the lesser
    path = os.path.join(sta, f"{corner}.{kind}.rpt")
    ends = ["out0", "out1"] if order == "least_first" else ["out1", "out0"]
    set_slack(path, ends[0], 100 * UNIT)
    set_slack(path, ends[1], 3.0)
    m = corner_part(passes(gate("sta", sta), "sta"), corner)
    assert float(m.group(1 if kind == "setup" else 2)) == pytest.approx(100 * UNIT), m.group(0)


def test_sta_fails_on_an_endpoint_missing_at_one_corner(sta):
    edit(os.path.join(sta, f"{CORNERS[-1]}.hold.rpt"), lambda t: sub1(r"^out2 \(output\).*\n", "", t))
    fails(gate("sta", sta), "sta", f"{CORNERS[-1]} hold: endpoints")


def set_limit_row(path, section, pin, limit, value):
    def fn(t):
        start = t.index(section)
        head, tail = t[:start], t[start:]
        tail = sub1(rf"^{re.escape(pin)}\s+\S+\s+\S+\s+\S+ \((MET|VIOLATED)\)$",
                    f"{pin:<40}{fmt(limit)}{fmt(value):>10}{fmt(limit - value):>10} "
                    f"({'MET' if value <= limit else 'VIOLATED'})", tail)
        return head + tail
    edit(path, fn)


def limit_rows(path, section):
    """(pin, limit, value) of one section of a limits report, in its order."""
    lines = open(path).read().splitlines()
    i = lines.index(section)
    while not lines[i].startswith("---"):
        i += 1
    rows = []
    for ln in lines[i + 1:]:
        if not ln.strip():
            continue
        m = re.match(r"^(\S+)\s+(\S+)\s+(\S+)\s+\S+ \((?:MET|VIOLATED)\)$", ln)
        if not m:
            break
        rows.append((m.group(1), float(m.group(2)), float(m.group(3))))
    assert rows, f"no rows of {section} in {path}"
    return rows


def first_pin(path, section):
    return limit_rows(path, section)[0][0]


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_slew_just_past_its_limit_at_one_corner_fails(sta, corner):
    p = os.path.join(sta, f"{corner}.limits.rpt")
    lim = N.f("block.max_transition")
    set_limit_row(p, "max slew", first_pin(p, "max slew"), lim, lim + UNIT)
    out = fails(gate("sta", sta), "sta", rf"^{corner} max slew: .* over its limit")
    for c in CORNERS:
        if c != corner:
            assert f"{c} max slew:" not in out


def test_sta_slew_at_its_limit_passes(sta):
    for c in CORNERS:
        p = os.path.join(sta, f"{c}.limits.rpt")
        lim = N.f("block.max_transition")
        set_limit_row(p, "max slew", first_pin(p, "max slew"), lim, lim)
    passes(gate("sta", sta), "sta")


@pytest.mark.parametrize("delta", [-UNIT, UNIT])
def test_sta_slew_limit_other_than_the_specification_fails(sta, delta):
    p = os.path.join(sta, f"{CORNERS[0]}.limits.rpt")
    lim = N.f("block.max_transition") + delta
    set_limit_row(p, "max slew", first_pin(p, "max slew"), lim, 0.1)
    fails(gate("sta", sta), "sta", rf"max slew: \S+ has limit {lim:g}, not {N.f('block.max_transition'):g}")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_capacitance_just_past_its_liberty_limit_fails(sta, corner):
    # the pin's own limit (its Liberty max_capacitance) as the report gives it
    p = os.path.join(sta, f"{corner}.limits.rpt")
    pin, lim, _ = limit_rows(p, "max capacitance")[0]
    set_limit_row(p, "max capacitance", pin, lim, lim + UNIT)
    out = fails(gate("sta", sta), "sta", rf"^{corner} max capacitance: {re.escape(pin)} {lim + UNIT:g} over")
    for c in CORNERS:
        if c != corner:
            assert f"{c} max capacitance:" not in out


def test_sta_capacitance_at_its_limit_passes(sta):
    for c in CORNERS:
        p = os.path.join(sta, f"{c}.limits.rpt")
        pin, lim, _ = limit_rows(p, "max capacitance")[0]
        set_limit_row(p, "max capacitance", pin, lim, lim)
    passes(gate("sta", sta), "sta")


@pytest.mark.parametrize("order", ["largest_first", "largest_last"])
@pytest.mark.parametrize("section,group", [("max slew", 3), ("max capacitance", 4)])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reported_fraction_is_the_largest(sta, corner, section, group, order):
    # two pins at 20 % and 40 % of their own limits (every other pin lies
    # lower), in both orders: the summary gives 40 % at that corner
    p = os.path.join(sta, f"{corner}.limits.rpt")
    rows = limit_rows(p, section)[:2]
    assert max(v / l for _, l, v in limit_rows(p, section)) < 0.2, "a real pin lies above 20 %"
    fr = [0.2, 0.4] if order == "largest_last" else [0.4, 0.2]
    for (pin, lim, _), f in zip(rows, fr):
        set_limit_row(p, section, pin, lim, round(f * lim, DIGITS))
    m = corner_part(passes(gate("sta", sta), "sta"), corner)
    assert m.group(group) == "40", m.group(0)


def test_sta_fails_on_an_output_without_a_capacitance_limit(sta):
    p = os.path.join(sta, f"{CORNERS[-1]}.limits.rpt")
    pin = first_pin(p, "max capacitance")

    def drop(t):
        start = t.index("max capacitance")
        return t[:start] + sub1(rf"^{re.escape(pin)}\s.*\n", "", t[start:])
    edit(p, drop)
    fails(gate("sta", sta), "sta", "an output without a Liberty limit")


FANOUT = N.i("block.max_fanout")


def set_loads(sta, net, n):
    edit(os.path.join(sta, "fanout.rpt"), lambda t: sub1(rf"^net {net} loads \d+$", f"net {net} loads {n}", t))


@pytest.mark.parametrize("loads,ok", [(FANOUT, True), (FANOUT + 1, False)])
def test_sta_fanout_at_and_just_past_the_limit(sta, loads, ok):
    set_loads(sta, "c0_n1", loads)
    res = gate("sta", sta)
    if ok:
        passes(res, "sta")
    else:
        fails(res, "sta", f"net c0_n1 drives {FANOUT + 1} load pins")


@pytest.mark.parametrize("order", ["most_first", "most_last"])
def test_sta_reported_fanout_is_the_most(sta, order):
    # two nets, 2 and max_fanout - 1 load pins (every other net has fewer), in both orders
    nets = ["c0_n1", "c0_n2"] if order == "most_first" else ["c0_n2", "c0_n1"]
    set_loads(sta, nets[0], FANOUT - 1)
    set_loads(sta, nets[1], 2)
    out = passes(gate("sta", sta), "sta")
    assert f"most load pins on a net {FANOUT - 1} (limit {FANOUT})" in summary(out, "sta"), out


def test_sta_fails_on_a_warning_in_the_log(sta):
    with open(os.path.join(sta, "sta.log"), "a") as f:
        f.write("Warning: tt.spef line 40, net c0_n1 not found.\n")
    fails(gate("sta", sta), "sta", "OpenSTA: Warning")


#---- sta: the latch paths ------------------------------------------------------
LATCH_WHATS = ["to_data", "from_enable", "through_output_max", "through_output_min"]
PERIOD = N.f("block.period")


def latch_rpt(sta, corner):
    return os.path.join(sta, f"{corner}.latch.rpt")


def section_span(text, latch, corner, what):
    """(start, end) of one section of a latch report, its head line included."""
    m = re.search(rf"^#### latch {latch} corner {corner} {what}\n.*?(?=^#### |\Z)", text, re.M | re.S)
    assert m, (latch, corner, what)
    return m.span()


def section(text, latch, corner, what):
    a, b = section_span(text, latch, corner, what)
    return text[a:b]


def edit_section(path, latch, corner, what, fn):
    def f(t):
        a, b = section_span(t, latch, corner, what)
        new = fn(t[a:b])
        assert new != t[a:b], "the edit changed nothing"
        return t[:a] + new + t[b:]
    edit(path, f)


def arrival(sec):
    return float(re.search(r"^\s+(-?\d+\.\d+)\s+data arrival time$", sec, re.M).group(1))


def opening(sec, latch):
    return float(re.search(rf"^\s+-?\d+\.\d+\s+(-?\d+\.\d+) \^ {latch}/CLK ", sec, re.M).group(1))


def closing(sta, corner):
    """The earliest closing edge: half the period after the least falling-edge latency."""
    text = open(os.path.join(sta, f"{corner}.clock.rpt")).read()
    fall = text[text.index("fall -> fall"):]
    lat = float(re.search(r"^\s*(-?\d+\.\d+)\s+-?\d+\.\d+ latency$", fall, re.M).group(1))
    return PERIOD / 2 + lat


def set_arrival(sec, v):
    return re.sub(r"^(\s+)-?\d+\.\d+(\s+data arrival time)$", lambda m: f"{m.group(1)}{fmt(v)}{m.group(2)}", sec,
                  count=1, flags=re.M)


def test_sta_latch_report_has_every_latch_path_and_its_borrowing(sta):
    """Read here, without block/gates.py: at every corner every latch has its
    four paths, and the worst path through its output has OpenSTA's line of
    time borrowing (`time given to startpoint`) exactly where the data arrives
    at its data pin after its opening edge.  In this block the data arrive 2 ns
    (the input delay) after the clock's edge, later than the tree's latency, so
    every latch path borrows; the test asserts that too, so that it is not
    passed by a report without borrowing."""
    assert LATCHES
    nb = 0
    for c in CORNERS:
        text = open(latch_rpt(sta, c)).read()
        for lt in LATCHES:
            secs = {w: section(text, lt, c, w) for w in LATCH_WHATS}
            assert all("No paths found." not in s for s in secs.values()), (c, lt)
            assert re.search(rf"^Endpoint: {lt}/D \(", secs["to_data"], re.M), (c, lt)
            borrows = arrival(secs["to_data"]) > opening(secs["from_enable"], lt)
            given = re.search(r"^\s+(\S+)\s+(\S+)\s+time given to startpoint$", secs["through_output_max"], re.M)
            assert bool(given) == borrows, (c, lt, secs["through_output_max"])
            nb += borrows
            assert re.search(rf"^Startpoint: {lt} \(positive level-sensitive latch clocked by {CLK}\)$",
                             secs["through_output_min"], re.M), (c, lt)
    assert nb == len(CORNERS) * len(LATCHES), nb


def test_sta_passes_with_latch_paths_as_built(sta):
    out = passes(gate("sta", sta), "sta")
    for c in CORNERS:
        assert re.search(rf"\b{c} setup .*?, {len(LATCHES)} latch paths, {len(LATCHES)} borrowing \(most [\d.]+ ns\), "
                         rf"data at least [\d.]+ ns before the closing edge", out), out


@pytest.mark.parametrize("f", ["latch.rpt", "clock.rpt"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_removed_latch_report(sta, corner, f):
    os.remove(os.path.join(sta, f"{corner}.{f}"))
    fails(gate("sta", sta), "sta", f"no report .*{corner}.{f}")


@pytest.mark.parametrize("what", LATCH_WHATS)
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_latch_path_missing_at_one_corner(sta, corner, what):
    lt = LATCHES[-1]
    edit(latch_rpt(sta, corner), lambda t: t[:section_span(t, lt, corner, what)[0]] + t[section_span(t, lt, corner, what)[1]:])
    out = fails(gate("sta", sta), "sta", rf"^{corner} latch {lt}: no path {what}$")
    assert len(re.findall(r"latch \S+: no path", out)) == 1, out


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_latch_path_not_found(sta, corner):
    lt = LATCHES[0]
    edit_section(latch_rpt(sta, corner), lt, corner, "to_data",
                 lambda s: s.split("\n", 1)[0] + "\nNo paths found.\n\n")
    fails(gate("sta", sta), "sta", rf"^{corner} latch {lt}: no path to_data$")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_garbled_latch_report(sta, corner):
    edit(latch_rpt(sta, corner), lambda t: t.replace("time given to startpoint", "time lent to startpoint", 1))
    fails(gate("sta", sta), "sta", rf"{corner}\.latch\.rpt: unparsed line")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_garbled_clock_latency_report(sta, corner):
    edit(os.path.join(sta, f"{corner}.clock.rpt"), lambda t: t.replace("fall -> fall", "fall to fall"))
    fails(gate("sta", sta), "sta", rf"{corner}\.clock\.rpt: no 'fall -> fall' section")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_borrowing_path_without_its_line(sta, corner):
    lt = LATCHES[1]
    edit_section(latch_rpt(sta, corner), lt, corner, "through_output_max",
                 lambda s: re.sub(r"^.*time given to startpoint\n", "", s, flags=re.M))
    out = fails(gate("sta", sta), "sta", rf"^{corner} latch {lt}: its data arrives [\d.]+ ns after the opening edge, "
                                        r"and the path through its output has no 'time given to startpoint' line$")
    assert len(re.findall(r"no 'time given to startpoint' line", out)) == 1, out


@pytest.mark.parametrize("units,ok", [(1, True), (-1, True), (2, False), (-2, False)])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_time_given_within_and_past_its_rounding(sta, corner, units, ok):
    # the time given (its delay column) moved by whole printed units: the
    # three printed figures it is checked with are each rounded by half a unit
    lt = LATCHES[2]
    edit_section(latch_rpt(sta, corner), lt, corner, "through_output_max",
                 lambda s: re.sub(r"^(\s+)(-?\d+\.\d+)(\s+\S+\s+time given to startpoint)$",
                                  lambda m: f"{m.group(1)}{fmt(float(m.group(2)) + units * UNIT)}{m.group(3)}", s,
                                  count=1, flags=re.M))
    res = gate("sta", sta)
    if ok:
        passes(res, "sta")
    else:
        fails(res, "sta", rf"^{corner} latch {lt}: time given to startpoint .* does not give an arrival at its data pin")


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_fails_on_a_borrowing_line_where_no_path_borrows(sta, corner):
    # the data's arrival at the data pin put before the opening edge
    lt = LATCHES[3]
    text = open(latch_rpt(sta, corner)).read()
    t_open = opening(section(text, lt, corner, "from_enable"), lt)
    edit_section(latch_rpt(sta, corner), lt, corner, "to_data", lambda s: set_arrival(s, t_open - 0.1))
    fails(gate("sta", sta), "sta", rf"^{corner} latch {lt}: 'time given to startpoint' \S+ where the data arrives "
                                   r"[\d.]+ ns before the opening edge \(no borrowing\)$")


@pytest.mark.parametrize("past,ok", [(0, True), (1, False)])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_data_at_and_just_past_the_closing_edge(sta, corner, past, ok):
    # one latch's data arriving at the earliest closing edge passes; one unit later fails, at that corner alone
    lt = LATCHES[-1]
    close_t = closing(sta, corner)
    edit_section(latch_rpt(sta, corner), lt, corner, "to_data", lambda s: set_arrival(s, close_t + past * UNIT))
    res = gate("sta", sta)
    if ok:
        passes(res, "sta")
    else:
        out = fails(res, "sta", rf"^{corner} latch {lt}: data arrives at [\d.]+ ns, after the earliest closing edge "
                                rf"{close_t:.4f} ns$")
        assert len(re.findall(r"after the earliest closing edge", out)) == 1, out


@pytest.mark.parametrize("slack", [0.0, -UNIT])
@pytest.mark.parametrize("what", ["through_output_max", "through_output_min"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_latch_path_slack_at_and_just_past_zero(sta, corner, what, slack):
    lt = LATCHES[0]
    word = "VIOLATED" if slack < 0 else "MET"
    edit_section(latch_rpt(sta, corner), lt, corner, what,
                 lambda s: re.sub(r"^(\s+)-?\d+\.\d+(\s+)slack \(MET\)$",
                                  lambda m: f"{m.group(1)}{fmt(slack)}{m.group(2)}slack ({word})", s, count=1, flags=re.M))
    res = gate("sta", sta)
    if slack < 0:
        fails(res, "sta", rf"^{corner} latch {lt}: the path {what} has slack {-UNIT}$")
    else:
        passes(res, "sta")


def corner_latch_part(out, corner):
    m = re.search(rf"\b{corner} setup .*?latch paths, (\d+) borrowing \(most (\S+) ns\), data at least (\S+) ns before",
                  summary(out, "sta"))
    assert m, out
    return m


@pytest.mark.parametrize("order", ["later_first", "later_last"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_least_time_to_the_closing_edge_is_the_least(sta, corner, order):
    a, b = LATCHES[0], LATCHES[-1]
    late, early = (a, b) if order == "later_first" else (b, a)
    for lt, v in ((late, 3.5), (early, 3.0)):
        edit_section(latch_rpt(sta, corner), lt, corner, "to_data", lambda s, v=v: set_arrival(s, v))
    m = corner_latch_part(passes(gate("sta", sta), "sta"), corner)
    assert float(m.group(3)) == pytest.approx(closing(sta, corner) - 3.5, abs=UNIT), m.group(0)


@pytest.mark.parametrize("order", ["more_first", "more_last"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sta_most_borrowing_is_the_most(sta, corner, order):
    # two latches given unequal times, the opening edge moved to keep each
    # path's sum: the summary gives the larger
    a, b = LATCHES[0], LATCHES[-1]
    more, less = (a, b) if order == "more_first" else (b, a)

    def give(g):
        def fn(s):
            tgiven = float(re.search(r"^\s+\S+\s+(\S+)\s+time given to startpoint$", s, re.M).group(1))
            s = re.sub(r"^(\s+)\S+(\s+)\S+(\s+time given to startpoint)$",
                       lambda m: f"{m.group(1)}{fmt(g)}{m.group(2)}{fmt(tgiven)}{m.group(3)}", s, count=1, flags=re.M)
            return re.sub(r"^(\s+)\S+(\s+)\S+(\s+clock network delay \(propagated\))$",
                          lambda m: f"{m.group(1)}{fmt(tgiven - g)}{m.group(2)}{fmt(tgiven - g)}{m.group(3)}", s,
                          count=1, flags=re.M)
        return fn
    edit_section(latch_rpt(sta, corner), more, corner, "through_output_max", give(2.1))
    edit_section(latch_rpt(sta, corner), less, corner, "through_output_max", give(1.8))
    m = corner_latch_part(passes(gate("sta", sta), "sta"), corner)
    assert float(m.group(2)) == pytest.approx(2.1), m.group(0)


#---- sdc-check ----------------------------------------------------------------
def rb(sta):
    return os.path.join(sta, "readback.sdc")


def sdc_gate(sta, gates=GATES):
    return gate("sdc-check", sta, os.path.join(sta, "6_final.v"), gates=gates)


def test_sdc_passes_as_built(sta):
    out = passes(sdc_gate(sta), "sdc-check")
    n = len(N.l("block.chains")) + len(N.l("block.buffer_chains")) + N.i("block.latches")
    assert f"on {n} inputs and {n} outputs of the routed netlist (the clock port {N.s('block.clock')} aside)" in out


@pytest.mark.parametrize("f", ["readback.sdc", "readback.txt", "rcx.txt", "6_final.v"]
                         + [f"{c}.{r}.rpt" for c in CORNERS for r in ("dcalc", "setup", "hold")])
def test_sdc_fails_on_a_removed_input(sta, f):
    os.remove(os.path.join(sta, f))
    fails(sdc_gate(sta), "sdc-check", f"no report .*{re.escape(f)}")


def test_sdc_fails_on_a_garbled_readback(sta):
    edit(rb(sta), lambda t: sub1(r"^set_input_delay .*$", "set_input_delay 2.0 -clk", t))
    fails(sdc_gate(sta), "sdc-check", "readback.sdc: unparsed line 'set_input_delay 2.0 -clk'")


@pytest.mark.parametrize("how,why", [
    ("declaration", "unparsed port declaration 'input in@;'"),
    ("header", "the header of .* lists"),
    ("module", "no module"),
])
def test_sdc_fails_on_a_garbled_netlist(sta, how, why):
    top = N.s("block.design")
    fn = {"declaration": lambda t: sub1(r"^ input in1;$", " input in@;", t),
          "header": lambda t: sub1(r"^    in1,$", "", t),
          "module": lambda t: sub1(rf"^module {top} ", "module other ", t)}[how]
    edit(os.path.join(sta, "6_final.v"), fn)
    fails(sdc_gate(sta), "sdc-check", why)


PERIOD = N.f("block.period")


@pytest.mark.parametrize("sign", [1, -1])
def test_sdc_period_just_past_fails(sta, sign):
    edit(rb(sta), lambda t: sub1(r"-period \S+", f"-period {fmt(PERIOD + sign * UNIT)}", t))
    fails(sdc_gate(sta), "sdc-check", rf"clock \[\('{N.s('block.clock')}', {PERIOD + sign * UNIT:g}")


# each value of the read-back SDC, one unit of its last digit past the numbers file's, on each side
SDC_VALUES = [("set_input_delay", "io_delay", r"input_delay in0 {v:g} on"),
              ("set_output_delay", "io_delay", r"output_delay out0 {v:g} on"),
              ("set_input_transition", "input_transition", r"input transition \S+ {v:g}, not"),
              ("set_load -pin_load", "output_load", r"load out0 {v:g}, not"),
              ("set_max_transition", "max_transition", r"max_transition {v:g}, not"),
              ("set_max_fanout", "max_fanout", r"max_fanout {v:g}, not")]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("cmd,key,why", SDC_VALUES)
def test_sdc_value_just_past_fails(sta, cmd, key, why, sign):
    v = N.f(f"block.{key}") + sign * UNIT
    edit(rb(sta), lambda t: sub1(rf"^({re.escape(cmd)}) \S+", rf"\g<1> {fmt(v)}", t))
    fails(sdc_gate(sta), "sdc-check", why.format(v=v))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("side", ["early", "late"])
@pytest.mark.parametrize("kind", ["cell_delay", "net_delay"])
def test_sdc_derate_of_cells_or_nets_just_past_fails(sta, side, sign, kind):
    want = N.f(f"block.derate_{side}")
    other = "net_delay" if kind == "cell_delay" else "cell_delay"

    def fn(t):
        return sub1(rf"^set_timing_derate -{side} \S+$",
                    f"set_timing_derate -{kind} -{side} {fmt(want + sign * UNIT)}\n"
                    f"set_timing_derate -{other} -{side} {fmt(want)}", t)
    edit(rb(sta), fn)
    fails(sdc_gate(sta), "sdc-check", f"derate {side} {kind} {want + sign * UNIT:g}, not {want:g}")


def test_sdc_fails_on_a_derate_missing(sta):
    edit(rb(sta), lambda t: sub1(r"^set_timing_derate -late .*\n", "", t))
    fails(sdc_gate(sta), "sdc-check", "derate late cell_delay None")


def test_sdc_fails_on_a_constraint_not_in_the_specification(sta):
    with open(rb(sta), "a") as f:
        f.write("set_max_capacitance 0.0500 [current_design]\n")
    fails(sdc_gate(sta), "sdc-check", "not in the specification")


#---- sdc-check: every port of the routed netlist constrained ------------------
@pytest.mark.parametrize("side,port", [("output", "out2"), ("input", "in1")])
def test_sdc_fails_on_a_port_without_its_delay(sta, side, port):
    edit(rb(sta), lambda t: sub1(rf"^set_{side}_delay .*\[get_ports \{{{port}\}}\]\n", "", t))
    out = fails(sdc_gate(sta), "sdc-check", rf"^port {port}: no set_{side}_delay \(the {side} is unconstrained\)$")
    assert len([ln for ln in out.splitlines() if "no set_" in ln]) == 1, out


@pytest.mark.parametrize("side,port", [("output", "out99"), ("input", "in99")])
def test_sdc_fails_on_a_delay_on_a_port_the_netlist_lacks(sta, side, port):
    clk = N.s("block.clock")
    with open(rb(sta), "a") as f:
        f.write(f"set_{side}_delay {fmt(N.f('block.io_delay'))} -clock [get_clocks {{{clk}}}] -add_delay "
                f"[get_ports {{{port}}}]\n")
    fails(sdc_gate(sta), "sdc-check", rf"set_{side}_delay on {port}, not an {side} port of the routed netlist")


def test_sdc_fails_on_an_input_delay_on_the_clock_port(sta):
    clk = N.s("block.clock")
    with open(rb(sta), "a") as f:
        f.write(f"set_input_delay {fmt(N.f('block.io_delay'))} -clock [get_clocks {{{clk}}}] -add_delay "
                f"[get_ports {{{clk}}}]\n")
    fails(sdc_gate(sta), "sdc-check", f"input delay on the clock port {clk}")


@pytest.mark.parametrize("side", ["input", "output"])
def test_sdc_fails_on_a_netlist_port_nothing_constrains(sta, side):
    # one more port in the routed netlist than the SDC and the reports know
    port = {"input": "in99", "output": "out99"}[side]
    edit(os.path.join(sta, "6_final.v"),
         lambda t: sub1(r"^(module \S+ \()", rf"\g<1>{port},\n    ", sub1(r"^ output out0;$", f" {side} {port};\n output out0;", t)))
    fails(sdc_gate(sta), "sdc-check", rf"^port {port}: no set_{side}_delay")


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_fails_on_an_output_not_an_endpoint_at_one_corner(sta, corner, kind):
    edit(os.path.join(sta, f"{corner}.{kind}.rpt"), lambda t: sub1(r"^out2 \(output\).*\n", "", t))
    out = fails(sdc_gate(sta), "sdc-check", rf"^corner {corner} {kind}: output out2 is not an endpoint$")
    assert len([ln for ln in out.splitlines() if "is not an endpoint" in ln]) == 1, out


@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_fails_on_an_endpoint_not_an_output(sta, corner):
    def add(t):
        line = re.search(r"^out0 \(output\).*$", t, re.M).group(0)
        return t.replace(line, line + "\n" + line.replace("out0", "out99", 1), 1)
    edit(os.path.join(sta, f"{corner}.setup.rpt"), add)
    fails(sdc_gate(sta), "sdc-check", rf"^corner {corner} setup: endpoint out99 is not an output of the routed netlist$")


def test_sdc_fails_on_wire_capacitance_of_the_corners_swapped(sta):
    p = os.path.join(sta, "readback.txt")
    vals = re.findall(r"wire_capacitance_pf (\S+)", open(p).read())
    assert len(vals) == 2 and vals[0] != vals[1]
    edit(p, lambda t: t.replace(vals[0], "@").replace(vals[1], vals[0]).replace("@", vals[1]))
    fails(sdc_gate(sta), "sdc-check", "OpenSTA holds")


WIRE_REL = N.f("block.wire_cap_rel")


@pytest.mark.parametrize("k,ok", [(0.5, True), (-0.5, True), (2.0, False), (-2.0, False)])
@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_wire_capacitance_within_and_just_past_its_tolerance(sta, corner, k, ok):
    # the held wire capacitance of one corner moved by k times block wire_cap_rel
    p = os.path.join(sta, "readback.txt")

    def fn(t):
        return sub1(rf"^(corner {corner} wire_capacitance_pf )(\S+)",
                    lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + k * WIRE_REL):.12g}", t)
    edit(p, fn)
    res = sdc_gate(sta)
    if ok:
        passes(res, "sdc-check")
    else:
        out = fails(res, "sdc-check", rf"^corner {corner}: OpenSTA holds .* the SPEF of no corner")
        assert [c for c in CORNERS if f"corner {c}: OpenSTA holds" in out] == [corner], out


def test_sdc_fails_on_rc_rules_of_the_corners_swapped(sta):
    p = os.path.join(sta, "rcx.txt")
    edit(p, lambda t: t.replace(".nom.", ".@.").replace(".max.", ".nom.").replace(".@.", ".max."))
    fails(sdc_gate(sta), "sdc-check", "SPEF from")


def test_sdc_fails_on_liberty_of_the_corners_swapped(sta):
    a, b = (os.path.join(sta, f"{c}.dcalc.rpt") for c in CORNERS[:2])
    ta, tb = open(a).read(), open(b).read()
    open(a, "w").write(tb)
    open(b, "w").write(ta)
    fails(sdc_gate(sta), "sdc-check", "delays computed at")


#---- sdc-check: the latches -----------------------------------------------------
def test_sdc_fails_without_the_propagated_clock(sta):
    edit(rb(sta), lambda t: sub1(r"^set_propagated_clock .*\n", "", t))
    fails(sdc_gate(sta), "sdc-check", rf"propagated clocks \[\], not the clock {CLK} alone")


def add_endpoint(path, name, cell):
    """One more endpoint line, as report_checks -format end prints a latch's data pin."""
    def add(t):
        line = re.search(r"^out0 \(output\).*$", t, re.M).group(0)
        return t.replace(line, line + "\n" + line.replace("out0 (output)", f"{name} ({cell})", 1), 1)
    edit(path, add)


@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_takes_a_latch_data_pin_as_an_endpoint(sta, corner):
    # where the Liberty gives the latch a setup check, its data pin is an endpoint
    add_endpoint(os.path.join(sta, f"{corner}.setup.rpt"), f"{LATCHES[0]}/D", LATCH_CELLS.split()[0])
    passes(sdc_gate(sta), "sdc-check")


@pytest.mark.parametrize("corner", CORNERS)
def test_sdc_fails_on_an_endpoint_inside_a_chain(sta, corner):
    add_endpoint(os.path.join(sta, f"{corner}.setup.rpt"), "c0_u3/A", "vaskel_inv_x1")
    fails(sdc_gate(sta), "sdc-check", rf"^corner {corner} setup: endpoint c0_u3/A \(vaskel_inv_x1\) is neither a port "
                                      r"nor a latch's data pin$")


#---- the platform: the flow's corner from the numbers file ---------------------
def platform_config(root, out):
    """block/platform.tcl of `root` on the finished build's library views; its config.mk."""
    lib = os.path.join(BUILD, "lib")
    res = run(["tclsh", os.path.join(root, "block", "platform.tcl"), out, f"{lib}/vaskel.lef", f"{lib}/vaskel.gds",
               lib, BUF_CELLS.split()[0], *makefile_cells("TAP"), *makefile_cells("FILLS")], cwd=root)
    assert res.returncode == 0, res.stdout + res.stderr
    return open(os.path.join(out, "config.mk")).read()


def flow_supply(cfg):
    m = re.search(r"^export PWR_NETS_VOLTAGES \?= VPWR (\S+)$", cfg, re.M)
    assert m, "no PWR_NETS_VOLTAGES in the platform's config.mk"
    return m.group(1)


def test_platform_supply_and_liberty_are_the_flow_corners(block_built):
    # the platform the real run used
    with open(os.path.join(BUILD, "platform", "vaskel", "config.mk")) as f:
        cfg = f.read()
    fc = N.s("block.flow_corner")
    assert float(flow_supply(cfg)) == N.f(f"corner.{fc}.vdd")
    assert re.search(rf"^export LIB_FILES = \S+/{re.escape(N.s(f'corner.{fc}.lib'))}\.lib$", cfg, re.M), cfg


@pytest.mark.parametrize("change", ["vdd", "flow_corner"])
def test_platform_supply_follows_the_numbers_file(block_built, repo_copy, tmp_path, change):
    # a copy whose numbers give the flow another supply: the platform carries it
    fc = N.s("block.flow_corner")
    if change == "vdd":
        want = N.f(f"corner.{fc}.vdd") + 0.05
        edit(repo_copy.file("tech/vaskel.tcl"),
             lambda t: sub1(rf"^(dict set ::vaskel::N corner {fc} vdd\s+)\S+", rf"\g<1>{want:.2f}", t))
    else:
        other = [c for c in CORNERS if c != fc][0]
        want = N.f(f"corner.{other}.vdd")
        edit(repo_copy.file("tech/vaskel.tcl"),
             lambda t: sub1(r"^(dict set ::vaskel::N block flow_corner\s+)\S+", rf"\g<1>{other}", t))
    assert float(flow_supply(platform_config(repo_copy.path, str(tmp_path / "platform")))) == pytest.approx(want)


#---- the numbers file against the specification's section 7 ------------------
SHARED = os.environ.get("VASKEL_SHARED") or os.path.join(os.path.dirname(ROOT), "shared")
SPEC = os.path.join(SHARED, "specification.md")


def section7(text):
    """The values of the specification's section 7 table, read here: {key: value}
    in the numbers file's keys (block ... and each corner's rc)."""
    s7 = text[text.index("\n## 7."):]
    s7 = s7[:s7.index("\n## ", 1)]
    rows = dict(re.findall(r"^\| ([^|]+?) \| ([^|]+?) \|$", s7, re.M))
    pats = {"clock": r"one clock `(?P<clock>\w+)`, period (?P<period>[\d.]+) ns at both corners",
            "input and output delay": r"(?P<io_delay>[\d.]+) ns, relative to `(?P<io_clock>\w+)`",
            "input transition": r"(?P<input_transition>[\d.]+) ns",
            "output load": r"(?P<output_load>[\d.]+) pF",
            "derates": r"early (?P<derate_early>[\d.]+), late (?P<derate_late>[\d.]+), on cells and nets",
            "limits": r"max transition (?P<max_transition>[\d.]+) ns; max fanout (?P<max_fanout>\d+); "
                      r"max capacitance from each output pin's Liberty value",
            "corner-RC pairs": r"typical Liberty with (?P<rc_typical>\w+) RC; slow Liberty with (?P<rc_slow>\w+) RC"}
    got = {}
    for item, pat in pats.items():
        assert item in rows, f"section 7 has no row {item!r}"
        m = re.fullmatch(pat, rows[item])
        assert m, f"section 7 row {item!r} reads {rows[item]!r}"
        got.update(m.groupdict())
    got["max_capacitance"] = "liberty"
    return got


def section7_differences(spec, nums):
    """Where the numbers file differs from section 7 (empty: none)."""
    diff = []
    for key in ("period", "io_delay", "input_transition", "output_load", "derate_early", "derate_late",
                "max_transition", "max_fanout"):
        if float(spec[key]) != nums.f(f"block.{key}"):
            diff.append(f"block {key} {nums.s(f'block.{key}')}, section 7 {spec[key]}")
    for key in ("clock", "max_capacitance"):
        if spec[key] != nums.s(f"block.{key}"):
            diff.append(f"block {key} {nums.s(f'block.{key}')}, section 7 {spec[key]}")
    if spec["io_clock"] != nums.s("block.clock"):
        diff.append(f"port delays relative to {spec['io_clock']}, clock {nums.s('block.clock')}")
    # typical is the tt process corner, slow the ss one
    for proc, side in (("tt", "typical"), ("ss", "slow")):
        cs = [c for c in nums.l("corners") if nums.s(f"corner.{c}.process") == proc]
        if len(cs) != 1:
            diff.append(f"{len(cs)} corners of process {proc}")
        elif nums.s(f"corner.{cs[0]}.rc") != spec[f"rc_{side}"]:
            diff.append(f"corner {cs[0]} rc {nums.s(f'corner.{cs[0]}.rc')}, section 7 {spec[f'rc_{side}']}")
    return diff


def spec_text():
    assert os.path.isfile(SPEC), f"no specification at {SPEC} (set VASKEL_SHARED)"
    return open(SPEC).read()


def test_numbers_carry_the_specifications_section_7():
    # the chain: section 7 -> tech/vaskel.tcl (here) -> block/sdc.tcl and the
    # sdc-check gate, which compares what OpenSTA holds with the numbers file
    assert section7_differences(section7(spec_text()), N) == []


NUMBER_KEYS = ["period", "io_delay", "input_transition", "output_load", "derate_early", "derate_late",
               "max_transition", "max_fanout"]


@pytest.mark.parametrize("key", NUMBER_KEYS + ["clock", "rc"])
def test_section_7_comparison_fails_on_a_changed_number(tmp_path, key):
    import vnumbers
    text = open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
    if key == "rc":
        new = sub1(r"^(dict set ::vaskel::N corner tt rc\s+)nominal\b", r"\g<1>maximum", text)
    elif key == "clock":
        new = sub1(r"^(dict set ::vaskel::N block clock\s+)clk\b", r"\g<1>clk2", text)
    else:
        new = sub1(rf"^(dict set ::vaskel::N block {key}\s+)(\S+)", lambda m: f"{m.group(1)}{float(m.group(2)) + UNIT:g}", text)
    p = tmp_path / "vaskel.tcl"
    p.write_text(new)
    diff = section7_differences(section7(spec_text()), vnumbers.Numbers(str(p)))
    assert diff and any((key if key != "rc" else "corner tt rc") in d for d in diff), diff


@pytest.mark.parametrize("old,new", [("period 10.0 ns", "period 10.5 ns"), ("late 1.05", "late 1.06"),
                                     ("with nominal RC", "with maximum RC"), ("max fanout 10", "max fanout 12")])
def test_section_7_comparison_fails_on_a_changed_specification(old, new):
    text = spec_text()
    assert old in text
    assert section7_differences(section7(text.replace(old, new)), N) != []


#---- what the block does not do yet (rows of the unmet list) --------------------
@pytest.mark.unmet("block: no shift register; the specification's block has shift registers and "
                   "inverter chains, and no flip-flop cell is built yet (the block's latches, each between "
                   "inverter chains and clocked by clk through the flow's clock tree, form no shift register)")
def test_block_holds_a_register(facts):
    text = open(facts[0]).read()
    assert re.search(r"^master \S*dff\S* [1-9]", text, re.M), "no flip-flop in the routed block"


def test_flow_runs_its_own_resize_and_cts(block_built):
    # no hook of block/config.mk redefines a flow command
    with open(os.path.join(ROOT, "block", "config.mk")) as f:
        cfg = f.read()
    hooks = re.findall(r"^export \w+_TCL\s*=\s*\$\(VASKEL_TOP\)/(\S+)$", cfg, re.M)
    for h in hooks:
        with open(os.path.join(ROOT, h)) as f:
            src = f.read()
        assert not re.search(r"^\s*proc\s+(::)?(repair_design\w*|repair_timing\w*|clock_tree_synthesis|buffer_ports"
                             r"|remove_buffers|global_placement|detailed_placement)\b", src, re.M), \
            f"{h} redefines a flow command"
    # the real run: the resize step ran repair_design, the CTS step the flow's
    # clock_tree_synthesis, with the library's buffer
    buf = BUF_CELLS.split()[0]
    with open(os.path.join(FLOW_LOGS, "3_4_place_resized.log")) as f:
        resize = f.read()
    assert re.search(r"^repair_design\b", resize, re.M), "the resize step did not run repair_design"
    assert re.search(r"^Instance count before \d+, after \d+$", resize, re.M), "the resize step did not finish"
    with open(os.path.join(FLOW_LOGS, "4_1_cts.log")) as f:
        cts = f.read()
    assert re.search(rf"^clock_tree_synthesis .*-buf_list {buf}\b", cts, re.M), "CTS did not run with the buffer"
    assert f"[INFO CTS-0050] Root buffer is {buf}." in cts, cts[-2000:]
    assert "TritonCTS found" in cts, "CTS did not look for clock nets"
    assert "not run" not in resize + cts
    # and the port buffers the resizer put in are the library's buffer
    with open(os.path.join(FLOW_LOGS, "3_3_place_gp.log")) as f:
        gp = f.read()
    assert re.search(rf"^\[INFO RSZ-0027\] Inserted \d+ {buf} input buffers\.$", gp, re.M), gp[-2000:]
