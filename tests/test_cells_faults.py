"""tests/test_cells_faults.py -- the damaged copies of the cells, each against its gate.

What it is: each test copies the repository, applies one damaged copy from
tests/cases/ (a patch whose first lines say it is a deliberate test bug) or
removes or garbles one input, rebuilds in the copy with Magic, KLayout and
Netgen, and passes only on the named gate's own verdict: make stopped at that
gate's target and nowhere else, the gate printed its FAIL summary, and one of
its own lines gives the named reason (for LVS Netgen's line, for DRC the
rule, for sim-check the sample or the problem).  A make error elsewhere, a
crash of another step or a tool that never ran fails the test.  Where the
specification says "LVS alone", every other gate that reads a file the
damage changed runs on the copy and must pass; which gates those are is read
from make's own database (conftest's RepoCopy.gates_reading), and the copy
starts from the main build (RepoCopy.take_build), so only what the damage
reaches is remade (most tests here start from it; those that remove a
source or garble the numbers file build from scratch).
What it is not: a test of the characterisation or the block (test_char_*,
test_block_*), nor of the gates' report parsing (test_cells_gates.py).
"""
import os
import re

import pytest

from conftest import N, ROOT, make_var, run

CELL = "vaskel_inv_x1"
# make target -> the name its summary line carries
GATE_NAME = {"drc-magic": "magic-drc", "drc-klayout": "klayout-drc", "check-mag": "same-mag",
             "check-lef": "same-file", "check-template": "template", "lvs": "lvs",
             "sim-check": "sim-check", "lib-check": "lib-check", "arc-check": "arc-check",
             "verilog-check": "verilog-check", "check-datasheet": "datasheet", "xor": "xor",
             "rc1-check": "rc1-check", "write-margin": "write-margin",
             "block-sta-read": "block-sta-read", "block-flow": "block-flow", "block-drc": "block-drc",
             "block-lvs": "block-lvs", "block-sta": "block-sta", "block-sdc-check": "block-sdc-check",
             "block-sim": "block-sim"}
GATES = make_var("GATES")
# gates that fail on the main tree (tests/test_gates.py marks them unmet): a
# damaged copy cannot be asked to pass them, so others_pass runs them not
from test_gates import UNMET  # noqa: E402


def make_errors(out):
    """The targets at which make reported an error, in order."""
    return re.findall(r"^make(?:\[\d+\])?: \*\*\* \[[^\]]*?:\d+: ([^\]]+)\] Error \d+", out, re.M)


def fails(res, target, why):
    """The gate of make target `target` failed by its own verdict: make stopped at
    that target only, the gate's summary line says FAIL, and a line of its own
    output matches `why` (a regex over one whole line)."""
    out = res.stdout + res.stderr
    name = GATE_NAME[target]
    assert res.returncode != 0, f"{target} passed a damaged copy:\n{out[-4000:]}"
    assert make_errors(out) == [target], \
        f"make stopped at {make_errors(out)}, not at {target}'s own verdict alone:\n{out[-4000:]}"
    assert re.search(rf"^{re.escape(name)}: FAIL\b", res.stdout, re.M), \
        f"{target}: no '{name}: FAIL' summary line:\n{out[-4000:]}"
    assert re.search(why, res.stdout, re.M), f"{target} failed, but no line of its own says {why!r}:\n{out[-4000:]}"


def passes(res, target):
    out = res.stdout + res.stderr
    name = GATE_NAME[target]
    assert res.returncode == 0 and re.search(rf"^{re.escape(name)}: PASS\b", res.stdout, re.M), \
        f"{target} failed:\n{out[-4000:]}"


def commit_views(copy):
    """Make the copy self-consistent, as a commit of the damaged sources would be."""
    res = copy.make("update")
    assert res.returncode == 0, res.stdout + res.stderr


def others_pass(copy, failing):
    """Every gate that reads a file the damage changed (the tree files that
    differ from the main tree's, after commit_views), other than those of
    `failing` ({target: reason}, each checked to fail by its own verdict),
    passes on the copy.  The gates are those whose prerequisites, followed
    through make's database (make -p), reach a changed file; the others read
    only what the main build's gates read (tests/test_gates.py).  A gate that
    tests/test_gates.py marks unmet (it fails on the main tree) is not run
    and says so.  Returns the gates that read the changed files."""
    changed = copy.changed_files()
    reading = copy.gates_reading(changed, GATES)
    print(f"changed files: {sorted(changed)}\ngates that read them: {reading}")
    for g in failing:
        assert g in reading, f"{g} does not read the changed files {sorted(changed)}"
    for g in reading:
        if g in UNMET and g not in failing:
            print(f"{g}: not run, it fails on the main tree too (unmet: {UNMET[g]})")
        elif g not in failing:
            passes(copy.make(g), g)
    for g, why in failing.items():
        fails(copy.make(g), g, why)
    return reading


