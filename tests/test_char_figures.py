"""tests/test_char_figures.py -- every kind of Liberty entry against an independent simulation.

What it is:
  - for EVERY logic cell (the Makefile's LOGIC and char/cells.json, which
    tests/test_char_gates.py shows to agree), each entry type the writer emits
    (cell_rise, cell_fall, rise_transition, fall_transition, timing_sense,
    rise/fall_capacitance and capacitance, internal_power rise and fall,
    leakage_power per state and cell_leakage_power, max_capacitance) of the
    regenerated Liberty at every corner, set against the separately written
    bench of the arc-check (char/bench/<cell>.sp, its .meas results at three
    grid points; the pin's charge from an instance driven through a resistor
    and read from a charge-integrating capacitor), tightly enough to catch a
    factor of 2, a rise swapped for a fall (the two are shown to differ by
    more than the tolerance, where they differ: an input's whole-edge charge
    is the same on its rise and fall, see below), a sense swapped and a
    minimum or a mean taken for a maximum, or the reverse.  The expected sense and which output
    edge follows which input edge come from the bench's output levels, not
    from the Liberty nor the characteriser;
  - the worst/least/greatest/mean rules (cell_leakage_power, capacitance,
    max_capacitance per arc and per output, the arc-check's worst figure,
    bilinear interpolation) on unequal inputs in both orders;
  - area and pg_pins from the LEF; tap and fill cells with area and pg_pins
    only; OpenSTA reads both Liberty files without a warning;
  - the Liberty reader refuses what it cannot place, and reads the kit's own
    Liberty.
Bench conventions (both benches keep them): measurement names follow the
OUTPUT's edge (rise_delay_p is the output rising); out_before_rise_p,
out_after_rise_p, out_after_fall_p are the output's levels around the input's
edges; qsup_inrise_p / qsup_infall_p the supply charge over each 10 ns half;
ileak_<pin><0|1>... the supply current of an instance held in that state;
t_half the length of each half; qin_rise_r / qin_fall_r the charge into the
resistor-driven input on its rise and fall.  Tolerances are the numbers'
(char tol_time, tol_cap, tol_energy, tol_leak).
Slow parts: none of its own; it reads the shared run of tests/test_char_gates.py.
What it is not: a test of the gates' limits (tests/test_char_gates.py).
"""
import json
import os
import re
import subprocess
import sys

import pytest

from conftest import BUILD, N, ROOT
from test_char_gates import CORNERS, LIBNAME, LOGIC_CELLS, SPEC, bench_arc, built  # noqa: F401 -- the shared fixture

sys.path.insert(0, os.path.join(ROOT, "char"))
import arc_check  # noqa: E402
import characterise  # noqa: E402
import common  # noqa: E402
import liberty  # noqa: E402
import write_lib  # noqa: E402

SLEWS, LOADS = N.fl("char.slew_index"), N.fl("char.load_index")
P = (SLEWS.index(N.f("char.point_slew")), LOADS.index(N.f("char.point_load")))
L2 = (SLEWS.index(min(SLEWS)), LOADS.index(max(LOADS)))       # the bench's second point
H = (SLEWS.index(max(SLEWS)), LOADS.index(max(LOADS)))        # its third: where max_capacitance is decided
TOL_T = N.f("char.tol_time")      # delays and transitions
TOL_C = N.f("char.tol_cap")       # pin capacitance
TOL_E = N.f("char.tol_energy")    # internal energy
TOL_L = N.f("char.tol_leak")      # leakage


def lib(corner):
    return liberty.parse_file(os.path.join(BUILD, "lib", LIBNAME[corner]))


def bench(corner, cell):
    r = json.load(open(os.path.join(BUILD, "char", "arc", f"{corner}.json")))
    return r["cells"][cell], r["params"]


def close(a, b, tol):
    return abs(a - b) <= tol * abs(b)


def out_edges(m, vdd):
    """(output edge on the input's rise, on its fall), from the bench's levels."""
    lo, hi = N.f("sim.low") * vdd, N.f("sim.high") * vdd
    b, r, f = m["out_before_rise_p"], m["out_after_rise_p"], m["out_after_fall_p"]
    if b < lo and r > hi and f < lo:
        return "rise", "fall"
    if b > hi and r < lo and f > hi:
        return "fall", "rise"
    raise AssertionError(f"the bench's output did not follow its input: {b:.3g}, {r:.3g}, {f:.3g} V")


