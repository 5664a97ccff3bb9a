# block/ -- the routed block and its sign-off

What it is: a small block of inverter and buffer chains and of latches
between inverter chains, that OpenROAD-flow-scripts places and routes with
the library's own views, and the seven gates that sign it off
(specification, section 4 item 4, and section 7).  What it is not: the cells'
own sign-off (the Makefile's `drc`, `lvs` targets), nor the PUF macro.

## The block

`vaskel_chains`: four chains of `vaskel_inv_x1`, of 8, 16, 24 and 32 stages
(`block chains` in `tech/vaskel.tcl`), and one chain of `vaskel_buf_x2` of 16
stages (`block buffer_chains`), each from input port `in<i>` to output port
`out<i>` (i = 0..4); then 4 latch paths (`block latches`), i = 5..8, each
from `in<i>` through 2 inverters (`block latch_chain`) to the data pin D of
one `vaskel_latch_x1` (the Makefile's `SEQ`), its enable CLK on `clk`, and
from its output Q through 2 more inverters to `out<i>`; and an input port
`clk`.  Stage k of path i is instance `c<i>_u<k>` whatever its kind (the
latch of path i is `c<i>_u2`).  `block/chains.tcl` writes the
gate-level netlist, which the flow takes as it is (`SYNTH_NETLIST_FILES`: no
synthesis, so every instance is the library's); each cell's input and output
pin come from its committed LEF (`block/lef_pins.tcl`), and the inverters and buffers are the
Makefile's `LOGIC` cells named `vaskel_inv_*` and `vaskel_buf_*`; which of
the latch's two inputs is its enable and which its data pin, from
`char/cells.json` (its `latch` entry).  The flow's
global placement step buffers the data ports with `vaskel_buf_x2`
(`buffer_ports`; `block port_buffers` is 1): 9 port buffers in this run, one
on every data port but `in4`, whose only load is the buffer chain's first
stage (`buffer_ports` put none there and said nothing of it).  The flow's tap step adds `vaskel_tap`, its fill step
`vaskel_fill1`.  Core: 144 sites by 9 rows (69.12 x 29.97 um), in a 78.72 x
43.29 um die.

Why 4 latches: they are the clock's sinks, and with 4 the flow's CTS builds
a tree of the library's buffer (`vaskel_buf_x2`, the platform's
`CTS_BUF_LIST`): in the run below a root buffer on `clk` and two leaf
buffers, each driving 2 latches (TritonCTS's H-tree; no net of the tree
drives more than `block max_fanout` pins).  With 8 latches it built the same
three buffers, 4 latches to a leaf (a run of the flow with a stand-in
Liberty of the latch, by hand, not kept).  Few, because each latch path adds
the latch's extracted netlist to block-sim's simulation of the whole block:
with 8, its two ngspice runs took 101.2 and 102.5 s (by hand, on the code
of commit `f49b5bb` with the stand-in Liberty), against 46.4 and 48.4 s
without latches (`make block-sim` on commit `618d3fd`).  The core keeps its size: with the latch paths
the cells cover less than the place density.

The clock: `clk` enables the latches (transparent while it is high) and is
the reference of the port delays.  Each chain is a path from an input (2.0
ns after the clock edge) to an output (required 2.0 ns before the next
edge), so it must take less than 10.0 - 2 x 2.0 = 6.0 ns at each corner;
hold asks that it take more than -4.0 ns, which any path does.  Sign-off STA
propagates the clock through the routed tree (`set_propagated_clock` after
the SDC, in `block/sta.tcl` and `block/sim_sta.tcl`: after CTS the tree's
delays are part of every latch path).  How OpenSTA times a latch path: a
latch opens at the rising edge of `clk` (time 0 plus the tree's latency at
its CLK) and closes at the falling one (5.0 ns plus the latency).  The data
launched at an input at 2.0 ns reach D while the latch is open, so every
latch path borrows: OpenSTA starts the path through the latch with the
data's arrival (`time given to startpoint`, the time after the opening edge
that the path takes from the one before), D to Q and the chain to the
output, required 2.0 ns before the next rising edge.  The latch's Liberty
has no setup or hold check yet (they are the next issue's, a row of the
unmet list), so OpenSTA checks nothing at D: the block-sta gate checks that
the data arrive before the earliest closing edge (half the period after the
least falling-edge latency of the tree; a setup time of 0), and reads
OpenSTA's borrowing lines.  Hold at the outputs of the latch paths is taken
from the opening edge (CLK to Q).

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
`vaskel_buf_*` of `LOGIC`, pins from its committed LEF) as `MIN_BUF_CELL_AND_PORTS` and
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

