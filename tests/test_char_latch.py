"""tests/test_char_latch.py -- the latch's Liberty entries against its independent bench.

What it is: for every latch of char/cells.json (vaskel_latch_x1), each entry
type the writer emits for it, in the regenerated Liberty at every corner, set
against the separately written bench of the arc-check (char/bench/<latch>.sp,
its .meas results), tightly enough to catch a factor of 2, a rise swapped for
a fall, a sense or an edge swapped and a minimum or a mean taken for a
maximum:
  - the two arcs' delay and transition tables (D -> Q, CLK -> Q) at three
    grid points; their timing_type and timing_sense, read here from the
    bench's levels of Q around each edge (not with the gate's code);
  - the latch group (enable, data_in), from the bench's function instance:
    Q follows D while CLK is high, holds while CLK is low, takes D on CLK's
    rise;
  - D's and CLK's capacitance (the charge through a resistor), the arcs'
    internal energy at the datasheets' point, the clock pin's energy with Q
    unchanged (its own bench instances, the mean of D = Q = 0 and 1) at the
    datasheets' slew and the largest, D's energy while opaque, leakage per
    state and their mean, max_capacitance;
  - copies of the committed Liberty with one planted change each (a table
    halved, CLK's edge exchanged, a sense exchanged, the enable inverted, the
    clock energy's rise and fall exchanged) fail the arc-check by its own
    line for that entry; a halved table fails lib-check too;
  - the arc-check's clock energy limit (limit arc_energy_rel) just past and
    just inside on each side, at one corner, and a latch bench result
    without one of its figures failing the line of the entry that reads it;
  - the rules behind them on unequal inputs in both orders (the mean of the
    clock pin's two states, the six consistent leakage states), the
    characteriser's refusals (no state node, an enable it does not measure)
    and lib-check on the one-variable energy template.
Tolerances are the numbers' (char tol_time, tol_cap, tol_energy, tol_leak);
an energy that lies near zero at fast slews (the clock's rise, D's rise while
opaque) is held to tol_energy of its whole cycle (rise plus fall).
Slow parts: none of its own; it reads the shared run of tests/test_char_gates.py.
What it is not: the gates' limit cases (tests/test_char_gates.py).
"""
import json
import os
import re
import sys

import pytest

from conftest import BUILD, N, ROOT, run
from test_char_gates import (CORNERS, LIB, LIBNAME, SPEC, arc_runs, arc_verdict, built,  # noqa: F401
                             copy_libs, lib_verdict)

sys.path.insert(0, os.path.join(ROOT, "char"))
import arc_check  # noqa: E402
import characterise  # noqa: E402
import common  # noqa: E402
import lib_check  # noqa: E402
import liberty  # noqa: E402

LATCHES = [k for k, v in SPEC.items() if v["kind"] == "latch"]
LATCH = "vaskel_latch_x1"
SLEWS, LOADS = N.fl("char.slew_index"), N.fl("char.load_index")
P = (SLEWS.index(N.f("char.point_slew")), LOADS.index(N.f("char.point_load")))
L2 = (SLEWS.index(min(SLEWS)), LOADS.index(max(LOADS)))
H = (SLEWS.index(max(SLEWS)), LOADS.index(max(LOADS)))
TOL_T, TOL_C, TOL_E, TOL_L = (N.f(f"char.tol_{k}") for k in ("time", "cap", "energy", "leak"))
# the bench's prefix of each arc, by the role of its related pin
ARCS = (("dq", "data_in"), ("cq", "enable"))


def test_the_latch_is_in_cells_json_and_the_makefile():
    assert LATCHES == [LATCH]
    assert SPEC[LATCH]["latch"] == {"enable": "CLK", "data_in": "D", "state": "IQ"}
    res = run(["make", "-s", "--no-print-directory", "--eval", "print-seq: ; @echo $(SEQ) / $(CELLS)", "print-seq"])
    seq, cells = res.stdout.split("/")
    assert LATCH in seq.split() and LATCH in cells.split(), res.stdout + res.stderr


def lib(corner, libdir=None):
    return liberty.parse_file(os.path.join(libdir or os.path.join(BUILD, "lib"), LIBNAME[corner]))


def bench(corner):
    r = json.load(open(os.path.join(BUILD, "char", "arc", f"{corner}.json")))
    return r["cells"][LATCH], r["params"]


def close(a, b, tol):
    return abs(a - b) <= tol * abs(b)