#---- the specification's damaged copies (section 4, item 7) ----------------------
@pytest.mark.fault("spacing-cut")
def test_spacing_cut_caught_by_magic_drc(repo_copy):
    repo_copy.patch("10_inv_li_spacing_cut.patch")
    fails(repo_copy.make("drc-magic"), "drc-magic",
          rf"^magic-drc between_{CELL}: [1-9]\d* errors listed, Magic's count [1-9]\d* .*FAIL.* li\.3 [1-9]")


@pytest.mark.fault("spacing-cut")
def test_spacing_cut_caught_by_klayout_deck(repo_copy):
    repo_copy.patch("10_inv_li_spacing_cut.patch")
    fails(repo_copy.make("drc-klayout"), "drc-klayout", rf"^klayout-drc between_{CELL}\.klayout\.xml: .*FAIL.*\bli\.3 [1-9]")


@pytest.mark.fault("contact-removed")
def test_only_contact_removed_caught_by_lvs(repo_copy):
    repo_copy.take_build()
    repo_copy.patch("20_inv_polycont_removed.patch")
    fails(repo_copy.make("lvs"), "lvs", rf"^lvs {CELL}: FAIL .*Netgen: ")


@pytest.mark.fault("inner-node-cut")
def test_buffer_inner_contact_removed_caught_by_lvs(repo_copy):
    # the buffer's inner node n1 loses its only contact to the second stage's
    # gates; sim-check's test of the same damage is in test_sim_check.py
    repo_copy.take_build()
    repo_copy.patch("61_buf_n1_polycont_removed.patch")
    fails(repo_copy.make("lvs"), "lvs", r"^lvs vaskel_buf_x2: FAIL .*Netgen: ")


@pytest.mark.fault("lef-pin-moved")
def test_lef_pin_moved_caught(repo_copy):
    repo_copy.take_build()
    repo_copy.patch("30_inv_lef_pin_moved.patch")
    fails(repo_copy.make("check-lef"), "check-lef", rf"^same {CELL}\.lef: FAIL differs")


@pytest.mark.fault("w-past-tolerance")
def test_w_just_past_tolerance_caught_by_lvs_alone(repo_copy):
    """Damaged copy 40, committed as a real commit would be (make update): one
    nfet of the buffer (the first stage's) drawn W 0.66 where the CDL says 0.65.
    Which gates read a changed file is found at run time from make's database
    (others_pass): the .tcl reaches the buffer's GDS and extracted netlists,
    its characterisation and so the Liberty, the Verilog models, the
    datasheets, the arrays and the block.  Two gates fail, each by its own
    line: lvs and block-lvs (the block's buffers against the same CDL; an LVS
    too); every other gate that reads a changed file passes.  The copy starts
    from the main build, so only what the buffer's layout reaches is remade.
    Until issue 7 this copy damaged the inverter, whose layout reaches every
    cell's characterisation through the recorded input waveform (char
    drive_cell); the buffer's reaches its own only."""
    repo_copy.take_build()
    repo_copy.patch("40_buf_nfet_w_past_tolerance.patch")
    commit_views(repo_copy)
    ran = others_pass(repo_copy, {"lvs": r"^lvs vaskel_buf_x2: FAIL .*property errors",
                                  "block-lvs": r"^\s*block-lvs: [1-9]\d* property errors"})
    # the gates the issue names as readers of the damaged file are among them (a check of the graph's reading)
    for g in ("sim-check", "lib-check", "arc-check", "verilog-check", "check-datasheet", "block-lvs"):
        assert g in ran, (g, ran)