def when_str(state):
    return "&".join(p if v else f"!{p}" for p, v in sorted(state.items()))


def bench_leakage(m, vdd, inputs):
    """{when: W} of the bench's held instances: ileak_<pin><bit>... per state."""
    low = {p.lower(): p for p in inputs}
    out = {}
    for k, i in m.items():
        if not k.startswith("ileak_"):
            continue
        pairs = re.findall(r"([a-z_][a-z0-9_]*?)([01])", k[len("ileak_"):])
        assert "".join(a + b for a, b in pairs) == k[len("ileak_"):] and all(a in low for a, _ in pairs), k
        out[when_str({low[a]: int(b) for a, b in pairs})] = -i * vdd
    return out


def timing_group(L, cell, out, inp):
    t = [g for g in L.sub("cell", cell)[0].sub("pin", out)[0].sub("timing") if g.attr("related_pin") == inp]
    assert len(t) == 1, f"{cell}: {len(t)} timing groups {inp} -> {out}"
    return t[0]


def side_of(group):
    """The other inputs' values of an arc, from its `when` (none for one input)."""
    w = group.attr("when")
    return {} if not w else {s.lstrip("!"): 0 if s.startswith("!") else 1 for s in w.split("&")}


def inputs_of(cell):
    _, pins = common.read_lef(os.path.join(BUILD, "cells", f"{cell}.lef"), cell)
    return sorted(p for p, (d, u) in pins.items() if d == "INPUT" and u == "SIGNAL")


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("table,meas", [("cell_rise", "rise_delay"), ("cell_fall", "fall_delay"),
                                        ("rise_transition", "rise_slew"), ("fall_transition", "fall_slew")])