def lv(v, vdd):
    """0 or 1 of a bench level; anything else fails."""
    assert min(abs(v), abs(v - vdd)) < 0.1 * vdd, f"level {v:.4g} V on neither rail"
    return 0 if abs(v) < 0.1 * vdd else 1


def pin_of(corner, role):
    return SPEC[LATCH]["latch"][role]


def cell_group(L):
    c = L.sub("cell", LATCH)
    assert len(c) == 1
    return c[0]


def timing_group(L, related):
    t = [g for g in cell_group(L).sub("pin", "Q")[0].sub("timing") if g.attr("related_pin") == related]
    assert len(t) == 1, f"{len(t)} timing groups {related} -> Q"
    return t[0]


def bench_leak(m, vdd):
    """{when: W} of the bench's six held instances (ileak_d<d>clk<c>q<q>)."""
    out = {}
    for k, i in m.items():
        g = re.match(r"^ileak_d([01])clk([01])q([01])$", k)
        if g:
            d, c, q = (int(x) for x in g.groups())
            out["&".join(p if v else f"!{p}" for p, v in sorted({"D": d, "CLK": c, "Q": q}.items()))] = -i * vdd
    return out


def state_when(d, c, q):
    return "&".join(p if v else f"!{p}" for p, v in sorted({"D": d, "CLK": c, "Q": q}.items()))


#---- the arcs' tables --------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("prefix,role", ARCS)
@pytest.mark.parametrize("table,meas", [("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                                        ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")])
def test_latch_timing_tables_against_bench(built, corner, prefix, role, table, meas):
    m, _ = bench(corner)
    pin = pin_of(corner, role)
    L = lib(corner)
    _, _, vals = liberty.table(L, LATCH, "Q", pin, table)
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}[table]
    _, _, ovals = liberty.table(L, LATCH, "Q", pin, other)
    for (i, j), suf in ((P, "_p"), (L2, "_l"), (H, "_h")):
        t, b = vals[i][j] * 1e-9, m[f"{prefix}_{meas}{suf}"]
        assert close(t, b, TOL_T), f"{pin} -> Q {table}[{i}][{j}] {t:.4g} s, bench {b:.4g} s"
    # the swapped edge would miss: at the point with the largest load and the fastest slew
    # the output's rise and fall differ by more than twice the tolerance
    i, j = L2
    assert not close(ovals[i][j] * 1e-9, m[f"{prefix}_{meas}_l"], 2 * TOL_T), f"{table} and {other} too alike"


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_arc_types_against_bench(built, corner):
    """From the bench's levels of Q: D -> Q (CLK high) goes up on D's rise and
    down on its fall (positive_unate, combinational); on CLK's rise Q goes up
    with D high and down with D low (non_unate) and on CLK's fall it stays
    (rising_edge)."""
    m, par = bench(corner)
    vdd = par["vdd"]
    dq = [lv(m[f"dq_q_{k}"], vdd) for k in ("before", "after_rise", "after_fall")]
    cr = [lv(m[f"cr_q_{k}"], vdd) for k in ("before", "after_rise", "after_fall")]
    cf = [lv(m[f"cf_q_{k}"], vdd) for k in ("before", "after_rise", "after_fall")]
    assert dq == [0, 1, 0] and cr == [0, 1, 1] and cf == [1, 0, 0], (dq, cr, cf)
    L = lib(corner)
    d, c = timing_group(L, "D"), timing_group(L, "CLK")
    assert (d.attr("timing_type"), d.attr("timing_sense")) == ("combinational", "positive_unate")
    assert (c.attr("timing_type"), c.attr("timing_sense")) == ("rising_edge", "non_unate")
    assert d.attr("when") is None and c.attr("when") is None


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_group_against_bench(built, corner):
    """The bench's function instance: CLK high until 10 ns (D rises at 3 and
    falls at 6 ns: Q follows), low until 22 ns (D moves three times: Q holds),
    then high with D high (Q takes it).  So the enable is CLK, not !CLK, and
    the data pin is D."""
    m, par = bench(corner)
    q = [lv(m[f"f_q_{k}"], par["vdd"]) for k in "abcdefg"]
    assert q == [0, 1, 0, 0, 0, 0, 1], q
    g = cell_group(lib(corner)).sub("latch")
    assert len(g) == 1 and g[0].args == ["IQ", "IQN"]
    assert (g[0].attr("enable"), g[0].attr("data_in")) == ("CLK", "D")
    c = cell_group(lib(corner))
    assert c.sub("pin", "CLK")[0].attr("clock") == "true" and c.sub("pin", "D")[0].attr("clock") is None
    assert c.sub("pin", "Q")[0].attr("function") == "IQ"