@pytest.mark.fault("ports-swapped")
def test_ports_swapped_caught_by_lvs_alone(repo_copy):
    """Damaged copy 41, committed as a real commit would be (make update: the
    Verilog models and datasheets are made from the CDL).  Which gates read a
    changed file is found at run time from make's database (others_pass): lvs,
    verilog-check, sim-check, check-datasheet and block-lvs (the block's netlist
    and platform take the cells' pins from their LEF, block/lef_pins.tcl, so no
    other block gate reads the CDL), and check-mag (the committed .mag files
    remade by make update differ in their timestamp lines only).  Each but lvs
    passes."""
    repo_copy.take_build()
    repo_copy.patch("41_inv_cdl_ports_swapped.patch")
    commit_views(repo_copy)
    ran = others_pass(repo_copy, {"lvs": rf"^lvs {CELL}: FAIL port order: CDL Y VGND VNB VPB VPWR A / "
                                         rf"layout A VGND VNB VPB VPWR Y"})
    for g in ("sim-check", "verilog-check", "check-datasheet", "block-lvs"):
        assert g in ran, (g, ran)
    # Netgen itself matched (it pairs pins by name): the port-order comparison is what failed it
    rpt = open(repo_copy.file(f"build/lvs/{CELL}.rpt")).read()
    assert "Final result: Circuits match uniquely." in rpt


def test_port_label_on_another_net_caught_by_lvs_while_rc_extraction_crashes(repo_copy):
    """Damaged copy 21: Y's label on VGND's net.  Magic's resistance extraction
    crashes on it; Netgen still gives its verdict on the LVS netlist of its own
    run, and sim-check and rc1-check run and name the failed extraction in
    their own lines.  The capacitance netlist, extracted in a run of its own,
    shows the merged ports: sim-check's own port line, whether it simulates
    that netlist (char extraction cap) or holds its ports to the schematic's
    when the rc1 netlist was not written."""
    repo_copy.take_build()
    repo_copy.patch("21_inv_y_label_on_vgnd.patch")
    fails(repo_copy.make("lvs"), "lvs",
          rf"^lvs {CELL}: FAIL Netgen: Final result: Top level cell failed pin matching\..*pin mismatch Y \| VGND")
    res = repo_copy.make("sim-check")
    status = open(repo_copy.file(f"build/ext/{CELL}.rc.status")).read()
    assert status.startswith(f"FAIL {CELL}: Magic's rc extraction exited"), status
    fails(res, "sim-check", rf"^  problem: {CELL}: the rc extraction failed: FAIL {CELL}: Magic's rc extraction exited")
    fails(repo_copy.make("rc1-check"), "rc1-check",
          rf"^rc1-check {CELL}: FAIL the rc1 netlist was not written: FAIL {CELL}: no rc1 netlist, "
          rf"the rc extraction failed: FAIL {CELL}: Magic's rc extraction exited")
    # and the capacitance netlist, extracted in a run of its own, shows the merged ports
    assert re.search(rf"^  problem: {CELL}: extracted ports .* are not the schematic's", res.stdout, re.M), res.stdout


#---- the latch's damaged copies ------------------------------------------------------
LATCH = "vaskel_latch_x1"
# Netgen's verdict on D and CLK exchanged: the devices match, each input pin meets the other
LATCH_PINS_EXCHANGED = (rf"^lvs {LATCH}: FAIL Netgen: Final result: Top level cell failed pin matching\.; "
                        r"Netgen: pin mismatch (CLK \| D|D \| CLK) \*\*Mismatch\*\*; "
                        r"Netgen: pin mismatch (CLK \| D|D \| CLK) \*\*Mismatch\*\*; ports CLK D VGND VNB VPB VPWR Q$")


@pytest.mark.fault("latch-d-clk-swapped")
def test_latch_d_clk_labels_swapped_caught_by_lvs(repo_copy):
    """Damaged copy 22: the layout's port labels D and CLK exchanged (each on the
    other's li1 pin shape, the port order kept).  The circuit is the same with
    its two inputs renamed, so Netgen matches the devices and fails the pins.
    sim-check must fail the same copy too; that test is not in this file."""
    repo_copy.take_build()
    repo_copy.patch("22_latch_d_clk_labels_swapped.patch")
    fails(repo_copy.make("lvs"), "lvs", LATCH_PINS_EXCHANGED)