def test_timing_tables_against_bench(built, cell, corner, table, meas):
    m, _ = bench(corner, cell)
    out, inp = bench_arc(cell)
    L = lib(corner)
    _, _, vals = liberty.table(L, cell, out, inp, table)
    other = {"cell_rise": "cell_fall", "cell_fall": "cell_rise",
             "rise_transition": "fall_transition", "fall_transition": "rise_transition"}[table]
    _, _, ovals = liberty.table(L, cell, out, inp, other)
    for (i, j), suf in ((P, "_p"), (L2, "_l"), (H, "_h")):
        t, b = vals[i][j] * 1e-9, m[meas + suf]
        assert close(t, b, TOL_T), f"{cell} {table}[{i}][{j}] {t:.4g} s, bench {b:.4g} s"
        if suf != "_h":
            # the swapped edge would miss: rise and fall differ by more than twice the tolerance
            # (at the third point a buffer's two delays are alike; a swapped table is caught here)
            assert not close(ovals[i][j] * 1e-9, b, 2 * TOL_T), f"{cell}: {table} and {other} too alike to tell apart"


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_timing_sense_against_bench(built, cell, corner):
    m, par = bench(corner, cell)
    on_rise, on_fall = out_edges(m, par["vdd"])
    want = "positive_unate" if (on_rise, on_fall) == ("rise", "fall") else "negative_unate"
    out, inp = bench_arc(cell)
    assert timing_group(lib(corner), cell, out, inp).attr("timing_sense") == want


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_pin_capacitance_against_bench(built, cell, corner):
    """The bench drives the pin through a resistor (char bench_r_drive) and
    reads the charge from a capacitor that integrates the driver's current,
    before the rise, before the fall and at the end: the whole charge of each
    edge, taken by other means than the characteriser's integral of a saved
    current over its own window.  A factor of 2, or the charge of the ramp's
    time only (the old rule: 4.7 to 13.6 % below the whole edge's charge on
    these cells and corners, the Liberty of commit 0b76350 against that of
    7723103), misses by more than TOL_C.
    Rise and fall: an edge taken until everything has settled moves between
    the same two DC states either way, so the two charges are equal but for
    numerical noise (shown here); a swap of the two changes no figure."""
    m, par = bench(corner, cell)
    vdd = par["vdd"]
    rise, fall = m["qin_rise_r"] / vdd, -m["qin_fall_r"] / vdd
    _, inp = bench_arc(cell)
    a = lib(corner).sub("cell", cell)[0].sub("pin", inp)[0]
    r, f, c = (float(a.attr(k)) * 1e-12 for k in ("rise_capacitance", "fall_capacitance", "capacitance"))
    assert close(r, rise, TOL_C), f"{cell} rise_capacitance {r:.4g} F, bench {rise:.4g} F"
    assert close(f, fall, TOL_C), f"{cell} fall_capacitance {f:.4g} F, bench {fall:.4g} F"
    assert close(c, max(rise, fall), TOL_C), f"{cell} capacitance {c:.4g} F, bench {max(rise, fall):.4g} F"
    assert c == max(r, f)
    assert abs(rise - fall) <= TOL_C / 10 * max(rise, fall), f"{cell}: rise {rise:.5g} F, fall {fall:.5g} F"


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_internal_energy_against_bench(built, cell, corner):
    """Bench: supply charge over each 10 ns half, times VDD, less the settled
    state's leakage over the half, less C_load VDD^2 when the output rises;
    which output edge each half holds is read from the bench's levels."""
    m, par = bench(corner, cell)
    vdd, c = par["vdd"], par["load_p"]
    out, inp = bench_arc(cell)
    L = lib(corner)
    side = side_of(timing_group(L, cell, out, inp))
    lk = bench_leakage(m, vdd, inputs_of(cell))
    on_rise, on_fall = out_edges(m, vdd)
    e = {}
    win = m["t_half"]
    for in_edge, o_edge, q in (("rise", on_rise, m["qsup_inrise_p"]), ("fall", on_fall, m["qsup_infall_p"])):
        settled = when_str({**side, inp: 1 if in_edge == "rise" else 0})
        e[o_edge] = -q * vdd - lk[settled] * win - (c * vdd ** 2 if o_edge == "rise" else 0.0)
    _, _, rp = liberty.table(L, cell, out, inp, "rise_power")
    _, _, fp = liberty.table(L, cell, out, inp, "fall_power")
    r, f = rp[P[0]][P[1]] * 1e-12, fp[P[0]][P[1]] * 1e-12
    assert close(r, e["rise"], TOL_E), f"{cell} rise_power {r:.4g} J, bench {e['rise']:.4g} J"
    assert close(f, e["fall"], TOL_E), f"{cell} fall_power {f:.4g} J, bench {e['fall']:.4g} J"
    # counting the load's C V^2 in, or half of it, would miss; so would rise for fall
    assert not close(r, e["rise"] + c * vdd ** 2 / 2, TOL_E)
    assert not close(r, e["fall"], 2 * TOL_E) and not close(f, e["rise"], 2 * TOL_E)


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_leakage_against_bench(built, cell, corner):
    """Each leakage_power group (its `when` one input state) against the
    bench's instance held in that state; cell_leakage_power against the mean
    of the bench's states (char leakage_rule), which lies apart from both the
    largest and the smallest state by more than TOL_L, so the worst or the
    best state taken for it would miss."""
    assert N.s("char.leakage_rule") == "mean"
    m, par = bench(corner, cell)
    ins = inputs_of(cell)
    st = bench_leakage(m, par["vdd"], ins)
    assert len(st) == 2 ** len(ins), f"{cell}: the bench holds {sorted(st)}, not every input state"
    c = lib(corner).sub("cell", cell)[0]
    got = {g.attr("when"): float(g.attr("value")) * 1e-9 for g in c.sub("leakage_power")}
    assert set(got) == set(st)
    for k in st:
        assert close(got[k], st[k], TOL_L), f"{cell} leakage when {k}: {got[k]:.4g} W, bench {st[k]:.4g} W"
    mean = sum(st.values()) / len(st)
    cl = float(c.attr("cell_leakage_power")) * 1e-9
    assert close(cl, mean, TOL_L), f"{cell} cell_leakage_power {cl:.4g} W, bench's mean {mean:.4g} W"
    assert not close(max(st.values()), mean, 2 * TOL_L) and not close(min(st.values()), mean, 2 * TOL_L)


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_max_capacitance_follows_its_rule(built, cell, corner):
    """From the Liberty's own transition tables (checked against the bench at
    the largest slew and load above), and against the bench itself: the
    largest load is allowed only if the bench's worse transition there, at
    the largest slew, is within the block's max_transition."""
    L = lib(corner)
    out, inp = bench_arc(cell)
    _, loads, rt = liberty.table(L, cell, out, inp, "rise_transition")
    _, _, ft = liberty.table(L, cell, out, inp, "fall_transition")
    lim = N.f("block.max_transition")
    ok = [c for k, c in enumerate(loads) if all(max(rt[-1][q], ft[-1][q]) <= lim for q in range(k + 1))]
    y = L.sub("cell", cell)[0].sub("pin", out)[0]
    mc = float(y.attr("max_capacitance"))
    assert mc == pytest.approx(max(ok))
    m, par = bench(corner, cell)
    assert par["load_l"] == pytest.approx(max(loads) * 1e-12) and par["slew_h"] == pytest.approx(max(SLEWS) * 1e-9)
    worst = max(m["rise_slew_h"], m["fall_slew_h"])
    assert (mc == pytest.approx(max(loads))) == (worst <= lim * 1e-9), \
        f"{cell}: max_capacitance {mc} pF, bench's worse transition at the largest load {worst:.4g} s"


