"""tests/test_write_margin.py -- the gate write-margin (sim/write_margin.py).

What it is: the gate's bench run once on the latch's extracted netlist of the
main build (the one `char extraction` names); its figures against a bench
written apart here (its own reading of the netlist, its own deck, ngspice's
.meas for the threshold); the verdict just past and just inside the limit,
for each corner and direction alone, from a copy of the numbers and from
copies of the results; the least margin on unequal inputs in both orders; a
missing or garbled netlist or status file, and a netlist in which the
feedback's devices cannot be found exactly, each failing by the gate's own
line; and the planted fault of issue 7, item 5 (the feedback widened to the
input path's size, schematic and layout together): write-margin fails at ss
by its own verdict line while LVS passes.
What it is not: a test of the extraction or of the latch's timing.
"""
import json
import os
import re
import shutil
import sys

import pytest

from conftest import BUILD, N, ROOT, run
from test_cells_faults import make_errors

sys.path.insert(0, os.path.join(ROOT, "sim"))
import write_margin  # noqa: E402

CELL = "vaskel_latch_x1"
KIND = {"cap": "sim", "rc": "rc", "rc1": "rc1"}[N.s("char.extraction")]
SCRIPT = os.path.join(ROOT, "sim", "write_margin.py")
LIMIT = N.f("limit.write_margin")
ITEMS = [(k, d) for k in N.l("corners") for d in write_margin.DIRECTIONS]
# the tests that read the gate's one run (the module fixture `measured`) share a
# worker, so that the run is made once under xdist's loadgroup (tests/run.py)
MEASURED = pytest.mark.xdist_group("write_margin_measured")


def wm(*args, cwd=ROOT):
    return run([sys.executable, SCRIPT, *args], cwd=cwd)


def summary(res):
    lines = [ln for ln in res.stdout.splitlines() if ln.strip()]
    return lines[-1] if lines else ""


