"""tests/test_block_sim.py -- the gate block-sim (block/blocksim.py) on edited copies of its inputs.

What it is: the gate's verdict code run on copies of what one real run of
`make block-sim-prereqs` wrote under build/block/sim (the extracted netlist,
the map, the ngspice results and OpenSTA's reports): a missing or garbled
extraction, a chain missing from the simulation, an STA report missing a
path, a simulation cut before its stop time and an unparsed line each fail
on the gate's own line; one chain at one corner just past the limit with
OpenSTA faster, and one with OpenSTA slower, fails while the rest pass; the
worst difference is the largest whatever the order of the inputs.  For the
cases that need the rest to pass, the copy's simulated delays are set to
OpenSTA's (so each test plants exactly one difference).  One test runs the
whole gate through make on the real results.
What it is not: a test that the block meets the limit (tests/test_gates.py
runs every gate; block-sim's case there is marked unmet while it fails).
The netlist kind is the Makefile's BLOCK_SIM_NETLIST (from the environment
if set there).
"""
import fcntl
import os
import re
import shutil
import sys

import pytest

from conftest import BUILD, N, ROOT, make_var, run
from test_block_gates import edit, fails, passes

sys.path.insert(0, os.path.join(ROOT, "block"))
import blocksim  # noqa: E402

BS = os.path.join(BUILD, "block", "sim")
GATE = os.path.join(ROOT, "block", "blocksim.py")
TOP = N.s("block.design")
CORNERS = N.l("corners")
LIMIT = N.f("limit.block_sim_rel")
# the chains, then the latch paths (each from in<i> to out<i> through one latch)
NCHAINS = len(N.l("block.chains")) + len(N.l("block.buffer_chains")) + N.i("block.latches")
LATCH_PATH = NCHAINS - 1 if N.i("block.latches") else None
# a relative step past (or short of) the limit: far above the printed
# figures' rounding (4 decimals of a ps on delays of hundreds of ps)
STEP = 1e-5


@pytest.fixture(scope="session")
def kind():
    return make_var("BLOCK_SIM_NETLIST")[0]