@pytest.mark.parametrize("corner", CORNERS)
def test_area_pg_pins_and_physical_cells(built, corner):
    L = lib(corner)
    for cell in SPEC:
        (w, h), pins = common.read_lef(os.path.join(BUILD, "cells", f"{cell}.lef"), cell)
        c = L.sub("cell", cell)[0]
        assert float(c.attr("area")) == pytest.approx(w * h, rel=1e-6)
        pg = {g.args[0]: g.attr("pg_type") for g in c.sub("pg_pin")}
        want = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        assert pg == {p: want[p] for p in pins if pins[p][1] in ("POWER", "GROUND")}
        if SPEC[cell]["kind"] in ("tap", "fill"):
            assert [g.kind for g in c.groups] == ["pg_pin"] * len(pg)
            assert [a[0] for a in c.attrs] == ["area"]
        else:
            sig = sorted(p for p in pins if pins[p][1] == "SIGNAL")
            assert sorted(g.args[0] for g in c.sub("pin")) == sig
            for p in c.sub("pin"):
                assert p.attr("direction") == pins[p.args[0]][0].lower()
                assert (p.attr("related_power_pin"), p.attr("related_ground_pin"), p.attr("related_bias_pin")) == \
                    ("VPWR", "VGND", "VPB VNB")
                if p.attr("direction") == "output":
                    assert p.attr("function") == SPEC[cell]["functions"][p.args[0]]
    assert set(p for p in {g.args[0] for g in L.sub("cell", "vaskel_tap")[0].sub("pg_pin")}) == {"VPWR", "VGND"}