def ext_copy(tmp_path):
    """The main build's extraction files of the latch, copied to tmp_path/ext."""
    d = tmp_path / "ext"
    d.mkdir()
    for k in ("sim", "rc", "rc1"):
        for suffix in ("spice", "status"):
            src = os.path.join(BUILD, "ext", f"{CELL}.{k}.{suffix}")
            assert os.path.isfile(src), f"no {src}: make prereqs first"
            shutil.copy2(src, d / f"{CELL}.{k}.{suffix}")
    return d


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The gate's run on the main build's netlist: (stdout, {corner: result})."""
    tmp = tmp_path_factory.mktemp("wm")
    ext = ext_copy(tmp)
    res = wm("run", "--ext-dir", str(ext), "--out", str(tmp / "out"))
    # every corner measured; the verdict on the library itself is tests/test_gates.py's
    problems = [ln for ln in res.stdout.splitlines() if ln.startswith("  problem: ")]
    assert summary(res).startswith("write-margin: ") and all("below the limit" in p for p in problems), \
        res.stdout + res.stderr
    out = {}
    for k in N.l("corners"):
        out[k] = json.load(open(tmp / "out" / CELL / f"{k}.json"))
    return res.stdout, out


#---- the least margin -------------------------------------------------------------------
@pytest.mark.parametrize("first", [True, False])
def test_least_margin_on_unequal_inputs(first):
    items = [(0.31, "a"), (0.12, "b")]
    assert write_margin.least(items if first else items[::-1]) == (0.12, "b")


@pytest.mark.parametrize("first", [True, False])
def test_least_margin_of_the_summary_on_unequal_results(tmp_path, first):
    paths = []
    for k, vx in ((N.l("corners")[0], 0.60), (N.l("corners")[1], 0.40)):
        vdd = N.f(f"corner.{k}.vdd")
        r = {"cell": CELL, "corner": k, "vdd": vdd, "v_m": 0.5 * vdd,
             "v_x": {"write-high": 0.5 * vdd + vx * vdd, "write-low": 0.5 * vdd - 0.45 * vdd}}
        p = tmp_path / f"{k}.json"
        p.write_text(json.dumps(r))
        paths.append(str(p))
    res = wm("judge", *(paths if first else paths[::-1]))
    assert res.returncode == 0, res.stdout
    assert f"least margin 0.4000 VDD ({CELL} {N.l('corners')[1]} write-high)" in summary(res), res.stdout


#---- the figures against a bench written apart -------------------------------------------
def own_reading(path):
    """This test's own reading of the netlist: nets by name (the part of a
    node's name before its first dot, as Magic and extresist name sub-nodes),
    device lines as (name, drain, gate, source, model)."""
    text = re.sub(r"\n\+", " ", open(path).read())
    devs = []
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0][0] in "Xx" and len(w) > 5:
            devs.append((w[0], w[1].split(".")[0], w[2].split(".")[0], w[3].split(".")[0], w[5]))
    return text, devs


def independent_margins(tmp, corner):
    net = os.path.join(BUILD, "ext", f"{CELL}.{KIND}.spice")
    text, devs = own_reading(net)
    nf = [d for d in devs if d[4].endswith("nfet_01v8") and d[2] == "clkb" and "X" in (d[1], d[3])]
    pf = [d for d in devs if d[4].endswith("pfet_01v8") and d[2] == "CLK" and "X" in (d[1], d[3])]
    assert len(nf) == 1 and len(pf) == 1, (nf, pf)
    # the forward inverter's two gate terminals, as the netlist names them
    fwd = [ln.split()[2] for ln in text.splitlines() if ln.split()[:1]
           and any(ln.split()[0] == d[0] for d in devs if d[2] == "X" and "y" in (d[1], d[3]))]
    assert len(fwd) == 2, fwd
    copies = {}
    for sub, on in (("latch_on", True), ("latch_off", False)):
        lines = []
        for ln in text.splitlines():
            w = ln.split()
            if w[:1] and w[0] == nf[0][0]:
                w[2] = "VPWR" if on else "VGND"
                ln = " ".join(w)
            elif w[:1] and w[0] == pf[0][0]:
                w[2] = "VGND" if on else "VPWR"
                ln = " ".join(w)
            elif w[:1] and w[0].lower() == ".subckt":
                ln = ln.replace(f".subckt {CELL} ", f".subckt {sub} ", 1) + " X y"
            elif w[:1] and w[0].lower() == ".ends":
                ln = f".ends {sub}"
            lines.append(ln)
        copies[sub] = tmp / f"{sub}.spice"
        copies[sub].write_text("\n".join(lines) + "\n")
    ports = [p for p in re.search(rf"^\.subckt {CELL} (.*)$", text, re.M | re.I).group(1).split() if "=" not in p]
    vdd = N.f(f"corner.{corner}.vdd")
    models = os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], N.s("char.models"))

    def inst(name, sub, clk, d, x, y):
        conn = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", "CLK": clk, "D": d, "Q": f"q{name}"}
        return f"X{name} {' '.join(conn[p] for p in ports)} {x} {y} {sub}"

    def at(name, node, outer):
        return outer if node.lower() == "x" else f"x{name}.{node.lower()}"
    deck = [f"* independent write-margin bench of {CELL} at {corner}",
            f'.lib "{models}" {N.s(f"corner.{corner}.process")}',
            f'.include "{copies["latch_on"]}"', f'.include "{copies["latch_off"]}"',
            f".temp {N.s(f'corner.{corner}.temp')}", f".options gmin={N.s('char.gmin')}",
            f"VDD vdd 0 {vdd}",
            # both writes and the threshold, each read in one sweep of a source on the third's X
            inst("1", "latch_on", "vdd", "0", "xa", "vdd"), inst("2", "latch_on", "vdd", "vdd", "xb", "0"),
            "VSW xc 0 0", inst("3", "latch_off", "0", "0", "xc", "yc"),
            f".dc VSW 0 {vdd} {vdd / 2000:.6g}",
            ".meas dc vm find v(xc) when v(yc)=v(xc)"]
    for k, g in enumerate(fwd):
        deck += [f".meas dc ga{k} find v({at('1', g, 'xa')}) at=0", f".meas dc gb{k} find v({at('2', g, 'xb')}) at=0"]
    deck.append(".end")
    d = tmp / corner
    d.mkdir()
    (d / "deck.sp").write_text("\n".join(deck) + "\n")
    (d / ".spiceinit").write_text("set num_threads=1\n")
    r = run(["ngspice", "-b", "deck.sp"], cwd=str(d), env={"OMP_NUM_THREADS": "1"})
    got = {k: float(v) for k, v in re.findall(r"^(vm|ga\d|gb\d)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    assert r.returncode == 0 and len(got) == 5, r.stdout[-3000:] + r.stderr[-2000:]
    vm = got["vm"]
    return {"write-high": (min(got["ga0"], got["ga1"]) - vm) / vdd, "write-low": (vm - max(got["gb0"], got["gb1"])) / vdd}


@MEASURED
@pytest.mark.parametrize("corner", N.l("corners"))
def test_margins_agree_with_a_bench_written_apart(measured, tmp_path, corner):
    own = independent_margins(tmp_path, corner)
    r = measured[1][corner]
    for d in write_margin.DIRECTIONS:
        gate = write_margin.margin(d, r["v_x"][d], r["v_m"], r["vdd"])
        # 0.002 of VDD: a tenth of the sweep's own step of this bench, far below a swapped sense or a factor of 2
        assert abs(gate - own[d]) < 0.002, (corner, d, gate, own[d])
        line = re.search(rf"^  (ok  |FAIL) write-margin {CELL} {corner} {d}: .* margin ([-0-9.]+) VDD", measured[0], re.M)
        assert line and abs(float(line.group(2)) - own[d]) < 0.002, measured[0]


#---- the limit, each side, one item at a time ------------------------------------------------
def numbers_with_limit(tmp_path, value):
    text = open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
    m = re.search(r"^(dict set ::vaskel::N limit write_margin\s+)([0-9.]+)", text, re.M)
    assert m
    p = tmp_path / "vaskel.tcl"
    p.write_text(text[:m.start(2)] + f"{value:.6f}" + text[m.end(2):])
    return str(p)


def write_results(tmp_path, results):
    paths = []
    for k, r in results.items():
        p = tmp_path / f"{k}.json"
        p.write_text(json.dumps(r))
        paths.append(str(p))
    return paths


@MEASURED
@pytest.mark.parametrize("side", ["past", "inside"])
def test_limit_just_above_the_least_measured_margin(measured, tmp_path, side):
    """A copy of the numbers with the limit just above the least measured
    margin fails on that corner and direction alone; just below it passes."""
    margins = sorted((write_margin.margin(d, measured[1][k]["v_x"][d], measured[1][k]["v_m"],
                                          measured[1][k]["vdd"]), k, d) for k, d in ITEMS)
    (m0, k0, d0), m1 = margins[0], margins[1][0]
    delta = min(0.001, (m1 - m0) / 3)
    assert delta > 0
    nums = numbers_with_limit(tmp_path, m0 + delta if side == "past" else m0 - delta)
    res = wm("--numbers", nums, "judge", *write_results(tmp_path, measured[1]))
    fails = re.findall(rf"^  FAIL write-margin {CELL} (\S+) (\S+):", res.stdout, re.M)
    if side == "past":
        assert res.returncode == 1 and summary(res).startswith("write-margin: FAIL"), res.stdout
        assert fails == [(k0, d0)], res.stdout
    else:
        assert res.returncode == 0 and summary(res).startswith("write-margin: PASS") and not fails, res.stdout


@MEASURED
@pytest.mark.parametrize("side", ["past", "inside"])
@pytest.mark.parametrize("corner,direction", ITEMS)
def test_one_item_at_the_limit(measured, tmp_path, corner, direction, side):
    """A copy of the results with one corner's V(X) of one direction moved so
    that its margin is just below (past) or just above (inside) the limit,
    the rest as measured: only that item fails, or all pass.  While a
    measured margin lies below the numbers' limit (the gate fails on the
    library: tests/test_gates.py), the limit of this test is a copy of the
    numbers with the limit 0.02 below the least measured margin."""
    results = json.loads(json.dumps(measured[1]))
    least = min(write_margin.margin(d, results[k]["v_x"][d], results[k]["v_m"], results[k]["vdd"]) for k, d in ITEMS)
    limit = min(LIMIT, round(least - 0.02, 4))
    r = results[corner]
    m = limit - 0.0005 if side == "past" else limit + 0.0005
    sign = 1 if direction == "write-high" else -1
    r["v_x"][direction] = r["v_m"] + sign * m * r["vdd"]
    res = wm("--numbers", numbers_with_limit(tmp_path, limit), "judge", *write_results(tmp_path, results))
    fails = re.findall(rf"^  FAIL write-margin {CELL} (\S+) (\S+): .* margin ([-0-9.]+) VDD", res.stdout, re.M)
    if side == "past":
        assert res.returncode == 1 and summary(res).startswith("write-margin: FAIL"), res.stdout
        assert fails == [(corner, direction, f"{m:.4f}")], res.stdout
        assert f"problem: {CELL} at {corner}, {direction}: margin {m:.4f} VDD below the limit" in res.stdout
    else:
        assert res.returncode == 0 and not fails, res.stdout


@MEASURED
def test_a_corner_missing_fails(measured, tmp_path):
    results = dict(measured[1])
    gone = N.l("corners")[-1]
    del results[gone]
    res = wm("judge", *write_results(tmp_path, results))
    assert res.returncode == 1 and f"problem: {CELL}: no result at corner {gone}" in res.stdout, res.stdout


@MEASURED
def test_garbled_result_fails(measured, tmp_path):
    paths = write_results(tmp_path, measured[1])
    text = open(paths[0]).read()
    open(paths[0], "w").write(text[:40])
    res = wm("judge", *paths)
    assert res.returncode == 1 and "unparsed result" in res.stdout and summary(res).startswith("write-margin: FAIL")


#---- inputs missing or garbled: the gate's own line -------------------------------------------
def run_on(ext, tmp_path):
    res = wm("run", "--ext-dir", str(ext), "--out", str(tmp_path / "out"))
    assert res.returncode == 1 and summary(res).startswith("write-margin: FAIL"), res.stdout + res.stderr
    return res.stdout


def test_status_file_missing_fails(tmp_path):
    ext = ext_copy(tmp_path)
    os.remove(ext / f"{CELL}.rc.status")
    assert re.search(rf"^  problem: {CELL}: no status file .*{CELL}\.rc\.status", run_on(ext, tmp_path), re.M)


@pytest.mark.parametrize("kind", ["sim", "rc", "rc1"])
def test_failed_extraction_fails(tmp_path, kind):
    ext = ext_copy(tmp_path)
    (ext / f"{CELL}.{kind}.status").write_text(f"FAIL {CELL}: Magic's {kind} extraction exited 1\n")
    out = run_on(ext, tmp_path)
    assert f"problem: {CELL}: the {kind} extraction failed: FAIL {CELL}: Magic's {kind} extraction exited 1" in out, out


def test_netlist_missing_fails(tmp_path):
    ext = ext_copy(tmp_path)
    os.remove(ext / f"{CELL}.{KIND}.spice")
    assert f"problem: {CELL}: no extracted netlist" in run_on(ext, tmp_path)


def test_garbled_netlist_fails(tmp_path):
    ext = ext_copy(tmp_path)
    p = ext / f"{CELL}.{KIND}.spice"
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    assert re.search(r"^  problem: .*(no complete \.subckt|unparsed)", run_on(ext, tmp_path), re.M)


def test_feedback_device_twice_fails(tmp_path):
    """A second nfet between X and a node, gated by clkb: the feedback's nfet is not found exactly."""
    ext = ext_copy(tmp_path)
    p = ext / f"{CELL}.{KIND}.spice"
    text = p.read_text()
    text = re.sub(r"^(\.ends)", "Xextra X clkb extra_node VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n\\1",
                  text, count=1, flags=re.M | re.I)
    p.write_text(text)
    assert re.search(r"^  problem: .*: 2 devices found as the feedback's nfet between X and nm gated by clkb",
                     run_on(ext, tmp_path), re.M)