#---- capacitance, energy, leakage ---------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_latch_pin_capacitance_against_bench(built, corner):
    """D's whole-edge charge with CLK high (Q follows), CLK's with Q unchanged
    (the mean of D = Q = 0 and 1), each through the bench's resistor."""
    m, par = bench(corner)
    vdd = par["vdd"]
    c = cell_group(lib(corner))
    want = {"D": (m["qin_d_rise_r"] / vdd, -m["qin_d_fall_r"] / vdd),
            "CLK": ((m["qin_clk0_rise_r"] + m["qin_clk1_rise_r"]) / 2 / vdd,
                    -(m["qin_clk0_fall_r"] + m["qin_clk1_fall_r"]) / 2 / vdd)}
    for pin, (rise, fall) in want.items():
        p = c.sub("pin", pin)[0]
        r, f, cap = (float(p.attr(k)) * 1e-12 for k in ("rise_capacitance", "fall_capacitance", "capacitance"))
        assert close(r, rise, TOL_C) and close(f, fall, TOL_C), f"{pin}: {r:.4g}/{f:.4g} F, bench {rise:.4g}/{fall:.4g}"
        assert cap == max(r, f)
    # the two states of CLK differ by more than the tolerance: one of them alone would miss
    k0, k1 = m["qin_clk0_rise_r"], m["qin_clk1_rise_r"]
    assert not close(k0, (k0 + k1) / 2, 2 * TOL_C) and not close(k1, (k0 + k1) / 2, 2 * TOL_C), (k0, k1)


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_arc_energy_against_bench(built, corner):
    """Q's internal_power of each arc at the datasheets' point: the bench's
    supply energy over the half that holds the edge, less the settled
    state's leakage over it (the bench's own held instances), less C V^2 when
    Q rises."""
    m, par = bench(corner)
    vdd, c, win = par["vdd"], par["load_p"], m["t_half"]
    lk = bench_leak(m, vdd)
    L = lib(corner)
    want = {("D", "rise"): -m["qsup_dq_inrise_p"] * vdd - lk[state_when(1, 1, 1)] * win - c * vdd ** 2,
            ("D", "fall"): -m["qsup_dq_infall_p"] * vdd - lk[state_when(0, 1, 0)] * win,
            ("CLK", "rise"): -m["qsup_cr_p"] * vdd - lk[state_when(1, 1, 1)] * win - c * vdd ** 2,
            ("CLK", "fall"): -m["qsup_cf_p"] * vdd - lk[state_when(0, 1, 0)] * win}
    for (pin, edge), e in want.items():
        _, _, tab = liberty.table(L, LATCH, "Q", pin, f"{edge}_power")
        _, _, other = liberty.table(L, LATCH, "Q", pin, f"{'fall' if edge == 'rise' else 'rise'}_power")
        t = tab[P[0]][P[1]] * 1e-12
        assert close(t, e, TOL_E), f"{pin} -> Q {edge}_power {t:.4g} J, bench {e:.4g} J"
        assert not close(other[P[0]][P[1]] * 1e-12, e, 2 * TOL_E), f"{pin}: rise and fall energy too alike"
        if edge == "rise":
            assert not close(t, e + c * vdd ** 2 / 2, TOL_E)


