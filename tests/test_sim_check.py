"""tests/test_sim_check.py -- the gate sim-check (sim/simcheck.py).

What it is: the gate passes on the built cells (every cell of the Makefile's
LOGIC, TAP and FILLS) and fails on each damage: the inverter's only poly
contact removed and the buffer's contact to its second stage removed (damaged
copies 20 and 61, each failing by its own sample lines
with make stopped at sim-check alone); the tap's rails shorted (60, its own
port line); the inverter's capacitance extraction failing (62: sim-check names
it and judges the other cells; characterisation stops at the netlist with the
extraction's line; LVS still passes); a missing or failed status of either
extraction; the capacitance netlist of its own Magic run against one written
in the same run as the LVS netlist; a leaky tap (a resistor across the
supplies just past and just inside the DC limit, failing at the corner of the
highest VDD alone) and an off nfet in the tap; for every logic cell, a missing or
garbled extracted netlist, a missing schematic or Verilog model, a model of
the complementary function (an inverter written as a buffer, a buffer as an
inverter), a missing or garbled vector file; an ngspice that crashes or stops
early; a device in a cell without logic; and, through the verdict alone
(`judge`, on sample files written here), a sample just past each threshold on
each side, at one corner only, and a DC current just past its limit.  The
least/greatest figures of the summary are tested on unequal values in both
orders.  The threshold cases are written for every cell with signal ports
(the Makefile's LOGIC and SEQ): one sample of that cell just past or just
inside, the rest well inside.
For the latch (the Makefile's SEQ; the tests of missing and garbled inputs
above take it too): its committed vectors hold each case (open, holding 0,
holding 1, closing on either value, D changing the row after the closing
edge); a model transparent while CLK is low fails every sample in which the
closed latch holds a value other than D, at each corner; its vector file
removed or garbled (a junk token, a value not 0 or 1, CLK and D changing in
one row, no rows) fails before ngspice; damaged copy 22 (D and CLK labels
exchanged on its layout; fault latch-d-clk-swapped) fails by the latch's own
sample lines at each corner, with make stopped at sim-check alone.
What it is not: a test of the timing (verilog-check and char/ have that).
"""
import os
import re
import shutil
import stat

import pytest

from conftest import BUILD, N, ROOT, last_line, make_cmd, make_var, run
from test_cells_faults import make_errors

SIMCHECK = os.path.join(ROOT, "sim", "simcheck.py")
SUFFIX = {"cap": "sim", "rc": "rc", "rc1": "rc1"}[N.s("char.extraction")]
HI, LO, IMAX = N.f("sim.high"), N.f("sim.low"), N.f("sim.dc_current_max")
PW, PL = (float(x) for x in N.l("sim.dc_probe_wl"))   # the off nfet the DC limit must see
EPS = 1e-4   # a step past a threshold (a fraction of VDD, or of the DC limit): the test's own "just past"
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile",
         os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], "libs.tech", "magic", os.environ["PDK"] + ".magicrc")]

LOGIC = make_var("LOGIC")
SEQ = make_var("SEQ")
SIGNAL = LOGIC + SEQ      # the cells with signal ports: each has its vector file
CELLS = LOGIC + SEQ + make_var("TAP") + make_var("FILLS")
assert LOGIC, "the Makefile's LOGIC is empty"
assert SEQ, "the Makefile's SEQ is empty"


def pins(cell):
    """(inputs, outputs) of a cell, from its schematic's *.PININFO."""
    ins, outs = [], []
    for line in open(os.path.join(ROOT, "cells", cell, cell + ".cdl")):
        w = line.split()
        if w and w[0].upper() == "*.PININFO":
            for item in w[1:]:
                name, _, d = item.partition(":")
                {"I": ins, "O": outs}.get(d, []).append(name)
    assert ins and outs, f"{cell}: no input or output in its schematic"
    return ins, outs






@pytest.fixture(scope="module")
def ext_dir():
    """The extracted netlists of the tree, built by make."""
    res = make_cmd(*[os.path.join(BUILD, "ext", f"{c}.{k}.spice") for c in CELLS for k in sorted({"sim", SUFFIX})])
    assert res.returncode == 0, res.stdout + res.stderr
    return os.path.join(BUILD, "ext")


def gate(tmp_path, cells, ext=None, verilog=None, vectors=None, env=None, corners=None, cells_dir=None,
         ext_status=False):
    cmd = ["python3", SIMCHECK, "run", "--ext-dir", ext, "--cells-dir", cells_dir or os.path.join(ROOT, "cells"),
           "--verilog-dir", verilog or os.path.join(ROOT, "cells"), "--out", str(tmp_path / "sim"), "--jobs", "2"]
    if ext_status:
        cmd.append("--ext-status")
    if vectors:
        cmd += ["--vectors", vectors]
    if corners:
        cmd += ["--corners", *corners]
    return run(cmd + cells, env=env)


