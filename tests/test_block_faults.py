"""tests/test_block_faults.py -- the routed block's gates against damaged copies, with the tools.

What it is: each test damages one thing -- a patch from tests/cases/7*_*.patch
(each says in its first lines that it is a deliberate test bug) applied to a
copy of the repository, or an edited copy of one input the tools read (the
block's GDS, routed netlist, Liberty) -- runs the real tools (OpenROAD's
flow, Magic, KLayout, Netgen, OpenSTA) on it, and checks that the named gate
fails for the named reason.  The unpatched copy is run the same way once, so
a failure is the damage's and not the harness's.
What it is not: the report-parsing tests (test_block_gates.py), which also
build the one real run of the block these tests start from.
"""
import os
import re
import shutil

import pytest

from conftest import BUILD, N, ROOT, run
from test_block_gates import (CDLS, LOGIC_CELLS, RES, block_built, fails, gate, make,  # noqa: F401
                              passes)

TOP = N.s("block.design")
LIBDIR = os.path.join(BUILD, "lib")
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
MAGIC = ["magic", "-dnull", "-noconsole", "-rcfile", os.path.join(PDK, "libs.tech", "magic", "sky130A.magicrc")]


def tool(cmd, cwd, env, timeout=600):
    res = run(cmd, cwd=cwd, env=env, timeout=timeout)
    return res


