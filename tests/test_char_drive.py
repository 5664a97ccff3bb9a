"""tests/test_char_drive.py -- the input waveform of the characterisation (char/drive.py).

What it is:
  - the PWL made for two slews of the index (the smallest and the largest), for
    both edges, by char/drive.py's pwl() and by the arc-check's own writer
    (char/arc_check.py drive_subckts): ngspice's own .meas of its 20-80 % time
    and of its 50 % crossing, each within char tol_drive_pwl of the slew, at
    each corner; and ngspice's .meas of each edge's first and last level: the
    rails;
  - the recorded shape against a real stage: an inverter chain written and
    simulated here (its own deck, char drive_* parameters, the characterised
    netlist), the recorded stage's input waveform normalised here (its
    crossings from .meas, the rest by numpy), compared point by point with the
    record within char tol_drive_shape of VDD, both edges, each corner; the
    record's own figures (interpolation error below a tenth of that, the
    change from the stage before below it) too;
  - a drive.json that is missing, not JSON, missing an edge, with its times out
    of order, not normalised, recorded with other parameters than the
    numbers', or the record of a failed recording stops the
    characterisation with its own FAIL line (no output written, no fall-back
    to a ramp), and stops the arc-check's bench run the same way;
  - the characterised figures and the Liberty say which input shape they are
    for; the Makefile never passes --input ramp but in char-drive-compare;
  - the record's greatest figures (change_from_previous_stage, interp_error)
    are the largest, on unequal inputs in both orders;
  - the comparison report (char/drive_report.txt): it names a commit of the
    history and its command, says that its chain-delay half is not made; its
    driver column is the Liberty of that commit, its ramp column a bench
    written here with linear ramps (ngspice .meas) within char tol_time.
Slow parts: the chain simulations (two ngspice runs, about 12 s each), the
ramp benches (two runs of a few seconds) and the shared run of tests/test_char_gates.py (make char and the benches).
What it is not: a test of the tables against the bench (tests/test_char_figures.py).
"""
import json
import os
import re
import shutil
import sys

import numpy as np
import pytest

from conftest import BUILD, N, ROOT, run
from test_char_gates import CORNERS, LIBNAME, LOGIC_CELLS, built  # noqa: F401 -- the shared fixture

sys.path.insert(0, os.path.join(ROOT, "char"))
import arc_check  # noqa: E402
import common  # noqa: E402
import drive  # noqa: E402
import liberty  # noqa: E402

SLEWS = N.fl("char.slew_index")
TOL_PWL = N.f("char.tol_drive_pwl")
TOL_SHAPE = N.f("char.tol_drive_shape")
TOL_T = N.f("char.tol_time")
LO, HI = N.f("char.slew_lower") / 100, N.f("char.slew_upper") / 100


def spinit(folder):
    sp = common.spinit_path()
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write((open(sp).read() if os.path.isfile(sp) else "") + "\nset num_threads=1\n")


def ngspice_meas(folder, deck):
    """Run deck in folder; {name: value} of its .meas lines; fails on an error line."""
    os.makedirs(folder, exist_ok=True)
    spinit(folder)
    with open(os.path.join(folder, "t.sp"), "w") as f:
        f.write(deck)
    r = run(["ngspice", "-b", "t.sp"], cwd=folder, env={"OMP_NUM_THREADS": "1"})
    log = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"(?i)\berror\b|aborted|timestep too small", log), log[-3000:]
    got = {}
    for ln in log.splitlines():
        m = re.match(r"^\s*([a-z_0-9]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(\s|$)", ln)
        if m:
            got[m.group(1)] = float(m.group(2))
    return got, log


def record_of(corner):
    return json.load(open(os.path.join(BUILD, "char", corner, "drive.json")))


