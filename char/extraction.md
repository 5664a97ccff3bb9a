# Which extracted netlist the characterisation uses

The choice is `char extraction cap`: the characteriser and the arc-check
bench simulate `build/ext/<cell>.sim.spice`, which has the devices and every
coupling capacitor. The other netlist, `build/ext/<cell>.rc.spice`, adds
extresist's resistors. The reason is in `char extraction_why` in the
numbers file. This file gives the figures behind it.

Every figure below is from one run: `make char-extraction-update`
(char/compare_extraction.py on vaskel_inv_x1) on commit 7723103, a clean
tree (its report's first line names the commit and would add "with
uncommitted changes" if there had been any). The report of that run,
"extraction comparison of vaskel_inv_x1", is kept in the tree beside this
file; its section numbers are given with each figure.

## What rc adds

**Capacitance** (report, section 1). The table gives each net's total
capacitance. A coupling capacitor counts towards both of its nets.

| net | cap, fF | rc, fF |
|---|---|---|
| A | 0.452 | 0.695 |
| Y | 0.414 | 0.710 |
| VPWR | 0.493 | 0.764 |
| VGND | 0.444 | 0.618 |
| VPB | 0.584 | 0.763 |
| sum of all capacitors | 1.809 | 2.971 |

Every coupling capacitor (between A, Y, VPWR, VGND and VPB) is in the rc
netlist unchanged. Each net also gets extra capacitors to VNB on its
sub-nodes. For every net, rc's total to VNB equals cap's capacitance to VNB
plus all of that net's coupling capacitors, to within 2.1 aF (report,
section 2). The table shows this for Y and A:

| net | cap: to VNB | cap: couplings | sum | rc: to VNB |
|---|---|---|---|---|
| Y | 0.1198 | 0.2942 | 0.4140 | 0.4157 |
| A | 0.2107 | 0.2415 | 0.4522 | 0.4533 |

So extresist counts each coupling capacitor a second time, as a capacitor to
ground. Diffusion capacitance is not the cause. Magic's sky130A extraction
rules leave the area and perimeter capacitance of diffusion to the device
models: those lines are commented out in the kit's tech file, and neither
netlist has them.

**Resistors** (report, section 1). rc has between 2.2 and 425 Ω in series
with the device terminals and rails; the substrate branch to VNB has 1848 Ω.

## What this does to the figures (tt)

Three netlists were simulated at all 49 points of the slew and load indices,
in one ngspice session:

- cap;
- rc;
- rc-R, with rc's devices and resistors and cap's capacitors. This is what an
  rc netlist with each capacitor counted once would give.

Ratio to rc-R over the 49 points (min / mean / max; report, section 4):

| figure | cap | rc |
|---|---|---|
| cell_rise | 0.909 / 0.946 / 0.970 | 1.001 / 1.028 / 1.095 |
| cell_fall | 0.875 / 0.944 / 0.966 | 1.001 / 1.038 / 1.274 |
| rise_transition | 0.898 / 0.939 / 0.985 | 1.002 / 1.029 / 1.142 |
| fall_transition | 0.902 / 0.949 / 0.982 | 1.001 / 1.026 / 1.142 |

At the datasheets' point (0.08 ns, 0.009 pF), the figures in ps are
(report, section 3):

| figure | cap | rc | rc-R |
|---|---|---|---|
| cell_rise | 94.62 | 102.26 | 100.42 |
| cell_fall | 68.44 | 72.65 | 71.59 |
| rise_transition | 87.11 | 97.68 | 95.19 |
| fall_transition | 49.01 | 53.40 | 52.26 |

At the same point, with the characteriser's rules (input capacitance: the
charge over the whole edge / VDD; internal energy of the output's rise: the
supply energy of its window less C_load VDD^2), rc against cap gives
(report, section 5):

- input capacitance of A: +9.1 % (rise and fall: 2.903 fF against 2.660 fF);
- rise internal energy: +13.2 % (8.522 fJ against 7.531 fJ).

rc-R gives both within 0.3 % of cap (1.000 and 1.003): the resistors do
not change them, so both increases come from the duplicated capacitors.

## The choice

The choice is **cap**.

- Each of its capacitors is counted once, so pin capacitance and internal
  energy are not inflated.
- Its delays and transitions are too fast by the resistors' share: 1.5 to
  12.5 % (mean 5.5 %) below rc-R over the four figures at all 49 points
  (report, section 4).
- rc is wrong in every figure that depends on capacitance: +9.1 % on pin
  capacitance and +13.2 % on rise energy at the point. It also makes delays
  and transitions too slow against rc-R by up to 27 % (mean 2.6 to 3.8 %
  by figure).

## What would remove both errors

An rc netlist with each capacitor counted once, as rc-R is here. That needs a
change to the extraction (flow/magic/extract.tcl) or a step after it. Until
then, the Liberty tables are optimistic by the resistors' share shown above.