def copy_ext(ext_dir, dst, cells=CELLS):
    os.makedirs(dst, exist_ok=True)
    for c in cells:
        shutil.copy(os.path.join(ext_dir, f"{c}.{SUFFIX}.spice"), dst)
    return str(dst)


#---- the whole gate -----------------------------------------------------------------
@pytest.mark.xdist_group("main_build")  # runs a gate in the main build: one worker at a time
def test_sim_check_passes_on_the_cells():
    res = make_cmd("sim-check")
    assert res.returncode == 0, res.stdout + res.stderr
    line = last_line(res)
    assert line.startswith("sim-check: PASS"), res.stdout
    assert line.startswith(f"sim-check: PASS {len(CELLS)} cells;"), line
    # it states its vectors and sample times, and every corner ran, for every logic and sequential cell
    for cell in SIGNAL:
        ins, outs = pins(cell)
        assert re.search(rf"vector {cell}: t_in 0 ns {ins[0]}=[01]\b.* -> sample {','.join(outs)} at", res.stdout), cell
        for corner in N.l("corners"):
            assert re.search(rf"ok   {cell} {corner} sample 1 ", res.stdout), (cell, corner)
            assert not re.search(rf"FAIL {cell} ", res.stdout), cell
    for corner in N.l("corners"):
        assert re.search(rf"ok   vaskel_tap {corner} DC: VPWR", res.stdout), corner
        assert re.search(rf"ok   vaskel_fill1 {corner} DC: VPB", res.stdout), corner


def sim_check_failed(res):
    """make stopped at sim-check alone, and its own summary line says FAIL."""
    out = res.stdout + res.stderr
    assert res.returncode != 0, out
    assert make_errors(out) == ["sim-check"], f"make stopped at {make_errors(out)}, not at sim-check alone:\n{out}"
    assert last_line(res).startswith("sim-check: FAIL"), out


@pytest.mark.fault("contact-removed")
def test_polycont_removed_fails(repo_copy):
    """Damaged copy 20: A no longer reaches the gate; the output floats mid-way."""
    repo_copy.take_build()   # from the main build: only what the damage reaches is remade
    repo_copy.patch("20_inv_polycont_removed.patch")
    res = make_cmd("sim-check", b=repo_copy.file("build"), cwd=repo_copy.path)
    sim_check_failed(res)
    for corner in N.l("corners"):
        assert re.search(rf"FAIL vaskel_inv_x1 {corner} sample", res.stdout), corner
    for cell in CELLS:
        if cell != "vaskel_inv_x1":
            assert f"FAIL {cell} " not in res.stdout, cell


@pytest.mark.fault("inner-node-cut")
def test_buffer_n1_polycont_removed_fails(repo_copy):
    """Damaged copy 61: the buffer's second stage loses its gate contact; X no longer follows A."""
    assert "vaskel_buf_x2" in LOGIC, "the damaged copy is of vaskel_buf_x2, which the Makefile no longer builds"
    repo_copy.take_build()   # from the main build: only what the damage reaches is remade
    repo_copy.patch("61_buf_n1_polycont_removed.patch")
    res = make_cmd("sim-check", b=repo_copy.file("build"), cwd=repo_copy.path)
    sim_check_failed(res)
    for corner in N.l("corners"):
        assert re.search(rf"FAIL vaskel_buf_x2 {corner} sample", res.stdout), corner
    for cell in CELLS:
        if cell != "vaskel_buf_x2":
            assert f"FAIL {cell} " not in res.stdout, cell


#---- inputs missing or garbled -------------------------------------------------------
@pytest.mark.parametrize("cell", SIGNAL)
def test_missing_netlist_fails(tmp_path, ext_dir, cell):
    ext = copy_ext(ext_dir, tmp_path / "ext", ["vaskel_tap"])
    res = gate(tmp_path, [cell], ext=ext)
    assert res.returncode == 1
    assert "no extracted netlist" in res.stdout
    assert last_line(res).startswith("sim-check: FAIL")


@pytest.mark.parametrize("cell", SIGNAL)
@pytest.mark.parametrize("damage", ["ports", "truncated", "empty", "junk"])
def test_garbled_netlist_fails_before_ngspice(tmp_path, ext_dir, damage, cell):
    ext = copy_ext(ext_dir, tmp_path / "ext", [cell])
    f = os.path.join(ext, f"{cell}.{SUFFIX}.spice")
    t = open(f).read()
    if damage == "ports":
        out = pins(cell)[1][0]
        t, k = re.subn(rf"(\.subckt {cell} .*)\b{out}\b", r"\1Z", t)
        assert k == 1
    elif damage == "truncated":
        t = t[: t.index(".ends")]
    elif damage == "empty":
        t = ""
    else:
        t = t.replace(".ends", "%%% garbage line\n.ends")
    open(f, "w").write(t)
    res = gate(tmp_path, [cell], ext=ext)
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL")
    assert "0 sessions" in last_line(res) or "sessions missing" in last_line(res)


