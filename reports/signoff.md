# Sign-off report

Written by `make signoff` (`python3 flow/report.py gates --out reports/signoff.md`) on commit c981a54, a tree with no uncommitted changes: each gate below was run as `make -s <gate>` on that tree's build, and its summary line is quoted as it printed it.

## check-mag

- ran: reruns each cell's Magic script in batch mode and compares the .mag it writes with the committed one, timestamp lines set aside
- command: `make check-mag`, commit c981a54
- figure: `same-mag: PASS 5 of 5 clean`

## check-lef

- ran: compares each committed LEF, and the merged lib/vaskel.lef, with the ones regenerated from the .mag
- command: `make check-lef`, commit c981a54
- figure: `same-file: PASS 6 of 6 clean`

## check-template

- ran: reads each cell's LEF: height, whole sites, the library's SITE, rails of the stated width, every signal pin on the pin layer covering enough track crossings
- command: `make check-template`, commit c981a54
- figure: `template: PASS 5 of 5 clean`

## drc-magic

- ran: Magic DRC in style drc(full) on each cell placed between two tap cells and on the abutment array (three rows, the middle one mirrored, every pair of cells side by side upright and flipped)
- command: `make drc-magic`, commit c981a54
- figure: `magic-drc: PASS 6 of 6 clean`

## drc-klayout

- ran: the kit's KLayout deck (sky130A_mr.drc, feol, beol and offgrid groups on) on the GDS that Magic wrote of the same placements
- command: `make drc-klayout`, commit c981a54
- figure: `klayout-drc: PASS 6 of 6 clean`

## lvs

- ran: Netgen, with the kit's set-up, on the netlist Magic extracted from each cell's GDS against the cell's CDL; and the CDL's port order against the .mag's port indices
- command: `make lvs`, commit c981a54
- figure: `lvs: PASS 5 of 5 clean`

## rc1-check

