"""tests/test_verilog_check.py -- the gate verilog-check (flow/verilog.py check).

What it is: the gate passes on the committed tree, and fails on each damage:
a specify delay changed in its last digit, rise and fall swapped, the sense
flipped, a path missing, a Liberty function that is not the model's, a
Liberty sense that is not the function's, a model iverilog rejects -- each for
every logic cell of the Makefile's LOGIC (an inverter is negative unate, a
buffer positive unate: the damages are written for either) -- and a missing
or garbled Liberty, a line the parser does not know, a stated point that is
not an index point, a missing committed file.  For each latch of the
Makefile's SEQ: the enable inverted (transparent while CLK is low), rise and
fall swapped on each of its two paths, the D arc's delays put on the CLK arc
and the other way round, the notifier missing (its reg and its wiring, or its
wiring alone), and a Liberty whose latch group or edge arc is not the
model's (enable "!CLK"; the CLK arc falling_edge).  Damaged models are written
into a temporary tree (both as committed and as regenerated, where the point
is that the comparison with the Liberty alone must catch it).  The Liberty is
the committed typical one, as `make verilog-check` reads it.
What it is not: a test of the Liberty's figures (char/ has those).
"""
import os
import re
import shutil

import pytest

from conftest import BUILD, N, ROOT, last_line, make_cmd, make_var, run

VERILOG = os.path.join(ROOT, "flow", "verilog.py")
# the committed Liberty: sim/sim.mk makes the committed Verilog from it
TT_LIB = os.path.join(ROOT, "lib", N.s("corner.tt.lib") + ".lib")




LOGIC = make_var("LOGIC")
SEQ = make_var("SEQ")
CELLS = LOGIC + SEQ + make_var("TAP") + make_var("FILLS")
assert LOGIC, "the Makefile's LOGIC is empty"
assert SEQ, "the Makefile's SEQ is empty"






@pytest.fixture(scope="module")
def liberty():
    """The committed typical Liberty, holding every logic cell (a check that cannot get it fails)."""
    assert os.path.isfile(TT_LIB), f"no committed Liberty {TT_LIB}"
    text = open(TT_LIB).read()
    for c in LOGIC + SEQ:
        assert re.search(rf"\bcell\s*\(\s*\"?{c}\"?\s*\)", text), f"{c} is not in {TT_LIB}"
    return TT_LIB


class Tree:
    """cells/<cell>/<cell>.{cdl,v}, lib/vaskel.v and a regenerated copy, in tmp."""

    def __init__(self, tmp, liberty):
        self.tmp, self.liberty = str(tmp), liberty
        self.cells = os.path.join(self.tmp, "cells")
        self.regen = os.path.join(self.tmp, "regen")
        self.regen_merged = os.path.join(self.regen, "vaskel.v")
        self.merged = os.path.join(self.tmp, "lib", "vaskel.v")
        for c in CELLS:
            os.makedirs(os.path.join(self.cells, c))
            shutil.copy(os.path.join(ROOT, "cells", c, c + ".cdl"), os.path.join(self.cells, c))
        res = run(["python3", VERILOG, "gen", "--liberty", liberty, "--cells-dir", self.cells,
                   "--out", self.regen, "--merged", self.regen_merged, *CELLS])
        assert res.returncode == 0, res.stdout + res.stderr
        for c in CELLS:
            shutil.copy(os.path.join(self.regen, c + ".v"), self.vfile(c))
        os.makedirs(os.path.dirname(self.merged))
        shutil.copy(self.regen_merged, self.merged)

    def vfile(self, cell):
        return os.path.join(self.cells, cell, cell + ".v")

    def edit(self, cell, fn, regen_too=True):
        files = [self.vfile(cell)] + ([os.path.join(self.regen, cell + ".v")] if regen_too else [])
        for f in files:
            t = open(f).read()
            t2 = fn(t)
            assert t2 != t, "the damage changed nothing"
            open(f, "w").write(t2)

    def check(self, liberty=None, numbers=None):
        cmd = ["python3", VERILOG, "check", "--liberty", liberty or self.liberty, "--cells-dir", self.cells,
               "--regen", self.regen, "--regen-merged", self.regen_merged, "--merged", self.merged,
               "--work", os.path.join(self.tmp, "work")]
        if numbers:
            cmd += ["--numbers", numbers]
        return run(cmd + CELLS)