**What still stands in: nothing.**  CTS runs, characterises
`vaskel_buf_x2` (root, sink and characterisation buffer), finds `clk` with
the 4 latches' CLK pins as its sinks and builds the tree of that buffer to
them (`test_flow_clock_tree_reaches_every_latch` reads it from the routed
block without the gate's code).  The `clk` net is a port's net, so
`block/keep.tcl` leaves it to CTS.  The block still has no shift register
(no flip-flop cell is built): a row of the unmet list
(`test_block_holds_a_register`).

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
| `block-sta-read` | OpenSTA reads each corner's Liberty; the library name is the corner's; every logic and sequential cell (the Makefile's `LOGIC` and `SEQ`) is in each; any warning in the log fails |
| `block-flow` | every row's SITE and every cell's SITE is `vaskel_site` (OpenROAD places cells of one SITE on rows of another without a word); 9 rows; every spine cell used, no other cell; every chain stage there, of its kind (inverter, buffer or latch), each sharing a net with the next; the clock tree, followed from the `clk` port's net through buffers whose input is on a net of it (each cell's pin directions from the database, `mpin` facts): every latch's enable on a net of the tree and not on the port's net straight, no pin on the tree's nets but a tree buffer's input or a latch's enable, every tree buffer driving one of those, a tree where there are latches; besides the stages and the tree's buffers only port buffers: a `vaskel_buf_*` on one data port's net, at most one a port (none if `block port_buffers` is 0); the inverters', buffers' and latches' counts equal to the stages, port buffers and tree buffers; the summary gives the tree's buffers, levels and latch enables, and the most sinks on a net of it; in-row tap distance <= `well max_tap_distance`; every row filled; placement legal; no unrouted net; router DRC violations <= `limit drc_errors` (0), counted twice: in the router's report `5_route_drc.rpt`, read strictly (every line part of a three-line record: `violation type`, `srcs`, `bbox ... on Layer`; a cut or reworded report is a miss), and in the route step's log `5_2_route.log` (the last `detailed_route` there writes that report, and its last `Number of violations = N.` before `Complete detail routing.` is the router's own count); a missing log or count, or the two counts unequal, fails.  The router writes an empty report when it ends with none, so an empty report counts as 0 only when the log says 0 |
| `block-drc` | Magic `drc(full)` on the flattened merged GDS, and the kit's KLayout deck (feol, beol, offgrid) on a copy with the pins also on drawing (datatype 20): zero errors in Magic's list and in Magic's own count of error areas (`drc list count total`, the list's witness; the two must agree on whether there are errors), and the deck's rule groups seen to run |
| `block-lvs` | Netgen with the kit's set-up: Magic's flattened extraction of the merged GDS against the routed netlist with power pins (`write_verilog -include_pwr_gnd`, escaped names renamed) and the cells' CDL; a unique match, no property error, no bad net or element, equal pins, and as many devices as the netlist's cells hold (parallel devices counted once, as Netgen merges them: the buffer's two-finger stage is one device of each type) |
| `block-sta` | at each corner: setup and hold slack >= 0 at every output; every pin's max slew (1.5 ns) and max capacitance (each output pin's Liberty `max_capacitance`: fewer checked pins than the routed netlist's cell outputs, `outputs.txt`, fails); OpenSTA's max fanout check (it sums the Liberty's `default_fanout_load`, one per input pin), and the load pins of each net <= `block max_fanout` (10); the latch paths (`<c>.latch.rpt`, the clock propagated): for every latch at every corner the worst path to its data pin, from its enable (the opening edge at its CLK), and the worst max and min path through its output, each found; where the data arrive after the opening edge, the path through the output has OpenSTA's `time given to startpoint` line, which with that path's opening edge gives the data's arrival at D (within the rounding of the three printed figures), and where they do not, no such line; the data's latest arrival at D no later than the earliest closing edge (half the period after the least falling-edge latency of `<c>.clock.rpt`, `report_clock_latency`: no setup time, the Liberty has none yet); both paths through the output with slack >= 0; the summary gives each corner's least setup and hold slack, its largest slew and capacitance fraction of their limits, its latch paths, how many borrow and the most time given, the least time between a latch's data and the closing edge, and the most load pins on a net |
| `block-sdc-check` | the constraints as OpenSTA holds them (`write_sdc`) against section 7 in `tech/vaskel.tcl`: clock, port delays, input transition, load, early/late derates of cells and of nets, max transition and fanout, the clock propagated (`set_propagated_clock` on `block clock` alone), nothing else; the ports of the routed netlist (`6_final.v`, its module header and declarations read by the gate): every input but the clock port with its input delay, every output with its output delay, no delay on a port the netlist lacks, and at every corner every output an endpoint of the setup and of the hold report and no other endpoint but a latch's data pin (where the Liberty gives it a check; an unconstrained port is no startpoint or endpoint, so no slack would show it); the clock port `block clock` is the clock's source and has no input delay; each corner's delays computed at its Liberty's V and T; each corner's wire capacitance equal (within `block wire_cap_rel`) to the SPEF extracted with its RC corner's rules, and to no other corner's (tt: nominal, ss: maximum) |
| `block-sim` | every chain's and every latch path's port-to-port delay (50 % to 50 %; a latch path with `clk` held high, its latch open: D to Q), rising and falling input, at every corner: OpenSTA (Magic's parasitics, derates 1) against ngspice on Magic's flattened extraction of the merged GDS, within `limit block_sim_rel` (5 %) of the simulation; a missing or garbled netlist, map, simulation result or STA report, a chain or edge missing from either side, an output edge that differs, a simulation ended before its stop time or not settled, an unannotated driver, a derate left in OpenSTA or an unparsed line fails.  Details below |

RC: `block/rcx.tcl` extracts one SPEF per corner with OpenRCX and the kit's
`rules.openrcx.sky130A.{nom,max}.calibre` (the machine notes: the
`*.spef_extractor` rules gave half the capacitance).


## The gate block-sim

What it compares: the simulation of the block's own extracted layout and
OpenSTA's delays of the same chains and latch paths, with the same
parasitics and derates of 1 (issue 6, item 3; issue 7, item 6; the
specification's section 4, item 4).  Run by `make block-sim`; the verdict
and the report are `block/blocksim.py gate`'s, under `build/block/sim/`.

**Which path through a latch, and why.**  The latch paths are compared D to
Q with the latch open: `clk` held high for the whole simulation, each latch
path driven at its input port like a chain, the delay from `in<i>` to
`out<i>` through the two inverters, the latch's D to Q and the two
inverters after it.  Why this one and not the clock port through the tree
to CLK, CLK to Q and the chain after it: (1) it is the path OpenSTA times
through every latch of this block: the data reach D while the latch is
open (above), so the path through the latch is D to Q after the data's
arrival (`time given to startpoint`), and CLK to Q bounds only the hold side;
(2) it costs nothing beside the chains: the same one run per corner, every
latch path switching with the chains, where the clock path needs the clock
edge and D set before it, in its own window, and a comparison through the
tree's buffers that OpenSTA reports as one `clock network delay` figure.
What is not compared: CLK to Q, and the clock tree's delay; the latch's
own CLK to Q arc is compared with its own simulation by the arc-check.

1. Extraction.  Magic's flattened extraction of `6_final.gds`
   (`flow/magic/extract.tcl`, `VASKEL_FLAT=1`): the capacitance netlist
   (`VASKEL_NETLISTS=sim`) and, in a run of its own, the resistance netlist
   (`rc`); `flow/rc_once.py write` makes the `rc1` netlist from the two
   (extresist's resistors, each capacitor once) and `flow/rc_once.py check`
   checks it.  The make variable `BLOCK_SIM_NETLIST` chooses the netlist
   simulated: `rc1` (the default, the gate's) or `sim` (for comparison).
2. Map.  Magic's hierarchical extraction of the same GDS
   (`block/sim_hier.tcl`) gives each instance's Magic id and transform (the
   top cell's `use` lines) and the nets it connects.  `blocksim.py map`
   maps every Magic instance to the routed netlist's instance of the same
   cell at the same placement and orientation (`6_final.def` COMPONENTS, the
   LEF's SIZE), every net to the DEF net that connects the same (instance,
   pin) pairs, and each net to its node in the flattened netlist (which
   names nodes by the same ids); any instance or net that does not map one
   to one fails.  The nodes inside one cell that the top level couples to
   (the buffer's middle node, the latch's labelled internal nets `X`,
   `clkb`, `db`, `y`: no pin of its LEF) are no net of the routed netlist
   and are left out.  A latch path is followed from its data pin D to its
   output Q as a chain is from A to Y or X.
3. SPEF.  Per net: the flattened capacitance netlist's capacitance on the
   net (every capacitor on it; a coupling counted on both of its nets, that
   is grounded) less the capacitance of the cell pins on it in the cells'
   own extracted netlists (`build/ext/<cell>.sim.spice`, which the Liberty
   was characterised on and whose pin capacitance the Liberty holds),
   lumped on the net's driver; the net's pins are joined by 1 milliohm
   resistors only so that OpenSTA takes them as annotated.  The SPEF is made
   from the capacitance netlist for either `BLOCK_SIM_NETLIST`, as `rc1`
   keeps each net's capacitance.  Why lumped: the wires' resistance is
   small against the cells' drive; in OpenRCX's nominal SPEF the largest
   net resistance on the longest chain is 30 ohm, and the sum over its 34
   nets of R times (wire plus pin capacitance) is 2.3 ps, 0.2 % of its
   delay at tt.  Why not Magic's hierarchical capacitances: the top level's
   capacitance plus the cells' own fell short of the flattened netlist's by
   0.14 to 0.35 fF per net (10 to 25 %), so OpenSTA would not see the
   capacitance the simulation sees.
4. Simulation.  `blocksim.py sim`, one ngspice run per corner (one
   thread, the kit's spinit, `char/common.py`'s runner; `.option gmin` =
   `char gmin` and `block sim_options`, `tran` step and maximum step `char
   max_step`): the corner's process, temperature and supply (VPWR at its
   vdd, VGND at 0), every chain's input port driven with the same two
   edges at the same times, `clk` held at the supply (every latch open),
   every output loaded with the
   SDC's `block output_load`; a rising edge at `block sim_first_edge` and a
   falling edge `block sim_window` later.  All chains switch together.
   Against one chain at a time, in a run each (the gate's runs of `make
   prereqs` on commit `47b9379`, rc1 netlist, driver's edge, set beside the
   grouped runs of the code committed in `8c7c33c` on the same build, by
   hand), no delay moved by more than 0.11 % (chain 1 at ss, 1199.6 against
   1200.8 ps), against the limit's 5 %; the two runs took 66 and 77 s, the
   ten about 50 s each.  The input edge (`source_pwl`) is the driver's
   recorded waveform of the corner (`char/drive.py`, the record the Liberty
   was characterised with), scaled to the SDC's `block input_transition`
   as its 20-80 % time, so the port sees the shape the tables' input
   transition stands for.
   The port's edge reaches only the port buffer (or chain 4's first stage);
   every later stage is driven by a real cell.  Measured: the delay from in<i> to out<i> at 50 % of
   the supply, named by the input's edge and the output's, and the 20-80 %
   time at every net of the chain; every net must be within `char
   settle_frac` of a rail at the end of each window.
5. OpenSTA (`block/sim_sta.tcl`): both corners' Liberty, `6_final.v`, the
   SPEF for every corner (Magic's extraction has one set of parasitics), the
   block's SDC with `unset_timing_derate` and `set_propagated_clock` after
   it; for every chain and input edge the worst path from in<i> to out<i>
   with slew, capacitance and input pins (`report_checks -format full
   -fields {slew cap input_pins}`); the port-to-port delay is the arrival at
   out<i> less that at in<i>.  OpenSTA ends a path at a latch and starts one
   there, so a latch path is two: from in<i> to the latch's D (unconstrained,
   as the Liberty has no check at D yet), and through the latch's Q (of the
   edge that reached D: the arc is positive unate; `-fall_through` on D
   itself gave the rising edge's path) to out<i>.  The gate joins them only
   where the second starts with the first's arrival at D, of the same edge,
   on its `time given to startpoint` line: the data pass an open latch.
6. Verdict: each chain at each corner and edge, difference = (STA - sim) /
   sim; a |difference| past `limit block_sim_rel` fails.  One line per
   chain, corner and edge, then `block-sim: PASS|FAIL worst ...` naming the
   largest |difference|.  `build/block/sim/report.txt` starts with the same
   verdict line (the unmet list's row reads it), then the command and
   commit, the lines per case and the 20-80 % times of OpenSTA and of the
   simulation at every net of the longest chain, at each corner and edge.

Figures.  The gate's own figures, with the commit they ran on, are in
`reports/signoff.md` (its summary line) and in section 2 of
`char/drive_report.txt` (every case, with the command `make
char-drive-compare` and its commit): with the Liberty characterised on the
cells' rc1 netlists with the driver's waveform, OpenSTA lies 0.36 to
2.48 % above the simulation over the chains and latch paths (worst chain 3
tt rise, 1465.2 against 1429.8 ps), every case within the limit; with a
Liberty of the same cells characterised with linear ramps, 0.64 to 7.03 %
below it, 12 cases past the limit (the report of commit d7b8abd).

Before the characterisation was changed, the gate failed.  Run by `rm -rf
build/block/sim && taskset -c 0,1 make -s -j2 BLOCK_SIM_NETLIST=sim
block-sim` on commit `ae415be` (the capacitance-only netlist simulated, the
Liberty of that tree, characterised on the cells' capacitance-only netlists
with ramps; ten runs, one per chain and corner, 144 s in all), OpenSTA was
faster than the simulation in every case, by 0.5 to 4.2 % at tt and 1.1 to
6.4 % at ss, 7 cases past the limit (worst chain 2 ss rise, -6.41 %).  On
the rc1 netlist, by hand before `flow/rc_once.py` was in this tree (the
writer of branch `h-rc1` at commit `da6b63b`, `block/blocksim.py` of commit
`5564e5e`), OpenSTA was faster by 8.3 to 13.5 % with that Liberty, and by
0.6 to 6.0 % with a Liberty characterised on the cells' rc1 netlists with
ramps (7 cases past the limit, all at ss); its falling 20-80 % times along
chain 3 were 5 to 13 % below the simulation's, its rising ones within 3 %.
With OpenRCX's SPEF in place of Magic's (the same runs of
`block/sim_sta.tcl`, `VASKEL_SPEF` set to `build/block/sta/tt.spef` or
`ss.spef`, on `ae415be`), OpenSTA's delays were 0.4 to 3.0 % lower still
(its nets hold 27.7 or 29.9 fF in all, Magic's 35.0 fF).

## Figures of one run

The block with its latches, run by `make -k -j3 prereqs` on commit
`f177cc7` (no uncommitted changes; the latch's layout of branch `h-lay` and
its Liberty of branch `h-char` merged), then each gate's target (`make -s
block-sta-read` and so on); 8-core machine shared with other runs, flow on
2 cores (33 s, `build/block/flow/wall.txt`):

```
block-sta-read: PASS 3 cells in each of tt vaskel_tt_025C_1v80, ss vaskel_ss_100C_1v60
block-flow: PASS 9 rows of vaskel_site; cells vaskel_inv_x1 96 vaskel_buf_x2 36 vaskel_latch_x1 4 vaskel_tap 22 vaskel_fill1 762 (96 inverter, 16 buffer and 4 latch stages, 17 port buffers); clock tree 3 buffers in 2 levels to 4 latch enables, at most 2 sinks on a net of it; largest in-row tap distance 28.800 um (limit 28.8); router DRC 0, its log 0 (limit 0)
block-drc: PASS Magic drc(full) 0 errors, Magic's count 0; KLayout 0 errors over 236 rules (limit 0)
block-lvs: PASS vaskel_chains / vaskel_chains: 392 devices, 208 nets, 21 pins
block-sta: PASS tt setup +4.4539 hold +2.5227 ns, slew and capacitance at most 7% and 10% of their limits, 4 latch paths, 4 borrowing (most 1.9808 ns), data at least 3.0276 ns before the closing edge; ss setup +3.8016 hold +2.7555 ns, slew and capacitance at most 7% and 10% of their limits, 4 latch paths, 4 borrowing (most 1.9626 ns), data at least 3.0419 ns before the closing edge; most load pins on a net 2 (limit 10)
block-sdc-check: PASS clock clk 10.0 ns, io 2.0 ns on 9 inputs and 9 outputs of the routed netlist (the clock port clk aside), outputs against the endpoints of tt, ss; derates 0.95/1.05; tt: 1.8 V 25 C, nominal RC 0.05626 pF; ss: 1.6 V 100 C, maximum RC 0.06108 pF
block-sim: PASS worst chain 3 tt rise->rise +2.48% (STA 1465.2 ps, sim 1429.8 ps; limit 5%); 36 cases, netlist rc1
```

The clock tree: CTS found `clk` with 4 sinks (CTS-0010) and created 3
buffers (CTS-0018): `clkbuf_0_clk` on `clk`, and `clkbuf_1_0__f_clk` and
`clkbuf_1_1__f_clk` on its output, each driving two latches' CLK; its
latency at the latches 0.22 to 0.25 ns (rising) at tt.  Block-sim's latch
paths (chains 5 to 8, D to Q with the latch open): OpenSTA 0.36 to 1.69 %
above the simulation at tt, 0.44 to 1.84 % at ss (worst chain 7 ss fall,
794.8 against 780.4 ps).

block-sim's cost: its two ngspice runs (one per corner, in parallel, `rm
-rf build/block/sim/rc1 && taskset -c 0,1 make -s -j2 block-sim`, twice
each, alternating, on the same loaded machine) took 43 and 57 s on commit
`618d3fd` (no latches; runs of 42.5 and 38.5 s, 54.0 and 55.6 s), and 87
and 74 s with the 4 latch paths (runs of 81.3 and 85.8 s, 69.9 and 73.4 s):
the flattened rc1 netlist grew from 310 devices, 9218 resistors and 4038
capacitors to 464, 10431 and 5391 (the 4 latches, their 16 inverters, 8
more port buffers and the tree's 3 buffers).  The whole gate from a removed
`build/block/sim` (both extractions, the map, the runs, OpenSTA) took 2 min
2 s with the latch paths.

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
counts that disagree) and for each way the latches and the clock tree can
(a latch clocked from the port straight or from a chain's net, no tree at
all, another load on a net of the tree, a latch of another cell, a latch
count that disagrees, a buffer on the clock port that leads to no latch, the
most sinks on a net of the tree in both orders); reads the tree from the
real run's facts without the gate's code, each latch's CLK back through the
library's buffers to the port (`test_flow_clock_tree_reaches_every_latch`,
which also finds the buffers in `6_final.v` and CTS's own count in its
log); edits the latch report for each way the latch paths can go wrong (a
path missing or not found at one corner, a borrowing path without its
line, a time given one and two printed units off, a borrowing line where
the data arrive before the opening edge, data at and one unit past the
closing edge, a path through the output one unit below zero slack, the most
time given and the least time to the closing edge in both orders, the
latch and clock reports removed or garbled), and reads the real report
without the gate's code: every latch's four paths, and OpenSTA's borrowing
line exactly where the data arrive after the opening edge
(`test_sta_latch_report_has_every_latch_path_and_its_borrowing`); sdc-check
without the propagated clock, with a latch's data pin as an endpoint (it
passes) and with a pin inside a chain as one; reads the real run's logs for the flow's own
`repair_design`, `buffer_ports` and `clock_tree_synthesis` with
`vaskel_buf_x2`, and no hook that redefines a flow command
(`test_flow_runs_its_own_resize_and_cts`); compares `tech/vaskel.tcl` with
the values of the specification's section 7, read from the specification
itself (`test_numbers_carry_the_specifications_section_7`; the tests after it
show the comparison failing on a value changed on either side); and runs
`block/platform.tcl` on a copy whose numbers give the flow another supply.

`tests/test_block_faults.py` runs the tools on damaged copies: the patches
`tests/cases/70`-`77` (period 0.01 ns past, corner-RC pairs swapped, tap
distance one site past, net derate dropped, the last output's and the last
input's delay left out of the SDC, the inputs' delay 3.5 ns past so that
the data reach every latch after it closes (block-sta), the clock left
ideal in sign-off STA (sdc-check)), and edited copies of the GDS (taps
removed, a met1 sliver), the routed netlist (two inputs swapped: Netgen must
run to its own final result, and the gate must quote it), and the Liberty
(one corner 8 times slower, no `max_capacitance`, a cell missing, a file cut
in half, a file removed).

`tests/test_block_sim.py` runs block-sim's verdict code on copies of what
one real run of `make block-sim-prereqs` wrote (the netlist, the map, the
simulation results, OpenSTA's reports): the netlist removed, cut short or
with a garbled capacitance; a chain's edge removed from a simulation result,
a result file removed, a run ended before its stop time, an output edge
swapped, an unparsed line in a result and in an STA report; a path removed
from an STA report; an unannotated driver; a latch path's two paths not
joined (the time given moved with the data pin's row, the borrowing line
gone, the second path gone, the other edge at D).  For the cases that need the rest
to pass, every simulated delay is set to OpenSTA's, and then one chain at one
corner is put just past the limit (0.001 % past it) with OpenSTA faster and
with OpenSTA slower, at each corner, for an inverter chain and for a latch
path (and just inside, which passes); two
unequal differences of opposite sign, in both orders, must give the larger
as the worst.  It also runs the map on copies of `6_final.def` with one
inverter moved by a site, turned, or one net rewired (each must fail the one
to one map), reads chain 0's and the last latch path's delays and their
outputs' 20-80 % times again from ngspice's raw files with numpy (no code of
`block/blocksim.py`), checks that the deck holds `clk` at the corner's
supply, checks the real report's latch path (two paths, the second starting
at the first's arrival at D), and runs `make block-sim` once on the real
results for its verdict line and its case lines (two per path and corner).  A passing report from an earlier run does not outlive a failed
one: every step the verdict reads removes `build/block/sim/report.txt`
first, and the gate removes it before it writes its own.

A test of a damaged input passes only on the named gate's own
`block-<gate>: FAIL` line together with one of that gate's own lines giving
the named reason (`fails` in `tests/test_block_gates.py`); a crash, a make
error elsewhere or a tool that never ran leaves no such line and fails it.