@pytest.mark.parametrize("corner", CORNERS)
def test_header_from_the_numbers(built, corner):
    L = lib(corner)
    cn = common.corner(corner)
    assert L.args == [cn["lib"]]
    assert float(L.attr("nom_voltage")) == cn["vdd"] and float(L.attr("nom_temperature")) == cn["temp"]
    assert float(L.attr("input_threshold_pct_rise")) == N.f("char.delay_threshold")
    assert float(L.attr("slew_lower_threshold_pct_fall")) == N.f("char.slew_lower")
    assert float(L.attr("slew_upper_threshold_pct_rise")) == N.f("char.slew_upper")
    assert float(L.attr("slew_derate_from_library")) == N.f("char.slew_derate")
    n1, n2 = len(SLEWS), len(LOADS)
    for kind, role, name in (("lu_table_template", "delay", f"vaskel_delay_{n1}x{n2}"),
                             ("power_lut_template", "energy", f"vaskel_energy_{n1}x{n2}")):
        t = L.sub(kind, name)
        assert len(t) == 1, f"{len(t)} {kind} groups {name}"
        t = t[0]
        cx = {n: liberty.numbers_of(v[0]) for n, v, _ in t.complex}
        assert [t.attr("variable_1"), t.attr("variable_2")] == N.l(f"char.template_{role}")
        assert cx["index_1"] == SLEWS and cx["index_2"] == LOADS
    # the input pins' own energy (a latch's clock and data pins): one variable, the slew index
    assert sorted(",".join(g.args) for g in L.sub("power_lut_template")) == [f"vaskel_energy_{n1}",
                                                                               f"vaskel_energy_{n1}x{n2}"]
    assert len(L.sub("lu_table_template")) == 1
    t = L.sub("power_lut_template", f"vaskel_energy_{n1}")[0]
    assert [t.attr("variable_1"), t.attr("variable_2")] == N.l("char.template_energy_pin") + [None]
    assert [n for n, _, _ in t.complex] == ["index_1"] and liberty.numbers_of(t.complex[0][1][0]) == SLEWS
    # the header says how the leakage and the pin capacitance are booked
    com = L.attr("comment")
    assert "cell_leakage_power is the mean" in com and "whole edge" in com


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_every_internal_node_was_checked_settled(built, cell, corner):
    """The characteriser found the cell's internal nets in its netlist (the
    buffer has one, the inverter none), one node of each (the sub-nodes of a
    net with resistors settle with it), and held each to char settle_frac at
    every window's end; a net it did not list would go unchecked.  The nets
    are found here by the resistors' connectivity, a net being internal when
    none of its nodes is a port."""
    d = json.load(open(os.path.join(BUILD, "char", corner, f"{cell}.json")))
    net = common.netlist_path(BUILD, cell, N.s("char.extraction"))
    ports = common.subckt_ports(net, cell)
    nets = {}                   # node -> the set of nodes of its net
    for ln in open(net).read().replace("\n+", " ").splitlines():
        w = [x for x in ln.split() if "=" not in x]
        if w and w[0][0] in "Xx" and not w[0].lower().startswith(".subckt"):
            found = w[1:5]          # a MOSFET: drain, gate, source, bulk
        elif w and w[0][0] in "CcRr":
            found = w[1:3]
        else:
            continue
        for n in found:
            nets.setdefault(n, {n})
        if w[0][0] in "Rr":
            joined = nets[found[0]] | nets[found[1]]
            for n in joined:
                nets[n] = joined
    inner = {frozenset(s) for s in nets.values() if not s & (set(ports) | {"0"})}
    assert len(d["internal_nodes"]) == len(inner), (d["internal_nodes"], inner)
    for s in inner:
        assert len(s & set(d["internal_nodes"])) == 1, (sorted(s), d["internal_nodes"])
    assert d["cap_window_s"] == [-N.f("char.cap_pre") * 1e-9, N.f("char.edge_window") * 1e-9]