@pytest.fixture
def tree(tmp_path, liberty):
    return Tree(tmp_path, liberty)


# a specify path: (from sense to) = (rise, fall);
PATH_RX = re.compile(r"(\((\w+) (-=>|\+=>|=>) (\w+)\) = \()([-+0-9.eE]+), ([-+0-9.eE]+)(\);)")
FLIP = {"-=>": "+=>", "+=>": "-=>"}
SENSE_NAME = {"-=>": "negative_unate", "+=>": "positive_unate", "=>": "non_unate"}


def one_path(tree, cell):
    """The cell's single specify path (the cells so far have one input and one output)."""
    paths = list(PATH_RX.finditer(open(tree.vfile(cell)).read()))
    assert len(paths) == 1, f"{cell}: {len(paths)} specify paths; the tests below are written for one"
    return paths[0]


@pytest.mark.xdist_group("main_build")  # runs a gate in the main build: one worker at a time
def test_verilog_check_passes_on_the_committed_tree(liberty):
    res = make_cmd("verilog-check")
    assert res.returncode == 0, res.stdout + res.stderr
    line = last_line(res)
    assert line.startswith("verilog-check: PASS"), res.stdout
    # every cell of the Makefile, and at least one arc per logic cell
    assert f"PASS {len(CELLS)} cells, " in line, line
    narcs = int(re.search(r"(\d+) arcs against", line).group(1))
    assert narcs >= len(LOGIC) + 2 * len(SEQ), line
    assert re.search(r"; [1-9]\d* latch samples follow the Liberty's latch group$", line), line


def test_committed_models_cover_each_logic_cell():
    """Each logic and sequential cell of the Makefile has its committed model,
    with a specify path, also in lib/vaskel.v."""
    for c in LOGIC + SEQ:
        vfile = os.path.join(ROOT, "cells", c, c + ".v")
        assert os.path.isfile(vfile), f"{c}: no committed model {vfile}"
        t = open(vfile).read()
        assert re.search(rf"^module {c} \(", t, re.M), c
        assert PATH_RX.search(t), f"{c}: no specify path"
        assert f"module {c} (" in open(os.path.join(ROOT, "lib", "vaskel.v")).read(), c


def test_regenerated_tree_passes(tree):
    res = tree.check()
    assert res.returncode == 0, res.stdout + res.stderr
    assert last_line(res).startswith("verilog-check: PASS")


def bump_last_digit(tok):
    d = int(tok[-1])
    return tok[:-1] + str((d + 1) % 10)