@pytest.mark.parametrize("cell", SIGNAL)
def test_garbled_device_model_fails_in_ngspice(tmp_path, ext_dir, cell):
    ext = copy_ext(ext_dir, tmp_path / "ext", [cell])
    f = os.path.join(ext, f"{cell}.{SUFFIX}.spice")
    t = open(f).read()
    assert "sky130_fd_pr__nfet_01v8" in t
    open(f, "w").write(t.replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    res = gate(tmp_path, [cell], ext=ext)
    assert res.returncode == 1
    assert re.search(r"ngspice (reported|exited)", res.stdout), res.stdout
    assert "2 sessions missing" in last_line(res)


@pytest.mark.parametrize("cell", SIGNAL)
def test_missing_schematic_fails(tmp_path, ext_dir, cell):
    cdir = tmp_path / "cells"
    shutil.copytree(os.path.join(ROOT, "cells"), cdir)
    os.remove(cdir / cell / f"{cell}.cdl")
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext"), cells_dir=str(cdir))
    assert res.returncode == 1
    assert f"{cell}: no schematic" in res.stdout


@pytest.mark.parametrize("cell", SIGNAL)
def test_missing_verilog_fails(tmp_path, ext_dir, cell):
    vdir = tmp_path / "v"
    vdir.mkdir()
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext"), verilog=str(vdir))
    assert res.returncode == 1
    assert f"{cell}: no Verilog model" in res.stdout


# the primitive of the complementary function, for the one-input cells
COMPLEMENT = {"not": "buf", "buf": "not"}


@pytest.mark.parametrize("cell", LOGIC)
def test_verilog_model_of_the_wrong_function_fails(tmp_path, ext_dir, cell):
    """The model's function primitive replaced by its complement: every sample fails at every corner."""
    vdir = tmp_path / "v" / cell
    vdir.mkdir(parents=True)
    t = open(os.path.join(ROOT, "cells", cell, cell + ".v")).read()
    # the function's primitive is the one that drives <inst>_out_<output>
    rx = re.compile(r"(?m)^(\s+)(\w+)( \w+ \(\w+_out_\w+, \w+\);)$")
    m = rx.search(t)
    assert m and m.group(2) in COMPLEMENT, f"{cell}: no one-input function primitive in its model"
    (vdir / f"{cell}.v").write_text(t[:m.start()] + m.group(1) + COMPLEMENT[m.group(2)] + m.group(3) + t[m.end():])
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext"), verilog=str(tmp_path / "v"))
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL")
    nrows = len([ln for ln in res.stdout.splitlines() if ln.strip().startswith(f"vector {cell}:")])
    assert nrows > 0
    for corner in N.l("corners"):
        for k in range(nrows):
            assert re.search(rf"FAIL {cell} {corner} sample {k} ", res.stdout), (corner, k, res.stdout)


@pytest.mark.parametrize("cell", LOGIC)
@pytest.mark.parametrize("damage", ["missing", "no_outputs", "bad_value", "inside_ramp", "wrong_pin"])
def test_bad_vector_file_fails(tmp_path, ext_dir, damage, cell):
    vec = tmp_path / "vec"
    vec.mkdir()
    t = open(os.path.join(ROOT, "sim", "vectors", f"{cell}.vec")).read()
    if damage != "missing":
        if damage == "no_outputs":
            t = re.sub(r"(?m)^outputs.*$", "", t)
        elif damage == "bad_value":
            t, k = re.subn(r"(?m)^(\s+2\.0\s+)1(\s)", r"\g<1>X\2", t)
            assert k == 1
        elif damage == "inside_ramp":
            t, k = re.subn(r"(?m)^(\s+2\.0\s+1\s+)3\.8", r"\g<1>2.05", t)
            assert k == 1
        else:
            t, k = re.subn(r"(?m)^inputs\s+A", "inputs  B", t)
            assert k == 1
        (vec / f"{cell}.vec").write_text(t)
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext"), vectors=str(vec))
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL")


#---- the latch (the Makefile's SEQ) ----------------------------------------------------
def vector_rows(cell):
    """[(line number, {input: value})] of the committed vector file."""
    vin, rows = None, []
    for n, line in enumerate(open(os.path.join(ROOT, "sim", "vectors", f"{cell}.vec")), 1):
        w = line.split("#", 1)[0].split()
        if w[:1] == ["inputs"]:
            vin = w[1:]
        elif w and w[0] != "outputs":
            rows.append((n, dict(zip(vin, (int(x) for x in w[1:-1])))))
    return rows


@pytest.mark.parametrize("cell", SEQ)
def test_latch_vectors_hold_each_case(cell):
    """The committed vectors of the latch, read as a latch reads them (Q = D
    while CLK is 1): the first row opens the latch; D rises and falls while it
    is open; D rises and falls while it is closed, holding 1 and holding 0;
    and each closing edge comes a row after D's last change and a row before
    its next (D settles, CLK falls, then D changes)."""
    rows = vector_rows(cell)
    assert rows[0][1]["CLK"] == 1, "the operating point is taken with the latch closed: its state is not set"
    seen = set()
    q = rows[0][1]["D"]
    for k in range(1, len(rows)):
        a, b = rows[k - 1][1], rows[k][1]
        assert sum(a[p] != b[p] for p in a) <= 1, f"row {rows[k][0]} changes more than one input"
        if b["D"] != a["D"]:
            seen.add(("open" if b["CLK"] else f"holding {q}", b["D"]))
        if a["CLK"] == 1 and b["CLK"] == 0:
            assert k + 1 < len(rows) and rows[k + 1][1]["D"] != b["D"], \
                f"row {rows[k][0]}: CLK falls and D does not change in the next row"
            seen.add(("closes on", b["D"]))
        if b["CLK"]:
            q = b["D"]
    want = {(w, v) for v in (0, 1) for w in ("open", "holding 0", "holding 1", "closes on")}
    assert want <= seen, f"{cell}: the vectors lack {sorted(want - seen)}"


@pytest.mark.parametrize("cell", SEQ)
def test_latch_model_transparent_while_clk_low_fails(tmp_path, ext_dir, cell):
    """The model's enable inverted (transparent while CLK is low): at each
    corner, every sample in which the closed latch holds a value other than D
    fails (the model follows D, the extracted latch holds), and so does the
    first sample, which the model leaves unknown."""
    vdir = tmp_path / "v" / cell
    vdir.mkdir(parents=True)
    t = open(os.path.join(ROOT, "cells", cell, cell + ".v")).read()
    t, k1 = re.subn(r"if \(CLK === 1'b1\)", "if (CLK === 1'b0)", t)
    t, k2 = re.subn(r"else if \(CLK !== 1'b0 ", "else if (CLK !== 1'b1 ", t)
    assert k1 == 1 and k2 == 1, f"{cell}: no enable test in its model"
    (vdir / f"{cell}.v").write_text(t)
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext", [cell]), verilog=str(tmp_path / "v"))
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL")
    # the rows in which the latch, closed, holds a value other than D: there
    # the model, open, gives D
    rows, opaque, q = vector_rows(cell), [], None
    for k, (_, v) in enumerate(rows):
        q = v["D"] if v["CLK"] else q
        if not v["CLK"] and v["D"] != q:
            opaque.append(k)
    assert opaque, f"{cell}: no row in which the closed latch holds a value other than D"
    for corner in N.l("corners"):
        for k in opaque:
            assert re.search(rf"(?m)^  FAIL {cell} {corner} sample {k} ", res.stdout), (corner, k, res.stdout)
        assert re.search(rf"(?m)^  FAIL {cell} {corner} sample 0 .*: Q model x, .* \(the model gives no 0 or 1\)",
                         res.stdout), (corner, res.stdout)


@pytest.mark.parametrize("cell", SEQ)
@pytest.mark.parametrize("damage", ["missing", "junk", "two_changes", "bad_value", "no_rows"])
def test_latch_bad_vector_file_fails(tmp_path, ext_dir, damage, cell):
    """The latch's vector file removed or garbled: the gate fails before ngspice, by its own line."""
    vec = tmp_path / "vec"
    vec.mkdir()
    t = open(os.path.join(ROOT, "sim", "vectors", f"{cell}.vec")).read()
    why = {"missing": f"{cell}: no vector file", "junk": "unparsed row", "bad_value": "input values must be 0 or 1",
           "two_changes": "the row changes CLK and D at once", "no_rows": "at least one row"}[damage]
    if damage != "missing":
        if damage == "junk":
            t, k = re.subn(r"(?m)^(\s+2\.0\s+1\s+1\s+3\.8)$", r"\1  junk", t)
            assert k == 1
        elif damage == "bad_value":
            t, k = re.subn(r"(?m)^(\s+2\.0\s+1\s+)1(\s)", r"\g<1>X\2", t)
            assert k == 1
        elif damage == "two_changes":
            # the closing edge and D's change in one row: CLK falls as D falls
            t, k = re.subn(r"(?m)^(\s+8\.0\s+)0(\s+)1(\s)", r"\g<1>0\g<2>0\3", t)
            assert k == 1
        else:
            t = "\n".join(ln for ln in t.splitlines() if not re.match(r"\s+[0-9]", ln)) + "\n"
        (vec / f"{cell}.vec").write_text(t)
    res = gate(tmp_path, [cell], ext=copy_ext(ext_dir, tmp_path / "ext", [cell]), vectors=str(vec))
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL"), res.stdout
    assert re.search(rf"(?m)^  problem: .*{re.escape(why)}", res.stdout), res.stdout
    assert "sessions missing" in last_line(res), last_line(res)


@pytest.mark.fault("latch-d-clk-swapped")
def test_latch_d_clk_labels_swapped_fails(repo_copy):
    """Damaged copy 22: the D and CLK port labels exchanged on the latch's
    layout.  The extracted ports keep their names, so the gate simulates the
    cell with its clock on the port named D: at each corner the latch's own
    sample lines fail, and no other cell's."""
    assert "vaskel_latch_x1" in SEQ, "the damaged copy is of vaskel_latch_x1, which the Makefile no longer builds"
    repo_copy.take_build()   # from the main build: only what the damage reaches is remade
    repo_copy.patch("22_latch_d_clk_labels_swapped.patch")
    res = make_cmd("sim-check", b=repo_copy.file("build"), cwd=repo_copy.path)
    sim_check_failed(res)
    for corner in N.l("corners"):
        assert re.search(rf"(?m)^  FAIL vaskel_latch_x1 {corner} sample \d+ ", res.stdout), (corner, res.stdout)
    for cell in CELLS:
        if cell != "vaskel_latch_x1":
            assert not re.search(rf"(?m)^  (FAIL|problem:) {cell}\b", res.stdout), (cell, res.stdout)


def test_device_in_a_cell_without_logic_fails(tmp_path, ext_dir):
    ext = copy_ext(ext_dir, tmp_path / "ext", ["vaskel_tap"])
    f = os.path.join(ext, f"vaskel_tap.{SUFFIX}.spice")
    t = open(f).read()
    open(f, "w").write(t.replace(".ends", f"X0 VPWR VGND VGND VGND {N.s('device.nfet')} w={PW} l={PL}\n.ends"))
    res = gate(tmp_path, ["vaskel_tap"], ext=ext)
    assert res.returncode == 1
    assert "a cell without logic has devices" in res.stdout
    # the cell is still simulated, and the off nfet's leakage across the supplies shows in the DC test
    for corner in N.l("corners"):
        assert re.search(rf"^  FAIL vaskel_tap {corner} DC: VPWR carries", res.stdout, re.M), (corner, res.stdout)


def leaky_tap(ext_dir, tmp_path, ohms):
    """The tap's netlist with a resistor across its supplies (a leaky damaged copy)."""
    ext = copy_ext(ext_dir, tmp_path / "ext", ["vaskel_tap"])
    f = os.path.join(ext, f"vaskel_tap.{SUFFIX}.spice")
    t = open(f).read()
    open(f, "w").write(t.replace(".ends", f"R_leak VPWR VGND {ohms!r}\n.ends"))
    return ext


@pytest.mark.parametrize("scale,ok", [(1 + EPS, False), (1 - EPS, True)])
def test_dc_current_of_a_leaky_tap_at_the_limit(tmp_path, ext_dir, scale, ok):
    """A resistor across the supplies drawing just past (just inside) the DC limit
    at the corner of the highest VDD: that corner alone fails (passes), a corner of
    lower VDD passes.  The device and port checks pass on this netlist: the DC
    test is what fails it."""
    vdd = {c: N.f(f"corner.{c}.vdd") for c in N.l("corners")}
    top = max(vdd, key=vdd.get)
    assert sorted(vdd.values())[-2] < vdd[top], "two corners of the highest VDD: no corner would fail alone"
    ohms = vdd[top] / (IMAX * scale)
    res = gate(tmp_path, ["vaskel_tap"], ext=leaky_tap(ext_dir, tmp_path, ohms))
    assert (res.returncode == 0) == ok, res.stdout
    for c in vdd:
        bad = (c == top and not ok)
        assert bool(re.search(rf"^  FAIL vaskel_tap {c} DC: VPWR carries", res.stdout, re.M)) == bad, (c, res.stdout)
        assert re.search(rf"^  (ok  |FAIL) vaskel_tap {c} DC: VPWR carries", res.stdout, re.M), (c, res.stdout)
    assert "problem: vaskel_tap:" not in res.stdout, res.stdout


#---- ngspice that crashes or stops ---------------------------------------------------
def fake_ngspice(tmp_path, body):
    bindir = tmp_path / "bin"
    bindir.mkdir()
    exe = bindir / "ngspice"
    exe.write_text("#!/bin/sh\n# a stand-in for a failing ngspice, written by the test\n" + body)
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    return {"PATH": f"{bindir}:{os.environ['PATH']}"}


def test_ngspice_crash_fails(tmp_path, ext_dir):
    env = fake_ngspice(tmp_path, 'echo "BEGIN" > samples.raw\nkill -SEGV $$\n')
    res = gate(tmp_path, ["vaskel_inv_x1", "vaskel_tap"], ext=copy_ext(ext_dir, tmp_path / "ext"), env=env)
    assert res.returncode == 1
    assert "ngspice exited with -11" in res.stdout
    assert "4 sessions missing" in last_line(res)


def test_ngspice_stopping_before_the_end_fails(tmp_path, ext_dir):
    # exits 0 with some samples written but never reaches DONE
    env = fake_ngspice(tmp_path, 'echo "SAMPLE 0 Y 1.8" > samples.raw\nexit 0\n')
    res = gate(tmp_path, ["vaskel_inv_x1"], ext=copy_ext(ext_dir, tmp_path / "ext"), env=env)
    assert res.returncode == 1
    assert "did not reach the end of its deck" in res.stdout


def test_ngspice_missing_a_sample_fails(tmp_path, ext_dir):
    env = fake_ngspice(tmp_path, 'printf "SAMPLE 0 Y 1.8\\nDONE\\n" > samples.raw\nexit 0\n')
    res = gate(tmp_path, ["vaskel_inv_x1"], ext=copy_ext(ext_dir, tmp_path / "ext"), env=env)
    assert res.returncode == 1
    assert "ngspice gave no sample 1 of Y" in res.stdout


#---- the verdict, on sample files written here -----------------------------------------
def samples_file(path, corner, rows=(), currents=(), cell="vaskel_inv_x1"):
    """A sample file in the form `run` writes, of the cell's first output (the
    input values are written for the form's sake: the verdict does not read them)."""
    vdd = N.f(f"corner.{corner}.vdd")
    lines = [f"corner {corner} {vdd!r}"]
    ins, outs = pins(cell)
    for k, (exp, frac) in enumerate(rows):
        a = 1 - int(exp) if exp in ("0", "1") else 0
        inputs = ",".join(f"{p}={a}" for p in ins)
        lines.append(f"sample {cell} {k} {2.0 * k + 1.8!r} {inputs} {outs[0]} {exp} {frac * vdd!r}")
    for pin, i in currents:
        lines.append(f"current vaskel_tap {pin} {i!r}")
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def judge(*paths):
    return run(["python3", SIMCHECK, "judge", *paths])


def both_corners(tmp_path, tt_rows, ss_rows, cell="vaskel_inv_x1"):
    return judge(samples_file(tmp_path / "tt.txt", "tt", tt_rows, cell=cell),
                 samples_file(tmp_path / "ss.txt", "ss", ss_rows, cell=cell))


# samples well inside each threshold: half-way between it and its rail
GOOD = [("1", (1 + HI) / 2), ("0", LO / 2)]


def test_judge_passes_good_samples(tmp_path):
    res = both_corners(tmp_path, GOOD, GOOD)
    assert res.returncode == 0, res.stdout
    assert last_line(res).startswith("sim-check: PASS")


@pytest.mark.parametrize("cell", SIGNAL)
@pytest.mark.parametrize("bad_corner", ["tt", "ss"])
@pytest.mark.parametrize("exp,frac,ok", [
    ("1", HI + EPS, True), ("1", HI - EPS, False),     # the high threshold, each side
    ("0", LO - EPS, True), ("0", LO + EPS, False),     # the low threshold, each side
])
def test_threshold_at_one_corner(tmp_path, bad_corner, exp, frac, ok, cell):
    """One sample of the cell just past (or just inside) a threshold at one
    corner, the rest well inside: that sample alone fails (or none)."""
    probe = GOOD + [(exp, frac)]
    res = both_corners(tmp_path, probe if bad_corner == "tt" else GOOD, probe if bad_corner == "ss" else GOOD, cell)
    assert (res.returncode == 0) == ok, res.stdout
    assert last_line(res).startswith("sim-check: PASS" if ok else "sim-check: FAIL")
    fails = re.findall(r"(?m)^  FAIL (\S+ \S+ sample \d+) ", res.stdout)
    assert fails == ([] if ok else [f"{cell} {bad_corner} sample 2"]), res.stdout


def test_model_x_fails(tmp_path):
    res = both_corners(tmp_path, GOOD + [("x", 0.999)], GOOD)
    assert res.returncode == 1
    assert "the model gives no 0 or 1" in res.stdout


@pytest.mark.parametrize("bad_corner", ["tt", "ss"])
@pytest.mark.parametrize("scale,ok", [(1 - 1e-3, True), (1 + 1e-3, False)])
def test_dc_current_limit_at_one_corner(tmp_path, bad_corner, scale, ok):
    probe = [("VPWR", IMAX * scale), ("VGND", -IMAX * scale)]
    quiet = [("VPWR", 0.0), ("VGND", 0.0)]
    res = judge(samples_file(tmp_path / "tt.txt", "tt", currents=probe if bad_corner == "tt" else quiet),
                samples_file(tmp_path / "ss.txt", "ss", currents=probe if bad_corner == "ss" else quiet))
    assert (res.returncode == 0) == ok, res.stdout


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_summary_takes_the_least_high_and_greatest_low(tmp_path, order):
    # unequal values inside the limits, read from the numbers file
    h1, h2 = HI + (1 - HI) * 0.5, HI + (1 - HI) * 0.7
    l1, l2 = LO * 0.2, LO * 0.4
    i1, i2 = IMAX * 0.2, IMAX * 0.5
    highs = [("1", h1), ("1", h2)]
    lows = [("0", l1), ("0", l2)]
    currents = [("VPWR", i1), ("VGND", -i2)]
    if order == "large_first":
        highs, lows, currents = highs[::-1], lows[::-1], currents[::-1]
    res = judge(samples_file(tmp_path / "tt.txt", "tt", highs + lows, currents))
    assert res.returncode == 0, res.stdout
    line = last_line(res)
    assert f"least high {h1:.6f} VDD" in line, line
    assert f"greatest low {l2:.6f} VDD" in line, line
    assert f"greatest DC current {i2:.3e} A" in line, line


@pytest.mark.parametrize("damage", ["missing", "garbled", "no_corner", "empty"])
def test_bad_sample_file_fails(tmp_path, damage):
    p = tmp_path / "tt.txt"
    samples_file(p, "tt", GOOD)
    if damage == "missing":
        p.unlink()
    elif damage == "garbled":
        p.write_text(p.read_text() + "sample vaskel_inv_x1 two 3.8 A=1 Y 0 0.0\n")
    elif damage == "no_corner":
        p.write_text("\n".join(p.read_text().splitlines()[1:]) + "\n")
    else:
        p.write_text("")
    res = judge(str(p))
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL")


def test_missing_threshold_number_fails(tmp_path):
    t = open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
    numbers = tmp_path / "vaskel.tcl"
    numbers.write_text(re.sub(r"(?m)^dict set ::vaskel::N sim high .*$", "", t))
    res = run(["python3", SIMCHECK, "--numbers", str(numbers), "judge", samples_file(tmp_path / "tt.txt", "tt", GOOD)])
    assert res.returncode == 1
    assert last_line(res).startswith("sim-check: FAIL numbers")


def test_tap_rails_shorted_fails(repo_copy):
    """Damaged copy 60: VPWR and VGND of the tap joined.  sim-check runs (each
    extraction has its own Magic run and status) and fails by its own line on
    the capacitance netlist's merged ports."""
    repo_copy.take_build()   # from the main build: only what the damage reaches is remade
    repo_copy.patch("60_tap_rails_shorted.patch")
    res = make_cmd("sim-check", b=repo_copy.file("build"), cwd=repo_copy.path)
    sim_check_failed(res)
    assert re.search(r"^  problem: vaskel_tap: extracted ports \['VPWR'\] are not the schematic's", res.stdout, re.M), \
        res.stdout
    for cell in CELLS:
        if cell != "vaskel_tap":
            assert not re.search(rf"^  (FAIL|problem:) {cell}\b", res.stdout, re.M), (cell, res.stdout)


#---- the extraction's status files (the Makefile writes one per Magic run) ----------
def test_failed_capacitance_extraction_named_by_sim_check_and_stopping_characterisation(repo_copy):
    """Damaged copy 62: the inverter's capacitance extraction stops with a Tcl error."""
    repo_copy.take_build()
    repo_copy.patch("62_extract_inv_sim_fails.patch")
    b = repo_copy.file("build")
    res = make_cmd("sim-check", b=b, cwd=repo_copy.path)
    sim_check_failed(res)
    assert re.search(r"^  problem: vaskel_inv_x1: the sim extraction failed: FAIL vaskel_inv_x1: Magic's sim "
                     r"extraction exited 1 \(vaskel: deliberate test bug", res.stdout, re.M), res.stdout
    # the other cells are still judged, and pass
    for cell in CELLS:
        if cell != "vaskel_inv_x1":
            for corner in N.l("corners"):
                assert re.search(rf"^  ok   {cell} {corner} ", res.stdout, re.M), (cell, corner, res.stdout)
            assert not re.search(rf"^  (FAIL|problem:) {cell}\b", res.stdout, re.M), (cell, res.stdout)
    # characterisation, which needs the netlist itself, stops at it with the extraction's own line
    net = os.path.join(b, "ext", f"vaskel_inv_x1.{SUFFIX}.spice")
    res = make_cmd(os.path.join(b, "char", N.l("corners")[0], "vaskel_inv_x1.json"), b=b, cwd=repo_copy.path)
    assert res.returncode != 0
    assert make_errors(res.stdout + res.stderr) == [net], res.stdout + res.stderr
    assert "FAIL vaskel_inv_x1: Magic's sim extraction exited 1" in res.stdout, res.stdout
    # the LVS netlist comes from a run of its own: LVS passes
    res = make_cmd("lvs", b=b, cwd=repo_copy.path)
    assert res.returncode == 0 and last_line(res).startswith("lvs: PASS"), res.stdout + res.stderr



def status_dir(ext_dir, tmp_path, cells, sim="ok", rc="ok", rc1="derived"):
    """Status files as the Makefile writes them; the rc1 netlist's, unless
    given, fails when the sim or the rc extraction failed (the Makefile's rule)."""
    ext = copy_ext(ext_dir, tmp_path / "ext", cells)
    if rc1 == "derived":
        rc1 = "ok" if sim == "ok" and rc == "ok" else "FAIL"
    for c in cells:
        for kind, st in (("sim", sim), ("rc", rc), ("rc1", rc1)):
            if st is None:
                continue
            text = f"ok {c}: written" if st == "ok" else f"FAIL {c}: Magic's {kind} extraction exited 139; log x"
            open(os.path.join(ext, f"{c}.{kind}.status"), "w").write(text + "\n")
    return ext


@pytest.mark.parametrize("kind", ["sim", "rc", "rc1"])
def test_missing_extraction_status_fails(tmp_path, ext_dir, kind):
    ext = status_dir(ext_dir, tmp_path, ["vaskel_inv_x1"], **{kind: None})
    res = gate(tmp_path, ["vaskel_inv_x1"], ext=ext, ext_status=True)
    assert res.returncode == 1
    assert f"problem: vaskel_inv_x1: no status of its {kind} extraction" in res.stdout, res.stdout


def test_failed_capacitance_extraction_is_named(tmp_path, ext_dir):
    ext = status_dir(ext_dir, tmp_path, ["vaskel_inv_x1"], sim="FAIL")
    res = gate(tmp_path, ["vaskel_inv_x1"], ext=ext, ext_status=True)
    assert res.returncode == 1
    assert "problem: vaskel_inv_x1: the sim extraction failed: FAIL vaskel_inv_x1: Magic's sim extraction exited" \
        in res.stdout, res.stdout
    assert "2 sessions missing" in last_line(res)


def test_failed_resistance_extraction_is_named(tmp_path, ext_dir):
    """A failed rc extraction is named.  With `char extraction cap` the cell is
    still simulated; with rc1 (written from the rc netlist, so not written
    then) its sessions are missing and the rc1 netlist's failure is named too."""
    ext = status_dir(ext_dir, tmp_path, ["vaskel_inv_x1"], rc="FAIL")
    res = gate(tmp_path, ["vaskel_inv_x1"], ext=ext, ext_status=True)
    assert res.returncode == 1
    assert "problem: vaskel_inv_x1: the rc extraction failed: FAIL" in res.stdout, res.stdout
    if SUFFIX == "sim":
        assert "sessions missing" not in last_line(res)
        for corner in N.l("corners"):
            assert re.search(rf"ok   vaskel_inv_x1 {corner} sample 1 ", res.stdout), corner
    else:
        assert f"problem: vaskel_inv_x1: the {SUFFIX} extraction failed: FAIL" in res.stdout, res.stdout
        assert f"{len(N.l('corners'))} sessions missing" in last_line(res), last_line(res)


def test_good_status_passes(tmp_path, ext_dir):
    ext = status_dir(ext_dir, tmp_path, ["vaskel_tap"])
    res = gate(tmp_path, ["vaskel_tap"], ext=ext, ext_status=True)
    assert res.returncode == 0, res.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_capacitance_netlist_is_the_one_of_a_single_run(tmp_path, ext_dir, cell):
    """The .sim.spice of its own Magic run holds the same elements as the one
    written in the same run as the LVS netlist (VASKEL_NETLISTS unset), the
    extraction as it was before the runs were split.  Element order is set
    aside: Magic writes the capacitors in an order that differs from run to run."""
    env = dict(os.environ, VASKEL_CELL=cell, VASKEL_GDS=os.path.join(BUILD, "cells", f"{cell}.gds"))
    env.pop("VASKEL_NETLISTS", None)
    res = run(MAGIC + [os.path.join(ROOT, "flow", "magic", "extract.tcl")], cwd=str(tmp_path), env=env)
    assert res.returncode == 0 and (tmp_path / f"{cell}.sim.spice").is_file(), res.stdout + res.stderr

    def elements(path):
        out = []
        for ln in re.sub(r"\n\+", " ", open(path).read()).splitlines():
            w = ln.split()
            if not w or w[0].startswith("*"):
                continue
            if w[0][0] in "Cc" and len(w) == 4:      # a capacitor: its two nodes in either order
                w = ["C"] + sorted(w[1:3]) + [w[3]]
            out.append(tuple(w))
        return sorted(out)
    one = elements(tmp_path / f"{cell}.sim.spice")
    own = elements(os.path.join(ext_dir, f"{cell}.sim.spice"))
    assert one == own, f"{cell}: the capacitance netlists differ"


def test_dc_limit_lies_below_one_off_device(tmp_path):
    """The DC limit would catch one off minimum nfet across the supplies, at every corner."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), N.s("char.models"))
    for corner in N.l("corners"):
        d = tmp_path / corner
        d.mkdir()
        (d / ".spiceinit").write_text("set num_threads=1\n")
        (d / "deck.sp").write_text(f"""* one off nfet between VPWR and VGND
.lib "{models}" {N.s(f'corner.{corner}.process')}
.temp {N.s(f'corner.{corner}.temp')}
.options gmin={N.s('char.gmin')}
V_VPWR p 0 {N.s(f'corner.{corner}.vdd')}
X0 p 0 0 0 {N.s('device.nfet')} w={PW} l={PL}
.control
op
let c = v_vpwr#branch
echo "CURRENT $&c" > out.txt
quit 0
.endc
.end
""")
        res = run(["ngspice", "-b", "deck.sp"], cwd=str(d))
        assert res.returncode == 0, res.stdout + res.stderr
        i = abs(float((d / "out.txt").read_text().split()[1]))
        assert i > IMAX, f"{corner}: one off nfet draws {i:g} A, not above the limit {IMAX:g} A"