@pytest.fixture(scope="session")
def sim_built(kind):
    """build/block/sim from one real run; made here if missing."""
    os.makedirs(BUILD, exist_ok=True)
    with open(os.path.join(BUILD, ".block.lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        res = run(["make", "-s", "-j2", "block-sim-prereqs"], cwd=ROOT, timeout=1800)
        fcntl.flock(lock, fcntl.LOCK_UN)
    assert res.returncode == 0, "make block-sim-prereqs failed:\n" + (res.stdout + res.stderr)[-4000:]
    return BS


@pytest.fixture
def inputs(sim_built, kind, tmp_path):
    """Copies of the gate's inputs: {'net', 'map', 'sim', 'sta', 'report'}."""
    d = {"net": str(tmp_path / f"{TOP}.{kind}.spice"), "map": str(tmp_path / "map.txt"),
         "sim": str(tmp_path / "sim"), "sta": str(tmp_path / "sta"), "report": str(tmp_path / "report.txt")}
    shutil.copy(os.path.join(sim_built, "ext", f"{TOP}.{kind}.spice"), d["net"])
    shutil.copy(os.path.join(sim_built, "map", "map.txt"), d["map"])
    os.makedirs(d["sim"])
    for c in CORNERS:
        for i in range(NCHAINS):
            shutil.copy(os.path.join(sim_built, kind, f"{c}.{i}.txt"), d["sim"])
    shutil.copytree(os.path.join(sim_built, "sta"), d["sta"])
    return d


def gate(d):
    return run([sys.executable, GATE, "gate", d["net"], d["map"], d["sim"], d["sta"], d["report"]])


def sta_delays(d, c):
    return {k: v["delay_ps"] for k, v in blocksim.parse_sta(os.path.join(d["sta"], f"{c}.paths.rpt"), N).items()}


def set_sim_delay(d, c, i, edge, ps):
    path = os.path.join(d["sim"], f"{c}.{i}.txt")
    edit(path, lambda t: re.sub(rf"^(delay corner {c} chain {i} edge {edge} out \S+ ps) \S+$",
                                lambda m: f"{m.group(1)} {ps:.6f}", t, count=1, flags=re.M))


def align(d, skip=()):
    """Every simulated delay set to OpenSTA's, but those in skip."""
    for c in CORNERS:
        for (i, edge), ps in sta_delays(d, c).items():
            if (c, i, edge) not in skip:
                path = os.path.join(d["sim"], f"{c}.{i}.txt")
                with open(path) as f:
                    t = f.read()
                t = re.sub(rf"^(delay corner {c} chain {i} edge {edge} out \S+ ps) \S+$",
                           lambda m: f"{m.group(1)} {ps:.6f}", t, count=1, flags=re.M)
                with open(path, "w") as f:
                    f.write(t)


def verdict_line(res):
    lines = [ln for ln in res.stdout.splitlines() if ln.startswith("block-sim: ")]
    assert len(lines) == 1, res.stdout + res.stderr
    return lines[0]


#---- passes, and the report ---------------------------------------------------------
def test_passes_when_simulation_equals_sta(inputs):
    align(inputs)
    out = passes(gate(inputs), "sim")
    assert f"{len(CORNERS) * NCHAINS * 2} cases" in out
    with open(inputs["report"]) as f:
        rep = f.read()
    assert rep.splitlines()[0] == verdict_line(gate(inputs))
    # every chain, corner and edge has its line; the longest chain's slews at every net
    for c in CORNERS:
        for i in range(NCHAINS):
            for edge in ("rise", "fall"):
                assert re.search(rf"^chain {i} \(\d+ nets\) {c} {edge}->(rise|fall): STA [\d.]+ ps, sim [\d.]+ ps",
                                 rep, re.M), (c, i, edge)
    assert len(re.findall(r"^slew ", rep, re.M)) > 2 * len(CORNERS) * 8


#---- missing or garbled inputs ---------------------------------------------------------
def test_fails_on_missing_extraction(inputs):
    os.remove(inputs["net"])
    # an earlier passing report must not outlive the failed run (the unmet list reads its first line)
    with open(inputs["report"], "w") as f:
        f.write("block-sim: PASS of an earlier run\n")
    fails(gate(inputs), "sim", r"no netlist .*\.spice")
    with open(inputs["report"]) as f:
        assert f.readline().startswith("block-sim: FAIL ")


def test_fails_on_extraction_cut_short(inputs):
    edit(inputs["net"], lambda t: t[: t.rindex(".ends")])
    fails(gate(inputs), "sim", r"has no \.ends \(cut short\)")


def test_fails_on_garbled_extraction(inputs):
    edit(inputs["net"], lambda t: re.sub(r"^(C\d+ \S+ \S+) \S+$", r"\1 0.1q2f", t, count=1, flags=re.M))
    fails(gate(inputs), "sim", r"capacitance '0\.1q2f' unparsed")


def test_fails_on_chain_missing_from_simulation(inputs):
    align(inputs)
    c, i = CORNERS[-1], NCHAINS - 1
    edit(os.path.join(inputs["sim"], f"{c}.{i}.txt"),
         lambda t: re.sub(rf"^delay corner {c} chain {i} edge fall .*\n", "", t, flags=re.M))
    fails(gate(inputs), "sim", rf"{c} chain {i} fall: missing from the simulation results")


def test_fails_on_simulation_result_removed(inputs):
    os.remove(os.path.join(inputs["sim"], f"{CORNERS[0]}.0.txt"))
    fails(gate(inputs), "sim", r"no simulation result .*\.0\.txt")


def test_fails_on_sta_missing_path(inputs):
    align(inputs)
    c, i = CORNERS[0], 2
    path = os.path.join(inputs["sta"], f"{c}.paths.rpt")
    edit(path, lambda t: re.sub(rf"^#### chain {i} corner {c} edge rise\n.*?(?=^#### )", "", t, flags=re.M | re.S))
    fails(gate(inputs), "sim", rf"{c} chain {i} rise: no path in the STA report")


def test_fails_on_sta_report_unparsed_line(inputs):
    align(inputs)
    path = os.path.join(inputs["sta"], f"{CORNERS[-1]}.paths.rpt")
    edit(path, lambda t: t.replace("data arrival time", "data arrival time (approximately)", 1))
    fails(gate(inputs), "sim", r"unparsed line")


def test_fails_on_simulation_unparsed_line(inputs):
    align(inputs)
    edit(os.path.join(inputs["sim"], f"{CORNERS[0]}.1.txt"), lambda t: t + "delay chain one\n")
    fails(gate(inputs), "sim", r"unparsed line 'delay chain one'")


def test_fails_on_simulation_before_its_stop_time(inputs):
    align(inputs)
    edit(os.path.join(inputs["sim"], f"{CORNERS[-1]}.3.txt"),
         lambda t: re.sub(r"reached_ns (\S+)", lambda m: f"reached_ns {float(m.group(1)) * 0.9:.6f}", t, count=1))
    fails(gate(inputs), "sim", r"ended at .* before its stop time")


def test_fails_on_output_edge_swapped(inputs):
    align(inputs)
    c = CORNERS[0]
    edit(os.path.join(inputs["sim"], f"{c}.0.txt"),
         lambda t: re.sub(rf"^(delay corner {c} chain 0 edge rise out) (rise|fall)",
                          lambda m: f"{m.group(1)} {'fall' if m.group(2) == 'rise' else 'rise'}", t, count=1, flags=re.M))
    fails(gate(inputs), "sim", rf"{c} chain 0 rise: STA's output edge")


def test_fails_on_unannotated_driver(inputs):
    align(inputs)
    edit(os.path.join(inputs["sta"], "annotation.rpt"),
         lambda t: t.replace("Found 0 partially unannotated drivers.", "Found 3 partially unannotated drivers."))
    fails(gate(inputs), "sim", r"3 partially unannotated drivers")


#---- the limit, one chain at one corner, each side --------------------------------------------
@pytest.mark.parametrize("i", [2, LATCH_PATH])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ["sta_faster", "sta_slower"])
def test_one_chain_just_past_the_limit_fails(inputs, side, corner, i):
    # an inverter chain, and a latch path
    edge = "fall"
    align(inputs, skip={(corner, i, edge)})
    sta = sta_delays(inputs, corner)[(i, edge)]
    rel = LIMIT + STEP
    # diff = (sta - sim) / sim: sta / (1 - rel) gives -rel (STA faster), sta / (1 + rel) gives +rel
    set_sim_delay(inputs, corner, i, edge, sta / (1 - rel) if side == "sta_faster" else sta / (1 + rel))
    word = "faster" if side == "sta_faster" else "slower"
    out = fails(gate(inputs), "sim", rf"{corner} chain {i} {edge}->\S+: .*STA {word} than the simulation")
    assert out.count("than the simulation by more than") == 1, out


@pytest.mark.parametrize("side", ["sta_faster", "sta_slower"])
def test_one_chain_just_inside_the_limit_passes(inputs, side):
    corner, i, edge = CORNERS[-1], 0, "rise"
    align(inputs, skip={(corner, i, edge)})
    sta = sta_delays(inputs, corner)[(i, edge)]
    rel = LIMIT - STEP
    set_sim_delay(inputs, corner, i, edge, sta / (1 - rel) if side == "sta_faster" else sta / (1 + rel))
    passes(gate(inputs), "sim")


#---- the worst difference --------------------------------------------------------------
def test_worst_is_the_largest_difference_in_both_orders():
    a = {"diff": -0.04, "name": "a"}
    b = {"diff": 0.03, "name": "b"}
    c = {"diff": -0.01, "name": "c"}
    assert blocksim.worst([a, b, c])["name"] == "a"
    assert blocksim.worst([c, b, a])["name"] == "a"
    d = {"diff": 0.045, "name": "d"}
    assert blocksim.worst([a, d])["name"] == "d"
    assert blocksim.worst([d, a])["name"] == "d"


@pytest.mark.parametrize("order", [0, 1])
def test_gate_names_the_worst_in_both_orders(inputs, order):
    """Two chains off by unequal amounts of opposite sign, swapped between runs:
    the verdict names the larger |difference| each time."""
    c0, c1 = CORNERS[0], CORNERS[-1]
    picks = [(c0, 1, "rise"), (c1, 3, "fall")]
    align(inputs, skip=set(picks))
    diffs = [-0.03, 0.02] if order == 0 else [0.02, -0.03]
    for (c, i, edge), rel in zip(picks, diffs):
        sta = sta_delays(inputs, c)[(i, edge)]
        set_sim_delay(inputs, c, i, edge, sta / (1 + rel))
    res = gate(inputs)
    passes(res, "sim")
    line = verdict_line(res)
    c, i, edge = picks[0] if order == 0 else picks[1]
    assert re.search(rf"worst chain {i} {c} {edge}->\S+ -3\.00%", line), line


#---- the whole gate --------------------------------------------------------------------
@pytest.mark.xdist_group("main_build")
def test_whole_gate_gives_its_verdict(sim_built):
    """make block-sim on the real results: its verdict line and one line per
    chain, corner and edge, and report.txt starting with the same verdict.
    Whether it passes is tests/test_gates.py's case."""
    res = run(["make", "-s", "block-sim"], cwd=ROOT, timeout=1800)
    out = res.stdout + res.stderr
    lines = [ln for ln in res.stdout.splitlines() if ln.startswith("block-sim: ")]
    assert len(lines) == 1 and re.match(r"block-sim: (PASS|FAIL) worst chain \d+ ", lines[0]), out[-4000:]
    assert (res.returncode == 0) == lines[0].startswith("block-sim: PASS"), out[-4000:]
    n = len(re.findall(r"^  chain \d+ \(\d+ nets\) \S+ (rise|fall)->(rise|fall): STA ", res.stdout, re.M))
    assert n == len(CORNERS) * NCHAINS * 2, out[-4000:]
    with open(os.path.join(BS, "report.txt")) as f:
        assert f.readline().strip() == lines[0]


#---- the map of Magic's extraction to the routed netlist -------------------------------
RES = os.path.join(BUILD, "block", "flow", "results", "vaskel", "chains", "base")


def run_map(d, deffile):
    out = os.path.join(d, "map")
    return run([sys.executable, GATE, "map", os.path.join(BS, "ext", f"{TOP}.sim.spice"),
                os.path.join(BS, "hier", f"{TOP}.hier.spice"), os.path.join(BS, "hier", f"{TOP}.ext"),
                deffile, os.path.join(BUILD, "lib", "vaskel.lef"), os.path.join(BUILD, "ext"), out])


def test_map_is_one_to_one_as_built(sim_built, tmp_path):
    res = run_map(str(tmp_path), os.path.join(RES, "6_final.def"))
    assert res.returncode == 0, res.stdout + res.stderr
    assert re.search(r"\d+ instances and \d+ nets mapped one to one", res.stdout), res.stdout


@pytest.mark.parametrize("damage", ["moved", "turned", "net"])
def test_map_fails_when_not_one_to_one(sim_built, tmp_path, damage):
    """One inverter of the DEF moved by one site, or placed in another
    orientation, or one net's load pin moved to another instance: the map
    must fail on that instance or net."""
    deffile = str(tmp_path / "6_final.def")
    shutil.copy(os.path.join(RES, "6_final.def"), deffile)
    if damage == "moved":
        edit(deffile, lambda t: re.sub(r"^(\s*- c0_u3 \S+ \+ PLACED \( )(\d+)",
                                       lambda m: f"{m.group(1)}{int(m.group(2)) + 480}", t, count=1, flags=re.M))
        why = r"DEF instance c0_u3 \(vaskel_inv_x1\): 0 Magic uses"
    elif damage == "turned":
        edit(deffile, lambda t: re.sub(r"^(\s*- c0_u3 \S+ \+ PLACED \( \d+ \d+ \)) (N|FS)\b",
                                       lambda m: f"{m.group(1)} {'FN' if m.group(2) == 'N' else 'S'}", t,
                                       count=1, flags=re.M))
        why = r"DEF instance c0_u3 \(vaskel_inv_x1\): 0 Magic uses"
    else:
        edit(deffile, lambda t: t.replace("( c0_u2 A ) ( c0_u1 Y )", "( c0_u4 A ) ( c0_u1 Y )", 1))
        why = r"DEF nets connect the same pins|no net of Magic's extraction maps to it"
    res = run_map(str(tmp_path), deffile)
    out = res.stdout + res.stderr
    assert res.returncode != 0 and "block-sim: FAIL map" in out, out
    assert re.search(why, out), out


#---- the simulated figures, read again from ngspice's own output -----------------------------
@pytest.mark.parametrize("chain", [0, LATCH_PATH])
@pytest.mark.parametrize("corner", CORNERS)
def test_simulated_delays_and_slews_read_again_from_the_waveforms(sim_built, kind, corner, chain):
    """The delay of chain 0 and of the last latch path, and the 20-80 % time
    at its output, each edge, measured again here from the run's raw file with
    numpy's interpolation (no code of block/blocksim.py), against the result
    file."""
    sys.path.insert(0, os.path.join(ROOT, "char"))
    import common
    import numpy as np
    res, _, _ = blocksim.parse_sim(os.path.join(BS, kind, f"{corner}.{chain}.txt"))
    raw = common.read_raw(os.path.join(BS, kind, f"run_{corner}", "tran.raw"))   # one run per corner, every chain
    t, vin, vout = raw["time"], raw[f"v(in{chain})"], raw[f"v(out{chain})"]
    vdd = N.f(f"corner.{corner}.vdd")
    t1 = N.f("block.sim_first_edge") * 1e-9
    win = N.f("block.sim_window") * 1e-9

    def when(v, frac, lo, hi):
        k = np.nonzero((t >= lo) & (t <= hi))[0]
        seg_t, seg_v = t[k], v[k]
        up = seg_v[-1] > seg_v[0]
        order = seg_v if up else -seg_v
        j = int(np.argmax(order >= (frac * vdd if up else -frac * vdd)))
        return float(np.interp(frac * vdd if up else -frac * vdd, order[j - 1:j + 1], seg_t[j - 1:j + 1]))

    for n, edge in enumerate(("rise", "fall")):
        lo, hi = t1 + n * win - t1 / 2, t1 + (n + 1) * win - t1 / 2
        d = (when(vout, 0.5, lo, hi) - when(vin, 0.5, lo, hi)) * 1e12
        assert abs(d - res[(chain, edge)]["delay_ps"]) < 0.01, (edge, d, res[(chain, edge)])
        s = abs(when(vout, 0.8, lo, hi) - when(vout, 0.2, lo, hi)) * 1e12
        got = [x for x in res[(chain, edge)]["slews"] if x[0] == f"out{chain}"]
        assert len(got) == 1 and abs(s - got[0][2]) < 0.01, (edge, s, got)
        # the input edge's 20-80 % time is the SDC's input transition
        si = abs(when(vin, 0.8, lo, hi) - when(vin, 0.2, lo, hi)) * 1e12
        assert abs(si - N.f("block.input_transition") * 1000) < 0.01, si


#---- the latch paths ------------------------------------------------------------------
def edit_latch_section(d, c, i, edge, fn):
    def f(t):
        m = re.search(rf"^#### chain {i} corner {c} edge {edge}\n.*?(?=^#### |\Z)", t, re.M | re.S)
        assert m
        new = fn(m.group(0))
        assert new != m.group(0), "the edit changed nothing"
        return t[:m.start()] + new + t[m.end():]
    edit(os.path.join(d["sta"], f"{c}.paths.rpt"), f)


def test_latch_path_is_two_paths_joined_at_the_data_pin(inputs):
    """The real report: each latch path's section holds the path to the
    latch's data pin and the path through its output, which starts with the
    first's arrival ('time given to startpoint'); the delay runs over both."""
    assert LATCH_PATH is not None
    text = open(os.path.join(inputs["sta"], f"{CORNERS[0]}.paths.rpt")).read()
    sec = re.search(rf"^#### chain {LATCH_PATH} corner {CORNERS[0]} edge rise\n.*?(?=^#### |\Z)", text, re.M | re.S).group(0)
    assert len(re.findall(r"^Startpoint: ", sec, re.M)) == 2, sec
    assert re.search(r"^Endpoint: \S+/D \(internal pin\)$", sec, re.M), sec
    arr = float(re.search(r"^\s+(\S+)\s+data arrival time$", sec, re.M).group(1))
    given = re.search(r"^\s+\S+\s+(\S+)\s+time given to startpoint$", sec, re.M)
    assert given and abs(float(given.group(1)) - arr) < 1e-3, sec
    out = float(re.findall(r"^\s+(\S+)\s+data arrival time$", sec, re.M)[1])
    got = sta_delays(inputs, CORNERS[0])[(LATCH_PATH, "rise")]
    assert got == pytest.approx((out - N.f("block.io_delay")) * 1000, abs=1e-6), (got, out)


@pytest.mark.parametrize("damage", ["time_given", "no_given_line", "second_path_gone", "other_edge"])
@pytest.mark.parametrize("corner", CORNERS)
def test_fails_on_a_latch_path_not_joined(inputs, corner, damage):
    """The path through the latch moved off the data's arrival, without its
    borrowing line, gone, or of the other edge: the latch path is not one
    path from in<i> to out<i> through an open latch."""
    align(inputs)
    i, edge = LATCH_PATH, "rise"

    def fn(s):
        second = s.index("Startpoint:", s.index("Startpoint:") + 1)
        head, tail = s[:second], s[second:]
        if damage == "time_given":
            tail = re.sub(r"^(\s+\S+\s+)(\S+)(\s+time given to startpoint)$",
                          lambda m: f"{m.group(1)}{float(m.group(2)) + 0.001:.4f}{m.group(3)}", tail, count=1, flags=re.M)
            # the data pin's row with it, so only the join is wrong
            tail = re.sub(r"^(\s+\S+\s+\S+\s+)(\S+)( [\^v] \S+/D \()", lambda m: f"{m.group(1)}"
                          f"{float(m.group(2)) + 0.001:.4f}{m.group(3)}", tail, count=1, flags=re.M)
        elif damage == "no_given_line":
            tail = re.sub(r"^.*time given to startpoint\n", "", tail, flags=re.M)
        elif damage == "second_path_gone":
            tail = ""
        else:
            tail = re.sub(r"( )([\^v])( \S+/D \()", lambda m: m.group(1) + ("v" if m.group(2) == "^" else "^") + m.group(3),
                          tail, count=1)
        return head + tail
    edit_latch_section(inputs, corner, i, edge, fn)
    why = (rf"chain {i} edge {edge}: no whole path from in{i} to out{i}" if damage == "second_path_gone" else
           rf"chain {i} edge {edge}: the path through \S+/D does not start with the data's arrival there")
    fails(gate(inputs), "sim", why)


@pytest.mark.parametrize("corner", CORNERS)
def test_simulation_holds_the_clock_high(sim_built, kind, corner):
    # every latch open: the deck holds clk at the corner's supply
    with open(os.path.join(BS, kind, f"run_{corner}", "deck.sp")) as f:
        deck = f.read()
    clk = N.s("block.clock")
    m = re.search(rf"^Vhold_{clk} {clk} 0 (\S+)$", deck, re.M)
    assert m and float(m.group(1)) == N.f(f"corner.{corner}.vdd"), deck[:2000]


def test_rc_once_reads_a_capacitance_of_minus_zero():
    """Magic's ext2spice wrote a coupling of the block with latches as "-0";
    rc_once and rc1_check read it as 0, and still refuse a garbled value."""
    sys.path.insert(0, os.path.join(ROOT, "flow"))
    import rc1_check
    import rc_once
    assert rc_once.value("-0", "here") == 0.0 and rc1_check.to_ff("-0", "here") == 0.0
    assert rc_once.value("0.5f", "here") == pytest.approx(0.5e-15) and rc1_check.to_ff("0.5f", "here") == pytest.approx(0.5)
    for bad in ("--0", "0.1q2f", "-"):
        with pytest.raises(rc_once.Fail):
            rc_once.value(bad, "here")
        with pytest.raises(rc1_check.Bad):
            rc1_check.to_ff(bad, "here")