def clock_bench(m, vdd, pt):
    out = {}
    lk = bench_leak(m, vdd)
    for edge, clk in (("rise", 1), ("fall", 0)):
        out[edge] = [-m[f"qsup_k{v}_{edge}_{pt}"] * vdd - lk[state_when(v, clk, v)] * m["t_half"] for v in (0, 1)]
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_clock_pin_energy_against_bench(built, corner):
    """The clock pin's internal_power (Q unchanged) at the datasheets' slew and
    the largest, against the bench's own instances (D tied to 0 and to VDD;
    CLK rises, then falls): the mean of the two states, each of rise and fall
    within tol_energy of the bench's cycle (rise plus fall).  The fall halved,
    or rise and fall exchanged, misses at both slews; the rise halved misses
    wherever half the rise is more than 1.5 allowances (at tt, the largest
    slew; at ss and at the datasheets' slew the rise lies near zero, where a
    factor of 2 is within the allowance)."""
    m, par = bench(corner)
    vdd = par["vdd"]
    ip = cell_group(lib(corner)).sub("pin", "CLK")[0].sub("internal_power")
    assert len(ip) == 1 and ip[0].attr("related_pin") is None
    L = lib(corner)
    rises_checked = []
    for pt, k in (("p", P[0]), ("h", H[0])):
        assert par[f"slew_{pt}"] == pytest.approx(SLEWS[k] * 1e-9)
        b = clock_bench(m, vdd, pt)
        mean = {e: sum(v) / 2 for e, v in b.items()}
        cycle = abs(mean["rise"]) + abs(mean["fall"])
        got = {}
        for edge in ("rise", "fall"):
            idx, vals = liberty.table_1d(ip[0], f"{edge}_power", L)
            assert idx == SLEWS
            got[edge] = vals[k] * 1e-12
            assert abs(got[edge] - mean[edge]) <= TOL_E * cycle, f"{pt} {edge}: {got[edge]:.4g} J, bench {mean[edge]:.4g} J"
        assert abs(got["fall"] / 2 - mean["fall"]) > TOL_E * cycle, "a halved table would pass"
        assert abs(got["fall"] - mean["rise"]) > TOL_E * cycle, "rise and fall exchanged would pass"
        if abs(mean["rise"]) / 2 > 1.5 * TOL_E * cycle:
            assert abs(got["rise"] / 2 - mean["rise"]) > TOL_E * cycle, "a halved rise would pass"
            rises_checked.append((pt, mean["rise"]))
    if corner == "tt":
        assert rises_checked, "the rise's factor of 2 is told nowhere"


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_data_pin_energy_while_opaque_against_bench(built, corner):
    """D's internal_power (CLK low, Q held) at the datasheets' slew: its rise
    with Q low held, its fall with Q high held, within tol_energy of the
    bench's cycle."""
    m, par = bench(corner)
    vdd = par["vdd"]
    lk = bench_leak(m, vdd)
    assert lv(m["u0_q_b"], vdd) == 0 and lv(m["u1_q_c"], vdd) == 1
    want = {"rise": -m["qsup_u0_rise"] * vdd - lk[state_when(1, 0, 0)] * m["t_half"],
            "fall": -m["qsup_u1_fall"] * vdd - lk[state_when(0, 0, 1)] * m["t_half"]}
    cycle = abs(want["rise"]) + abs(want["fall"])
    L = lib(corner)
    ip = cell_group(L).sub("pin", "D")[0].sub("internal_power")
    assert len(ip) == 1
    for edge in ("rise", "fall"):
        _, vals = liberty.table_1d(ip[0], f"{edge}_power", L)
        t = vals[P[0]] * 1e-12
        assert abs(t - want[edge]) <= TOL_E * cycle, f"D {edge}_power {t:.4g} J, bench {want[edge]:.4g} J"
    _, r = liberty.table_1d(ip[0], "rise_power", L)
    _, f = liberty.table_1d(ip[0], "fall_power", L)
    assert abs(f[P[0]] * 1e-12 - want["rise"]) > TOL_E * cycle, "rise and fall exchanged would pass"


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_leakage_against_bench(built, corner):
    """Six leakage_power groups, one per consistent state of D, CLK and Q (Q =
    D while CLK is high), each against the bench's held instance, and
    cell_leakage_power the mean, apart from the largest and the least state."""
    m, par = bench(corner)
    st = bench_leak(m, par["vdd"])
    assert len(st) == 6 and state_when(0, 1, 1) not in st and state_when(1, 1, 0) not in st
    for k in st:
        d, c, q = ("!D" not in k.split("&")), ("!CLK" not in k.split("&")), ("!Q" not in k.split("&"))
        assert lv(m["q_d{}clk{}q{}".format(int(d), int(c), int(q))], par["vdd"]) == int(q), k
    c = cell_group(lib(corner))
    got = {g.attr("when"): float(g.attr("value")) * 1e-9 for g in c.sub("leakage_power")}
    assert set(got) == set(st)
    for k in st:
        assert close(got[k], st[k], TOL_L), f"leakage when {k}: {got[k]:.4g} W, bench {st[k]:.4g} W"
    mean = sum(st.values()) / len(st)
    assert close(float(c.attr("cell_leakage_power")) * 1e-9, mean, TOL_L)
    assert not close(max(st.values()), mean, 2 * TOL_L) and not close(min(st.values()), mean, 2 * TOL_L)


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_max_capacitance_follows_its_rule(built, corner):
    """The least over both arcs of the largest load at which, and at every
    smaller one, both transitions at the largest slew are within the block's
    max_transition; the bench's transitions at the largest slew and load agree."""
    L = lib(corner)
    lim = N.f("block.max_transition")
    per_arc = []
    for pin in ("D", "CLK"):
        _, loads, rt = liberty.table(L, LATCH, "Q", pin, "rise_transition")
        _, _, ft = liberty.table(L, LATCH, "Q", pin, "fall_transition")
        per_arc.append(max(c for k, c in enumerate(loads)
                           if all(max(rt[-1][x], ft[-1][x]) <= lim for x in range(k + 1))))
    mc = float(cell_group(L).sub("pin", "Q")[0].attr("max_capacitance"))
    assert mc == pytest.approx(min(per_arc))
    m, _ = bench(corner)
    worst = max(m[f"{p}_{e}_slew_h"] for p in ("dq", "cq") for e in ("rise", "fall"))
    assert (mc == pytest.approx(max(LOADS))) == (worst <= lim * 1e-9)