def sub_path(t, fn):
    """t with its one specify path rewritten: fn(match) -> (frm, sense, to, rise, fall)."""
    m = PATH_RX.search(t)
    frm, sense, to, rise, fall = fn(m)
    return t[:m.start()] + f"({frm} {sense} {to}) = ({rise}, {fall});" + t[m.end():]


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("which", ["rise", "fall"])
def test_specify_delay_changed_in_its_last_digit_fails(tree, cell, which):
    frm, to = one_path(tree, cell).group(2, 4)

    def damage(m):
        r, f = m.group(5), m.group(6)
        r, f = (bump_last_digit(r), f) if which == "rise" else (r, bump_last_digit(f))
        return m.group(2), m.group(3), m.group(4), r, f
    tree.edit(cell, lambda t: sub_path(t, damage))
    res = tree.check()
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")
    assert re.search(rf"{cell}: .*path {frm}->{to} {which} \S+ ns, Liberty", res.stdout), res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_specify_changed_in_the_committed_file_only_fails(tree, cell):
    tree.edit(cell, lambda t: sub_path(t, lambda m: (m.group(2), m.group(3), m.group(4),
                                                      bump_last_digit(m.group(5)), m.group(6))), regen_too=False)
    res = tree.check()
    assert res.returncode == 1
    assert f"{cell}: committed" in res.stdout and "differs from regenerated" in res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_rise_and_fall_swapped_fails(tree, cell):
    m = one_path(tree, cell)
    frm, to = m.group(2, 4)
    assert float(m.group(5)) != float(m.group(6)), f"{cell}: rise equals fall: a swap would show nothing"
    tree.edit(cell, lambda t: sub_path(t, lambda m: (m.group(2), m.group(3), m.group(4), m.group(6), m.group(5))))
    res = tree.check()
    assert res.returncode == 1
    assert f"path {frm}->{to} rise" in res.stdout and f"path {frm}->{to} fall" in res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_sense_changed_fails(tree, cell):
    m = one_path(tree, cell)
    frm, sense, to = m.group(2, 3, 4)
    assert sense in FLIP, f"{cell}: sense {sense} has no opposite"
    tree.edit(cell, lambda t: sub_path(t, lambda m: (m.group(2), FLIP[sense], m.group(4), m.group(5), m.group(6))))
    res = tree.check()
    assert res.returncode == 1
    assert (f"path {frm}->{to} sense {SENSE_NAME[FLIP[sense]]}, Liberty {SENSE_NAME[sense]}"
            in res.stdout), res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_missing_specify_path_fails(tree, cell):
    frm, to = one_path(tree, cell).group(2, 4)
    tree.edit(cell, lambda t: re.sub(r"(?m)^\s+" + PATH_RX.pattern + r"\n", "", t))
    res = tree.check()
    assert res.returncode == 1
    assert f"{cell}: Liberty arc {frm}->{to} has no specify path" in res.stdout


def test_missing_liberty_fails(tree, tmp_path):
    res = tree.check(liberty=str(tmp_path / "no_such.lib"))
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL no Liberty file")