#---- the PWL, measured by ngspice -------------------------------------------------------
def meas_lines(node, vdd, t_r, t_f, t_end):
    return [f".meas tran r2080 TRIG v({node}) VAL={LO * vdd} RISE=1 TARG v({node}) VAL={HI * vdd} RISE=1",
            f".meas tran f8020 TRIG v({node}) VAL={HI * vdd} FALL=1 TARG v({node}) VAL={LO * vdd} FALL=1",
            f".meas tran r50 WHEN v({node})={0.5 * vdd} RISE=1",
            f".meas tran f50 WHEN v({node})={0.5 * vdd} FALL=1",
            f".meas tran v_start FIND v({node}) AT=1e-12",
            f".meas tran v_high FIND v({node}) AT={(t_r + t_f) / 2}",
            f".meas tran v_end FIND v({node}) AT={t_end}"]


def check_pwl(got, slew, t_r, t_f, vdd, what):
    assert abs(got["r2080"] - slew) <= TOL_PWL * slew, f"{what}: rise 20-80 % {got['r2080']:.5g} s, asked {slew:.5g}"
    assert abs(got["f8020"] - slew) <= TOL_PWL * slew, f"{what}: fall 80-20 % {got['f8020']:.5g} s, asked {slew:.5g}"
    assert abs(got["r50"] - t_r) <= TOL_PWL * slew, f"{what}: rise 50 % at {got['r50']:.6g} s, asked {t_r:.6g}"
    assert abs(got["f50"] - t_f) <= TOL_PWL * slew, f"{what}: fall 50 % at {got['f50']:.6g} s, asked {t_f:.6g}"
    assert got["v_start"] == 0.0 and got["v_high"] == pytest.approx(vdd, abs=1e-12) and got["v_end"] == 0.0, got


@pytest.mark.parametrize("corner", CORNERS)
def test_pwl_slew_and_crossing_by_ngspice_meas(built, corner, tmp_path):
    """drive.pwl for the smallest and the largest slew of the index: a
    voltage source into a resistor, each edge's 20-80 % time and 50 % crossing
    by ngspice's .meas.  A PWL scaled by 0.6 (a ramp's 0-100 % rule applied to
    the record) or with its 50 % point off by a tenth of the slew would miss."""
    rec = drive.load(BUILD, corner)
    vdd = common.corner(corner)["vdd"]
    for slew_ns in (min(SLEWS), max(SLEWS)):
        s = slew_ns * 1e-9
        t_r, t_f = 10e-9, 30e-9
        pts = drive.pwl(rec, "rise", t_r, s, vdd) + drive.pwl(rec, "fall", t_f, s, vdd)
        assert pts[0][1] == 0.0 and pts[-1][1] == 0.0
        body = " ".join(f"{t:.12e} {v:.12g}" for t, v in pts)
        deck = "\n".join([f"* the PWL of char/drive.py at {slew_ns} ns", f"V1 a 0 PWL({body})", "R1 a 0 1k",
                          f".tran {s / 200:.4e} 45e-9 0 {s / 50:.4e}"] + meas_lines("a", vdd, t_r, t_f, 45e-9)
                         + [".end", ""])
        got, _ = ngspice_meas(str(tmp_path / f"pwl{slew_ns}"), deck)
        check_pwl(got, s, t_r, t_f, vdd, f"drive.pwl {corner} {slew_ns} ns")


@pytest.mark.parametrize("corner", CORNERS)
def test_arc_check_sources_slew_and_crossing_by_ngspice_meas(built, corner, tmp_path):
    """The arc-check's own PWL writer (the bench's sources) for the same two
    slews, measured the same way, with the bench's parameters t_r and t_f."""
    vdd = common.corner(corner)["vdd"]
    wave = arc_check.read_drive(os.path.join(BUILD, "char", corner, "drive.json"), corner, vdd)
    t_r, t_f = 10e-9, 30e-9
    lines = arc_check.drive_subckts(wave, vdd, ("a", "b"), (t_r, t_f, 5e-9, 20e-9, 45e-9), max(SLEWS) * 1e-9)
    for k, slew_ns in (("a", min(SLEWS)), ("b", max(SLEWS))):
        s = slew_ns * 1e-9
        deck = "\n".join([f"* the arc-check's source at {slew_ns} ns", f".param t_r={t_r} t_f={t_f}",
                          f".param slew_a={min(SLEWS) * 1e-9} slew_b={max(SLEWS) * 1e-9}"] + lines
                         + [f"X1 a vaskel_drive_{k}", "R1 a 0 1k", f".tran {s / 200:.4e} 45e-9 0 {s / 50:.4e}"]
                         + meas_lines("a", vdd, t_r, t_f, 45e-9) + [".end", ""])
        got, _ = ngspice_meas(str(tmp_path / f"arc{k}"), deck)
        check_pwl(got, s, t_r, t_f, vdd, f"arc-check source {corner} {slew_ns} ns")