#---- damaged copies of the committed Liberty: the arc-check's own lines --------------------
def edit_latch(path, fn):
    """Apply fn to the text of the latch's cell group in a Liberty file."""
    text = open(path).read()
    a = text.index(f"  cell ({LATCH}) {{")
    b = text.index("\n  cell (", a + 1) if "\n  cell (" in text[a + 1:] else text.rindex("}")
    new = text[:a] + fn(text[a:b]) + text[b:]
    assert new != text, "the change did not apply"
    open(path, "w").write(new)


def group_span(text, start_pat, related=None):
    """(start, end) of the first group whose opening line matches start_pat
    and, if given, whose first attribute is related_pin `related`."""
    rx = re.compile(start_pat)
    pos = 0
    while True:
        m = rx.search(text, pos)
        assert m, start_pat
        i, depth = text.index("{", m.start()), 0
        while True:
            if text[i] == "{":
                depth += 1
            elif text[i] == "}":
                depth -= 1
                if depth == 0:
                    break
            i += 1
        body = text[m.start():i + 1]
        first = body.lstrip("\n").split("\n")[1].strip()
        if related is None or first == f'related_pin : "{related}" ;':
            return m.start(), i + 1
        pos = i + 1


def halve_table(text, group_pat, related, table):
    a, b = group_span(text, group_pat, related)
    g = text[a:b]
    t0 = g.index(f"{table} (")
    v0 = g.index("values (", t0)
    v1 = g.index(") ;", v0)

    def half(mm):
        return ", ".join(f"{float(x) / 2:.7g}" for x in mm.group(1).split(","))
    body = re.sub(r'"([^"]*)"', lambda mm: '"' + half(mm) + '"', g[v0:v1])
    return text[:a] + g[:v0] + body + g[v1:] + text[b:]


def swap_tables(text, group_pat, related, t1, t2):
    a, b = group_span(text, group_pat, related)
    g = text[a:b]
    g = g.replace(f"{t1} (", "@@SWAP@@ (").replace(f"{t2} (", f"{t1} (").replace("@@SWAP@@ (", f"{t2} (")
    return text[:a] + g + text[b:]


TIMING = r"\n      timing \(\) \{"

