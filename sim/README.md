# sim/ -- the Verilog models' gates: `verilog-check` and `sim-check`

What this folder is: the simulation gate of the specification's section 4, item 3
(ngspice on the Magic-extracted netlist with parasitics matches the Verilog model
at the typical and the slow corner; cells with no logic get a stated DC test), its
vectors, and the make fragment `sim/sim.mk` that also runs the Verilog generator
and its gate (`flow/verilog.py`). What it is not: the characteriser (char/) or a
timing check of the extracted netlists.

Every number named here is a key of the numbers file (tech/vaskel.tcl); this page
names keys, never values.

## Targets

| target | what it does |
|---|---|
| `make verilog` | `$(B)/verilog/<cell>.v` and `$(B)/lib/vaskel.v`, from each cell's CDL ports and the committed typical Liberty `lib/<corner tt lib>.lib` (lib-check holds it to the regenerated one) |
| `make verilog-update` | copies them to `cells/<cell>/<cell>.v` and `lib/vaskel.v` (run after the Liberty changes) |
| `make verilog-check` | gate; report `$(B)/reports/verilog-check.txt` |
| `make sim-check` | gate; report `$(B)/reports/sim-check.txt`; run folders `$(B)/sim/<cell>/<corner>/` |

Until the Makefile includes the fragment: `make -f Makefile -f sim/sim.mk <target>`.
Tests: `tests/test_verilog_check.py`, `tests/test_sim_check.py`.

## The Verilog models

One file per cell, in the form the kit's own models take: `USE_POWER_PINS` gives
the module its power ports (VPWR, VGND, VPB, VNB, those the cell has, in that order);
without it the module declares them as supplies. `FUNCTIONAL` leaves out the specify
block. The function is written as Verilog primitives in `MODELS` of
`flow/verilog.py`, from the specification's cell list, not from the layout or the
Liberty. Instances are numbered per primitive, as in the kit's models: the
inverter is `not0` (the function) and `buf0` (the output), the buffer `buf0` and
`buf1`. Each Liberty timing arc of a cell becomes one specify path whose rise and
fall delays are the Liberty's `cell_rise` and `cell_fall` at the datasheets' stated
point (`char point_slew`, `char point_load`), which must be index points of the
table: the value is copied, never interpolated. The timing sense gives the path's
polarity (`-=>`, `+=>`, `=>`). Tap and fill have no contents.

The power ports carry no logic: the models do not turn an output to X on a bad
supply.

A latch (`vaskel_latch_x1`; `MODELS` gives it as `("latch", [enable, data])`) is
behavioural code, our own, since Yosys reads no user-defined primitive: a reg
`IQ`, the state, takes D while CLK is 1 and holds while CLK is 0 (with CLK
neither 0 nor 1 it is kept only where D equals it), and `buf0` drives Q from it.
A reg `notifier` is declared for the timing checks of the next issue (`$setuphold`,
`$width`, which nothing writes yet): any change of it makes `IQ` unknown, as the
kit's latch primitives do, until the latch opens or D changes while it is open.
The Liberty's `rising_edge` arc from CLK becomes the edge-sensitive path
`(posedge CLK => (Q +: D))` (`+:` where Q's function is the latch group's state,
`-:` where it is its complement; `falling_edge` gives `negedge`), the
`combinational` arc from D the path `(D +=> Q)`, each with the rise and fall of its
Liberty tables at the stated point.

Not written yet, and an error rather than a skip when met: Liberty arcs with a
`when` condition, a `timing_type` other than `combinational`, `rising_edge` and
`falling_edge` (the setup, hold and pulse-width checks of the next issue), and
flip-flop, bank or state-table groups.

## verilog-check

1. Each committed `cells/<cell>/<cell>.v` and `lib/vaskel.v` equals the regenerated
   one, byte for byte (the generator writes no time stamps).
2. Every line of the committed files is one of the forms the generator writes; any
   other line fails the gate.
3. Every specify path equals its Liberty arc (sense, rise, fall, compared as numbers)
   and every Liberty arc has its path, in each cell file and in the merged file.
4. The Liberty `function` of each output equals the committed model's primitives on
   every input combination.  For a latch, the committed model is simulated in
   iverilog, in all four switch combinations, over a walk that makes every single
   input change from every state the Liberty's latch group reaches from its first
   enabling input vector, then a change of the notifier with the latch closed and
   with it open, then the walk again from the unknown state; each sample (taken
   9 ns after each change, every specify delay being shorter) must be the output
   that the Liberty's `latch` group (`enable`, `data_in`) and Q's `function` give,
   `x` where the state is unknown.  A model without a `notifier` reg fails on its
   own line.
5. Each file compiles with iverilog (`-gspecify`) in all four switch combinations,
   and Yosys reads the merged file with `-DFUNCTIONAL` and with `-specify` (with and
   without `USE_POWER_PINS`); without either, Yosys rejects any specify path, the
   kit's own models too.
6. The timing model, simulated in iverilog with and without `USE_POWER_PINS`, moves
   each output after its specify delay (to the 1 ps precision of the time scale), in
   the direction the sense gives.  For a latch, each path is driven by a change of
   its own input that moves Q both ways on the Liberty's latch group (D while CLK is
   1; the rising edge of CLK with D set before it).

The Liberty is read by a strict reader: a token out of place anywhere in the file
fails the gate with its line number.

## sim-check

