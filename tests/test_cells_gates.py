"""tests/test_cells_gates.py -- tests of the cell gates' verdicts (flow/gates.py).

What it is: each gate is fed reports written here, just inside and just past
its limit, missing, empty and garbled, and with one subject failing while the
others pass; the gate must pass only the clean ones.  The reports are made in
tmp_path from the shapes the tools write (a Magic report line, a KLayout
report database, a Netgen report), not taken from a run.
What it is not: a test of the tools; tests/test_cells_faults.py runs them on
damaged copies of the cells.
"""
import os
import re
import sys
import textwrap

import pytest

from conftest import N, ROOT, run

GATES = [sys.executable, os.path.join(ROOT, "flow", "gates.py")]
LIM = N.i("limit.drc_errors")


def gate(*args):
    return run(GATES + [str(a) for a in args])


#---- Magic DRC reports -------------------------------------------------------
def magic_report(path, cell, n, listed=None, witness=None):
    """A report as ::vaskel::drc_report writes it: n error lines, Magic's own
    count (witness, default n; None-like -1 leaves the line out), the count line."""
    listed = n if listed is None else listed
    witness = n if witness is None else witness
    lines = [f"# Magic 8.3 DRC, style drc(full), cell {cell}, from test"]
    lines += [f"error: Metal1 spacing < 0.14um (m1.2) at 0.000 0.000 0.100 0.100 um"] * listed
    if witness >= 0:
        lines.append(f"# magic_drc_count {cell} {witness}")
    lines.append(f"magic_drc {cell} style drc(full) errors {n}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_magic_drc_clean_passes(tmp_path):
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", LIM))
    assert r.returncode == 0, r.stdout


def test_magic_drc_one_past_limit_fails(tmp_path):
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", LIM + 1))
    assert r.returncode == 1 and "FAIL" in r.stdout
    # the rule of the listed errors is on the gate's line
    assert re.search(rf"^magic-drc a: {LIM + 1} errors listed, .*FAIL.* m1\.2 {LIM + 1}$", r.stdout, re.M), r.stdout


@pytest.mark.parametrize("listed,witness", [(LIM, LIM + 1), (LIM + 1, LIM)])
def test_magic_drc_one_figure_past_limit_fails(tmp_path, listed, witness):
    # the list or Magic's own count alone past the limit, the other within it
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", listed, witness=witness))
    assert r.returncode == 1 and re.search(r"^magic-drc a: .*FAIL", r.stdout, re.M), r.stdout


def test_magic_drc_witness_disagreeing_with_an_empty_list_fails(tmp_path):
    # Magic's error plane holds errors that the list does not show: a short list must not pass
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", 0, witness=1))
    assert r.returncode == 1 and "the list and Magic's count disagree" in r.stdout, r.stdout


def test_magic_drc_without_magic_count_fails(tmp_path):
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", 0, witness=-1))
    assert r.returncode == 1 and "no single '# magic_drc_count a N' line" in r.stdout, r.stdout


@pytest.mark.parametrize("which", [0, 1, 2])
def test_magic_drc_one_array_of_three_fails(tmp_path, which):
    reps = [magic_report(tmp_path / f"c{i}.rpt", f"c{i}", LIM + (1 if i == which else 0)) for i in range(3)]
    r = gate("magic-drc", *reps)
    assert r.returncode == 1 and f"c{which}: {LIM + 1} errors" in r.stdout


def test_magic_drc_missing_report_fails(tmp_path):
    r = gate("magic-drc", tmp_path / "none.rpt")
    assert r.returncode == 1 and "no report" in r.stdout


def test_magic_drc_empty_report_fails(tmp_path):
    (tmp_path / "e.rpt").write_text("")
    assert gate("magic-drc", tmp_path / "e.rpt").returncode == 1


def test_magic_drc_no_count_line_fails(tmp_path):
    p = magic_report(tmp_path / "a.rpt", "a", 0)
    p.write_text(p.read_text().replace("magic_drc a style drc(full) errors 0", "DRC done"))
    assert gate("magic-drc", p).returncode == 1


def test_magic_drc_unparsed_line_fails(tmp_path):
    p = magic_report(tmp_path / "a.rpt", "a", 0)
    p.write_text("Segmentation fault\n" + p.read_text())
    assert gate("magic-drc", p).returncode == 1


def test_magic_drc_count_that_disagrees_with_the_list_fails(tmp_path):
    # a count line of 0 over a listed error (a cut or edited report) must not pass
    r = gate("magic-drc", magic_report(tmp_path / "a.rpt", "a", 0, listed=1))
    assert r.returncode == 1 and "1 error lines but the count says 0" in r.stdout, r.stdout


def test_magic_drc_fast_style_fails(tmp_path):
    p = magic_report(tmp_path / "a.rpt", "a", 0)
    p.write_text(p.read_text().replace("drc(full) errors", "drc(fast) errors"))
    assert gate("magic-drc", p).returncode == 1


def test_magic_drc_nothing_to_check_fails():
    assert gate("magic-drc").returncode == 1


#---- KLayout report databases ----------------------------------------------------
WITNESS = ("difftap.1", "m1.1", "poly_OFFGRID")


def klayout_report(path, items=(), categories=WITNESS + ("li.3",)):
    cats = "".join(f"<category><name>{c}</name><description>{c}</description></category>" for c in categories)
    its = "".join(f"<item><category>'{c}'</category><cell>x</cell><visited>false</visited>"
                  f"<multiplicity>1</multiplicity><values><value>box: (0,0;1,1)</value></values></item>"
                  for c in items)
    path.write_text(f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><description>t</description>"
                    f"<categories>{cats}</categories><cells><cell><name>x</name></cell></cells>"
                    f"<items>{its}</items></report-database>\n")
    return path


def test_klayout_clean_passes(tmp_path):
    r = gate("klayout-drc", klayout_report(tmp_path / "a.xml"))
    assert r.returncode == 0, r.stdout


def test_klayout_one_item_fails(tmp_path):
    r = gate("klayout-drc", klayout_report(tmp_path / "a.xml", items=["li.3"] * (LIM + 1)))
    assert r.returncode == 1 and "li.3" in r.stdout


@pytest.mark.parametrize("which", [0, 1])
def test_klayout_one_report_of_two_fails(tmp_path, which):
    reps = [klayout_report(tmp_path / f"r{i}.xml", items=["m1.2"] if i == which else []) for i in range(2)]
    assert gate("klayout-drc", *reps).returncode == 1


@pytest.mark.parametrize("missing", WITNESS)
def test_klayout_rule_group_not_run_fails(tmp_path, missing):
    cats = [c for c in WITNESS if c != missing] + ["li.3"]
    r = gate("klayout-drc", klayout_report(tmp_path / "a.xml", categories=cats))
    assert r.returncode == 1 and "rule groups not run" in r.stdout


def test_klayout_zero_rules_fails(tmp_path):
    assert gate("klayout-drc", klayout_report(tmp_path / "a.xml", categories=())).returncode == 1


def test_klayout_missing_report_fails(tmp_path):
    assert gate("klayout-drc", tmp_path / "none.xml").returncode == 1


def test_klayout_garbled_report_fails(tmp_path):
    p = klayout_report(tmp_path / "a.xml")
    p.write_text(p.read_text()[:120])
    assert gate("klayout-drc", p).returncode == 1


#---- Netgen reports and port order -----------------------------------------------
GOOD_RPT = textwrap.dedent("""\
    Subcircuit summary:
    Circuit 1: inv                             |Circuit 2: inv
    Number of devices: 2                       |Number of devices: 2
    Netlists match uniquely.
    Subcircuit pins:
    Cell pin lists are equivalent.
    Device classes inv and inv are equivalent.

    Final result: Circuits match uniquely.
    """)


def lvs_files(tmp_path, rpt=GOOD_RPT, cdl_ports="A VGND Y", mag_ports=("A", "VGND", "Y")):
    r = tmp_path / "inv.rpt"
    r.write_text(rpt)
    c = tmp_path / "inv.cdl"
    c.write_text(f"* test\n.SUBCKT inv {cdl_ports}\nXM0 Y A VGND VGND sky130_fd_pr__nfet_01v8 W=0.65 L=0.15\n.ENDS inv\n")
    m = tmp_path / "inv.mag"
    body = ["magic", "tech sky130A", "<< labels >>"]
    for i, p in enumerate(mag_ports, 1):
        body += [f"flabel locali 0 0 1 1 0 FreeSans 160 0 0 0 {p}", f"port {i} nsew signal input"]
    m.write_text("\n".join(body + ["<< end >>"]) + "\n")
    return ["inv", r, c, m]


def test_lvs_clean_passes(tmp_path):
    r = gate("lvs", *lvs_files(tmp_path))
    assert r.returncode == 0, r.stdout


# Netgen's report of a port label moved onto another net (damaged copy 21), as Netgen 1.5 wrote it
PIN_MISMATCH_RPT = textwrap.dedent("""\
    Subcircuit summary:
    Circuit 1: inv                             |Circuit 2: inv
    Number of devices: 2                       |Number of devices: 2
    Netlists match uniquely with port errors.

    Subcircuit pins:
    Circuit 1: inv                             |Circuit 2: inv
    -------------------------------------------|-------------------------------------------
    VGND                                       |VGND
    Y                                          |A **Mismatch**
    (no pin, node is a_175_72#)                |Y
    ---------------------------------------------------------------------------------------
    Cell pin lists for inv and inv altered to match.
    Device classes inv and inv are equivalent.

    Final result: Top level cell failed pin matching.
    """)


def test_lvs_pin_mismatch_fails_by_netgens_lines(tmp_path):
    r = gate("lvs", *lvs_files(tmp_path, rpt=PIN_MISMATCH_RPT))
    assert r.returncode == 1
    assert re.search(r"^lvs inv: FAIL Netgen: Final result: Top level cell failed pin matching\.; "
                     r"Netgen: pin mismatch Y \| A \*\*Mismatch\*\*; Netgen: port errors", r.stdout, re.M), r.stdout


@pytest.mark.parametrize("final", ["Netlists do not match.", "Top level cell failed pin matching.", ""])
def test_lvs_final_result_other_than_a_match_fails(tmp_path, final):
    r = gate("lvs", *lvs_files(tmp_path, rpt=GOOD_RPT.replace("Circuits match uniquely.", final)))
    assert r.returncode == 1 and "lvs inv: FAIL Netgen: Final result: " in r.stdout, r.stdout


def test_lvs_property_error_fails(tmp_path):
    rpt = GOOD_RPT.replace("Netlists match uniquely.", "Netlists match uniquely with property errors.")
    rpt += "Property errors were found.\n"
    assert gate("lvs", *lvs_files(tmp_path, rpt=rpt)).returncode == 1


def test_lvs_mismatch_fails(tmp_path):
    rpt = GOOD_RPT.replace("Netlists match uniquely.", "Netlists do not match.").replace(
        "Circuits match uniquely.", "Netlists do not match.")
    assert gate("lvs", *lvs_files(tmp_path, rpt=rpt)).returncode == 1


def test_lvs_unfinished_report_fails(tmp_path):
    assert gate("lvs", *lvs_files(tmp_path, rpt=GOOD_RPT.split("Final result")[0])).returncode == 1


def test_lvs_missing_report_fails(tmp_path):
    args = lvs_files(tmp_path)
    os.remove(args[1])
    assert gate("lvs", *args).returncode == 1


@pytest.mark.parametrize("order", ["Y VGND A", "VGND A Y", "A Y VGND"])
def test_lvs_port_order_differs_fails(tmp_path, order):
    r = gate("lvs", *lvs_files(tmp_path, cdl_ports=order))
    assert r.returncode == 1 and "port order" in r.stdout


def test_lvs_layout_port_order_differs_fails(tmp_path):
    assert gate("lvs", *lvs_files(tmp_path, mag_ports=("Y", "VGND", "A"))).returncode == 1


def test_lvs_missing_cdl_subckt_fails(tmp_path):
    args = lvs_files(tmp_path)
    args[2].write_text("* nothing\n")
    assert gate("lvs", *args).returncode == 1


def test_lvs_no_device_cell_with_a_device_on_one_side_fails(tmp_path):
    rpt = ("Cell pin lists are equivalent.\nCircuit inv contains 1 device instances.\n"
           "Circuit inv contains 0 device instances.\n"
           "Final result: Verify:  cell inv has no elements and/or nodes.  Not checked.\n")
    assert gate("lvs", *lvs_files(tmp_path, rpt=rpt)).returncode == 1


#---- committed against regenerated ---------------------------------------------
def test_same_mag_ignores_timestamps_only(tmp_path):
    a, b = tmp_path / "a.mag", tmp_path / "b.mag"
    a.write_text("magic\ntech sky130A\ntimestamp 1\n<< poly >>\nrect 0 0 1 1\n")
    b.write_text("magic\ntech sky130A\ntimestamp 2\n<< poly >>\nrect 0 0 1 1\n")
    r = gate("same-mag", a, b)
    assert r.returncode == 0 and "timestamp lines set aside" in r.stdout
    b.write_text("magic\ntech sky130A\ntimestamp 2\n<< poly >>\nrect 0 0 1 2\n")
    assert gate("same-mag", a, b).returncode == 1


def test_same_file_one_character_fails(tmp_path):
    a, b = tmp_path / "a.lef", tmp_path / "b.lef"
    a.write_text("RECT 0.155 1.210 0.325 1.400 ;\n")
    b.write_text("RECT 0.155 1.210 0.325 1.405 ;\n")
    assert gate("same-file", a, b).returncode == 1
    assert gate("same-file", a, a).returncode == 0
    assert gate("same-file", a, tmp_path / "none.lef").returncode == 1


#---- the template gate, on the committed LEF of the inverter, damaged here ------------
INV_LEF = os.path.join(ROOT, "cells", "vaskel_inv_x1", "vaskel_inv_x1.lef")


def lef_variant(tmp_path, old, new):
    text = open(INV_LEF).read()
    assert old in text, old
    p = tmp_path / "v.lef"
    p.write_text(text.replace(old, new, 1))
    return p


def test_template_committed_lef_passes():
    assert gate("template", INV_LEF).returncode == 0


@pytest.mark.parametrize("old,new,why", [
    ("SIZE 1.440 BY 3.330", "SIZE 1.440 BY 3.335", "height"),
    ("SIZE 1.440 BY 3.330", "SIZE 1.445 BY 3.330", "whole number"),
    ("SITE vaskel_site", "SITE unit", "SITE"),
    ("RECT 0.000 -0.240 1.440 0.240", "RECT 0.000 -0.235 1.440 0.240", "VGND: no met1 rail"),
    ("RECT 0.000 3.090 1.440 3.570", "RECT 0.000 3.090 1.440 3.565", "VPWR: no met1 rail"),
    # Y narrowed one grid step, so its li1 no longer holds an mcon (rail mcon_size) on the x = 1.20 track
    ("RECT 0.930 0.340 1.285 2.970",
     f"RECT 0.930 0.340 {N.f('template.voffset') + 2 * N.f('template.vpitch') + N.f('rail.mcon_size') / 2 - N.f('template.grid'):.3f} 2.970",
     "Y: 0 track crossings"),
])
def test_template_damaged_lef_fails(tmp_path, old, new, why):
    r = gate("template", lef_variant(tmp_path, old, new))
    assert r.returncode == 1 and why in r.stdout, r.stdout


def test_template_pin_access_at_the_limit(tmp_path):
    # A keeps its vertical strip 1.21..2.12 on x = 0.24: three crossings (tracks 3, 4, 5).
    # Cut its top to half an mcon (rail mcon_size) above track 4 (two crossings) and
    # then one grid step lower (one crossing): the mcon no longer fits at track 4.
    min_access = N.i("pin.min_access")
    y4 = N.f("template.hoffset") + 4 * N.f("template.hpitch")
    top2 = y4 + N.f("rail.mcon_size") / 2
    top1 = top2 - N.f("template.grid")
    two = lef_variant(tmp_path, "RECT 0.155 1.570 0.325 2.120", f"RECT 0.155 1.570 0.325 {top2:.3f}")
    r = gate("template", two)
    assert (r.returncode == 0) == (min_access <= 2), r.stdout
    one = lef_variant(tmp_path, "RECT 0.155 1.570 0.325 2.120", f"RECT 0.155 1.570 0.325 {top1:.3f}")
    r = gate("template", one)
    assert (r.returncode == 1) == (min_access > 1), r.stdout
    assert "A: 1 track crossings" in r.stdout, r.stdout


def test_template_missing_or_garbled_lef_fails(tmp_path):
    assert gate("template", tmp_path / "none.lef").returncode == 1
    p = tmp_path / "g.lef"
    p.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    assert gate("template", p).returncode == 1