DAMAGE = {
    # name: (edit of the latch's text, the arc-check lines that must fail (regex on the entry name))
    "D_cell_rise_halved": (lambda t: halve_table(t, TIMING, "D", "cell_rise"), r"cell_rise/D (p|m1|m2|h)"),
    "CLK_cell_fall_halved": (lambda t: halve_table(t, TIMING, "CLK", "cell_fall"), r"cell_fall/CLK (p|m1|m2|h)"),
    "CLK_fall_power_halved": (lambda t: t[:t.index("pin (CLK)")] + halve_table(
        t[t.index("pin (CLK)"):], r"\n      internal_power \(\) \{", None, "fall_power"), r"fall_power/CLK (p|h)"),
    "CLK_edge_exchanged": (lambda t: t.replace("timing_type : rising_edge ;", "timing_type : falling_edge ;"),
                           r"arc/CLK"),
    "CLK_rise_fall_tables_exchanged": (lambda t: swap_tables(t, TIMING, "CLK", "cell_rise", "cell_fall"),
                                       r"cell_(rise|fall)/CLK (p|m1|m2|h)"),
    "CLK_energy_rise_fall_exchanged": (lambda t: t[:t.index("pin (CLK)")] + swap_tables(
        t[t.index("pin (CLK)"):], r"\n      internal_power \(\) \{", None, "rise_power", "fall_power"),
        r"(rise|fall)_power/CLK (p|h)"),
    "CLK_sense_exchanged": (lambda t: t.replace("timing_sense : non_unate ;", "timing_sense : positive_unate ;"),
                            r"arc/CLK"),
    "D_sense_exchanged": (lambda t: t.replace("timing_sense : positive_unate ;", "timing_sense : negative_unate ;"),
                          r"arc/D"),
    "enable_inverted": (lambda t: t.replace('enable : "CLK" ;', 'enable : "!CLK" ;'), r"latch"),
}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", sorted(DAMAGE))
def test_latch_damaged_liberty_fails_arc_check_by_its_line(built, tmp_path, corner, name):
    """One planted change in the committed Liberty of one corner: the
    arc-check fails on the line of that entry at that corner (and on no line
    of another entry or corner), with its FAIL verdict; the same change at
    the other corner is not needed."""
    fn, named = DAMAGE[name]
    d = copy_libs(tmp_path)
    edit_latch(os.path.join(d, LIBNAME[corner]), fn)
    rc, out = arc_verdict(d, arc_runs())
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    assert rc == 1 and fails and fails[-1].startswith("arc-check: FAIL "), out
    assert len(fails) >= 2, out
    for ln in fails[:-1]:
        assert re.match(r"^arc-check: %s %s (%s)(:| at )" % (LATCH, corner, named), ln), ln
    # the committed file itself passes (what the change alone does)
    rc0, out0 = arc_verdict(LIB, arc_runs())
    assert rc0 == 0, out0


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_halved_table_fails_lib_check(built, tmp_path, corner):
    d = copy_libs(tmp_path)
    edit_latch(os.path.join(d, LIBNAME[corner]), lambda t: halve_table(t, TIMING, "CLK", "cell_rise"))
    rc, out = lib_verdict(LIB, d)
    fails = [ln for ln in out.splitlines() if "FAIL" in ln]
    # each line names the latch's cell_rise of Q and a line of the file inside CLK's timing group
    text = open(os.path.join(d, LIBNAME[corner])).read()
    a = text.index(f"  cell ({LATCH}) {{")
    g0, g1 = group_span(text[a:], TIMING, "CLK")
    lines = (text[:a + g0].count("\n") + 1, text[:a + g1].count("\n") + 1)
    assert rc == 1 and len(fails) == 1 + len(SLEWS) * len(LOADS), out
    for ln in fails[:-1]:
        m = re.match(r"^lib-check: %s: FAIL .*cell\(%s\)/pin\(Q\)/timing\(\)/cell_rise\(.*\(line (\d+)\)"
                     % (corner, LATCH), ln)
        assert m and lines[0] <= int(m.group(1)) <= lines[1], (ln, lines)


@pytest.mark.parametrize("what,named", [
    ("pin_template_variable", r"template vaskel_energy_%d \(power_lut_template\) of table rise_power" % len(SLEWS)),
    ("pin_table_index", r"table rise_power of .*pin\(CLK\).*: its own index_1")])
def test_lib_check_holds_the_pin_energy_template_to_the_numbers(tmp_path, what, named):
    """The one-variable template of the pins' own energy (char
    template_energy_pin): its variable made the load's, or a table's own index
    not the slew index, fails lib-check on its own line (both files changed
    alike, so that only the check against the numbers can catch it)."""
    (tmp_path / "got").mkdir()
    (tmp_path / "ref").mkdir()
    d, r = copy_libs(tmp_path / "got"), copy_libs(tmp_path / "ref")
    v_pin = N.l("char.template_energy_pin")[0]
    for folder in (d, r):
        p = os.path.join(folder, LIBNAME["tt"])
        text = open(p).read()
        if what == "pin_template_variable":
            a = text.index(f"power_lut_template (vaskel_energy_{len(SLEWS)})")
            new = text[:a] + text[a:].replace(f"variable_1 : {v_pin} ;", "variable_1 : total_output_net_capacitance ;", 1)
        else:
            a = text.index("pin (CLK)")
            i = text.index(f"rise_power (vaskel_energy_{len(SLEWS)})", a)
            j = text.index('index_1 ("', i) + len('index_1 ("')
            first = text[j:text.index(",", j)]
            new = text[:j] + f"{float(first) * 3:.7g}" + text[j + len(first):]
        assert new != text
        open(p, "w").write(new)
    rc, out = lib_verdict(r, d)
    assert rc == 1 and re.search(r"^lib-check: tt: FAIL committed \S+: %s" % named, out, re.M), out


#---- the rules, on unequal inputs in both orders ---------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_clock_energy_is_the_mean_of_its_two_states(order):
    vals = [1e-15, 5e-15]
    assert characterise.mean_of(vals if order == 0 else vals[::-1], "x") == pytest.approx(3e-15, rel=1e-12)


