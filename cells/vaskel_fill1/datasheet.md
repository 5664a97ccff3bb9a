# vaskel_fill1

The one-site filler: rails, nwell, pwell marker and implants, so that a row stays continuous where no logic cell sits.  No devices.

Made by `make datasheets` (flow/datasheet.py) on commit 3347345; every figure is read from the committed Liberty `lib/vaskel_tt_025C_1v80.lib`, `lib/vaskel_ss_100C_1v60.lib`, which `make char` wrote from ngspice runs on the cell's extracted netlist `rc1` (`build/ext/vaskel_fill1.rc1.spice`, the one `char extraction` names; why: rc1: extresist's resistors with each capacitor of the cap netlist once (flow/rc_once.py; every net's and net pair's capacitance within limit rc1_rel or rc1_abs_fF of cap's, gate rc1-check). On vaskel_inv_x1 at tt, cap's delays and transitions are 1.5 to 12.6 %, mean 5.5 %, below rc1's, for want of the resistors; rc counts every coupling capacitor a second time, as a ground capacitor, which puts 9.1 % on the input capacitance and 13.2 % on the rise energy at the datasheet point, where rc1 is within 0.3 % of cap; on vaskel_buf_x2, cap is 3.4 to 13.8 %, mean 7.9 %, below rc1, and rc, which also drops the couplings of the internal net, has mean delays 1.9 % (rise) and 2.5 % (fall) below rc1's (all from `make char-extraction-update` on commit da6b63b, a clean tree; see 'Which extracted netlist the characterisation uses')).

## Function

No logic.

## Pins

| pin | use | layer (LEF) | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|---|
| VGND | ground | li1, met1 | - | - |
| VNB | ground | pwell | - | - |
| VPB | power | nwell | - | - |
| VPWR | power | li1, met1 | - | - |

## Devices (from the CDL)

None.

## Area

0.48 x 3.33 um = 1.5984 um^2 (1 site of the library's SITE `vaskel_site`).

## Figures at input transition 0.08 ns and load 0.009 pF

No timing, energy or leakage figures: the cell has no devices (area and power pins only).

## Template values (tech/vaskel.tcl, the project's where the specification leaves them)

- height 3.33 um; SITE `vaskel_site` 0.48 x 3.33 um, CLASS CORE, SYMMETRY X Y
- rails: VGND at the bottom edge, VPWR at the top, each on li1 and met1: met1 0.48 um and li1 0.34 um wide, centred on the edge, one mcon every 0.48 um
- pins: signal pins on li1, each covering at least 2 crossings of the vertical tracks (x = 0.24 + k * 0.48 um) with met1 horizontal tracks 1, 2, 3, 4, 5, 6, 7 (y = 0.185 + k * 0.37 um)
- nwell from y = 1.665 to 3.52 um, 0.19 um past each side edge; nsdm from y = -0.19 to 1.665 um, psdm from 1.665 to 3.52 um (the tap cell swaps them around its taps, keeping 0.19 um by each rail and 0.38 um by the mid-line)
- largest distance between tap cells in a row: 28.8 um