def test_opensta_reads_both_libraries(built, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text("".join(f"read_liberty {os.path.join(BUILD, 'lib', LIBNAME[c])}\n" for c in CORNERS)
                      + "exit\n")
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    out = r.stdout + r.stderr
    assert r.returncode == 0 and not re.search(r"(?i)warning|error", out), out


#---- worst / least / greatest, on unequal inputs in both orders -------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_mean_leakage_is_neither_the_largest_nor_the_least(order):
    leak = [{"state": {"A": 0}, "power_W": 1e-12}, {"state": {"A": 1}, "power_W": 5e-10}]
    assert characterise.mean_leakage(leak if order == 0 else leak[::-1]) == pytest.approx(2.505e-10, rel=1e-12)


def test_mean_leakage_fails_without_a_state():
    with pytest.raises(common.CharError):
        characterise.mean_leakage([])


@pytest.mark.parametrize("order", [0, 1])
def test_arc_check_worst_is_the_largest_fraction(order):
    figs = [(0.3, "a"), (0.9, "b"), (0.6, "c")]
    assert arc_check.worst_of(figs if order == 0 else figs[::-1]) == (0.9, "b")


@pytest.mark.parametrize("transpose", [False, True])
def test_interpolation_is_bilinear_along_the_right_axes(transpose):
    """f = 1 + 2x + 30y + 400xy is bilinear, so the interpolation is exact; an
    interpolation along the wrong axes (or the table read transposed) misses."""
    i1, i2 = [0.0, 1.0, 3.0], [0.0, 0.5, 2.0]
    f = (lambda x, y: 1 + 2 * x + 30 * y + 400 * x * y)
    rows = [[f(x, y) for y in i2] for x in i1]
    x, y = 2.0, 0.25
    if transpose:
        rows_t = [list(r) for r in zip(*rows)]
        assert liberty.interpolate(i2, i1, rows_t, y, x) == pytest.approx(f(x, y))
        assert liberty.interpolate(i1, i2, rows, y, x) != pytest.approx(f(x, y))
    else:
        assert liberty.interpolate(i1, i2, rows, x, y) == pytest.approx(f(x, y))
    # at a grid point the entry itself; outside the indices it refuses
    assert liberty.interpolate(i1, i2, rows, 1.0, 0.5) == rows[1][1]
    with pytest.raises(liberty.LibertyError):
        liberty.interpolate(i1, i2, rows, 3.5, 0.1)


@pytest.mark.parametrize("rise,fall,want", [(2.4e-15, 2.3e-15, 2.4e-15), (2.3e-15, 2.4e-15, 2.4e-15)])
def test_capacitance_takes_the_larger_edge(rise, fall, want):
    assert write_lib.pin_capacitance({"rise": rise, "fall": fall}) == want


@pytest.mark.parametrize("order", [0, 1])
def test_output_max_capacitance_takes_the_least_arc(order):
    arcs = [{"max_capacitance_pF": 0.05}, {"max_capacitance_pF": 0.12}]
    assert write_lib.output_max_capacitance(arcs if order == 0 else arcs[::-1]) == 0.05


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("loads_reversed", [False, True])
def test_max_capacitance_worse_edge_and_every_smaller_load(swap, loads_reversed):
    loads = [0.001, 0.01, 0.05, 0.1]
    slow = [0.2e-9, 0.9e-9, 1.6e-9, 1.2e-9]     # past 1.5 ns at 0.05, back under at 0.1
    fast = [0.1e-9, 0.3e-9, 0.6e-9, 1.0e-9]
    r, f = (fast, slow) if swap else (slow, fast)
    if loads_reversed:
        loads, r, f = loads[::-1], r[::-1], f[::-1]
    assert characterise.max_capacitance(loads, r, f, 1.5e-9) == 0.01


def test_max_capacitance_fails_when_even_the_smallest_load_is_past():
    with pytest.raises(common.CharError):
        characterise.max_capacitance([0.001, 0.01], [1.6e-9, 2e-9], [0.1e-9, 0.2e-9], 1.5e-9)


@pytest.mark.parametrize("rise,fall,sense", [("fall", "rise", "negative_unate"), ("rise", "fall", "positive_unate")])
def test_sense_from_the_edges(rise, fall, sense):
    assert characterise.sense_from(rise, fall) == sense


def test_sense_refuses_an_output_that_moves_the_same_way_twice():
    with pytest.raises(common.CharError):
        characterise.sense_from("rise", "rise")


def test_arcs_and_sense_from_functions():
    assert characterise.arcs_of({"Y": "!A"}, ["A"]) == [("A", "Y", {}, "negative_unate")]
    arcs = characterise.arcs_of({"Y": "!(A&B)"}, ["A", "B"])
    assert arcs == [("A", "Y", {"B": 1}, "negative_unate"), ("B", "Y", {"A": 1}, "negative_unate")]
    assert characterise.arcs_of({"X": "A|B"}, ["A", "B"])[0] == ("A", "X", {"B": 0}, "positive_unate")
    assert characterise.arcs_of({"X": "A"}, ["A"]) == [("A", "X", {}, "positive_unate")]


#---- the Liberty reader ---------------------------------------------------------------------
@pytest.mark.parametrize("text", [
    "", "library (x) {", "library (x) { a : b }", "library (x) { a : b ; } junk",
    "library (x) { a b ; }", "library (x) { g () { } ", "cell (x) { }", "library (x) { a : ; }",
    "library (x) { v (\"1, 2\" ; }"])
def test_reader_refuses_what_it_cannot_place(text):
    with pytest.raises(liberty.LibertyError):
        liberty.parse(text)


def test_reader_reads_the_kits_liberty():
    p = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib",
                     "sky130_fd_sc_hd__tt_025C_1v80.lib")
    L = liberty.parse_file(p)
    i1, i2, v = liberty.table(L, "sky130_fd_sc_hd__inv_1", "Y", "A", "cell_rise")
    assert len(i1) == len(v) and all(len(r) == len(i2) for r in v)