#---- the recorded shape against a stage simulated here -----------------------------------
def chain_here(corner, folder):
    """An inverter chain of char drive_* written here: node s<k> is stage k's
    output; the input of the recorded stage, its waveform (t, v) and the
    crossings ngspice's .meas finds on it."""
    cnr = common.corner(corner)
    vdd = cnr["vdd"]
    cell, n, k = N.s("char.drive_cell"), N.i("char.drive_stages"), N.i("char.drive_stage")
    net = common.netlist_path(BUILD, cell, common.extraction_kind(N))
    ramp = N.f("char.drive_ramp") * 1e-9 / (HI - LO)
    lines = [f"* a chain of {n} {cell}, written by tests/test_char_drive.py",
             f'.lib "{common.models(N)}" {cnr["process"]}', f'.include "{net}"',
             f".option gmin={N.s('char.gmin')}", f".temp {cnr['temp']}", f"VS sup 0 {vdd}",
             # rises at 2 ns, falls at 12 ns (the record's chain: 1 and 11 ns)
             f"VI s0 0 PWL(0 0 2n 0 {2e-9 + ramp:.6e} {vdd} 12n {vdd} {12e-9 + ramp:.6e} 0)"]
    for j in range(1, n + 1):
        lines += [f"XI{j} s{j - 1} 0 0 sup sup s{j} {cell}", f"CX{j} s{j} 0 {N.f('char.drive_load')}p"]
    node = f"s{k - 1}"
    step = N.f("char.drive_max_step")
    lines += [f".tran {step} 22n 0 {step}"]
    for nm, lv in (("lo", LO), ("mid", 0.5), ("hi", HI)):
        lines += [f".meas tran r_{nm} WHEN v({node})={lv * vdd} RISE=1",
                  f".meas tran f_{nm} WHEN v({node})={(1 - lv) * vdd if nm != 'mid' else 0.5 * vdd} FALL=1"]
    lines += [".control", "run", f"wrdata wave.txt v({node})", ".endc", ".end", ""]
    got, _ = ngspice_meas(folder, "\n".join(lines))
    d = np.loadtxt(os.path.join(folder, "wave.txt"))
    return d[:, 0], d[:, 1], got, vdd


@pytest.mark.parametrize("corner", CORNERS)
def test_recorded_shape_matches_a_stage_simulated_here(built, corner, tmp_path):
    """The record's points against the chain of chain_here, normalised here:
    time from the .meas crossings (0 at 50 %, unit the 20-80 % time), voltage
    over VDD; the chain's waveform read at each recorded time (held at the
    rails outside the record's own trimmed ends, where both lie within char
    drive_trim of a rail) lies within char tol_drive_shape of the recorded
    value, for each edge.  A rise taken for the fall, or a record scaled by
    0.6, misses."""
    rec = record_of(corner)
    t, v, got, vdd = chain_here(corner, str(tmp_path / "chain"))
    for edge, p in (("rise", "r"), ("fall", "f")):
        unit = abs(got[f"{p}_hi"] - got[f"{p}_lo"])
        tn = (t - got[f"{p}_mid"]) / unit
        win = (tn > -20) & (tn < 20) & (np.abs(t - got[f"{p}_mid"]) < 4e-9)
        here = np.interp(np.array(rec[edge]["t"]), tn[win], v[win] / vdd)
        diff = np.abs(here - np.array(rec[edge]["v"]))
        assert diff.max() <= TOL_SHAPE, \
            f"{corner} {edge}: recorded shape off the simulated stage by {diff.max():.4f} of VDD at " \
            f"t = {rec[edge]['t'][int(diff.argmax())]:.3f}"
        # and against the other edge, mirrored: the two differ by more than the tolerance
        other = "fall" if edge == "rise" else "rise"
        mirrored = np.interp(np.array(rec[edge]["t"]), np.array(rec[other]["t"]), 1 - np.array(rec[other]["v"]))
        assert np.abs(mirrored - np.array(rec[edge]["v"])).max() > TOL_SHAPE, f"{corner}: rise and fall too alike"
        # the stage's own 20-80 % time is the record's (within char tol_drive_shape, taken as a fraction;
        # the two runs' time steps differ, which moves it by up to 0.15 %)
        assert rec[edge]["slew_s"] == pytest.approx(unit, rel=TOL_SHAPE)