def test_feedback_gate_not_on_clkb_fails(tmp_path):
    """The clocked feedback nfet's gate moved to CLK: no device is found as it."""
    ext = ext_copy(tmp_path)
    p = ext / f"{CELL}.{KIND}.spice"
    nl = write_margin.Netlist(str(p), CELL)
    n_dev = write_margin.find_feedback(nl, N)[0]
    lines = nl.lines
    w = lines[n_dev["line"]].split()
    w[2] = "CLK"
    lines[n_dev["line"]] = " ".join(w)
    p.write_text("\n".join(lines) + "\n")
    assert re.search(r"^  problem: .*: 0 devices found as the feedback's nfet", run_on(ext, tmp_path), re.M)


#---- the planted fault (issue 7, item 5) -----------------------------------------------------
@pytest.mark.fault("latch-feedback-widened")
def test_feedback_widened_caught_by_write_margin_at_ss(repo_copy):
    """Damaged copy 63: the feedback's four devices made the transmission
    gate's size in the schematic and the layout together.  LVS passes on it
    (the layout is the schematic); write-margin fails at ss by its own line."""
    repo_copy.take_build()
    repo_copy.patch("63_latch_feedback_widened.patch")
    res = repo_copy.make("lvs")
    assert res.returncode == 0 and re.search(r"^lvs: PASS\b", res.stdout, re.M), res.stdout + res.stderr
    assert re.search(rf"^lvs {CELL}: matched uniquely", res.stdout, re.M), res.stdout
    res = repo_copy.make("write-margin")
    out = res.stdout + res.stderr
    assert res.returncode != 0, out[-4000:]
    assert make_errors(out) == ["write-margin"], out[-4000:]
    assert summary(res).startswith("write-margin: FAIL"), out[-4000:]
    assert re.search(rf"^  FAIL write-margin {CELL} ss write-(high|low): .* margin -?[0-9.]+ VDD \(below the limit",
                     res.stdout, re.M), out[-4000:]
    assert re.search(rf"^  problem: {CELL} at ss, write-(high|low): margin .* below the limit", res.stdout, re.M)


def test_feedback_stack_not_gated_by_y_fails(tmp_path):
    """The device behind the clocked feedback nfet (on nm) gated by X instead of y: the stack is not the feedback's."""
    ext = ext_copy(tmp_path)
    p = ext / f"{CELL}.{KIND}.spice"
    nl = write_margin.Netlist(str(p), CELL)
    n_dev, _, nm, _ = write_margin.find_feedback(nl, N)
    behind = [d for d in nl.devices if d is not n_dev and nm in (nl.net(d["d"]), nl.net(d["s"]))]
    assert len(behind) == 1
    lines = nl.lines
    w = lines[behind[0]["line"]].split()
    w[2] = "X"
    lines[behind[0]["line"]] = " ".join(w)
    p.write_text("\n".join(lines) + "\n")
    assert re.search(r"^  problem: .*: behind the feedback's nfet between X and nm gated by clkb .* there is not one",
                     run_on(ext, tmp_path), re.M)
