# Which extracted netlist the characterisation uses

The choice is `char extraction rc1`: the characteriser, the arc-check bench
and sim-check simulate `build/ext/<cell>.rc1.spice`. The Makefile (step 3)
extracts two netlists of each cell in two Magic runs, and `flow/rc_once.py`
writes the third from them:

- **cap**, `build/ext/<cell>.sim.spice`: the devices and every capacitor,
  coupling capacitors included; no resistor.
- **rc**, `build/ext/<cell>.rc.spice`: extresist's netlist. The same devices
  on sub-nodes (`Y.t0`, `A.n1`) joined by resistors, with capacitors that are
  wrong (below).
- **rc1**, `build/ext/<cell>.rc1.spice`: rc's devices and resistors as they
  are, none of rc's capacitors, and each capacitor of cap once. A capacitor
  to the substrate (VNB) is spread over its net's sub-nodes, in proportion to
  extresist's own capacitance of each sub-node to VNB. A coupling capacitor
  is put half at each of its two nets' heaviest sub-node (`char
  rc1_spread_max`, whose comment says why not spread).

The gate `rc1-check` (`flow/rc1_check.py`, which reads both netlists its own
way) holds every net's and every net pair's capacitance in rc1 to cap's,
within the project's limit `limit rc1_rel` (1 %) or `limit rc1_abs_fF`
(0.01 fF), on every logic cell. It joins rc1's sub-nodes into nets by the
resistors and matches them to cap's nets device terminal by device terminal.
The reason for the choice is in `char extraction_why` in the numbers file.
This file gives the figures behind it.

Every figure below is from one run: `make char-extraction-update`
(char/compare_extraction.py on vaskel_inv_x1 and vaskel_buf_x2) on
commit da6b63b, a clean tree (the report's first line names the commit and would add
"with uncommitted changes" if there had been any). The report of that run,
"extraction comparison of vaskel_inv_x1" followed by that of vaskel_buf_x2,
is kept in the tree beside this file; its section numbers are given with
each figure.

## What is wrong with rc

**Capacitance** (report, section 1). Each net's total capacitance of
vaskel_inv_x1; a coupling capacitor counts towards both of its nets.

| net | cap, fF | rc, fF | rc1, fF |
|---|---|---|---|
| A | 0.452 | 0.695 | 0.452 |
| Y | 0.414 | 0.710 | 0.414 |
| VPWR | 0.493 | 0.764 | 0.493 |
| VGND | 0.444 | 0.618 | 0.444 |
| VPB | 0.584 | 0.763 | 0.584 |
| sum of all capacitors | 1.809 | 2.971 | 1.809 |

Every coupling capacitor (between A, Y, VPWR, VGND and VPB) is in the rc
netlist unchanged. Each net also gets capacitors to VNB on its sub-nodes.
For every net with a label, rc's total to VNB equals cap's capacitance to
VNB plus all of that net's coupling capacitors, to within 6.1 aF on either
cell (report, section 2). For Y and A of the inverter:

| net | cap: to VNB | cap: couplings | sum | rc: to VNB | rc1: to VNB |
|---|---|---|---|---|---|
| Y | 0.1198 | 0.2942 | 0.4140 | 0.4157 | 0.1198 |
| A | 0.2107 | 0.2415 | 0.4522 | 0.4533 | 0.2107 |

So extresist counts each coupling capacitor a second time, as a capacitor to
ground. In vaskel_buf_x2 it also drops every coupling of the internal net
(cap's `a_112_72#`, rc's `a_112_72.*`): rc gives it 0.679 fF, all to VNB,
against cap's 0.938 fF (report, second part, sections 1 and 2).
Diffusion capacitance is not the cause of either. Magic's sky130A extraction
rules leave the area and perimeter capacitance of diffusion to the device
models: those lines are commented out in the kit's tech file, and no netlist
has them.

**Resistors** (report, section 1). rc, and so rc1, has between 2.2 and
425 Ω in series with the inverter's device terminals and rails (1.1 to 471 Ω
in the buffer); the substrate branch to VNB has 1848 Ω.

## What this does to the figures (tt)

The three netlists were simulated at all 49 points of the slew and load
indices, in one ngspice session per cell.

Ratio to rc1 over the 49 points of vaskel_inv_x1 (min / mean / max; report,
section 4):

| figure | cap | rc |
|---|---|---|
| cell_rise | 0.908 / 0.946 / 0.970 | 1.001 / 1.027 / 1.094 |
| cell_fall | 0.874 / 0.944 / 0.966 | 1.001 / 1.038 / 1.274 |
| rise_transition | 0.899 / 0.939 / 0.985 | 1.002 / 1.029 / 1.143 |
| fall_transition | 0.902 / 0.949 / 0.982 | 1.001 / 1.026 / 1.142 |