@pytest.mark.parametrize("corner", CORNERS)
def test_record_figures_within_their_limits(built, corner):
    """The record's interpolation error is below a tenth of char
    tol_drive_shape, and the recorded stage's shape differs from the stage
    before's by less than char tol_drive_shape (the first ramp forgotten);
    its parameters are the numbers'; char drive_points points per edge."""
    rec = record_of(corner)
    assert rec["params"] == drive.params(N)
    for edge in drive.EDGES:
        e = rec[edge]
        assert len(e["t"]) == N.i("char.drive_points")
        assert e["interp_error"] < TOL_SHAPE / 10, e["interp_error"]
        assert e["change_from_previous_stage"] < TOL_SHAPE, e["change_from_previous_stage"]


#---- a damaged drive record stops the characterisation -------------------------------------
def damaged(rec, how):
    r = json.loads(json.dumps(rec))
    if how == "missing":
        return None
    if how == "not_json":
        return "{ this is not json"
    if how == "no_fall":
        del r["fall"]
    elif how == "times_out_of_order":
        r["rise"]["t"][3], r["rise"]["t"][4] = r["rise"]["t"][4], r["rise"]["t"][3]
    elif how == "not_normalised":
        r["fall"]["t"] = [x * 1.2 for x in r["fall"]["t"]]
    elif how == "other_parameters":
        r["params"]["points"] += 1
    elif how == "failed":
        r = {"corner": r["corner"], "failed": "the extraction of the driver cell vaskel_inv_x1 failed: FAIL test"}
    return json.dumps(r)


HOWS = ["missing", "not_json", "no_fall", "times_out_of_order", "not_normalised", "other_parameters", "failed"]
WHY = {"missing": "not read", "not_json": "is not JSON", "no_fall": "no 'fall'",
       "times_out_of_order": "times not in increasing order", "not_normalised": "not normalised",
       "other_parameters": "recorded with other parameters or netlist than char drive_*",
       "failed": "no waveform recorded: the extraction of the driver cell"}


def build_with(tmp_path, cell, corner, text):
    b = tmp_path / "build"
    (b / "cells").mkdir(parents=True)
    (b / "ext").mkdir()
    (b / "char" / corner).mkdir(parents=True)
    shutil.copy(os.path.join(BUILD, "cells", f"{cell}.lef"), b / "cells")
    kind = common.extraction_kind(N)
    shutil.copy(common.netlist_path(BUILD, cell, kind), b / "ext")
    if text is not None:
        (b / "char" / corner / "drive.json").write_text(text)
    return b


@pytest.mark.parametrize("how", HOWS)
def test_damaged_drive_record_stops_the_characterisation(built, tmp_path, how):
    corner = CORNERS[0]
    cell = LOGIC_CELLS[0]
    b = build_with(tmp_path, cell, corner, damaged(record_of(corner), how))
    out = tmp_path / "out.json"
    r = run([sys.executable, "char/characterise.py", "--cell", cell, "--corner", corner, "--build", str(b),
             "--out", str(out)], cwd=ROOT)
    lines = (r.stdout + r.stderr).strip().splitlines()
    assert r.returncode == 1 and not out.exists(), r.stdout + r.stderr
    assert lines and lines[-1].startswith(f"characterise {cell} {corner}: FAIL drive waveform ") \
        and WHY[how] in lines[-1], lines
    assert not (b / "char" / corner / cell / "char.sp").exists(), "ngspice deck written despite the drive record"


