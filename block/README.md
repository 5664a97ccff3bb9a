# block/ -- the routed block and its sign-off

What it is: a small block of inverter and buffer chains that
OpenROAD-flow-scripts places and routes with the library's own views, and
the six gates that sign it off (specification, section 4 item 4, and
section 7).  What it is not: the cells'
own sign-off (the Makefile's `drc`, `lvs` targets), nor the PUF macro.

## The block

`vaskel_chains`: four chains of `vaskel_inv_x1`, of 8, 16, 24 and 32 stages
(`block chains` in `tech/vaskel.tcl`), and one chain of `vaskel_buf_x2` of 16
stages (`block buffer_chains`), each from input port `in<i>` to output port
`out<i>` (i = 0..4), and an input port `clk`.  `block/chains.tcl` writes the
gate-level netlist, which the flow takes as it is (`SYNTH_NETLIST_FILES`: no
synthesis, so every instance is the library's); each cell's input and output
pin come from its CDL's `.PININFO`, and the inverters and buffers are the
Makefile's `LOGIC` cells named `vaskel_inv_*` and `vaskel_buf_*`.  The flow's
global placement step buffers the data ports with `vaskel_buf_x2`
(`buffer_ports`; `block port_buffers` is 1): 9 port buffers in this run, one
on every data port but `in4`, whose only load is the buffer chain's first
stage (`buffer_ports` put none there and said nothing of it).  The flow's tap step adds `vaskel_tap`, its fill step
`vaskel_fill1`.  Core: 144 sites by 9 rows (69.12 x 29.97 um), in a 78.72 x
43.29 um die.

The clock: no register exists yet, so `clk` clocks no cell, and the flow's
CTS (which runs) finds no sink and builds no tree (below).  `clk` is the
reference of the port delays: each chain is a path from an input (2.0 ns after
the clock edge) to an output (required 2.0 ns before the next edge), so it
must take less than 10.0 - 2 x 2.0 = 6.0 ns at each corner; hold asks that it
take more than -4.0 ns, which any path does.

## How it is built

`make block` (or each gate's target) runs, under `build/`:

1. `block/platform.tcl` writes the flow platform `vaskel` to
   `build/platform/vaskel`: the library's merged LEF (with `SITE vaskel_site`),
   GDS and both Liberty files, copied with `cp -L`; sky130hd's technology LEF
   (it has nwell and pwell layers, so VPB and VNB pins get shapes) with its
   SITEs removed and every routing layer's PITCH/OFFSET set to the tracks of
   `tech/vaskel.tcl` (li1 and met1: 0.48 um / 0.24 vertically, 0.37 um / 0.185
   horizontally; met2..met5 from `block track_met*`); `make_tracks.tcl` with
   the same tracks; `tapcell.tcl`; `pdn.tcl` (met1 rails of the cells' width,
   met4 straps that are also the power pins); sky130hd's `.lyt`, its paths
   renamed; `config.mk` from `block/platform.mk`, whose Liberty (`LIB_FILES`)
   and supply (`PWR_NETS_VOLTAGES`) are those of `block flow_corner` (its
   `lib` and `vdd` in `tech/vaskel.tcl`).
2. `block/chains.tcl` and `block/sdc.tcl` write the netlist and the SDC from
   the numbers file.
3. The flow: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk` in
   `build/block/flow`, with `NUM_CORES=$(BLOCK_CORES)` (default 2).  Every
   step is the flow's own; two hooks of `block/config.mk` set things up
   before a step and replace no command (below).

**Tap distance.** `tapcell -distance d` places a checkerboard: taps stand
`2d` apart in a row and the next row's are shifted by `d` (the first and last
rows get both sets, `d` apart).  Measured on this block with `d = 14.4`: taps
at x = 19.44, 48.24 um in even rows and 33.84, 62.64 um in odd rows, 28.80 um
apart.  So `block/platform.tcl` sets `d` to half of `well max_tap_distance`
(28.8 um), rounded down to whole sites, and the block-flow gate measures every
row's centre-to-centre distances.  An odd row's first tap stands 29.04 um from
the row's left end; the wells there are tied by the taps of the rows above
and below, and Magic's latch-up rule (LU.3, 15 um) passes; with the taps
removed from a copy of the GDS it fires (tests/test_block_faults.py; 419
errors on the block of inverter chains alone, at commit f8e8d4c).

**The buffer in the flow.**  The platform names `vaskel_buf_x2` (the first
`vaskel_buf_*` of `LOGIC`, pins from its CDL) as `MIN_BUF_CELL_AND_PORTS` and
`CTS_BUF_LIST`; it is the only buffer, so it is also what the resizer and
CTS find for themselves.  The flow runs its own steps: the floorplan's
`repair_timing`, timing-driven global placement and `buffer_ports`, the
resize step's `repair_design`, CTS with `repair_timing`, and the global
route's incremental `repair_design` and `repair_timing`.  In this run none
of the repairs finds anything to do (no setup, hold, slew, capacitance or
fanout violation); `buffer_ports` inserts the port buffers.  What is set, and why:

- `block/keep.tcl` (`PRE_FLOORPLAN_TCL`) marks every net inside a chain (not
  a port's net) dont_touch.  Timing-driven global placement begins with
  `remove_buffers`, which took out all 16 stages of the buffer chain (RSZ-0026
  "Removed 16 buffers", then in4 fed out4 straight); with the mark it removes
  none, and the ports' nets stay free for the port buffers.  Marking the
  cells instead stops `buffer_ports` (RSZ-0084, RSZ-0085).
- `block/cts.tcl` (`PRE_CTS_TCL`) gives CTS the limits its buffer
  characterisation works to: CTS takes a slew limit from the Liberty (a
  pin's `max_transition` or the library's `default_max_transition`) and
  stops on CTS-0107 "No max slew found for cell vaskel_buf_x2" without one;
  the library's Liberty gives each output a `max_capacitance` and no slew
  limit.  So: max slew `block max_transition` (1.5 ns, section 7), max
  capacitance the buffer's output `max_capacitance` read from the flow's
  Liberty, and the root buffer named (`set_cts_config -root_buf`; the flow
  has no setting for it).  Should the Liberty gain `default_max_transition`,
  the slew half of this file can go.
- `SKIP_REPAIR_TIE_FANOUT = 1`: no tie cell exists yet, so the platform
  cannot set `TIELO_CELL_AND_PORT`, which `repair_tie_fanout` reads; the
  chains hold no constant.
- Gone with `block/no_buffer.tcl`: `DONT_BUFFER_PORTS`,
  `SKIP_INCREMENTAL_REPAIR`, `SKIP_CTS_REPAIR_TIMING`, `SKIP_LAST_GASP`,
  `REMOVE_ABC_BUFFERS`, `GPL_TIMING_DRIVEN=0`, `TNS_END_PERCENT=0`, and the
  stand-ins for `repair_design` and `clock_tree_synthesis`.

**What still stands in: nothing, but CTS builds no tree.**  CTS runs,
characterises `vaskel_buf_x2` (root, sink and characterisation buffer) and
finds `clk` with 0 sinks (CTS-0041, CTS-0083): until a flop exists there is
no clock tree to build, so the clock-tree half of the flow is exercised only
up to that point.  That is part of the unmet row of the missing shift
register (`test_block_holds_a_register`).

## The gates

Each prints one summary line and exits 1 on a miss; a missing, empty, cut
or unparsed report is a miss.  Verdicts are in `block/gates.py`; every limit
and value is read from `tech/vaskel.tcl` (there is no switch to read another
numbers file: a test that needs other numbers edits a copy of the tree).
OpenSTA prints the block's reports and its `write_sdc` with `block
report_digits` digits (4); a difference below half a unit of the last digit
is rounding to the gates, and the tests put values one unit past each limit.
A library view from outside the build (`BLOCK_LEF`, `BLOCK_GDS`,
`BLOCK_LIBDIR` pointed at a finished build) that is missing stops the first
recipe that reads it with the gate's own line, `block-<gate>: FAIL missing
input <file>`.

| target | what it checks |
|---|---|
| `block-sta-read` | OpenSTA reads each corner's Liberty; the library name is the corner's; every logic cell is in each; any warning in the log fails |
| `block-flow` | every row's SITE and every cell's SITE is `vaskel_site` (OpenROAD places cells of one SITE on rows of another without a word); 9 rows; every spine cell used, no other cell; every chain stage there, of its kind (inverter or buffer), each sharing a net with the next; besides the stages only port buffers: a `vaskel_buf_*` on one data port's net, at most one a port (none if `block port_buffers` is 0); the inverters' and buffers' counts equal to the stages and port buffers; in-row tap distance <= `well max_tap_distance`; every row filled; placement legal; no unrouted net; router DRC violations <= `limit drc_errors` (0), counted twice: in the router's report `5_route_drc.rpt`, read strictly (every line part of a three-line record: `violation type`, `srcs`, `bbox ... on Layer`; a cut or reworded report is a miss), and in the route step's log `5_2_route.log` (the last `detailed_route` there writes that report, and its last `Number of violations = N.` before `Complete detail routing.` is the router's own count); a missing log or count, or the two counts unequal, fails.  The router writes an empty report when it ends with none, so an empty report counts as 0 only when the log says 0 |
| `block-drc` | Magic `drc(full)` on the flattened merged GDS, and the kit's KLayout deck (feol, beol, offgrid) on a copy with the pins also on drawing (datatype 20): zero errors in Magic's list and in Magic's own count of error areas (`drc list count total`, the list's witness; the two must agree on whether there are errors), and the deck's rule groups seen to run |
| `block-lvs` | Netgen with the kit's set-up: Magic's flattened extraction of the merged GDS against the routed netlist with power pins (`write_verilog -include_pwr_gnd`, escaped names renamed) and the cells' CDL; a unique match, no property error, no bad net or element, equal pins, and as many devices as the netlist's cells hold (parallel devices counted once, as Netgen merges them: the buffer's two-finger stage is one device of each type) |
| `block-sta` | at each corner: setup and hold slack >= 0 at every output; every pin's max slew (1.5 ns) and max capacitance (each output pin's Liberty `max_capacitance`: fewer checked pins than the routed netlist's cell outputs, `outputs.txt`, fails); OpenSTA's max fanout check (it sums the Liberty's `default_fanout_load`, one per input pin), and the load pins of each net <= `block max_fanout` (10); the summary gives each corner's least setup and hold slack, its largest slew and capacitance fraction of their limits, and the most load pins on a net |
| `block-sdc-check` | the constraints as OpenSTA holds them (`write_sdc`) against section 7 in `tech/vaskel.tcl`: clock, port delays, input transition, load, early/late derates of cells and of nets, max transition and fanout, nothing else; the ports of the routed netlist (`6_final.v`, its module header and declarations read by the gate): every input but the clock port with its input delay, every output with its output delay, no delay on a port the netlist lacks, and at every corner every output an endpoint of the setup and of the hold report and no other endpoint (an unconstrained port is no startpoint or endpoint, so no slack would show it); the clock port `block clock` is the clock's source and has no input delay; each corner's delays computed at its Liberty's V and T; each corner's wire capacitance equal (within `block wire_cap_rel`) to the SPEF extracted with its RC corner's rules, and to no other corner's (tt: nominal, ss: maximum) |

RC: `block/rcx.tcl` extracts one SPEF per corner with OpenRCX and the kit's
`rules.openrcx.sky130A.{nom,max}.calibre` (the machine notes: the
`*.spef_extractor` rules gave half the capacitance).

## Figures of one run

The figures of the latest sign-off, with the commit they ran on, are in
`reports/signoff.md`; those below are of an earlier run, before the Liberty's
input capacitance and leakage were re-measured (issue 5) and before
`block-drc` also read Magic's own error count.  Command: `rm -rf build/block build/platform && make block BLOCK_CORES=2`,
on commit `961d983` (no uncommitted changes; the library already built by
`make -j3 prereqs` on the same tree), 8-core machine shared with other runs,
flow on 2 cores:

```
block-sta-read: PASS 2 cells in each of tt vaskel_tt_025C_1v80, ss vaskel_ss_100C_1v60
block-flow: PASS 9 rows of vaskel_site; cells vaskel_inv_x1 80 vaskel_buf_x2 25 vaskel_tap 22 vaskel_fill1 909 (80 inverter and 16 buffer stages, 9 port buffers); largest in-row tap distance 28.800 um (limit 28.8); router DRC 0, its log 0 (limit 0)
block-drc: PASS Magic drc(full) 0 errors; KLayout 0 errors over 236 rules (limit 0)
block-lvs: PASS vaskel_chains / vaskel_chains: 260 devices, 137 nets, 13 pins
block-sta: PASS tt setup +4.6326 hold +4.4098 ns, slew and capacitance at most 7% and 9% of their limits; ss setup +4.0678 hold +4.5773 ns, slew and capacitance at most 7% and 9% of their limits; most load pins on a net 1 (limit 10)
block-sdc-check: PASS clock clk 10.0 ns, io 2.0 ns on 5 inputs and 5 outputs of the routed netlist (the clock port clk aside), outputs against the endpoints of tt, ss; derates 0.95/1.05; tt: 1.8 V 25 C, nominal RC 0.02865 pF; ss: 1.6 V 100 C, maximum RC 0.03081 pF
```

Wall time: the flow 27 s on 2 cores (`build/block/flow/wall.txt`); all six
targets from a clean block build, 37 s.

## Tests

`tests/test_block_gates.py` edits copies of the reports of the one real run
and runs each gate on them: each gate on a removed or garbled input, each
limit just past on each side, each corner alone, and worst values in both
orders (least setup and hold slack at each corner, largest slew and
capacitance fraction, most load pins on a net); the router's DRC report
empty, cut, reworded or with one violation, against its log; each port's
delay left out of the read-back SDC, and each output left out of one
corner's endpoints.  It also edits the flow facts for each way the chains
can go wrong (a stage removed, made the other kind, cut from the next, a
buffer put into a chain, an inverter or a second buffer on a port, a buffer
on the clock port, port buffers where a copy's `block port_buffers` is 0,
counts that disagree); reads the real run's logs for the flow's own
`repair_design`, `buffer_ports` and `clock_tree_synthesis` with
`vaskel_buf_x2`, and no hook that redefines a flow command
(`test_flow_runs_its_own_resize_and_cts`); compares `tech/vaskel.tcl` with
the values of the specification's section 7, read from the specification
itself (`test_numbers_carry_the_specifications_section_7`; the tests after it
show the comparison failing on a value changed on either side); and runs
`block/platform.tcl` on a copy whose numbers give the flow another supply.

`tests/test_block_faults.py` runs the tools on damaged copies: the patches
`tests/cases/70`-`75` (period 0.01 ns past, corner-RC pairs swapped, tap
distance one site past, net derate dropped, the last output's and the last
input's delay left out of the SDC), and edited copies of the GDS (taps
removed, a met1 sliver), the routed netlist (two inputs swapped: Netgen must
run to its own final result, and the gate must quote it), and the Liberty
(one corner 8 times slower, no `max_capacitance`, a cell missing, a file cut
in half, a file removed).

A test of a damaged input passes only on the named gate's own
`block-<gate>: FAIL` line together with one of that gate's own lines giving
the named reason (`fails` in `tests/test_block_gates.py`); a crash, a make
error elsewhere or a tool that never ran leaves no such line and fails it.