Over the four figures at all points, cap lies 1.5 to 12.6 % (mean 5.5 %)
below rc1 on the inverter and 3.4 to 13.8 % (mean 7.9 %) below it on the
buffer. On the buffer rc is not even on the slow side: without the internal
net's couplings its delays are 1.9 % (rise) and 2.5 % (fall) below rc1's on
average (report, second part, section 4).

At the datasheets' point (0.08 ns, 0.009 pF) the inverter's figures in ps
are (report, section 3):

| figure | cap | rc | rc1 |
|---|---|---|---|
| cell_rise | 94.62 | 102.26 | 100.44 |
| cell_fall | 68.44 | 72.65 | 71.60 |
| rise_transition | 87.11 | 97.68 | 95.17 |
| fall_transition | 49.01 | 53.40 | 52.26 |

At the same point, with the characteriser's rules (input capacitance: the
charge over the whole edge / VDD; internal energy of the output's rise: the
supply energy of its window less C_load VDD^2), rc against cap gives
(report, section 5):

- input capacitance of A: +9.1 % (rise and fall: 2.903 fF against 2.660 fF);
- rise internal energy: +13.2 % (8.522 fJ against 7.531 fJ).

rc1 gives both within 0.3 % of cap (1.000 and 1.003): the resistors do
not change them, so both increases come from the duplicated capacitors. On
the buffer, rc1's input capacitance is cap's (1.000) and its rise energy
1.3 % below it (0.987).

## The choice

The choice is **rc1**.

- Each of its capacitors is counted once, so pin capacitance and internal
  energy are not inflated (rc1-check's limit per net and pair).
- It has extresist's resistors, which cap lacks: cap's delays and
  transitions are too fast by 1.5 to 12.6 % (mean 5.5 %) on the inverter.
- rc is wrong in every figure that depends on capacitance: +9.1 % on pin
  capacitance and +13.2 % on rise energy at the point of the inverter, and
  on the buffer its delays are too fast again, for the couplings it drops.

## What it costs

The resistor network makes each characterisation deck slower. Wall time of
`char/characterise.py` per cell and corner (`python3 char/characterise.py
--cell <cell> --corner <corner> --build build --out <file>`, timed by the
shell), run one after another on this machine with other work on it, so the
figures are rough: cap on the tree of commit ccaa1bb (before rc1), rc1 on
that of commit 0b29546.

| cell | corner | cap | rc1 |
|---|---|---|---|
| vaskel_inv_x1 | tt | 20.7 s | 26.6 s |
| vaskel_inv_x1 | ss | 20.6 s | 29.6 s |
| vaskel_buf_x2 | tt | 56.1 s | 156.8 s |
| vaskel_buf_x2 | ss | 53.2 s | 137.9 s |

The buffer's deck at tt alone (the characteriser's `char.sp` of commit
0b29546 with each netlist included, `ngspice -b char.sp`, one after another)
ran 45.0 s on cap, 89.1 s on rc and 90.5 s on rc1: the resistors cost the
time, not the way rc1 places the capacitors.

## On the routed block

`flow/magic/extract.tcl` writes the rc netlist of a flattened layout too
(`VASKEL_FLAT=1 VASKEL_NETLISTS=rc`), and `flow/rc_once.py` finds the
substrate by where extresist's sub-node capacitors go (VGND in the block,
whose nets are named like `vaskel_inv_x1_58.A`). Run on the block's merged
GDS (`build/block/flow/results/vaskel/chains/base/6_final.gds`, made by the
Makefile's block flow on the tree of commit ccaa1bb; extraction with
`VASKEL_CELL=vaskel_chains VASKEL_FLAT=1`, once with `VASKEL_NETLISTS=sim`
and once with `rc`, then `flow/rc_once.py write` and `check` on the tree of
commit 606e453): the rc run took 4.8 s, the sim run 0.7 s; the writer 0.3 s
(310 devices, 9218 resistors, 138 nets, the sim netlist's 605 non-zero
capacitors as 4067, against rc's 4138); the check 0.3 s, passing all 138
nets and 873 pairs, the largest difference +0.00001 fF (VGND to VPWR,
164.0 fF). The rc netlist itself fails the same check on 357 of the 1011
nets and pairs (VGND +139.5 fF, VPWR +44.7 fF, each internal net of a
buffer about −0.33 fF).