@pytest.mark.parametrize("how", ["missing", "not_json", "no_fall", "times_out_of_order", "not_normalised"])
def test_damaged_drive_record_stops_the_bench(built, tmp_path, how):
    corner = CORNERS[0]
    cell = LOGIC_CELLS[0]
    b = build_with(tmp_path, cell, corner, damaged(record_of(corner), how))
    shutil.copy(os.path.join(BUILD, "ext", f"{cell}.{common.NETLIST_OF[common.extraction_kind(N)]}.status"),
                b / "ext")
    r = run([sys.executable, "char/arc_check.py", "run", "--corner", corner, "--build", str(b),
             "--out", str(tmp_path / "arc.json"), cell], cwd=ROOT)
    assert r.returncode == 1 and not (tmp_path / "arc.json").exists(), r.stdout + r.stderr
    assert r.stdout.strip().splitlines()[-1].startswith(f"arc-check: FAIL bench at {corner}: drive waveform "), \
        r.stdout


def test_failed_drive_record_names_the_cell_in_the_bench(built, tmp_path):
    """A recording that failed (the driver's extraction) is named for each
    cell under "failed", as a failed extraction is, and no cell is benched."""
    corner = CORNERS[0]
    cell = LOGIC_CELLS[-1]
    b = build_with(tmp_path, cell, corner, damaged(record_of(corner), "failed"))
    shutil.copy(os.path.join(BUILD, "ext", f"{cell}.{common.NETLIST_OF[common.extraction_kind(N)]}.status"),
                b / "ext")
    r = run([sys.executable, "char/arc_check.py", "run", "--corner", corner, "--build", str(b),
             "--out", str(tmp_path / "arc.json"), cell], cwd=ROOT)
    assert r.returncode == 0, r.stdout + r.stderr
    d = json.load(open(tmp_path / "arc.json"))
    assert d["cells"] == {} and d["failed"][cell].startswith("the extraction of the driver cell vaskel_inv_x1 failed")


#---- what the figures and the Liberty say ------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_figures_and_liberty_name_the_input_shape(built, corner):
    rec = record_of(corner)
    for cell in LOGIC_CELLS:
        d = json.load(open(os.path.join(BUILD, "char", corner, f"{cell}.json")))
        assert d["drive"]["params"] == rec["params"] and d["drive"]["commit"] == rec["commit"], d["drive"]
    for libdir in (os.path.join(BUILD, "lib"), os.path.join(ROOT, "lib")):
        text = open(os.path.join(libdir, LIBNAME[corner])).read()
        assert "inputs of the shape a real driver makes, not a ramp: " + drive.summary(rec) in text, libdir


def test_makefile_uses_the_ramp_only_for_the_comparison():
    """--input ramp (characterise.py, write_lib.py) appears only in the rules of
    make char-drive-compare, never in the Liberty's."""
    mk = open(os.path.join(ROOT, "char", "char.mk")).read() + open(os.path.join(ROOT, "Makefile")).read()
    uses = [ln for ln in mk.splitlines() if "--input" in ln and not ln.lstrip().startswith("#")]
    assert uses == ["\t  --input $(patsubst %/,%,$(dir $*)) --work $(basename $(abspath $@)) --out $@",
                    "\t  --input ramp --work $(basename $(basename $(abspath $@))) --out $@",
                    "\t@$(PYTHON) char/write_lib.py --corner $(1) --build $(BA) --figures $(DRIVE_CMP_DIR)/$(1) "
                    "--input ramp \\"], uses
    start = mk.index("#---- the driver's waveform against the old ramp")
    for ln in uses:
        assert mk.index(ln) > start, ln
    assert mk.index("char-drive-compare: $(DRIVE_CMP)") > max(mk.index(ln) for ln in uses)


