# vaskel_latch_x1

The static latch of the CDL (Q = D while CLK is high, held while CLK is low), its fourteen devices at the CDL's sizes, eleven sites wide.  Two diffusions per half.  Along x the first runs n: clkb | CLK | VGND | D | db | CLK  | X | clkb | nm | y | VGND | X | y p: clkb | CLK | VPWR | D | db | clkb | X | CLK  | pm | y | VPWR | X | y (clock inverter, input inverter, transmission gate, the feedback's clocked and y-driven devices, forward inverter) and the second VGND or VPWR | X | Q (output inverter).  Where a diffusion changes width it keeps its wider part 0.25 past the wider gate and 0.075 from the narrower one. The transmission gate's column (n on CLK, p on clkb) and the feedback's clocked column (n on clkb, p on CLK) are split at the row's middle and joined crosswise: clkb by a poly jog from the transmission gate's p half to the feedback's n half, CLK on li1 from the transmission gate's n half over the jog to the feedback's p half.  X's n and p diffusions are joined through the forward inverter's gate (a poly contact from each, the gate 0.27 wide between them), and that gate to the output inverter's by a poly bar under y's li1. The input path's contacts: the rail contacts of the input inverter's sources are three a half (VGND and VPWR), X's p diffusion has two.  With one each (the ten-site drawing of commit 07d94f6) the extracted netlist's contact resistance (585 ohm a pfet diffusion contact in Magic's extraction) cut the write margin writing X high at tt from the schematic's 0.147 to 0.083; with them it is 0.121 at tt and 0.238 at ss. These figures are from one bench of the write fight run by hand (ngspice on build/ext/vaskel_latch_x1.rc1.spice, the feedback's clocked devices held on, y held, margin from the forward inverter's V_M as the plan of issue 7 defines it), not kept; the write-margin gate is the check. met1 inside the cell: one strap, at x 1.71..2.00 (an mcon at each end), joins db's n and p drains.  In this order of the diffusion an li1 join of db would cut the clock inverter (left of it) off from the crossed columns (right of it) on li1, where CLK and clkb run, and G2's poly column (D) cuts them off on poly; so db's join is the one wire on met1.  The strap lies 0.17 um or more inside the met1 rails and covers no signal pin's track crossing (D is on x = 1.20, CLK on x = 2.64, Q on x = 5.04). Area: 11 sites, 5.28 x 3.33 um = 17.58 um2. Every coordinate of its devices and wires is written out here (um), none computed; the template parts (rails, wells, implants, bbox) come from tech/vaskel.tcl through the ::vaskel procs.

Made by `make datasheets` (flow/datasheet.py) on commit 0bc4a74; every figure is read from the committed Liberty `lib/vaskel_tt_025C_1v80.lib`, `lib/vaskel_ss_100C_1v60.lib`, which `make char` wrote from ngspice runs on the cell's extracted netlist `rc1` (`build/ext/vaskel_latch_x1.rc1.spice`, the one `char extraction` names; why: rc1: extresist's resistors with each capacitor of the cap netlist once (flow/rc_once.py; every net's and net pair's capacitance within limit rc1_rel or rc1_abs_fF of cap's, gate rc1-check). On vaskel_inv_x1 at tt, cap's delays and transitions are 1.5 to 12.6 %, mean 5.5 %, below rc1's, for want of the resistors; rc counts every coupling capacitor a second time, as a ground capacitor, which puts 9.1 % on the input capacitance and 13.2 % on the rise energy at the datasheet point, where rc1 is within 0.3 % of cap; on vaskel_buf_x2, cap is 3.4 to 13.8 %, mean 7.9 %, below rc1, and rc, which also drops the couplings of the internal net, has mean delays 1.9 % (rise) and 2.5 % (fall) below rc1's (all from `make char-extraction-update` on commit da6b63b, a clean tree; see 'Which extracted netlist the characterisation uses')).

## Function

Q = IQ