def test_mean_of_refuses_a_missing_state():
    with pytest.raises(common.CharError):
        characterise.mean_of([1e-15, None], "x")
    with pytest.raises(common.CharError):
        characterise.mean_of([], "x")


def test_latch_states_are_the_six_consistent_ones():
    st = characterise.latch_states("CLK", "D", "Q")
    assert len(st) == 6 and len({tuple(sorted(s.items())) for s in st}) == 6
    assert all(s["Q"] == s["D"] for s in st if s["CLK"] == 1)
    assert sum(1 for s in st if s["CLK"] == 0) == 4


@pytest.mark.parametrize("order", [0, 1])
def test_latch_max_capacitance_takes_the_least_arc(order):
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import write_lib
    arcs = [{"max_capacitance_pF": 0.05, "related_pin": "CLK"}, {"max_capacitance_pF": 0.12, "related_pin": "D"}]
    assert write_lib.output_max_capacitance(arcs if order == 0 else arcs[::-1]) == 0.05


@pytest.mark.parametrize("levels,want", [
    ({"a": 0, "b": 1, "c": 0, "d": 0, "e": 0, "f": 0, "g": 1}, ("CLK", "D")),
    ({"a": 0, "b": 0, "c": 0, "d": 1, "e": 0, "f": 1, "g": 1}, ("!CLK", "D")),
    ({"a": 0, "b": 0, "c": 0, "d": 0, "e": 0, "f": 0, "g": 0}, (None, None))])
def test_arc_check_reads_the_enable_from_the_function(levels, want):
    meas = {f"f_q_{k}": v * 1.8 for k, v in levels.items()}
    assert arc_check.latch_function(meas, 1.8) == want


@pytest.mark.parametrize("cr,cf,want", [
    ((0, 1, 1), (1, 0, 0), ("rising_edge", "non_unate")),
    ((0, 0, 1), (1, 1, 0), ("falling_edge", "non_unate")),
    ((0, 1, 1), (0, 1, 1), ("rising_edge", None))])
def test_arc_check_reads_the_clock_edge_and_sense(cr, cf, want):
    meas = {}
    for x, lv_ in (("cr", cr), ("cf", cf)):
        for k, v in zip(("before", "after_rise", "after_fall"), lv_):
            meas[f"{x}_q_{k}"] = v * 1.8
    assert arc_check.clock_arc(meas, 1.8) == want


#---- the characteriser's refusals ----------------------------------------------------------
def test_latch_roles_refuse_an_enable_it_does_not_measure():
    spec = {"functions": {"Q": "IQ"}, "latch": {"enable": "!CLK", "data_in": "D", "state": "IQ"}}
    with pytest.raises(common.CharError, match="transparent while its enable is high"):
        characterise.latch_roles(spec, ["CLK", "D"], ["Q"])
    spec["latch"]["enable"] = "CLK"
    assert characterise.latch_roles(spec, ["CLK", "D"], ["Q"]) == ("CLK", "D", "Q")
    with pytest.raises(common.CharError):
        characterise.latch_roles(spec, ["CLK", "E"], ["Q"])


def test_latch_without_its_state_node_is_not_characterised(built, tmp_path):
    """The extracted netlist with the label X renamed: the characteriser stops
    before any ngspice run, naming the missing state node."""
    kind = common.NETLIST_OF[N.s("char.extraction")]
    b = tmp_path / "build"
    for sub in ("ext", "cells", "char/tt"):
        (b / sub).mkdir(parents=True)
    text = open(os.path.join(BUILD, "ext", f"{LATCH}.{kind}.spice")).read()
    (b / "ext" / f"{LATCH}.{kind}.spice").write_text(re.sub(r"(?<=\s)X(?=[\s.])", "Xs", text))
    (b / "ext" / f"{LATCH}.{kind}.status").write_text(f"ok {LATCH}: written by the test\n")
    for f, dst in ((os.path.join(BUILD, "cells", f"{LATCH}.lef"), b / "cells" / f"{LATCH}.lef"),
                   (os.path.join(BUILD, "char", "tt", "drive.json"), b / "char" / "tt" / "drive.json")):
        dst.write_text(open(f).read())
    res = run([sys.executable, "char/characterise.py", "--cell", LATCH, "--corner", "tt", "--build", str(b),
               "--status", str(b / "ext" / f"{LATCH}.{kind}.status"), "--out", str(tmp_path / "o.json")], cwd=ROOT)
    assert res.returncode == 1 and "no internal node X (the state node" in res.stderr, res.stderr
    assert not (tmp_path / "o.json").exists() and not (b / "char" / "tt" / LATCH / "char.log").exists()