@pytest.mark.fault("inputs-swapped")
def test_latch_cdl_inputs_swapped_caught_by_lvs(repo_copy):
    """Damaged copy 23: D and CLK exchanged inside the latch's schematic (every
    device gate on one put on the other), its subcircuit line unchanged: two
    inputs of an asymmetric cell swapped (specification section 4, item 7).
    The layout is untouched; LVS fails by Netgen's pin matching."""
    repo_copy.take_build()
    repo_copy.patch("23_latch_cdl_d_clk_swapped.patch")
    fails(repo_copy.make("lvs"), "lvs", LATCH_PINS_EXCHANGED)


def test_latch_feedback_widened_passes_lvs_and_drc(repo_copy):
    """Damaged copy 63: the four feedback devices at the transmission gate's size,
    in the schematic and the layout together.  LVS and both DRC gates pass the
    copy, and the extracted netlist holds the widened devices and no L 0.35
    device, so the copy's layout is the widened one.  The write-margin check
    must fail the same copy; that test is not in this file."""
    repo_copy.take_build()
    repo_copy.patch("63_latch_feedback_widened.patch")
    for g in ("lvs", "drc-magic", "drc-klayout"):
        passes(repo_copy.make(g), g)
    devs = re.findall(r"^X\S+ (\S+) (\S+) (\S+) \S+ (sky130_fd_pr__[np]fet_01v8) .*\bw=([0-9.]+) l=([0-9.]+)",
                      open(repo_copy.file(f"build/ext/{LATCH}.lvs.spice")).read(), re.M)
    assert len(devs) == 14, devs
    assert not [d for d in devs if float(d[5]) != 0.15], devs
    # the feedback's devices: the four with a stack's middle node (nm, pm; unnamed in the layout)
    fb = sorted((d[3][len("sky130_fd_pr__")], float(d[4])) for d in devs if any(n.startswith("a_") for n in d[:3]))
    assert fb == [("n", 0.55), ("n", 0.55), ("p", 1.0), ("p", 1.0)], fb


#---- the copy from the main build, and make's graph of the gates' inputs ---------------
def test_take_build_is_up_to_date_and_names_no_main_path(repo_copy):
    build = repo_copy.take_build()
    # -s -n prints the commands make would run and nothing else (at any MAKELEVEL)
    res = run(["make", "-s", "-n", "--no-print-directory", f"B={build}", "prereqs"], cwd=repo_copy.path)
    assert res.returncode == 0 and res.stdout.strip() == "", \
        f"the main build is not up to date, or the copy remakes it:\n{res.stdout[-3000:]}{res.stderr[-2000:]}"
    res = run(["grep", "-rlF", ROOT + "/", build])
    assert res.returncode == 1 and not res.stdout, f"files of the copy's build name the main tree:\n{res.stdout}"


def test_gates_reading_follows_makes_graph(repo_copy):
    repo_copy.take_build()
    assert repo_copy.changed_files() == set()
    assert repo_copy.gates_reading({"README.md"}, GATES) == []
    assert repo_copy.gates_reading({"tech/vaskel.tcl"}, GATES) == GATES
    # the CDL: the cell LVS and the gates that read files made from it, not the DRC
    cdl = repo_copy.gates_reading({f"cells/{CELL}/{CELL}.cdl"}, GATES)
    assert "lvs" in cdl and "verilog-check" in cdl and "drc-magic" not in cdl, cdl
    with open(repo_copy.file("README.md"), "a") as f:
        f.write("\n")
    assert repo_copy.changed_files() == {"README.md"}


#---- Netgen's W tolerance, from the kit's set-up, on each side -----------------------
def netgen_w_tolerance():
    path = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "netgen", os.environ.get("PDK", "sky130A") + "_setup.tcl")
    tols = set(float(t) for t in re.findall(r"tolerance \{[lw] ([0-9.]+)\} \{[lw] ([0-9.]+)\}",
                                            open(path).read())[0])
    assert len(tols) == 1, tols
    return tols.pop()


# the schematic's W offset by this fraction of Netgen's tolerance: just past, just inside
@pytest.mark.parametrize("side,factor,ok", [("wider", 1.01, False), ("narrower", -1.01, False),
                                            ("wider", 0.99, True), ("narrower", -0.99, True)])