#---- the extraction choice's figures: quoted from the kept report of a named commit -------
def test_extraction_figures_are_the_reports():
    """char extraction_why and the extraction notes quote the kept report of
    `make char-extraction-update` ("extraction comparison of vaskel_inv_x1",
    then of vaskel_buf_x2): that report names a clean commit of the history,
    both texts name the same commit, and each figure they quote is the
    inverter's in the report, as rounded there: how far cap lies below rc1
    (section 4) and what rc adds to the input capacitance and rise energy
    (section 5).  The report is not re-made here (ngspice runs of minutes)."""
    rep = open(os.path.join(ROOT, "char", "extraction_report.txt")).read()
    m = re.match(r"^extraction comparison of vaskel_inv_x1 \(commit ([0-9a-f]{7,40})\)\n", rep)
    assert m, "the report's first line names no clean commit"
    sha = m.group(1)
    assert subprocess.run(["git", "cat-file", "-e", sha + "^{commit}"], cwd=ROOT, stdin=subprocess.DEVNULL).returncode == 0
    why = N.s("char.extraction_why")
    notes = open(os.path.join(ROOT, "char", "extraction.md")).read()
    assert f"commit {sha}" in why and f"commit {sha}," in notes
    inv = rep.split("\nextraction comparison of ")[0]
    sec5 = {ln.split()[0]: ln.split() for ln in inv.split("\n5. ")[1].splitlines()[1:] if ln.strip()}
    assert sec5["figure"][1:4] == ["cap", "rc", "rc1"], sec5["figure"]
    cin = (float(sec5["cap_in_rise_fF"][4]) - 1) * 100
    ene = (float(sec5["rise_energy_fJ"][4]) - 1) * 100
    below = re.search(r"cap below rc1, .*: least ([0-9.]+) %, mean ([0-9.]+) %, largest ([0-9.]+) %", inv)
    assert below
    assert f"puts {cin:.1f} % on the input capacitance and {ene:.1f} % on the rise energy" in why
    assert f"are {below.group(1)} to {below.group(3)} %, mean {below.group(2)} %, below" in why
    assert f"+{cin:.1f} %" in notes and f"+{ene:.1f} %" in notes
    assert f"{below.group(1)} to {below.group(3)} % (mean {below.group(2)} %)" in " ".join(notes.split())


@pytest.mark.parametrize("cell", LOGIC_CELLS)
@pytest.mark.parametrize("corner", CORNERS)
def test_interpolation_is_openstas(cell, corner, tmp_path):
    """At the arc-check's two points between grid points (char arc_points),
    OpenSTA's own table lookup (report_dcalc's "Table value", the committed
    Liberty, an input transition and a load set on ports) equals
    liberty.interpolate on the same tables, for the four timing tables."""
    out, inp = bench_arc(cell)
    L = liberty.parse_file(os.path.join(ROOT, "lib", LIBNAME[corner]))
    for k, pt in enumerate(N.l("char.arc_points")):
        s, c = (float(x) for x in pt.split())
        (tmp_path / f"t{k}.v").write_text(f"module top (a, y);\n  input a; output y;\n"
                                          f"  {cell} u (.{inp}(a), .{out}(y));\nendmodule\n")
        (tmp_path / f"t{k}.tcl").write_text(
            f"read_liberty {os.path.join(ROOT, 'lib', LIBNAME[corner])}\nread_verilog {tmp_path / f't{k}.v'}\n"
            f"link_design top\nset_input_transition {s} [get_ports a]\nset_load {c} [get_ports y]\n"
            f"report_dcalc -from u/{inp} -to u/{out} -digits 6\n")
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tmp_path / f"t{k}.tcl")],
                           capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
        got = {}
        for blk in re.split(r"\n(?=%s [v^] -> %s [v^]\n)" % (inp, out), r.stdout)[1:]:
            edge = "rise" if blk.split("\n")[0].endswith("^") else "fall"
            vals = re.findall(r"^Table value = ([-0-9.e]+)$", blk, re.M)
            assert len(vals) == 2, blk
            got[f"cell_{edge}"], got[f"{edge}_transition"] = (float(v) for v in vals)
        assert sorted(got) == sorted(["cell_rise", "cell_fall", "rise_transition", "fall_transition"]), r.stdout
        for tab, v in got.items():
            i1, i2, rows = liberty.table(L, cell, out, inp, tab)
            mine = liberty.interpolate(i1, i2, rows, s, c)
            assert abs(mine - v) <= 2e-6, f"{cell} {corner} {tab} at ({s}, {c}): ours {mine:.6f}, OpenSTA {v:.6f} ns"
