"""tests/test_compare.py -- the FO4 bench (char/fo4.py) and the kit comparison (flow/compare.py).

What it is: the FO4 delay of vaskel_inv_x1 at every corner against a bench
written apart here (a chain of fan-out-4 stages, the stage in its middle
measured by ngspice's .meas), within char tol_time; the bilinear
interpolation the comparison uses, on unequal inputs in both orders and in
both orders of a table's variables; a figure of our cell in the report equal
to the committed Liberty's table value at the datasheets' point (a grid
point) and to this test's own bilinear value at the comparison's point; the
latch's D->Q in FO4 as the report's two figures divide; and a kit Liberty or
a kit cell missing failing the comparison by its own line.
What it is not: a limit on the comparison's ratios (there is none).
"""
import json
import os
import re
import sys

import pytest

from conftest import BUILD, N, ROOT, run

sys.path.insert(0, os.path.join(ROOT, "char"))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import liberty  # noqa: E402
import compare  # noqa: E402

INV = "vaskel_inv_x1"
KIND = {"cap": "sim", "rc": "rc", "rc1": "rc1"}[N.s("char.extraction")]


@pytest.fixture(scope="module")
def fo4(tmp_path_factory):
    out = tmp_path_factory.mktemp("fo4")
    r = run([sys.executable, "char/fo4.py", "--build", BUILD, "--out", str(out)])
    assert r.returncode == 0 and "fo4: PASS" in r.stdout, r.stdout + r.stderr
    return json.load(open(out / "fo4.json"))