@pytest.mark.parametrize("damage", ["truncated", "truncated_in_parens", "junk_line", "empty"])
def test_garbled_liberty_fails(tree, tmp_path, damage):
    t = open(tree.liberty).read()
    if damage == "truncated":
        t = t[: len(t) // 2]
    elif damage == "truncated_in_parens":
        t = t[: re.search(r"\bvalues\s*\(", t).end()]
    elif damage == "junk_line":
        k = t.index("\n", len(t) // 3)
        t = t[:k] + "\n    this line = means nothing &&\n" + t[k:]
    else:
        t = ""
    bad = tmp_path / "garbled.lib"
    bad.write_text(t)
    res = tree.check(liberty=str(bad))
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")


def test_liberty_cut_after_any_punctuation_is_a_reason(liberty):
    """The reader, on the Liberty cut just after each ( , : ; { }, gives a reason (Fail), never a traceback."""
    import sys
    sys.path.insert(0, os.path.join(ROOT, "flow"))
    import verilog
    t = open(liberty).read()
    cuts = [m.end() for m in re.finditer(r"[(),:;{}]", t)][:-1]   # the last is the file's closing brace
    assert len(cuts) > 100
    for k in cuts:
        with pytest.raises(verilog.Fail):
            verilog.lib_parse_text(t[:k], f"cut at {k}")


def liberty_cell_span(text, cell):
    """(start, end) of the cell's group in the Liberty text: up to the next cell or the end."""
    m = re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", text)
    assert m, f"no cell {cell} in the Liberty"
    n = re.compile(r"\bcell\s*\(").search(text, m.end())
    return m.start(), (n.start() if n else len(text))


@pytest.mark.parametrize("cell", LOGIC)
def test_liberty_function_not_the_models_fails(tree, tmp_path, cell):
    t = open(tree.liberty).read()
    a, b = liberty_cell_span(t, cell)
    m = re.search(r'function\s*:\s*"([^"]*)"', t[a:b])
    assert m, f"no function of {cell} in the Liberty"
    fn = m.group(1)
    bad = tmp_path / "function.lib"
    # the complement of the cell's own function: wrong on every input
    bad.write_text(t[:a + m.start(1)] + f"!({fn})" + t[a + m.end(1):])
    res = tree.check(liberty=str(bad))
    assert res.returncode == 1
    assert re.search(rf"{cell}: Liberty function of \w+ '!\({re.escape(fn)}\)' differs from the model", res.stdout), \
        res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_liberty_sense_not_the_functions_fails(tmp_path, liberty, cell):
    """A Liberty whose timing_sense is the opposite of the function's: the
    models regenerated from it carry that sense, and the simulated output moves
    the other way (a buffer written negative unate, an inverter positive)."""
    t = open(liberty).read()
    a, b = liberty_cell_span(t, cell)
    body, k = re.subn(r"(timing_sense\s*:\s*\"?)(negative_unate|positive_unate)",
                      lambda m: m.group(1) + {"negative_unate": "positive_unate",
                                              "positive_unate": "negative_unate"}[m.group(2)], t[a:b])
    assert k >= 1, f"{cell}: no unate timing_sense in the Liberty"
    bad = tmp_path / "sense.lib"
    bad.write_text(t[:a] + body + t[b:])
    res = Tree(tmp_path / "t", str(bad)).check()
    assert res.returncode == 1
    assert re.search(rf"{cell}: simulated \w+=\d -> \w+=\d after .* the specify path says", res.stdout), res.stdout


def test_unparsed_verilog_line_fails(tree):
    tree.edit(LOGIC[0], lambda t: t.replace("endmodule", "    assign Q = 1'b0;\nendmodule"))
    res = tree.check()
    assert res.returncode == 1
    assert "unparsed line" in res.stdout


@pytest.mark.parametrize("cell", LOGIC)
def test_model_iverilog_rejects_fails(tree, cell):
    # parses line by line, but the function reads an undeclared net under `default_nettype none
    frm = one_path(tree, cell).group(2)
    rx = re.compile(rf"(?m)^(\s+\w+ \w+ \(\w+_out_\w+, ){frm}\);$")
    tree.edit(cell, lambda t: rx.sub(r"\1Q);", t, count=1))
    res = tree.check()
    assert res.returncode == 1
    assert "iverilog" in res.stdout and cell in res.stdout


def test_missing_committed_model_fails(tree):
    os.remove(tree.vfile("vaskel_tap"))
    res = tree.check()
    assert res.returncode == 1
    assert "no committed file" in res.stdout


def test_point_not_an_index_point_fails(tree, tmp_path):
    numbers = tmp_path / "vaskel.tcl"
    slew = N.f("char.point_slew")
    numbers.write_text(open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
                       + f"\ndict set ::vaskel::N char point_slew {slew * 1.01:.6g}\n")
    res = tree.check(numbers=str(numbers))
    assert res.returncode == 1
    assert "is not an index point" in res.stdout


def test_missing_regenerated_model_fails(tree):
    os.remove(os.path.join(tree.regen, LOGIC[0] + ".v"))
    res = tree.check()
    assert res.returncode == 1
    assert "no regenerated file" in res.stdout


def test_missing_merged_library_fails(tree):
    os.remove(tree.merged)
    res = tree.check()
    assert res.returncode == 1
    assert "merged library: no committed file" in res.stdout


def test_missing_schematic_fails(tree):
    os.remove(os.path.join(tree.cells, LOGIC[0], LOGIC[0] + ".cdl"))
    res = tree.check()
    assert res.returncode == 1
    assert f"{LOGIC[0]}: no schematic" in res.stdout


def test_missing_point_number_fails(tree, tmp_path):
    t = open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
    numbers = tmp_path / "vaskel.tcl"
    numbers.write_text(re.sub(r"(?m)^dict set ::vaskel::N char point_load .*$", "", t))
    res = tree.check(numbers=str(numbers))
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL numbers")


#---- the latch (the Makefile's SEQ) --------------------------------------------------------
# an edge-sensitive path: (posedge CLK => (Q +: D)) = (rise, fall);
EDGE_RX = re.compile(r"(\((posedge|negedge) (\w+) => \((\w+) ([-+]:) (\w+)\)\) = \()([-+0-9.eE]+), ([-+0-9.eE]+)(\);)")


def latch_paths(tree, cell):
    """{from: (match, rise, fall)} of the latch's two paths: D (level) and CLK (edge)."""
    t = open(tree.vfile(cell)).read()
    out = {}
    for m in PATH_RX.finditer(t):
        out[m.group(2)] = (m, m.group(5), m.group(6))
    for m in EDGE_RX.finditer(t):
        out[m.group(3)] = (m, m.group(7), m.group(8))
    assert sorted(out) == ["CLK", "D"], f"{cell}: specify paths from {sorted(out)}, not CLK and D"
    assert out["CLK"][0].group(2) == "posedge", f"{cell}: the CLK path is not on the rising edge"
    return out


def set_delays(t, frm, rise, fall):
    """t with the rise and fall of the path from `frm` replaced."""
    for rx, gr, gd in ((PATH_RX, 2, (5, 6)), (EDGE_RX, 3, (7, 8))):
        for m in rx.finditer(t):
            if m.group(gr) == frm:
                return t[:m.start(gd[0])] + f"{rise}, {fall}" + t[m.end(gd[1]):]
    raise AssertionError(f"no path from {frm}")


@pytest.mark.parametrize("cell", SEQ)
def test_latch_enable_inverted_fails(tree, cell):
    """The model transparent while CLK is low (in the committed and the
    regenerated file): the simulation against the Liberty's latch group fails."""
    def damage(t):
        t, k = re.subn(r"if \(CLK === 1'b1\)", "if (CLK === 1'b0)", t)
        assert k == 1, "no `if (CLK === 1'b1)` in the model"
        t, k = re.subn(r"else if \(CLK !== 1'b0 ", "else if (CLK !== 1'b1 ", t)
        assert k == 1
        return t
    tree.edit(cell, damage)
    res = tree.check()
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")
    # the model's samples differ from the Liberty's latch, in the functional model too
    assert re.search(rf"{cell}: step \d+ \(after [^)]*\): the model gives Q=\w, the Liberty's latch "
                     r"\(enable 'CLK', data_in 'D'\) gives Q=\d \(-DFUNCTIONAL\)", res.stdout), res.stdout


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("frm", ["D", "CLK"])
def test_latch_rise_and_fall_swapped_fails(tree, cell, frm):
    m, rise, fall = latch_paths(tree, cell)[frm]
    assert float(rise) != float(fall), f"{cell}: {frm} rise equals fall: a swap would show nothing"
    tree.edit(cell, lambda t: set_delays(t, frm, fall, rise))
    res = tree.check()
    assert res.returncode == 1
    assert f"path {frm}->Q rise {fall} ns, Liberty {rise} ns" in res.stdout, res.stdout
    assert f"path {frm}->Q fall {rise} ns, Liberty {fall} ns" in res.stdout, res.stdout
    other = {"D": "CLK", "CLK": "D"}[frm]
    assert f"path {other}->Q" not in res.stdout, res.stdout


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("move", ["d_on_clk", "clk_on_d", "exchanged"])
def test_latch_d_and_clk_delays_exchanged_fails(tree, cell, move):
    """The D arc's delays put on the CLK path, the CLK arc's on the D path, and both at once."""
    p = latch_paths(tree, cell)
    (_, dr, df), (_, cr, cf) = p["D"], p["CLK"]
    assert float(dr) != float(cr) and float(df) != float(cf), \
        f"{cell}: the two arcs share a delay: moving it shows nothing"
    want = {"D": (dr, df), "CLK": (cr, cf)}
    put = {"d_on_clk": {"CLK": (dr, df)}, "clk_on_d": {"D": (cr, cf)},
           "exchanged": {"CLK": (dr, df), "D": (cr, cf)}}[move]

    def damage(t):
        for frm, (r, f) in put.items():
            t = set_delays(t, frm, r, f)
        return t
    tree.edit(cell, damage)
    res = tree.check()
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")
    for frm in ("D", "CLK"):
        if frm in put:
            (r, f), (wr, wf) = put[frm], want[frm]
            assert f"path {frm}->Q rise {r} ns, Liberty {wr} ns" in res.stdout, res.stdout
            assert f"path {frm}->Q fall {f} ns, Liberty {wf} ns" in res.stdout, res.stdout
        else:
            assert f"path {frm}->Q" not in res.stdout, res.stdout


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("damage", ["reg_and_wiring", "wiring"])
def test_latch_notifier_missing_fails(tree, cell, damage):
    """The notifier's reg and the block it drives removed (the model has no
    notifier), or the block alone (a notifier that changes nothing)."""
    wiring = re.compile(r"(?m)^\s+always @\(notifier\)\n\s+IQ = 1'bx;\n")

    def cut(t):
        t, k = wiring.subn("", t)
        assert k == 1, "no notifier block in the model"
        if damage == "reg_and_wiring":
            t, k = re.subn(r"(?m)^\s+reg notifier;\n", "", t)
            assert k == 1
        return t
    tree.edit(cell, cut)
    res = tree.check()
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")
    if damage == "reg_and_wiring":
        assert f"{cell}: the model declares no notifier reg" in res.stdout, res.stdout
    else:
        for sw in ("no switches", "-DUSE_POWER_PINS"):
            assert re.search(rf"{cell}: step \d+ \(after the notifier's change; [^)]*\): the model gives Q=\d, "
                             rf"the Liberty's latch .* gives Q=x \({sw}\)", res.stdout), (sw, res.stdout)


def liberty_latch_damaged(liberty, tmp_path, cell, fn):
    t = open(liberty).read()
    a, b = liberty_cell_span(t, cell)
    body = fn(t[a:b])
    assert body != t[a:b], "the damage changed nothing"
    bad = tmp_path / "latch.lib"
    bad.write_text(t[:a] + body + t[b:])
    return str(bad)


@pytest.mark.parametrize("cell", SEQ)
def test_liberty_latch_enable_not_the_models_fails(tree, tmp_path, cell):
    """A Liberty whose latch is transparent while CLK is low: the committed model is not its latch."""
    bad = liberty_latch_damaged(tree.liberty, tmp_path, cell,
                                lambda s: re.sub(r'(enable\s*:\s*)"CLK"', r'\1"!CLK"', s, count=1))
    res = tree.check(liberty=bad)
    assert res.returncode == 1
    assert re.search(rf"{cell}: step \d+ .*: the model gives Q=\d, the Liberty's latch \(enable '!CLK'", res.stdout), \
        res.stdout


@pytest.mark.parametrize("cell", SEQ)
def test_liberty_edge_arc_not_the_models_fails(tree, tmp_path, cell):
    """A Liberty whose CLK arc is on the falling edge: the model's rising-edge path is not its arc."""
    bad = liberty_latch_damaged(tree.liberty, tmp_path, cell,
                                lambda s: re.sub(r"(timing_type\s*:\s*)rising_edge", r"\1falling_edge", s, count=1))
    res = tree.check(liberty=bad)
    assert res.returncode == 1
    assert re.search(rf"{cell}: .*path CLK->Q sense rising_edge \(output \+: D\), Liberty falling_edge \(output \+: D\)",
                     res.stdout), res.stdout


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("damage", ["removed", "no_enable", "state_misnamed"])
def test_liberty_latch_group_missing_or_garbled_fails(tree, tmp_path, cell, damage):
    """The latch's group in the Liberty removed, without its enable, or with a
    state name that Q's function does not use: the gate fails with its reason."""
    def cut(s):
        if damage == "removed":
            return re.sub(r"(?s)\n\s*latch\s*\([^)]*\)\s*\{[^}]*\}", "", s, count=1)
        if damage == "no_enable":
            return re.sub(r"(?m)^\s*enable\s*:[^;]*;\n", "", s, count=1)
        return re.sub(r'latch\s*\(\s*"?IQ"?\s*,', 'latch ("IQX",', s, count=1)
    bad = liberty_latch_damaged(tree.liberty, tmp_path, cell, cut)
    res = tree.check(liberty=bad)
    assert res.returncode == 1
    assert last_line(res).startswith("verilog-check: FAIL")
    why = {"removed": f"{cell} timing of Q: timing_type rising_edge on a cell without a latch group",
           "no_enable": f"{cell}: the Liberty's latch group needs enable and data_in",
           "state_misnamed": "function 'IQ' is not the latch's IQX or IQN"}[damage]
    assert why in res.stdout, res.stdout