def test_write_lib_refuses_figures_of_the_ramp(built, tmp_path):
    """The Liberty's header names the driver's shape: figures measured with
    --input ramp (or another drive record) are refused by the writer."""
    corner = CORNERS[0]
    b = tmp_path / "build"
    (b / "char" / corner).mkdir(parents=True)
    for cell in json.load(open(os.path.join(ROOT, "char", "cells.json"))):
        if cell.startswith("_"):
            continue
        src = os.path.join(BUILD, "char", corner, f"{cell}.outcome.json")
        d = json.load(open(src))
        if cell == LOGIC_CELLS[0]:
            d["drive"] = {"ramp": "linear ramp"}
        (b / "char" / corner / f"{cell}.outcome.json").write_text(json.dumps(d))
    cells = [c for c in json.load(open(os.path.join(ROOT, "char", "cells.json"))) if not c.startswith("_")]
    r = run([sys.executable, "char/write_lib.py", "--corner", corner, "--build", str(b), "--out",
             str(tmp_path / "x.lib")] + cells, cwd=ROOT)
    assert r.returncode != 0 and "its inputs were not driven by the waveform of char drive_*" in r.stdout + r.stderr, \
        r.stdout + r.stderr


def test_write_lib_ramp_refuses_figures_of_the_driver(built, tmp_path):
    """write_lib.py --input ramp (make char-drive-compare's Liberty only) takes
    figures measured with the ramp alone, and only from a --figures folder."""
    corner = CORNERS[0]
    cells = [c for c in json.load(open(os.path.join(ROOT, "char", "cells.json"))) if not c.startswith("_")]
    r = run([sys.executable, "char/write_lib.py", "--corner", corner, "--build", BUILD, "--input", "ramp",
             "--out", str(tmp_path / "x.lib")] + cells, cwd=ROOT)
    assert r.returncode != 0 and "--input ramp goes with --figures" in r.stderr, r.stdout + r.stderr
    r = run([sys.executable, "char/write_lib.py", "--corner", corner, "--build", BUILD, "--input", "ramp",
             "--figures", os.path.join(BUILD, "char", corner), "--out", str(tmp_path / "x.lib")] + cells, cwd=ROOT)
    assert r.returncode != 0 and "not measured with the ramp (--input ramp)" in r.stdout + r.stderr, \
        r.stdout + r.stderr
    assert not (tmp_path / "x.lib").exists()


#---- the comparison report (make char-drive-compare) ----------------------------------------
FIG_NAMES = {"delay, output rising": "cell_rise", "delay, output falling": "cell_fall",
             "transition, output rising": "rise_transition", "transition, output falling": "fall_transition"}


def report_rows():
    text = open(os.path.join(ROOT, "char", "drive_report.txt")).read()
    m = re.match(r"^drive comparison of vaskel_inv_x1 \(commit ([0-9a-f]{7,40})\)\ncommand: make char-drive-compare\n",
                 text)
    assert m, "the report's first lines name no clean commit or no command"
    rows = []
    for ln in text.split("\n1. Table points\n")[1].split("\n\n")[0].splitlines()[1:]:
        w = ln.split()
        c, s, l_, fig, a, b, d = w[0], float(w[1]), float(w[2]), " ".join(w[3:6]), *map(float, w[6:9])
        rows.append((c, s, l_, FIG_NAMES[fig], a, b, d))
    return m.group(1), text, rows


def chain_rows(text):
    """{(corner, chain, edge): (sim, STA driver, diff %, STA ramp, diff %)} of section 2."""
    sec = text.split("\n2. Chain delay in STA against the block's simulation, with each Liberty\n")[1]
    rows = {}
    for ln in sec.splitlines():
        w = ln.split()
        if len(w) == 8 and w[0] in ("tt", "ss") and re.fullmatch(r"(rise|fall)->(rise|fall)", w[2]):
            rows[(w[0], int(w[1]), w[2].split("->")[0])] = tuple(float(x) for x in w[3:])
    return sec, rows