#---- FO4 against a chain of fan-out-4 stages ---------------------------------------------------
def chain_delays(tmp, corner):
    """Stage 4 of a chain of 6 inverters, each driving the next and three
    more, every one of those three driving four; .meas from stage 4's input
    to its output at 50 %."""
    net = os.path.join(BUILD, "ext", f"{INV}.{KIND}.spice")
    ports = None
    for ln in re.sub(r"\n\+", " ", open(net).read()).splitlines():
        if ln.lower().startswith(f".subckt {INV} "):
            ports = ln.split()[2:]
    assert ports and sorted(ports) == sorted(["A", "VGND", "VNB", "VPB", "VPWR", "Y"]), ports
    vdd = N.f(f"corner.{corner}.vdd")
    models = os.path.join(os.environ["PDK_ROOT"], os.environ["PDK"], N.s("char.models"))
    L = [f"* FO4 chain of {INV} at {corner}: written by tests/test_compare.py",
         f'.lib "{models}" {N.s(f"corner.{corner}.process")}', f'.include "{net}"',
         f".temp {N.s(f'corner.{corner}.temp')}", f".option gmin={N.s('char.gmin')}",
         f"VS vs 0 {vdd}", f"VIN c0 0 PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0)"]
    k = [0]

    def inv(a, y):
        k[0] += 1
        c = {"A": a, "Y": y, "VPWR": "vs", "VPB": "vs", "VGND": "0", "VNB": "0"}
        L.append(f"XI{k[0]} {' '.join(c[p] for p in ports)} {INV}")
    for s in range(1, 7):
        inv(f"c{s - 1}", f"c{s}")
        for j in range(3):
            inv(f"c{s}", f"c{s}s{j}")
            for m in range(4):
                inv(f"c{s}s{j}", f"c{s}s{j}f{m}")
    th = N.f("char.delay_threshold") / 100 * vdd
    # c0 rises at 2 ns: c3 (stage 4's input) falls, c4 rises: stage 4's rise delay; then the reverse at 7 ns
    L += [f".tran 1p 12n 0 {N.s('char.max_step')}",
          f".meas tran trise trig v(c3) val={th} fall=1 targ v(c4) val={th} rise=1",
          f".meas tran tfall trig v(c3) val={th} rise=1 targ v(c4) val={th} fall=1",
          ".end"]
    d = tmp / corner
    d.mkdir()
    (d / "chain.sp").write_text("\n".join(L) + "\n")
    (d / ".spiceinit").write_text("set num_threads=1\n")
    r = run(["ngspice", "-b", "chain.sp"], cwd=str(d), env={"OMP_NUM_THREADS": "1"})
    got = dict(re.findall(r"^(trise|tfall)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M))
    assert r.returncode == 0 and len(got) == 2, r.stdout[-3000:] + r.stderr[-2000:]
    return float(got["trise"]), float(got["tfall"])


@pytest.mark.xdist_group("fo4_measured")     # one worker, so that the module's FO4 run is made once
@pytest.mark.parametrize("corner", N.l("corners"))
def test_fo4_agrees_with_a_chain_of_fo4_stages(fo4, tmp_path, corner):
    rise, fall = chain_delays(tmp_path, corner)
    m = fo4["corners"][corner]
    tol = N.f("char.tol_time")
    for name, gate, own in (("rise", m["rise_s"], rise), ("fall", m["fall_s"], fall),
                            ("FO4", m["fo4_s"], (rise + fall) / 2)):
        assert abs(gate - own) <= tol * own, (corner, name, gate, own)


#---- the interpolation --------------------------------------------------------------------------
def f(x1, x2):
    return 3.0 * x1 + 7.0 * x2 + 11.0 * x1 * x2 + 0.5      # bilinear: interpolation is exact on it


@pytest.mark.parametrize("x1,x2", [(0.05, 0.005), (0.005, 0.05)])
def test_bilinear_on_unequal_inputs_both_orders(x1, x2):
    """Both inputs lie inside both indices, so an interpolation that took x1
    along index_2 would give f(x2, x1), which differs from f(x1, x2)."""
    i1 = i2 = [0.001, 0.003, 0.01, 0.03, 0.1]
    rows = [[f(a, b) for b in i2] for a in i1]
    assert liberty.interpolate(i1, i2, rows, x1, x2) == pytest.approx(f(x1, x2), rel=1e-12)
    assert abs(f(x1, x2) - f(x2, x1)) > 0.01
    # the same table with its variables in the other order
    cols = [[f(a, b) for a in i1] for b in i2]
    assert liberty.interpolate(i2, i1, cols, x2, x1) == pytest.approx(f(x1, x2), rel=1e-12)


def lib_with(variables, swap):
    """A Liberty of one cell whose cell_rise table is f(transition, load), its variables in either order."""
    i_s, i_c = "0.01, 0.03, 0.08, 0.2", "0.0015, 0.0045, 0.009, 0.02"
    ts, cs = [0.01, 0.03, 0.08, 0.2], [0.0015, 0.0045, 0.009, 0.02]
    if swap:
        rows = [", ".join(f"{f(s, c):.12g}" for s in ts) for c in cs]
        idx = f'index_1 ("{i_c}") ; index_2 ("{i_s}") ;'
    else:
        rows = [", ".join(f"{f(s, c):.12g}" for c in cs) for s in ts]
        idx = f'index_1 ("{i_s}") ; index_2 ("{i_c}") ;'
    vals = ", ".join(f'"{r}"' for r in rows)
    t = "".join(f"{k} (t) {{ {idx} values ({vals}) ; }}" for k in ("cell_rise", "cell_fall"))
    p = "".join(f"{k} (e) {{ {idx} values ({vals}) ; }}" for k in ("rise_power", "fall_power"))
    return liberty.parse(
        f"library (x) {{ lu_table_template (t) {{ variable_1 : {variables[0]} ; variable_2 : {variables[1]} ; }} "
        f"power_lut_template (e) {{ variable_1 : {variables[0].replace('input_net_transition', 'input_transition_time')} ; "
        f"variable_2 : {variables[1].replace('input_net_transition', 'input_transition_time')} ; }} "
        f"cell (c) {{ area : 1 ; pin (Y) {{ timing () {{ related_pin : A ; {t} }} "
        f"internal_power () {{ related_pin : A ; {p} }} }} }} }}")


@pytest.mark.parametrize("swap", [False, True])
def test_comparison_reads_either_order_of_variables(swap):
    v = ["input_net_transition", "total_output_net_capacitance"]
    lib = lib_with(v[::-1] if swap else v, swap)
    got = compare.value_at(lib, "c", "Y", "A", "cell_rise", 0.05, 0.005)
    assert got == pytest.approx(f(0.05, 0.005), rel=1e-9)
    assert compare.value_at(lib, "c", "Y", "A", "rise_power", 0.05, 0.005) == pytest.approx(f(0.05, 0.005), rel=1e-9)


@pytest.mark.parametrize("first", [True, False])
def test_one_dimensional_interpolation_on_unequal_inputs(first):
    idx, vals = [0.01, 0.1, 1.0], [2.0, 5.0, 50.0]
    x = 0.05 if first else 0.5
    want = 2.0 + (0.05 - 0.01) / 0.09 * 3.0 if first else 5.0 + (0.5 - 0.1) / 0.9 * 45.0
    assert compare.interp1(idx, vals, x) == pytest.approx(want)


#---- the report ------------------------------------------------------------------------------------
def compare_run(tmp_path, fo4_json=None, numbers=None, env=None):
    if fo4_json is None:
        fo4_json = tmp_path / "fo4.json"
        fo4_json.write_text(json.dumps({"cell": INV, "commit": "0000000", "command": "test",
                                        "corners": {k: {"fo4_s": 1e-10 * (1 + i)} for i, k in enumerate(N.l("corners"))}}))
    cmd = [sys.executable, "flow/compare.py", "--fo4", str(fo4_json), "--out", str(tmp_path / "report.txt")]
    if numbers:
        cmd += ["--numbers", numbers]
    return run(cmd, env=env)


def line_of(text, cell, kit, slew, load):
    pat = rf"^{cell} vs sky130_fd_sc_{kit}__\w+: .* at {slew:g} ns, {load:g} pF; make compare, commit [0-9a-f]{{7,40}}"
    m = re.search(pat, text, re.M)
    assert m, f"no line {pat}:\n{text}"
    return m.group(0)


def compared_cells():
    d = json.load(open(os.path.join(ROOT, "char", "cells.json")))
    out = []
    for c, v in d.items():
        if c.startswith("_") or v["kind"] in ("tap", "fill"):
            continue
        q = list(v["functions"])[0]
        rel = v["latch"]["data_in"] if v["kind"] == "latch" else None
        out.append((c, q, rel))
    return out


@pytest.mark.parametrize("cell,out,rel", compared_cells())
def test_our_figure_is_the_committed_liberty_value(tmp_path, cell, out, rel):
    res = compare_run(tmp_path)
    text = res.stdout
    lib = liberty.parse_file(os.path.join(ROOT, "lib", N.s("corner.tt.lib") + ".lib"))
    if rel is None:
        pins = [p for p in lib.sub("cell", cell)[0].sub("pin") if p.sub("timing")]
        rel = pins[0].sub("timing")[0].attr("related_pin")
    i1, i2, rows = liberty.table(lib, cell, out, rel, "cell_rise")
    _, _, erows = liberty.table(lib, cell, out, rel, "rise_power")
    s, c = N.f("char.point_slew"), N.f("char.point_load")
    ln = line_of(text, cell, "hd", s, c)
    arc = re.escape(f"{rel}->{out}")
    got = float(re.search(arc + r": rise ([-0-9.]+) / ", ln).group(1))
    # a grid point: the table's own value
    assert got == pytest.approx(rows[i1.index(s)][i2.index(c)] * 1e3, abs=0.006), ln
    egot = float(re.search(r"energy output rise ([-0-9.]+) / ", ln).group(1))
    assert egot == pytest.approx(erows[i1.index(s)][i2.index(c)] * 1e3, abs=0.0006), ln
    # between grid points: this test's own bilinear value
    s2, c2 = N.fl("compare.point")
    ln2 = line_of(text, cell, "hs", s2, c2)
    a = max(k for k, v in enumerate(i1) if v <= s2)
    b = max(k for k, v in enumerate(i2) if v <= c2)
    u, w = (s2 - i1[a]) / (i1[a + 1] - i1[a]), (c2 - i2[b]) / (i2[b + 1] - i2[b])
    own = (rows[a][b] * (1 - u) * (1 - w) + rows[a + 1][b] * u * (1 - w) + rows[a][b + 1] * (1 - u) * w
           + rows[a + 1][b + 1] * u * w)
    got2 = float(re.search(arc + r": rise ([-0-9.]+) / ", ln2).group(1))
    assert got2 == pytest.approx(own * 1e3, abs=0.006), ln2
    # and the area, the Liberty's
    area = float(lib.sub("cell", cell)[0].attr("area"))
    assert float(re.search(r"area ([0-9.]+) / ", ln).group(1)) == pytest.approx(area, abs=1e-4)


def test_latch_d_to_q_in_fo4(tmp_path):
    res = compare_run(tmp_path)
    text = res.stdout
    lines = re.findall(r"^fo4 vaskel_latch_x1 (\S+): D->Q ([0-9.]+) ps = ([0-9.]+) FO4 \(FO4 ([0-9.]+) ps\)", text, re.M)
    assert len(lines) == 2 * len(N.l("corners")), text
    fo4s = {k: 100.0 * (1 + i) for i, k in enumerate(N.l("corners"))}     # the test's FO4 figures, unequal
    for corner, d, x, f4 in lines:
        assert float(f4) == pytest.approx(fo4s[corner])
        assert float(x) == pytest.approx(float(d) / fo4s[corner], abs=0.006)


def numbers_copy(tmp_path, old, new):
    text = open(os.path.join(ROOT, "tech", "vaskel.tcl")).read()
    assert old in text
    p = tmp_path / "vaskel.tcl"
    p.write_text(text.replace(old, new, 1))
    return str(p)


def test_kit_cell_missing_fails(tmp_path):
    nums = numbers_copy(tmp_path, "vaskel_inv_x1 inv_1 ", "vaskel_inv_x1 nokit ")
    res = compare_run(tmp_path, numbers=nums)
    assert res.returncode == 1 and "compare: FAIL" in res.stdout, res.stdout
    assert re.search(r"^problem: kit hd: no cell sky130_fd_sc_hd__nokit", res.stdout, re.M), res.stdout
    assert re.search(r"^problem: kit hs: no cell sky130_fd_sc_hs__nokit", res.stdout, re.M), res.stdout


def test_kit_liberty_missing_fails(tmp_path):
    res = compare_run(tmp_path, env={"FLOW_HOME": str(tmp_path / "noflow")})
    assert res.returncode == 1 and "compare: FAIL" in res.stdout, res.stdout
    assert re.search(r"^problem: kit hs: no Liberty .*/noflow/", res.stdout, re.M), res.stdout
    assert not re.search(r" vs sky130_fd_sc_hs__", res.stdout), res.stdout


def test_fo4_figures_missing_fails(tmp_path):
    res = compare_run(tmp_path, fo4_json=tmp_path / "none.json")
    assert res.returncode == 1 and re.search(r"^problem: FO4 figures .* not read", res.stdout, re.M), res.stdout
