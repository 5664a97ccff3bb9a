# vaskel_inv_x1

The inverter Y = !A, one nfet W 0.65 L 0.15 and one pfet W 1.00 L 0.15, three sites wide.  Every coordinate of its devices and wires is written out in its Magic script (um), none computed; the template parts (rails, wells, implants, bbox) come from tech/vaskel.tcl.

Made by `make datasheets` (flow/datasheet.py) on commit 3347345; every figure is read from the committed Liberty `lib/vaskel_tt_025C_1v80.lib`, `lib/vaskel_ss_100C_1v60.lib`, which `make char` wrote from ngspice runs on the cell's extracted netlist `rc1` (`build/ext/vaskel_inv_x1.rc1.spice`, the one `char extraction` names; why: rc1: extresist's resistors with each capacitor of the cap netlist once (flow/rc_once.py; every net's and net pair's capacitance within limit rc1_rel or rc1_abs_fF of cap's, gate rc1-check). On vaskel_inv_x1 at tt, cap's delays and transitions are 1.5 to 12.6 %, mean 5.5 %, below rc1's, for want of the resistors; rc counts every coupling capacitor a second time, as a ground capacitor, which puts 9.1 % on the input capacitance and 13.2 % on the rise energy at the datasheet point, where rc1 is within 0.3 % of cap; on vaskel_buf_x2, cap is 3.4 to 13.8 %, mean 7.9 %, below rc1, and rc, which also drops the couplings of the internal net, has mean delays 1.9 % (rise) and 2.5 % (fall) below rc1's (all from `make char-extraction-update` on commit da6b63b, a clean tree; see 'Which extracted netlist the characterisation uses')).

## Function

Y = !A

## Pins

An input's capacitance is the charge its driver delivers over a whole edge, from before the edge until the input, the output and every internal node have settled, divided by the supply, at the stated point; the larger of the rise and fall figures.

| pin | use | layer (LEF) | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|---|
| A | signal | li1 | 0.00266 | 0.002619 |
| VGND | ground | li1, met1 | - | - |
| VNB | ground | pwell | - | - |
| VPB | power | nwell | - | - |
| VPWR | power | li1, met1 | - | - |
| Y | signal | li1 | - | - |

## Devices (from the CDL)

| device | model | drain gate source bulk | W (um) | L (um) |
|---|---|---|---|---|
| XMN0 | `sky130_fd_pr__nfet_01v8` | Y A VGND VNB | 0.65 | 0.15 |
| XMP0 | `sky130_fd_pr__pfet_01v8` | Y A VPWR VPB | 1.00 | 0.15 |

## Area

1.44 x 3.33 um = 4.7952 um^2 (3 sites of the library's SITE `vaskel_site`).

## Figures at input transition 0.08 ns and load 0.009 pF

The input transition is the 20-80 % time of an input of the shape a real driver makes, not of a ramp: the waveform at the input of stage 5 of a chain of 7 `vaskel_inv_x1`, each loaded by the next and 0.006 pF, scaled to that time (`char drive_method`); delays are from its 50 % crossing.

| arc | figure | tt | ss |
|---|---|---|---|
| A -> Y (negative_unate) | cell_rise (ps) | 104 | 127 |
| A -> Y (negative_unate) | cell_fall (ps) | 77.69 | 107.5 |
| A -> Y (negative_unate) | rise_transition (ps) | 100.3 | 125 |
| A -> Y (negative_unate) | fall_transition (ps) | 61.61 | 84.73 |
| A -> Y (negative_unate) | internal energy, output rise (fJ) | 7.539 | 6.201 |
| A -> Y (negative_unate) | internal energy, output fall (fJ) | -0.9406 | -0.5451 |
| Y | max_capacitance (pF) | 0.12 | 0.05 |
| - | leakage when !A (nW) | 0.0002084 | 0.006868 |
| - | leakage when A (nW) | 0.5044 | 2.823 |
| - | cell_leakage_power, the mean of the input states (nW) | 0.2523 | 1.415 |

## Template values (tech/vaskel.tcl, the project's where the specification leaves them)

- height 3.33 um; SITE `vaskel_site` 0.48 x 3.33 um, CLASS CORE, SYMMETRY X Y
- rails: VGND at the bottom edge, VPWR at the top, each on li1 and met1: met1 0.48 um and li1 0.34 um wide, centred on the edge, one mcon every 0.48 um
- pins: signal pins on li1, each covering at least 2 crossings of the vertical tracks (x = 0.24 + k * 0.48 um) with met1 horizontal tracks 1, 2, 3, 4, 5, 6, 7 (y = 0.185 + k * 0.37 um)
- nwell from y = 1.665 to 3.52 um, 0.19 um past each side edge; nsdm from y = -0.19 to 1.665 um, psdm from 1.665 to 3.52 um (the tap cell swaps them around its taps, keeping 0.19 um by each rail and 0.38 um by the mid-line)
- largest distance between tap cells in a row: 28.8 um