#---- STA and its read-back, run with a given tree's scripts ------------------------
def sta_run(root, out, libdir=LIBDIR):
    """block/sdc.tcl and block/sta.tcl of `root` on the built block's netlist and SPEFs."""
    os.makedirs(out, exist_ok=True)
    for f in os.listdir(os.path.join(BUILD, "block", "sta")):
        if f.endswith(".spef") or f == "rcx.txt":
            shutil.copy(os.path.join(BUILD, "block", "sta", f), out)
    sdc = os.path.join(out, f"{TOP}.sdc")
    res = tool(["tclsh", os.path.join(root, "block", "sdc.tcl"), sdc], out, None)
    assert res.returncode == 0, res.stderr
    env = {"VASKEL_VERILOG": os.path.join(RES, "6_final.v"), "VASKEL_LIBDIR": libdir,
           "VASKEL_SPEFDIR": out, "VASKEL_SDC": sdc, "VASKEL_OUT": out}
    res = tool(["sta", "-no_init", "-exit", os.path.join(root, "block", "sta.tcl")], out, env)
    with open(os.path.join(out, "sta.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    return res


def root_gate(root, name, *args):
    return gate(name, *args, gates=os.path.join(root, "block", "gates.py"))


def sdc_check(root, out):
    return root_gate(root, "sdc-check", out, os.path.join(RES, "6_final.v"))


def test_sta_of_an_unpatched_copy_passes(block_built, repo_copy, tmp_path):
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    passes(root_gate(repo_copy.path, "sta", out), "sta")
    passes(sdc_check(repo_copy.path, out), "sdc-check")


def test_period_just_past_caught_by_sdc_check(block_built, repo_copy, tmp_path):
    repo_copy.patch("70_block_sdc_period_past.patch")
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    period = N.f("block.period") + 0.01
    fails(sdc_check(repo_copy.path, out), "sdc-check", rf"clock \[\('{N.s('block.clock')}', {period:g}, ")


def test_corner_rc_pairs_swapped_caught_by_sdc_check(block_built, repo_copy, tmp_path):
    repo_copy.patch("71_block_sta_rc_swapped.patch")
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    out_ = fails(sdc_check(repo_copy.path, out), "sdc-check", "OpenSTA holds")
    for c in N.l("corners"):
        assert f"corner {c}: OpenSTA holds" in out_


def test_net_derate_dropped_caught_by_sdc_check(block_built, repo_copy, tmp_path):
    repo_copy.patch("73_block_sdc_net_derate_dropped.patch")
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    fails(sdc_check(repo_copy.path, out), "sdc-check", "derate early net_delay")


# the last chain (the latch paths come after it): the port the patches leave out
LAST = len(N.l("block.chains")) + len(N.l("block.buffer_chains")) - 1


@pytest.mark.parametrize("patch,side,port", [("74_block_sdc_output_delay_dropped.patch", "output", f"out{LAST}"),
                                             ("75_block_sdc_input_delay_dropped.patch", "input", f"in{LAST}")])
def test_port_delay_dropped_caught_by_sdc_check(block_built, repo_copy, tmp_path, patch, side, port):
    # the last chain's port's delay left out by the SDC writer, every other
    # port's kept: OpenSTA holds no constraint for it, and the port's chain
    # ends in no endpoint; no other port is named
    repo_copy.patch(patch)
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    assert f"[get_ports {{{port}}}]" not in open(os.path.join(out, "readback.sdc")).read().split("# Environment")[0]
    res = fails(sdc_check(repo_copy.path, out), "sdc-check", rf"^port {port}: no set_{side}_delay \(the {side} is unconstrained\)$")
    for c in N.l("corners"):
        assert f"corner {c} setup: output out{LAST} is not an endpoint" in res
    assert len(re.findall(r"no set_\w+_delay", res)) == 1, res
    assert len(re.findall(r"is not an endpoint", res)) == 2 * len(N.l("corners")), res


def test_input_late_for_the_latches_caught_by_sta(block_built, repo_copy, tmp_path):
    # data 3.5 ns later than the specification's input delay reach every latch after it closes
    repo_copy.patch("76_block_sdc_input_late_for_the_latches.patch")
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    res = fails(root_gate(repo_copy.path, "sta", out), "sta", r"latch \S+: data arrives at [\d.]+ ns, after the earliest "
                                                              r"closing edge")
    n = N.i("block.latches")
    assert n and len(re.findall(r"after the earliest closing edge", res)) == n * len(N.l("corners")), res


def test_clock_not_propagated_caught_by_sdc_check(block_built, repo_copy, tmp_path):
    repo_copy.patch("77_block_sta_clock_not_propagated.patch")
    out = str(tmp_path / "sta")
    assert sta_run(repo_copy.path, out).returncode == 0
    fails(sdc_check(repo_copy.path, out), "sdc-check", rf"propagated clocks \[\], not the clock {N.s('block.clock')} alone")


#---- Liberty copies: read, limits, one corner slow --------------------------------
def lib_copy(tmp_path, fn=None, corner=None):
    d = tmp_path / "lib"
    d.mkdir(exist_ok=True)
    for c in N.l("corners"):
        name = N.s(f"corner.{c}.lib") + ".lib"
        with open(os.path.join(LIBDIR, name)) as f:
            text = f.read()
        if fn and (corner is None or corner == c):
            new = fn(text)
            assert new != text, "the edit changed nothing"
            text = new
        (d / name).write_text(text)
    return str(d)


def scale_delays(text, k):
    """Every value of the cell_rise and cell_fall tables times k (indices and names untouched)."""
    def numbers(m):
        return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda v: f"{float(v.group(0)) * k:.6g}", m.group(0))

    def table(m):
        return re.sub(r"values\s*\((.*?)\)\s*;", numbers, m.group(0), flags=re.S)
    return re.sub(r"(cell_rise|cell_fall)\s*\([^)]*\)\s*\{.*?\}", table, text, flags=re.S)


def sta_read_run(libdir, out):
    os.makedirs(out, exist_ok=True)
    env = {"VASKEL_LIBDIR": libdir, "VASKEL_CELLS": LOGIC_CELLS, "VASKEL_REPORT": os.path.join(out, "read.rpt")}
    res = tool(["sta", "-no_init", "-exit", os.path.join(ROOT, "block", "sta_read.tcl")], out, env)
    with open(os.path.join(out, "read.log"), "w") as f:
        f.write(res.stdout + res.stderr)
    return gate("sta-read", os.path.join(out, "read.rpt"), os.path.join(out, "read.log"), *LOGIC_CELLS.split())


def test_sta_read_of_the_libraries_as_built_passes(tmp_path):
    passes(sta_read_run(lib_copy(tmp_path), str(tmp_path / "r")), "sta-read")


@pytest.mark.parametrize("corner", N.l("corners"))
def test_sta_read_fails_on_a_garbled_liberty(tmp_path, corner):
    libdir = lib_copy(tmp_path, lambda t: t[: len(t) // 2], corner)
    lib = re.escape(N.s(f"corner.{corner}.lib"))
    # OpenSTA stops at the cut; the gate gives the script's error from the log
    fails(sta_read_run(libdir, str(tmp_path / "r")), "sta-read", rf"^OpenSTA: sta_read\.tcl: Error: .*{lib}\.lib line \d+")


@pytest.mark.parametrize("corner", N.l("corners"))
def test_sta_read_fails_on_a_cell_missing_from_one_liberty(tmp_path, corner):
    libdir = lib_copy(tmp_path, lambda t: t.replace("cell (vaskel_inv_x1)", "cell (vaskel_inv_x9)"), corner)
    fails(sta_read_run(libdir, str(tmp_path / "r")), "sta-read", f"corner {corner}: no cell vaskel_inv_x1")


def test_sta_read_fails_on_a_removed_liberty(tmp_path):
    libdir = lib_copy(tmp_path)
    lib = N.s(f"corner.{N.l('corners')[-1]}.lib")
    os.remove(os.path.join(libdir, lib + ".lib"))
    res = fails(sta_read_run(libdir, str(tmp_path / "r")), "sta-read",
                rf"^OpenSTA: sta_read\.tcl: Error: cannot read file .*{re.escape(lib)}\.lib")
    assert f"block-sta-read: corner {N.l('corners')[-1]}: no library read" in res


def fails_missing(res, name, path):
    """A missing input from outside the build: the gate's own line names it (block.mk's block_need)."""
    fails(res, name, f"^FAIL missing input {re.escape(path)}$")


def test_make_sta_read_fails_on_an_empty_library_folder(block_built, tmp_path):
    # B in tmp_path: a failed run must not leave its report in the main build
    lib = os.path.join(str(tmp_path), N.s(f"corner.{N.l('corners')[0]}.lib") + ".lib")
    fails_missing(make(ROOT, f"B={tmp_path}/build", f"BLOCK_LIBDIR={tmp_path}", "block-sta-read"), "sta-read", lib)


def test_make_flow_fails_on_a_removed_library_gds(block_built, tmp_path):
    # the LEF and Liberty of the finished build, the GDS missing
    gds = f"{tmp_path}/vaskel.gds"
    fails_missing(make(ROOT, f"B={tmp_path}/build", f"BLOCK_GDS={gds}", f"BLOCK_LEF={LIBDIR}/vaskel.lef",
                       f"BLOCK_LIBDIR={LIBDIR}", "block-flow"), "flow", gds)


@pytest.mark.parametrize("corner", N.l("corners"))
def test_output_without_liberty_max_capacitance_caught_by_sta(block_built, tmp_path, corner):
    libdir = lib_copy(tmp_path, lambda t: re.sub(r"^\s*max_capacitance\s*:.*\n", "", t, flags=re.M), corner)
    out = str(tmp_path / "sta")
    sta_run(ROOT, out, libdir)
    fails(gate("sta", out), "sta", rf"{corner}\.limits\.rpt: no max capacitance check|{corner} max capacitance: .* an output without")


@pytest.mark.parametrize("corner", N.l("corners"))
def test_one_corner_too_slow_caught_by_sta_at_that_corner(block_built, tmp_path, corner):
    # delays 8 times the characterised ones at one corner: the longest chain
    # then takes longer than period - 2 * io delay there
    libdir = lib_copy(tmp_path, lambda t: scale_delays(t, 8.0), corner)
    out = str(tmp_path / "sta")
    assert sta_run(ROOT, out, libdir).returncode == 0
    res = fails(gate("sta", out), "sta", rf"{corner}: setup slack -")
    for c in N.l("corners"):
        if c != corner:
            assert f"{c}: setup slack" not in res


#---- DRC on edited copies of the block's GDS ---------------------------------------
def magic_drc(gds, out):
    os.makedirs(out, exist_ok=True)
    rpt = os.path.join(out, "magic.rpt")
    env = {"VASKEL_TOP_CELL": TOP, "VASKEL_GDS": gds, "VASKEL_REPORT": rpt}
    res = tool(MAGIC + [os.path.join(ROOT, "block", "drc_magic.tcl")], out, env)
    return res, rpt


def klayout_drc(gds, out):
    pins = os.path.join(out, "pins.gds")
    res = tool(["python3", os.path.join(ROOT, "block", "gds_pins.py"), gds, pins], out, None)
    assert res.returncode == 0, res.stdout + res.stderr
    xml = os.path.join(out, "klayout.xml")
    tool(["klayout", "-b", "-r", os.path.join(PDK, "libs.tech", "klayout", "drc", "sky130A_mr.drc"),
          "-rd", f"input={pins}", "-rd", f"top_cell={TOP}", "-rd", f"report={xml}",
          "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1"], out, None)
    return xml


def gds_edit(tmp_path, fn):
    import klayout.db as db
    lay = db.Layout()
    lay.read(os.path.join(RES, "6_final.gds"))
    fn(lay, db)
    path = str(tmp_path / "edited.gds")
    lay.write(path)
    return path


def test_taps_removed_caught_by_magic_drc(block_built, tmp_path):
    def no_taps(lay, db):
        tap = lay.cell("vaskel_tap").cell_index()
        for inst in list(lay.top_cell().each_inst()):
            if inst.cell_index == tap:
                inst.delete()
    gds = gds_edit(tmp_path, no_taps)
    out = str(tmp_path / "drc")
    _, rpt = magic_drc(gds, out)
    fails(gate("drc", rpt, os.path.join(BUILD, "block", "drc", "klayout.xml")), "drc",
          r"Magic drc\(full\): [1-9]\d* errors")
    assert "(LU.3)" in open(rpt).read()


def test_metal_sliver_caught_by_magic_and_klayout(block_built, tmp_path):
    def sliver(lay, db):
        # 0.1 um square of met1 in the die's empty margin: under width and area
        lay.top_cell().shapes(lay.layer(68, 20)).insert(db.Box(2000, 2000, 2100, 2100))
    gds = gds_edit(tmp_path, sliver)
    out = str(tmp_path / "drc")
    _, rpt = magic_drc(gds, out)
    xml = klayout_drc(gds, out)
    res = fails(gate("drc", rpt, xml), "drc", r"Magic drc\(full\): [1-9]\d* errors")
    assert re.search(r"KLayout: .*m1\.", res), res


def test_magic_drc_fails_on_a_removed_gds(tmp_path):
    out = str(tmp_path / "drc")
    res, rpt = magic_drc(str(tmp_path / "none.gds"), out)
    assert res.returncode != 0
    fails(gate("drc", rpt, os.path.join(BUILD, "block", "drc", "klayout.xml")), "drc", "no report")


#---- LVS on an edited routed netlist --------------------------------------------
def test_swapped_inputs_caught_by_lvs(block_built, tmp_path):
    src = os.path.join(BUILD, "block", "lvs")
    net = str(tmp_path / "netlist.v")
    text = open(os.path.join(src, "netlist.v")).read()
    new = text.replace(".A(in0)", ".A(@)").replace(".A(in1)", ".A(in0)").replace(".A(@)", ".A(in1)")
    assert new != text
    open(net, "w").write(new)
    rpt = str(tmp_path / "lvs.rpt")
    env = {"VASKEL_LAYOUT": os.path.join(src, f"{TOP}.lvs.spice"), "VASKEL_VERILOG": net,
           "VASKEL_TOP_CELL": TOP, "VASKEL_CDLS": " ".join(CDLS),
           "VASKEL_SETUP": os.path.join(PDK, "libs.tech", "netgen", "sky130A_setup.tcl"), "VASKEL_REPORT": rpt}
    res = tool(["netgen", "-batch", "source", os.path.join(ROOT, "block", "lvs_netgen.tcl")], str(tmp_path), env)
    # Netgen ran to its verdict (it exits 0 on a mismatch; 1 here is our script's error)
    assert res.returncode == 0 and "lvs_netgen:" not in res.stderr, res.stdout[-2000:] + res.stderr
    assert "Final result:" in open(rpt).read(), "Netgen did not finish"
    fails(gate("lvs", rpt, str(tmp_path / "lvs.json"), net, *CDLS), "lvs",
          r"final result '(Top level cell failed pin matching|Netlists do not match)\.', not 'Circuits match uniquely\.'")


#---- the tap step, through the whole flow ---------------------------------------
def test_tap_distance_past_caught_by_block_flow(block_built, repo_copy):
    repo_copy.patch("72_block_tap_distance_past.patch")
    lib = os.path.join(BUILD, "lib")
    res = make(repo_copy.path, f"B={repo_copy.path}/build", f"BLOCK_LEF={lib}/vaskel.lef",
               f"BLOCK_GDS={lib}/vaskel.gds", f"BLOCK_LIBDIR={lib}", "block-flow")
    # the patch's tap distance d is one site past half the limit, rounded down to whole sites
    sw, lim = N.f("template.site.width"), N.f("well.max_tap_distance")
    gap = 2 * (int(lim / 2 / sw + 1e-9) + 1) * sw
    fails(res, "flow", rf"taps {gap:.3f} um apart \(limit {lim:g}\)")