- ran: the rc1 netlist of each logic cell (extresist's resistors with each capacitor of the capacitance-only netlist once, flow/rc_once.py), read its own way by flow/rc1_check.py: sub-nodes joined into nets by the resistors and matched device terminal by device terminal; every net's and every net pair's capacitance within 1 % or 0.01 fF of the capacitance-only netlist's
- command: `make rc1-check`, commit c981a54
- figure: `rc1-check: PASS 3 cells, each net and pair of the rc1 netlist within the limit of the sim netlist's`

## xor

- ran: a KLayout XOR of diffusion, poly and met1 of each cell, in four orientations, against every cell of sky130_fd_sc_hd and sky130_fd_sc_hs
- command: `make xor`, commit c981a54
- figure: `xor: PASS 5 cells against 836 kit cells (sky130_fd_sc_hd 446, sky130_fd_sc_hs 390), orientations N FN FS S, no equal cell`

## lib-check

- ran: regenerates both Liberty files from ngspice runs on the extracted netlists and compares every figure with the committed ones (1 %, or 0.5 ps for times); every template's variables and indices and every table's own indices, in both files, against the numbers file
- command: `make lib-check`, commit c981a54
- figure: `lib-check: PASS 2 of 2 Liberty files compared (within 1 %, or 0.5 ps for times; templates and indices against the numbers); 0 miss(es)`

## arc-check

- ran: re-simulates one arc per logic cell, and both arcs of each latch, with a separately written SPICE bench at every corner of the numbers file, at the datasheets' point, two points between grid points (the tables interpolated bilinearly) and the largest slew and load, and compares with the tables (5 % or 2 ps, the larger); for a latch also its latch group and each arc's timing type and sense against the bench's function, and its clock pin's energy with the output unchanged (5 % of the bench's clock cycle); a corner or a cell missing fails
- command: `make arc-check`, commit c981a54
- figure: `arc-check: PASS 142 of 142 figures within max(5 %, 2 ps) (a latch's clock energy within 5 % of the bench's cycle, its latch group and arc types as the bench shows them) at 2 of 2 corner(s), 3 cell(s) each (2 logic, 1 latch); worst vaskel_inv_x1 tt cell_fall m2 at 0.71 of its allowance; 0 miss(es)`

## verilog-check

- ran: regenerates the Verilog models from the committed typical Liberty and compares; every specify delay against the Liberty at the stated point; iverilog in all four switch combinations
- command: `make verilog-check`, commit c981a54
- figure: `verilog-check: PASS 5 cells, 4 arcs against vaskel_tt_025C_1v80 at 0.08 ns / 0.009 pF; committed = regenerated; 24 iverilog compiles (4 switch sets per file); 4 yosys reads of the merged file; 16 simulated delays equal their specify; 180 latch samples follow the Liberty's latch group`

## sim-check

- ran: the same vectors into iverilog on the Verilog model and into ngspice on the extracted netlist, at tt and ss, outputs compared at stated sample times; tap and filler get a DC test
- command: `make sim-check`, commit c981a54
- figure: `sim-check: PASS 5 cells; 10 sessions at ss,tt, 56 samples; least high 1.000000 VDD (vaskel_buf_x2 ss sample 1; limit above 0.9); greatest low 0.000005 VDD (vaskel_latch_x1 ss sample 9; limit below 0.1); greatest DC current 0.000e+00 A (vaskel_fill1 ss VGND; limit 1e-14 A)`

## check-datasheet

- ran: regenerates each datasheet from the views and the committed Liberty and compares with the committed one, the line naming the commit set aside
- command: `make check-datasheet`, commit c981a54
- figure: `datasheet: PASS 5 of 5`

## write-margin

- ran: see the Makefile and its fragment
- command: `make write-margin`, commit c981a54
- figure: `write-margin: PASS 4 of 4 at or above the limit 0.1 VDD; least margin 0.1296 VDD (vaskel_latch_x1 tt write-high)`

## block-sta-read

- ran: OpenSTA reads both Liberty files; each library has its corner's name and holds every logic cell; any warning fails
- command: `make block-sta-read`, commit c981a54
- figure: `block-sta-read: PASS 3 cells in each of tt vaskel_tt_025C_1v80, ss vaskel_ss_100C_1v60`

## block-flow

- ran: OpenROAD-flow-scripts places and routes the block of inverter and buffer chains and a bank of latches between inverter chains on a platform written from the library's own LEF, Liberty and GDS; rows' and cells' SITE, every spine cell used, in-row tap distance, router DRC read strictly from its report and equal to the router's own final count in its log
- command: `make block-flow`, commit c981a54
- figure: `block-flow: PASS 9 rows of vaskel_site; cells vaskel_inv_x1 96 vaskel_buf_x2 36 vaskel_latch_x1 4 vaskel_tap 22 vaskel_fill1 762 (96 inverter, 16 buffer and 4 latch stages, 17 port buffers); clock tree 3 buffers in 2 levels to 4 latch enables, at most 2 sinks on a net of it; largest in-row tap distance 28.800 um (limit 28.8); router DRC 0, its log 0 (limit 0)`

## block-drc

- ran: Magic DRC in style drc(full) on the flattened merged GDS, and the kit's KLayout deck on a copy with the pins also on drawing
- command: `make block-drc`, commit c981a54
- figure: `block-drc: PASS Magic drc(full) 0 errors, Magic's count 0; KLayout 0 errors over 236 rules (limit 0)`

## block-lvs

- ran: Netgen: Magic's flattened extraction of the merged GDS against the routed netlist written with power pins and the cells' CDL
- command: `make block-lvs`, commit c981a54
- figure: `block-lvs: PASS vaskel_chains / vaskel_chains: 392 devices, 208 nets, 21 pins`

## block-sta

- ran: OpenSTA at tt with nominal RC and at ss with maximum RC (OpenRCX SPEFs), with the SDC written from the specification's values: setup and hold slack, max transition, max capacitance, max fanout
- command: `make block-sta`, commit c981a54
- figure: `block-sta: PASS tt setup +4.4539 hold +2.5227 ns, slew and capacitance at most 7% and 10% of their limits, 4 latch paths, 4 borrowing (most 1.9808 ns), data at least 3.0276 ns before the closing edge; ss setup +3.8016 hold +2.7555 ns, slew and capacitance at most 7% and 10% of their limits, 4 latch paths, 4 borrowing (most 1.9626 ns), data at least 3.0419 ns before the closing edge; most load pins on a net 2 (limit 10)`

## block-sdc-check

- ran: the constraints as OpenSTA holds them (write_sdc read back), derates, limits and corner-RC pairs against the specification's values in tech/vaskel.tcl; every port of the routed netlist but the clock carries its input or output delay, and every output is a setup and hold endpoint at each corner
- command: `make block-sdc-check`, commit c981a54
- figure: `block-sdc-check: PASS clock clk 10.0 ns, io 2.0 ns on 9 inputs and 9 outputs of the routed netlist (the clock port clk aside), outputs against the endpoints of tt, ss; derates 0.95/1.05; tt: 1.8 V 25 C, nominal RC 0.05626 pF; ss: 1.6 V 100 C, maximum RC 0.06108 pF`

## block-sim

- ran: ngspice on Magic's flattened extraction of the merged GDS with resistors and each capacitor once (rc1), one run per corner with the clock held high (every latch open) and every chain's and latch path's input driven by the driver's recorded edge of the SDC's input transition and every output loaded as the SDC says, at tt and ss, against OpenSTA's port-to-port delays with a SPEF of Magic's per-net capacitance and derates of 1; each chain and latch path (OpenSTA's two paths of a latch path joined at the latch's D), corner and edge within the numbers file's block_sim_rel
- command: `make block-sim`, commit c981a54
- figure: `block-sim: PASS worst chain 3 tt rise->rise +2.48% (STA 1465.2 ps, sim 1429.8 ps; limit 5%); 36 cases, netlist rc1`

## CI

Each line is one run, written by `make signoff-ci` (`python3 flow/report.py ci`) from that run's output; a run's line is dropped once a file a gate reads has changed since its commit.

- `bash .ci/run` on a fresh clone of commit cedab55 with a copy of shared/ beside it and HOME an empty folder, bash .ci/run on a fresh clone of main with ../shared beside it, HOME empty, under taskset -c 0,1 (2 cores); 2 failed: the drive report test that did not count the latch paths (fixed in the tests since) and this check, which this report cannot pass before it holds the run line: closing line `1199 passed, 2 failed` (failed: tests/test_char_drive.py::test_drive_report_names_its_run_and_its_chain_delays, tests/test_signoff_report.py::test_committed_report_is_current), 2049 s wall time on 2 cores (as the run counted them); the unmet list is in CI's output.
- `bash .ci/run` on a fresh clone of commit ab32db2 with a copy of shared/ beside it and HOME an empty folder, bash .ci/run on a fresh clone of main with ../shared beside it, HOME empty, on all 8 cores: closing line `1201 passed, 0 failed`, 1254 s wall time on 8 cores (as the run counted them); the unmet list is in CI's output.