def test_drive_report_names_its_run_and_its_chain_delays():
    sha, text, rows = report_rows()
    assert run(["git", "cat-file", "-e", sha + "^{commit}"]).returncode == 0, f"commit {sha} not in the history"
    corners = sorted({r[0] for r in rows})
    assert corners == sorted(["tt", "ss"]) and len(rows) == 2 * 3 * 4, rows
    for r in rows:
        assert r[6] == pytest.approx(r[4] - r[5], abs=0.011), r
    sec, chains = chain_rows(text)
    # the block's chains, its buffer chains and its latch paths (block latches), numbered in that order
    n = len(N.l("block.chains")) + len(N.l("block.buffer_chains")) + int(N.f("block.latches"))
    assert sorted(chains) == sorted((c, i, e) for c in ("tt", "ss") for i in range(n) for e in ("rise", "fall")), sec
    for k, (sim, a, da, b, db) in chains.items():
        # the report prints delays to 0.1 ps and differences to 0.01 %, each
        # computed from the unrounded delays: a difference recomputed here from
        # the printed delays is off by at most the delays' rounding (0.05 ps
        # each) carried through, plus the difference's own (0.005 %)
        def tol(x):
            return 0.005 + 100 * (0.05 / sim + 0.05 * x / sim ** 2) + 1e-9
        assert da == pytest.approx(100 * (a - sim) / sim, abs=tol(a)) and \
            db == pytest.approx(100 * (b - sim) / sim, abs=tol(b)), k
    m = re.search(r"largest \|difference\|: driver (\d+\.\d+) %, ramp (\d+\.\d+) %", sec)
    assert m and float(m.group(1)) == pytest.approx(max(abs(v[2]) for v in chains.values()), abs=0.006) \
        and float(m.group(2)) == pytest.approx(max(abs(v[4]) for v in chains.values()), abs=0.006), sec


def test_drive_report_chain_delays_are_block_sims(built):
    """Section 2's simulated delays and its STA of the library's Liberty are
    the gate block-sim's figures of this build (build/block/sim/report.txt),
    case by case, to the report's rounding: the comparison read the same runs."""
    _, text, _ = report_rows()
    _, chains = chain_rows(text)
    rep = open(os.path.join(BUILD, "block", "sim", "report.txt")).read()
    got = {}
    for m in re.finditer(r"^chain (\d+) \(\d+ nets\) (tt|ss) (rise|fall)->(?:rise|fall): STA (\d+\.\d+) ps, "
                         r"sim (\d+\.\d+) ps", rep, re.M):
        got[(m.group(2), int(m.group(1)), m.group(3))] = (float(m.group(5)), float(m.group(4)))
    assert sorted(got) == sorted(chains), (sorted(got), sorted(chains))
    for k, (sim, sta) in got.items():
        assert chains[k][0] == pytest.approx(sim, abs=0.051) and chains[k][1] == pytest.approx(sta, abs=0.051), \
            (k, chains[k], sim, sta)