IQ is the state of a latch (the Liberty's latch group: enable CLK, data_in D): transparent while CLK is high, IQ following D; opaque while CLK is low, holding the value D had when CLK fell.

## Pins

An input's capacitance is the charge its driver delivers over a whole edge, from before the edge until the input, the output and every internal node have settled, divided by the supply, at the stated point; the larger of the rise and fall figures.

| pin | use | layer (LEF) | capacitance tt (pF) | capacitance ss (pF) |
|---|---|---|---|---|
| CLK | signal | li1 | 0.003993 | 0.003922 |
| D | signal | li1 | 0.002515 | 0.002479 |
| VGND | ground | li1, met1 | - | - |
| VNB | ground | pwell | - | - |
| VPB | power | nwell | - | - |
| VPWR | power | li1, met1 | - | - |
| Q | signal | li1 | - | - |

## Devices (from the CDL)

| device | model | drain gate source bulk | W (um) | L (um) | why this size |
|---|---|---|---|---|---|
| XMN0 | `sky130_fd_pr__nfet_01v8` | clkb CLK VGND VNB | 0.42 | 0.15 | the clock inverter drives two gates only (XMP2 of the transmission gate, XMN3 of the feedback): the nfet at the kit's least width, the pfet wider because a pfet conducts less per width |
| XMP0 | `sky130_fd_pr__pfet_01v8` | clkb CLK VPWR VPB | 0.64 | 0.15 | the clock inverter drives two gates only (XMP2 of the transmission gate, XMN3 of the feedback): the nfet at the kit's least width, the pfet wider because a pfet conducts less per width |
| XMN1 | `sky130_fd_pr__nfet_01v8` | db D VGND VNB | 0.55 | 0.15 | the input inverter is the first half of the input path, which must overpower the feedback when the latch is written (write-margin); D drives its gates only. Its devices are the transmission gate's sizes, in series with them |
| XMP1 | `sky130_fd_pr__pfet_01v8` | db D VPWR VPB | 1.00 | 0.15 | the input inverter is the first half of the input path, which must overpower the feedback when the latch is written (write-margin); D drives its gates only. Its devices are the transmission gate's sizes, in series with them |
| XMN2 | `sky130_fd_pr__nfet_01v8` | X CLK db VNB | 0.55 | 0.15 | the transmission gate is the second half of the input path: with the input inverter it writes X against the feedback held on, at least `limit write_margin` of VDD past the forward inverter's threshold at every corner (the write-margin section below) |
| XMP2 | `sky130_fd_pr__pfet_01v8` | X clkb db VPB | 1.00 | 0.15 | the transmission gate is the second half of the input path: with the input inverter it writes X against the feedback held on, at least `limit write_margin` of VDD past the forward inverter's threshold at every corner (the write-margin section below) |
| XMN3 | `sky130_fd_pr__nfet_01v8` | X clkb nm VNB | 0.42 | 0.35 | the clocked feedback is weak on purpose: the least width and a long channel (L 0.35), so that the input path overpowers it (the write-margin section below); made the transmission gate's size (W 0.55 and 1.00, L 0.15), the write-margin gate fails (the planted fault latch-feedback-widened) |
| XMN4 | `sky130_fd_pr__nfet_01v8` | nm y VGND VNB | 0.42 | 0.35 | the clocked feedback is weak on purpose: the least width and a long channel (L 0.35), so that the input path overpowers it (the write-margin section below); made the transmission gate's size (W 0.55 and 1.00, L 0.15), the write-margin gate fails (the planted fault latch-feedback-widened) |
| XMP3 | `sky130_fd_pr__pfet_01v8` | X CLK pm VPB | 0.42 | 0.35 | the clocked feedback is weak on purpose: the least width and a long channel (L 0.35), so that the input path overpowers it (the write-margin section below); made the transmission gate's size (W 0.55 and 1.00, L 0.15), the write-margin gate fails (the planted fault latch-feedback-widened) |
| XMP4 | `sky130_fd_pr__pfet_01v8` | pm y VPWR VPB | 0.42 | 0.35 | the clocked feedback is weak on purpose: the least width and a long channel (L 0.35), so that the input path overpowers it (the write-margin section below); made the transmission gate's size (W 0.55 and 1.00, L 0.15), the write-margin gate fails (the planted fault latch-feedback-widened) |
| XMN5 | `sky130_fd_pr__nfet_01v8` | y X VGND VNB | 0.42 | 0.15 | the forward inverter drives the feedback's two gates only (XMN4, XMP4): the kit's least width; its switching threshold V_M is the level the write must pass |
| XMP5 | `sky130_fd_pr__pfet_01v8` | y X VPWR VPB | 0.42 | 0.15 | the forward inverter drives the feedback's two gates only (XMN4, XMP4): the kit's least width; its switching threshold V_M is the level the write must pass |
| XMN6 | `sky130_fd_pr__nfet_01v8` | Q X VGND VNB | 0.65 | 0.15 | the output inverter has vaskel_inv_x1's drive, so that Q drives as the library's x1 inverter, and X carries only its two gates besides the forward inverter's: Q's load and noise stay off the state node |
| XMP6 | `sky130_fd_pr__pfet_01v8` | Q X VPWR VPB | 1.00 | 0.15 | the output inverter has vaskel_inv_x1's drive, so that Q drives as the library's x1 inverter, and X carries only its two gates besides the forward inverter's: Q's load and noise stay off the state node |

## Schematic (the CDL's circuit, drawn in text)

From `cells/vaskel_latch_x1/schematic.txt`; flow/datasheet.py holds it to the CDL: every device drawn once with the CDL's gate net, every net named.

```
   clock inverter                     CLK ---+--[XMP0 g=CLK]-- VPWR
                                             +--[XMN0 g=CLK]-- VGND     output clkb
   input inverter (D drives gates only)  D --+--[XMP1 g=D]---- VPWR
                                             +--[XMN1 g=D]---- VGND     output db

                      transmission gate (on while CLK is high)
               db ---+--[XMN2 g=CLK]--+--- X ---+--[XMP5 g=X]-- VPWR
                     +--[XMP2 g=clkb]-+         +--[XMN5 g=X]-- VGND   forward inverter, output y
                                      |         |
                                      |         +--[XMP6 g=X]-- VPWR
                                      |         +--[XMN6 g=X]-- VGND   output inverter, output Q
                                      |
          clocked feedback (on while CLK is low), y back onto X:
                   VPWR --[XMP4 g=y]-- pm --[XMP3 g=CLK]--+
                   VGND --[XMN4 g=y]-- nm --[XMN3 g=clkb]-+ (both onto X)
```

## Area

5.28 x 3.33 um = 17.5824 um^2 (11 sites of the library's SITE `vaskel_site`).

## Figures at input transition 0.08 ns and load 0.009 pF

The input transition is the 20-80 % time of an input of the shape a real driver makes, not of a ramp: the waveform at the input of stage 5 of a chain of 7 `vaskel_inv_x1`, each loaded by the next and 0.006 pF, scaled to that time (`char drive_method`); delays are from its 50 % crossing.

| arc | figure | tt | ss |
|---|---|---|---|
| CLK -> Q (non_unate, rising_edge) | cell_rise (ps) | 180.7 | 256.2 |
| CLK -> Q (non_unate, rising_edge) | cell_fall (ps) | 212.8 | 310.3 |
| CLK -> Q (non_unate, rising_edge) | rise_transition (ps) | 103.7 | 136.9 |
| CLK -> Q (non_unate, rising_edge) | fall_transition (ps) | 77.91 | 112.3 |
| CLK -> Q (non_unate, rising_edge) | internal energy, output rise (fJ) | 18.93 | 15.58 |
| CLK -> Q (non_unate, rising_edge) | internal energy, output fall (fJ) | 24.57 | 19.47 |
| D -> Q (positive_unate) | cell_rise (ps) | 194.5 | 276.7 |
| D -> Q (positive_unate) | cell_fall (ps) | 208.4 | 290.9 |
| D -> Q (positive_unate) | rise_transition (ps) | 103.6 | 137 |
| D -> Q (positive_unate) | fall_transition (ps) | 78.67 | 112.6 |
| D -> Q (positive_unate) | internal energy, output rise (fJ) | 21.27 | 17.36 |
| D -> Q (positive_unate) | internal energy, output fall (fJ) | 29.07 | 23.35 |
| Q | max_capacitance (pF) | 0.12 | 0.12 |
| CLK | internal energy of the clock pin, Q unchanged, input rise (fJ) | -0.5026 | -0.2543 |
| CLK | internal energy of the clock pin, Q unchanged, input fall (fJ) | 12.75 | 10.18 |
| D | internal energy of the pin while opaque (CLK low), input rise (fJ) | -0.8917 | -0.5372 |
| D | internal energy of the pin while opaque (CLK low), input fall (fJ) | 8.038 | 6.463 |
| - | leakage when !CLK&!D&!Q (nW) | 0.5276 | 3.033 |
| - | leakage when !CLK&!D&Q (nW) | 0.5051 | 2.844 |
| - | leakage when !CLK&D&!Q (nW) | 1.536 | 8.672 |
| - | leakage when !CLK&D&Q (nW) | 0.5097 | 2.836 |
| - | leakage when CLK&!D&!Q (nW) | 0.722 | 4.439 |
| - | leakage when CLK&D&Q (nW) | 0.7019 | 4.245 |
| - | cell_leakage_power, the mean of the states (nW) | 0.7505 | 4.345 |

## Write margin

The input path against the clocked feedback held on, on the extracted netlist (`sim write_margin_method` in tech/vaskel.tcl): X written high (y held at VDD) and low (y held at 0), with CLK high; the margin is how far past the forward inverter's threshold V_M the written X ends, a fraction of VDD; `limit write_margin` is 0.10. From the committed report `reports/write-margin.txt`: `make write-margin` (sim/write_margin.py run) on commit c640fd0.

| corner | direction | V(X) (V) | V_M (V) | margin (VDD) | verdict |
|---|---|---|---|---|---|
| tt | write-high | 1.0630 | 0.8297 | 0.1296 | at or above the limit |
| tt | write-low | 0.0590 | 0.8297 | 0.4281 | at or above the limit |
| ss | write-high | 1.1806 | 0.7923 | 0.2427 | at or above the limit |
| ss | write-low | 0.0608 | 0.7923 | 0.4572 | at or above the limit |

## Comparison with the kit

Ours / the kit's, each figure the Liberty's table value at the point (the kit's at tt); from the committed report `reports/compare.md`, `make compare` (flow/compare.py) on commit c6e8af0.

```
vaskel_latch_x1 vs sky130_fd_sc_hd__dlxtp_1: area 17.5824 / 15.0144 um2, delay 163.75 / 285.85 ps, energy 25.121 / 20.284 fJ (D->Q: rise 154.69 / 337.08 ps, fall 172.81 / 234.62 ps; energy output rise 21.247 / 28.250 fJ, output fall 28.996 / 12.318 fJ); CLK->Q delay 158.00 / 298.73 ps (rise 140.47 / 319.73, fall 175.54 / 277.73), energy 21.731 / 19.473 fJ; CLK pin energy 6.229 / 13.307 fJ; D->Q 1.70 / 2.97 FO4 (tt) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hd__dlxtp_1: area 17.5824 / 15.0144 um2, delay 201.45 / 318.46 ps, energy 25.170 / 20.438 fJ (D->Q: rise 194.46 / 372.73 ps, fall 208.44 / 264.18 ps; energy output rise 21.267 / 34.749 fJ, output fall 29.072 / 6.128 fJ); CLK->Q delay 196.73 / 330.55 ps (rise 180.70 / 356.68, fall 212.76 / 304.43), energy 21.750 / 19.555 fJ; CLK pin energy 6.122 / 13.303 fJ; D->Q 2.09 / 3.31 FO4 (tt) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hs__dlxtp_1: area 17.5824 / 25.5744 um2, delay 163.75 / 216.98 ps, energy 25.121 / 40.073 fJ (D->Q: rise 154.69 / 238.65 ps, fall 172.81 / 195.31 ps; energy output rise 21.247 / 46.253 fJ, output fall 28.996 / 33.892 fJ); CLK->Q delay 158.00 / 204.98 ps (rise 140.47 / 200.12, fall 175.54 / 209.83), energy 21.731 / 42.589 fJ; CLK pin energy 6.229 / 16.351 fJ; D->Q 1.70 / 2.25 FO4 (tt) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
vaskel_latch_x1 vs sky130_fd_sc_hs__dlxtp_1: area 17.5824 / 25.5744 um2, delay 201.45 / 243.52 ps, energy 25.170 / 40.280 fJ (D->Q: rise 194.46 / 265.69 ps, fall 208.44 / 221.34 ps; energy output rise 21.267 / 52.803 fJ, output fall 29.072 / 27.758 fJ); CLK->Q delay 196.73 / 230.30 ps (rise 180.70 / 227.10, fall 212.76 / 233.51), energy 21.750 / 42.682 fJ; CLK pin energy 6.122 / 16.204 fJ; D->Q 2.09 / 2.53 FO4 (tt) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 tt: D->Q 163.75 ps = 1.70 FO4 (FO4 96.26 ps) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 tt: D->Q 201.45 ps = 2.09 FO4 (FO4 96.26 ps) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 ss: D->Q 234.51 ps = 1.72 FO4 (FO4 136.16 ps) at 0.05 ns, 0.005 pF; make compare, commit c6e8af0
fo4 vaskel_latch_x1 ss: D->Q 283.82 ps = 2.08 FO4 (FO4 136.16 ps) at 0.08 ns, 0.009 pF; make compare, commit c6e8af0
```

## Template values (tech/vaskel.tcl, the project's where the specification leaves them)

- height 3.33 um; SITE `vaskel_site` 0.48 x 3.33 um, CLASS CORE, SYMMETRY X Y
- rails: VGND at the bottom edge, VPWR at the top, each on li1 and met1: met1 0.48 um and li1 0.34 um wide, centred on the edge, one mcon every 0.48 um
- pins: signal pins on li1, each covering at least 2 crossings of the vertical tracks (x = 0.24 + k * 0.48 um) with met1 horizontal tracks 1, 2, 3, 4, 5, 6, 7 (y = 0.185 + k * 0.37 um)
- nwell from y = 1.665 to 3.52 um, 0.19 um past each side edge; nsdm from y = -0.19 to 1.665 um, psdm from 1.665 to 3.52 um (the tap cell swaps them around its taps, keeping 0.19 um by each rail and 0.38 um by the mid-line)
- largest distance between tap cells in a row: 28.8 um