@pytest.mark.parametrize("corner", CORNERS)
def test_latch_figures_record_the_run(built, corner):
    """The measured figures say how they were made: one ngspice session, its
    wall time, the nodes held by their own charge, the latch's behaviour."""
    d = json.load(open(os.path.join(BUILD, "char", corner, f"{LATCH}.json")))
    # each instance runs once per slew: both arcs' two edges at every load, D's two edges while
    # opaque and the clock's two states
    assert d["kind"] == "latch" and d["ngspice_wall_s"] > 0 and d["instances"] == 4 * len(LOADS) + 4
    assert d["latch"]["enable"] == "CLK" and d["latch"]["data_in"] == "D"
    assert [a["related_pin"] for a in d["arcs"]] == ["D", "CLK"]
    assert [a["timing_type"] for a in d["arcs"]] == ["combinational", "rising_edge"]
    assert len(d["leakage"]) == 6 and d["cell_leakage_power_W"] == pytest.approx(
        sum(x["power_W"] for x in d["leakage"]) / 6, rel=1e-12)


#---- the arc-check's latch entries: its limit and its input ------------------------------
def latch_run_copies(tmp_path, edit):
    runs = []
    for c in CORNERS:
        r = json.load(open(os.path.join(BUILD, "char", "arc", f"{c}.json")))
        edit(c, r["cells"][LATCH], r["params"])
        p = tmp_path / f"run_{c}.json"
        p.write_text(json.dumps(r))
        runs.append(str(p))
    return runs


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("past,fails", [(1.01, True), (0.99, False)])
def test_arc_check_clock_energy_limit_each_side_one_corner(built, tmp_path, corner, edge, sign, past, fails):
    """The bench's clock energy at the largest slew, at one corner, moved so
    that it lies past * the allowance (limit arc_energy_rel of the bench's
    cycle) from the committed table, on each side: just past fails on that
    line, just inside passes."""
    erel = N.f("limit.arc_energy_rel")
    L = lib(corner, LIB)
    ip = cell_group(L).sub("pin", "CLK")[0].sub("internal_power")[0]
    _, vals = liberty.table_1d(ip, f"{edge}_power", L)
    table = vals[H[0]] * 1e-12

    def edit(c, m, par):
        if c != corner:
            return
        vdd = par["vdd"]
        e = arc_check.clock_energy(m, vdd, "h")
        other = "fall" if edge == "rise" else "rise"
        # the cycle is |rise| + |fall| of the bench: the moved edge's value b = table + sign * d
        # with d = past * erel * (|b| + |e_other|), found by iterating (erel is small)
        d = past * erel * (abs(table) + abs(e[other]))
        for _ in range(100):
            d = past * erel * (abs(table + sign * d) + abs(e[other]))
        shift = table + sign * d - e[edge]
        # move both states' supply charge alike, so that their mean moves by shift
        for v in (0, 1):
            m[f"qsup_k{v}_{edge}_h"] -= shift / vdd
    rc, out = arc_verdict(LIB, latch_run_copies(tmp_path, edit))
    line = [ln for ln in out.splitlines() if ln.startswith(f"arc-check: {LATCH} {corner} {edge}_power/CLK h at")]
    assert len(line) == 1 and line[0].endswith(": FAIL" if fails else ": ok"), out
    assert (rc == 1) == fails, out


@pytest.mark.parametrize("missing,named", [("f_q_c", "latch"), ("cr_q_after_fall", "arc/CLK"),
                                           ("dq_q_after_rise", "arc/D"), ("qsup_k0_rise_p", "energy/CLK p"),
                                           ("cq_rise_delay_m1", "cell_rise/CLK m1"),
                                           ("ileak_d1clk0q1", "energy/CLK p")])
def test_arc_check_latch_result_missing_a_figure_fails_by_its_line(built, tmp_path, missing, named):
    """A bench result of the latch without one of its figures, at one corner:
    the line of the entry that reads it fails (not read), and the verdict."""
    def edit(c, m, par):
        if c == CORNERS[0]:
            del m[missing]
    rc, out = arc_verdict(LIB, latch_run_copies(tmp_path, edit))
    assert rc == 1 and re.search(r"^arc-check: %s %s %s(:| at ).*FAIL" % (LATCH, CORNERS[0], re.escape(named)),
                                 out, re.M), out