def test_cdl_w_at_tolerance(repo_copy, side, factor, ok):
    tol = netgen_w_tolerance()
    repo_copy.take_build()
    cdl = repo_copy.file(f"cells/{CELL}/{CELL}.cdl")
    text = open(cdl).read()
    m = re.search(r"^XMN0 .* W=([0-9.]+) ", text, re.M)
    assert m, "no nfet XMN0 with a W in the inverter's CDL"
    w = float(m.group(1)) * (1 + factor * tol)
    open(cdl, "w").write(text[:m.start(1)] + f"{w:.5f}" + text[m.end(1):])
    res = repo_copy.make("lvs")
    if ok:
        passes(res, "lvs")
    else:
        fails(res, "lvs", rf"^lvs {CELL}: FAIL .*property errors")


#---- removed and garbled inputs ----------------------------------------------------
def test_lvs_without_cdl_fails(repo_copy):
    os.remove(repo_copy.file(f"cells/{CELL}/{CELL}.cdl"))
    res = repo_copy.make("lvs")
    assert res.returncode != 0
    assert re.search(rf"No rule to make target 'cells/{CELL}/{CELL}\.cdl'", res.stderr), res.stdout + res.stderr


def test_lvs_with_garbled_cdl_fails(repo_copy):
    repo_copy.take_build()
    cdl = repo_copy.file(f"cells/{CELL}/{CELL}.cdl")
    text = open(cdl).read()          # read before the file is opened for writing, which empties it
    open(cdl, "w").write(text[:60])
    fails(repo_copy.make("lvs"), "lvs", rf"^lvs {CELL}: FAIL ")


def test_lvs_without_netgens_report_fails(repo_copy):
    """Netgen never ran (its report missing while the rest was built): the gate fails by its own line."""
    assert repo_copy.make(repo_copy.file(f"build/lvs/{CELL}.rpt")).returncode == 0
    os.remove(repo_copy.file(f"build/lvs/{CELL}.rpt"))
    res = run(["python3", "flow/gates.py", "lvs", CELL, f"build/lvs/{CELL}.rpt", f"cells/{CELL}/{CELL}.cdl",
               f"build/mag/{CELL}.mag"], cwd=repo_copy.path)
    assert res.returncode == 1 and f"lvs {CELL}: FAIL no report" in res.stdout, res.stdout


def test_drc_without_cell_script_fails(repo_copy):
    os.remove(repo_copy.file(f"cells/{CELL}/{CELL}.tcl"))
    res = repo_copy.make("drc-magic")
    assert res.returncode != 0
    assert re.search(rf"No rule to make target '[^']*/build/mag/{CELL}\.mag'", res.stderr), res.stdout + res.stderr


def test_cell_script_with_tcl_error_fails(repo_copy):
    p = repo_copy.file(f"cells/{CELL}/{CELL}.tcl")
    t = open(p).read()
    open(p, "w").write(t.replace("rect poly   0.725", "rect poly   0.725 oops"))
    res = repo_copy.make("check-mag")
    assert res.returncode != 0
    assert make_errors(res.stdout + res.stderr) == [repo_copy.file(f"build/mag/{CELL}.mag")], res.stdout + res.stderr
    assert 'vaskel: wrong # args: should be "rect layer x1 y1 x2 y2"' in res.stdout, res.stdout


def test_klayout_on_garbled_gds_fails(repo_copy):
    # from the main build: only the garbled array's deck run is remade
    repo_copy.take_build()
    gds = repo_copy.file("build/arrays/abut.gds")
    data = open(gds, "rb").read()
    open(gds, "wb").write(data[: len(data) // 3])
    res = repo_copy.make("drc-klayout")
    assert res.returncode != 0
    assert make_errors(res.stdout + res.stderr) == [repo_copy.file("build/drc/abut.klayout.xml")], res.stdout + res.stderr
    assert "Unexpected end-of-file" in res.stdout, res.stdout


def test_check_mag_without_committed_mag_fails(repo_copy):
    os.remove(repo_copy.file(f"cells/{CELL}/{CELL}.mag"))
    fails(repo_copy.make("check-mag"), "check-mag", rf"^same cells/{CELL}/{CELL}\.mag: FAIL no report")


def test_numbers_file_garbled_fails(repo_copy):
    p = repo_copy.file("tech/vaskel.tcl")
    open(p, "a").write("dict set ::vaskel::N template {\n")
    res = repo_copy.make("check-mag")
    assert res.returncode != 0
    assert "numbers_get: missing close-brace" in res.stderr + res.stdout, res.stdout + res.stderr
    assert make_errors(res.stdout + res.stderr) == [repo_copy.file(f"build/mag/{CELL}.mag")], res.stdout + res.stderr