def test_drive_report_driver_column_is_the_liberty_of_its_commit(tmp_path):
    """The driver column: the committed Liberty of the report's own commit (git
    show), entry for entry, to the report's rounding."""
    sha, _, rows = report_rows()
    for corner in ("tt", "ss"):
        name = N.s(f"corner.{corner}.lib") + ".lib"
        r = run(["git", "show", f"{sha}:lib/{name}"])
        assert r.returncode == 0, r.stderr
        (tmp_path / name).write_text(r.stdout)
        L = liberty.parse_file(str(tmp_path / name))
        for c, s, l_, tab, a, _, _ in rows:
            if c != corner:
                continue
            i1, i2, vals = liberty.table(L, "vaskel_inv_x1", "Y", "A", tab)
            assert vals[i1.index(s)][i2.index(l_)] * 1e3 == pytest.approx(a, abs=0.006), (c, s, l_, tab)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_drive_report_ramp_column_against_a_bench(built, corner, tmp_path):
    """The ramp column against a bench written here: vaskel_inv_x1 on the
    characterised netlist, one instance per point, driven by a linear PULSE
    ramp of the point's 20-80 % time, its delays and transitions by .meas;
    within char tol_time.  At the datasheets' point the driver's and the
    ramp's fall transitions differ by more than twice that, so columns taken
    for each other would miss."""
    _, _, rows = report_rows()
    cnr = common.corner(corner)
    vdd = cnr["vdd"]
    pts = sorted({(s, l_) for c, s, l_, *_ in rows if c == corner})
    net = common.netlist_path(BUILD, "vaskel_inv_x1", common.extraction_kind(N))
    lines = ["* vaskel_inv_x1 driven by ramps, written by tests/test_char_drive.py",
             f'.lib "{common.models(N)}" {cnr["process"]}', f'.include "{net}"',
             f".option gmin={N.s('char.gmin')}", f".temp {cnr['temp']}"]
    for k, (s, l_) in enumerate(pts):
        full = s * 1e-9 / (HI - LO)
        lines += [f"VS{k} p{k} 0 {vdd}",
                  f"VI{k} a{k} 0 PULSE(0 {vdd} 2n {full:.6e} {full:.6e} {10e-9 - full:.6e} 40n)",
                  f"XI{k} a{k} 0 0 p{k} p{k} y{k} vaskel_inv_x1", f"CL{k} y{k} 0 {l_}p",
                  f".meas tran cell_fall_{k} TRIG v(a{k}) VAL={vdd / 2} RISE=1 TARG v(y{k}) VAL={vdd / 2} FALL=1",
                  f".meas tran cell_rise_{k} TRIG v(a{k}) VAL={vdd / 2} FALL=1 TARG v(y{k}) VAL={vdd / 2} RISE=1",
                  f".meas tran fall_transition_{k} TRIG v(y{k}) VAL={HI * vdd} FALL=1 TARG v(y{k}) VAL={LO * vdd} FALL=1",
                  f".meas tran rise_transition_{k} TRIG v(y{k}) VAL={LO * vdd} RISE=1 TARG v(y{k}) VAL={HI * vdd} RISE=1"]
    lines += [f".tran 1p 22n 0 {N.f('char.max_step')}", ".end", ""]
    got, _ = ngspice_meas(str(tmp_path / "ramp"), "\n".join(lines))
    for c, s, l_, tab, a, b, _ in rows:
        if c != corner:
            continue
        bench = got[f"{tab}_{pts.index((s, l_))}"] * 1e12
        assert b == pytest.approx(bench, rel=TOL_T), f"{corner} ({s}, {l_}) {tab}: report's ramp {b} ps, bench {bench:.2f}"
        if (s, l_) == (N.f("char.point_slew"), N.f("char.point_load")) and tab == "fall_transition":
            assert abs(a - b) > 2 * TOL_T * b, f"{corner}: driver and ramp too alike to tell apart at the point"


#---- the record's greatest differences, on unequal inputs in both orders -------------------
@pytest.mark.parametrize("order", [0, 1])
def test_shape_difference_is_the_largest(order):
    """change_from_previous_stage is the largest difference of two shapes: one
    point off by 0.05, the others by 0.001 or less, in either order of the
    two shapes and of the points; the least or the mean would miss."""
    t = np.linspace(-1, 3, 41)
    a = np.clip((t + 1) / 4, 0, 1)
    b = a + np.where(np.arange(41) % 2 == 0, 0.001, -0.0005)
    b[20] = a[20] + 0.05
    if order:
        t, a, b = t, b, a
    assert drive.shape_difference((t, a), (t, b), "rise") == pytest.approx(0.05)
    assert drive.shape_difference((t, b), (t, a), "rise") == pytest.approx(0.05)


@pytest.mark.parametrize("bump_at", [5, 35])
def test_interpolation_error_is_the_largest_left(bump_at):
    """select()'s error is the largest distance of any sample from the line
    through the kept points: with room for the endpoints only, a bump of 0.04
    at either end of a ramp of samples off by at most 0.001 is what it reports."""
    t = np.linspace(0, 1, 41)
    v = t + np.where(np.arange(41) % 2 == 0, 0.001, 0.0)
    v[0], v[-1] = 0.0, 1.0
    v[bump_at] += 0.04
    keep, err = drive.select(t, v, 2, [])
    assert keep == [0, 40] and err == pytest.approx(0.04 + (0.001 if bump_at % 2 == 0 else 0.0))