For each cell with signal ports (the Makefile's LOGIC and SEQ),
`sim/vectors/<cell>.vec` states the vectors and sample times (its header says how).
A row changes one input at most, and the gate fails on a row that changes two: the
order of the rows is the order of the input changes, so that a latch's D and CLK
never change in one step, a race whose outcome neither simulation states. The
latch's vectors (`vaskel_latch_x1.vec`) open it for the operating point, toggle D
both ways while it is open, let D settle, close it, and toggle D both ways while it
holds 1 and while it holds 0, each change 2 ns from the next, and reopen it on a D
that differs from Q. The same vectors go into

- the committed Verilog model, run with Icarus and `-DFUNCTIONAL`; the inputs switch
  at the 50 % point of their ramp;
- the extracted netlist named by `char extraction` (`cap`: `<cell>.sim.spice`, `rc`:
  `<cell>.rc.spice`, `rc1`: `<cell>.rc1.spice`), at every corner of `corners`, one ngspice session per cell and
  corner in its own folder with one thread (`.spiceinit`), the kit's combined model
  library (`char models`) at the corner's section, the corner's temperature and VDD,
  `char gmin` and `char max_step`. Each input ramps 0-100 % over `char point_slew`
  taken as its `char slew_lower`-`char slew_upper` time; each output carries
  `char point_load`. Ports are connected by the names of the extracted `.subckt`
  line; VPWR and VPB at VDD, VGND and VNB at 0.

At every sample time, where the model gives 1 the analogue output must lie above
`sim high` x VDD, where it gives 0 below `sim low` x VDD; an X or Z from the model
fails. The output lists every vector and every sample with its voltage, and the
summary line gives the least high and the greatest low sample as fractions of VDD.

Damaged copies that sim-check must fail: `tests/cases/20_inv_polycont_removed.patch`
(the inverter's gate loses its input), `tests/cases/61_buf_n1_polycont_removed.patch`
(the buffer's second stage loses its gate contact, so X no longer follows A) and
`tests/cases/22_latch_d_clk_labels_swapped.patch` (the D and CLK labels of the
latch's layout exchanged: the ports keep their names, the clock is on the port named
D, and the latch's samples fail at each corner).

The netlists come from the Makefile's extraction (step 3): one Magic run per
netlist (LVS, capacitance, resistance), each writing a status file
`$(B)/ext/<cell>.<sim|rc>.status` that says `ok` or `FAIL` with Magic's exit
code, and the rc1 netlist written from the other two by `flow/rc_once.py`,
with its own status file `$(B)/ext/<cell>.rc1.status` (a `FAIL` naming the
failed extraction or the writer's line).  The rules do not stop make, so the
gate always runs and names a failed extraction in its own `problem:` line.
A failed resistance extraction (damaged copy
`tests/cases/21_inv_y_label_on_vgnd.patch`, on which Magic's extresist
crashes) fails the gate; the cell is still simulated when the netlist that
`char extraction` names was written (with `cap`; with `rc1` it was not, and
the gate names that too).  A failed capacitance extraction is named, the
other cells are judged, and characterisation, which needs the netlist, stops
at it with the status line (`tests/cases/62_extract_inv_sim_fails.patch`).

The gate fails, and never skips, on: a missing or failed extraction status,
a missing or garbled netlist, schematic,
Verilog model, vector file or sample file; extracted ports that are not the
schematic's; an ngspice that exits non-zero, prints an `Error` line, runs past
`sim guard_s` (a safety net only), or does not reach the end of its deck; a
missing sample at any corner.

### The DC test of cells without logic (tap, fillers)

A cell with no signal ports gets, at every corner:

1. its extracted ports must be its schematic's. For `vaskel_tap` these are VGND and
   VPWR only: the nwell is tied to VPWR and the substrate to VGND, so the extraction
   merges VPB into VPWR and VNB into VGND and has no separate bias ports. For a
   filler all four ports are separate nets;
2. its extracted netlist must hold no device (no X, M, D or Q element), only
   parasitic capacitors (and resistors of the `rc` extraction);
3. an operating point with VPWR (and VPB) at VDD and VGND (and VNB) at 0, each port
   on its own source: no port may carry more than `sim dc_current_max`.

What this can honestly show: that the layout, as extracted, has no device and no
conducting path between any two supply ports, so the cell adds no static current
to a row; a short between supplies shows as merged ports (damaged copy
`tests/cases/60_tap_rails_shorted.patch`, failed by point 1).

What the DC current of point 3 adds, plainly: once points 1 and 2 pass, the
capacitance netlist holds only capacitors, which carry no DC current, so on any
netlist that Magic writes for these cells the current is exactly 0 and point 3
cannot fail there.  It fails only on a conducting element in the netlist: a
stray device (point 2 fails it too; the cell is still simulated, so its leakage
shows as current) or a resistor between two ports (the `rc` netlist, or a
damaged one).  The tests show both: an off nfet across the supplies
(`test_device_in_a_cell_without_logic_fails`) and a resistor drawing just past
and just inside the limit at the corner of the highest VDD, where that corner
alone fails (`test_dc_current_of_a_leaky_tap_at_the_limit`).  The limit
`sim dc_current_max` lies below the leakage of one off minimum-size nfet
(W 0.42, L 0.15, the kit's least) at every corner; the test
`test_dc_limit_lies_below_one_off_device` simulates that device and checks it.

What it cannot show: the leakage of the well-to-substrate junctions, latch-up
protection, or that the tap's ties are good contacts. Magic extracts no well
diodes, so the tap and the fillers draw exactly zero in this test; the tie shows
only as the merged ports of point 1, and the tap spacing is DRC's to check.
