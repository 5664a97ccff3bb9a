# Sign-off report

Written by `make signoff` (`python3 flow/report.py gates --out reports/signoff.md`) on commit 593a891, a tree with no uncommitted changes: each gate below was run as `make -s <gate>` on that tree's build, and its summary line is quoted as it printed it.

## check-mag

- ran: reruns each cell's Magic script in batch mode and compares the .mag it writes with the committed one, timestamp lines set aside
- command: `make check-mag`, commit 593a891
- figure: `same-mag: PASS 4 of 4 clean`

## check-lef

- ran: compares each committed LEF, and the merged lib/vaskel.lef, with the ones regenerated from the .mag
- command: `make check-lef`, commit 593a891
- figure: `same-file: PASS 5 of 5 clean`

## check-template

- ran: reads each cell's LEF: height, whole sites, the library's SITE, rails of the stated width, every signal pin on the pin layer covering enough track crossings
- command: `make check-template`, commit 593a891
- figure: `template: PASS 4 of 4 clean`

## drc-magic

- ran: Magic DRC in style drc(full) on each cell placed between two tap cells and on the abutment array (three rows, the middle one mirrored, every pair of cells side by side upright and flipped)
- command: `make drc-magic`, commit 593a891
- figure: `magic-drc: PASS 5 of 5 clean`

## drc-klayout

- ran: the kit's KLayout deck (sky130A_mr.drc, feol, beol and offgrid groups on) on the GDS that Magic wrote of the same placements
- command: `make drc-klayout`, commit 593a891
- figure: `klayout-drc: PASS 5 of 5 clean`

## lvs

- ran: Netgen, with the kit's set-up, on the netlist Magic extracted from each cell's GDS against the cell's CDL; and the CDL's port order against the .mag's port indices
- command: `make lvs`, commit 593a891
- figure: `lvs: PASS 4 of 4 clean`

## rc1-check

- ran: the rc1 netlist of each logic cell (extresist's resistors with each capacitor of the capacitance-only netlist once, flow/rc_once.py), read its own way by flow/rc1_check.py: sub-nodes joined into nets by the resistors and matched device terminal by device terminal; every net's and every net pair's capacitance within 1 % or 0.01 fF of the capacitance-only netlist's
- command: `make rc1-check`, commit 593a891
- figure: `rc1-check: PASS 2 cells, each net and pair of the rc1 netlist within the limit of the sim netlist's`

## xor

- ran: a KLayout XOR of diffusion, poly and met1 of each cell, in four orientations, against every cell of sky130_fd_sc_hd and sky130_fd_sc_hs
- command: `make xor`, commit 593a891
- figure: `xor: PASS 4 cells against 836 kit cells (sky130_fd_sc_hd 446, sky130_fd_sc_hs 390), orientations N FN FS S, no equal cell`

## lib-check

- ran: regenerates both Liberty files from ngspice runs on the extracted netlists and compares every figure with the committed ones (1 %, or 0.5 ps for times); every template's variables and indices and every table's own indices, in both files, against the numbers file
- command: `make lib-check`, commit 593a891
- figure: `lib-check: PASS 2 of 2 Liberty files compared (within 1 %, or 0.5 ps for times; templates and indices against the numbers); 0 miss(es)`

## arc-check

- ran: re-simulates one arc per logic cell with a separately written SPICE bench at every corner of the numbers file, at the datasheets' point, two points between grid points (the tables interpolated bilinearly) and the largest slew and load, and compares with the tables (5 % or 2 ps, the larger); a corner or a cell missing fails
- command: `make arc-check`, commit 593a891
- figure: `arc-check: PASS 64 of 64 figures within max(5 %, 2 ps) at 2 of 2 corner(s), 2 logic cell(s) each; worst vaskel_inv_x1 tt cell_fall m2 at 0.71 of its allowance; 0 miss(es)`

## verilog-check

- ran: regenerates the Verilog models from the committed typical Liberty and compares; every specify delay against the Liberty at the stated point; iverilog in all four switch combinations
- command: `make verilog-check`, commit 593a891
- figure: `verilog-check: PASS 4 cells, 2 arcs against vaskel_tt_025C_1v80 at 0.08 ns / 0.009 pF; committed = regenerated; 20 iverilog compiles (4 switch sets per file); 4 yosys reads of the merged file; 8 simulated delays equal their specify`

## sim-check

- ran: the same vectors into iverilog on the Verilog model and into ngspice on the extracted netlist, at tt and ss, outputs compared at stated sample times; tap and filler get a DC test
- command: `make sim-check`, commit 593a891
- figure: `sim-check: PASS 4 cells; 8 sessions at ss,tt, 28 samples; least high 1.000000 VDD (vaskel_buf_x2 ss sample 1; limit above 0.9); greatest low 0.000003 VDD (vaskel_buf_x2 ss sample 0; limit below 0.1); greatest DC current 0.000e+00 A (vaskel_fill1 ss VGND; limit 1e-14 A)`

## check-datasheet

- ran: regenerates each datasheet from the views and the committed Liberty and compares with the committed one, the line naming the commit set aside
- command: `make check-datasheet`, commit 593a891
- figure: `datasheet: PASS 4 of 4`

## block-sta-read

- ran: OpenSTA reads both Liberty files; each library has its corner's name and holds every logic cell; any warning fails
- command: `make block-sta-read`, commit 593a891
- figure: `block-sta-read: PASS 2 cells in each of tt vaskel_tt_025C_1v80, ss vaskel_ss_100C_1v60`

## block-flow

- ran: OpenROAD-flow-scripts places and routes the block of inverter and buffer chains on a platform written from the library's own LEF, Liberty and GDS; rows' and cells' SITE, every spine cell used, in-row tap distance, router DRC read strictly from its report and equal to the router's own final count in its log
- command: `make block-flow`, commit 593a891
- figure: `block-flow: PASS 9 rows of vaskel_site; cells vaskel_inv_x1 80 vaskel_buf_x2 25 vaskel_tap 22 vaskel_fill1 909 (80 inverter and 16 buffer stages, 9 port buffers); largest in-row tap distance 28.800 um (limit 28.8); router DRC 0, its log 0 (limit 0)`

## block-drc

- ran: Magic DRC in style drc(full) on the flattened merged GDS, and the kit's KLayout deck on a copy with the pins also on drawing
- command: `make block-drc`, commit 593a891
- figure: `block-drc: PASS Magic drc(full) 0 errors, Magic's count 0; KLayout 0 errors over 236 rules (limit 0)`

## block-lvs

- ran: Netgen: Magic's flattened extraction of the merged GDS against the routed netlist written with power pins and the cells' CDL
- command: `make block-lvs`, commit 593a891
- figure: `block-lvs: PASS vaskel_chains / vaskel_chains: 260 devices, 137 nets, 13 pins`

## block-sta

- ran: OpenSTA at tt with nominal RC and at ss with maximum RC (OpenRCX SPEFs), with the SDC written from the specification's values: setup and hold slack, max transition, max capacitance, max fanout
- command: `make block-sta`, commit 593a891
- figure: `block-sta: PASS tt setup +4.4490 hold +4.4917 ns, slew and capacitance at most 7% and 9% of their limits; ss setup +3.7936 hold +4.6984 ns, slew and capacitance at most 7% and 9% of their limits; most load pins on a net 1 (limit 10)`

## block-sdc-check

- ran: the constraints as OpenSTA holds them (write_sdc read back), derates, limits and corner-RC pairs against the specification's values in tech/vaskel.tcl; every port of the routed netlist but the clock carries its input or output delay, and every output is a setup and hold endpoint at each corner
- command: `make block-sdc-check`, commit 593a891
- figure: `block-sdc-check: PASS clock clk 10.0 ns, io 2.0 ns on 5 inputs and 5 outputs of the routed netlist (the clock port clk aside), outputs against the endpoints of tt, ss; derates 0.95/1.05; tt: 1.8 V 25 C, nominal RC 0.0269 pF; ss: 1.6 V 100 C, maximum RC 0.02894 pF`

## block-sim

- ran: ngspice on Magic's flattened extraction of the merged GDS with resistors and each capacitor once (rc1), one run per corner with every chain's input driven by the driver's recorded edge of the SDC's input transition and every output loaded as the SDC says, at tt and ss, against OpenSTA's port-to-port delays with a SPEF of Magic's per-net capacitance and derates of 1; each chain, corner and edge within the numbers file's block_sim_rel
- command: `make block-sim`, commit 593a891
- figure: `block-sim: PASS worst chain 3 tt rise->rise +2.50% (STA 1472.4 ps, sim 1436.5 ps; limit 5%); 20 cases, netlist rc1`

## CI

Each line is one run, written by `make signoff-ci` (`python3 flow/report.py ci`) from that run's output; a run's line is dropped once a file a gate reads has changed since its commit.

- `bash .ci/run` on a fresh clone of commit 646ea47 with a copy of shared/ beside it and HOME an empty folder, run as 'taskset -c 0,1 bash .ci/run' on this 8-core machine, while a second fresh clone ran on cores 2-7, when the report did not yet hold a CI line (the one failure is that check): closing line `903 passed, 1 failed` (failed: tests/test_signoff_report.py::test_committed_report_is_current), 1096 s wall time on 2 cores (as the run counted them); the unmet list is in CI's output.
- `bash .ci/run` on a fresh clone of commit 2e876e6 with a copy of shared/ beside it and HOME an empty folder, run as 'taskset -c 0,1 bash .ci/run' on this 8-core machine, alone; its tests collected in file order (past the issue's 20 minutes): closing line `904 passed, 0 failed`, 1343 s wall time on 2 cores (as the run counted them); the unmet list is in CI's output.
- `bash .ci/run` on a fresh clone of commit 8c7c625 with a copy of shared/ beside it and HOME an empty folder, run as 'taskset -c 0,1 bash .ci/run' on this 8-core machine, alone; the three longest tests collected first: closing line `904 passed, 0 failed`, 1193 s wall time on 2 cores (as the run counted them); the unmet list is in CI's output.
