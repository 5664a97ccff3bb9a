# Vaskel

A SkyWater SKY130 (`sky130A`) standard-cell library of sequential and PUF
cells on 3.33 um rows.  Every cell is drawn by a Magic Tcl script that writes
its `.mag`; every other view is made from that `.mag`.  What the library is to
be is in the specification (`../shared/specification.md`, beside this
repository); what is not built or not met yet is on the unmet list that
`make unmet` prints and CI prints on every run.

## The two commands

On a fresh machine of this project's kind (Debian with the EDA tools, the
`sky130A` kit under `$PDK_ROOT` and OpenROAD-flow-scripts under `$FLOW_HOME`):

```
bash tools/setup.sh && make          # builds the library
bash tools/setup.sh && make test     # runs every gate and test; ends "N passed, N failed"
```

`tools/setup.sh` installs what is missing of the Debian packages (`patch`,
`tcl`, `make`, `git`) and the Python packages of `requirements.txt` (pytest,
pytest-xdist, klayout), and stops with a name if an EDA tool or the kit is
missing.  `.ci/run` runs the second command.

## What is built now

Cells `vaskel_inv_x1`, `vaskel_buf_x2`, `vaskel_tap`, `vaskel_fill1` (the
spine of the first release; the buffer because the flow's resize step and CTS
need one) and the first sequential cell, `vaskel_latch_x1` (the static
transmission-gate latch with a clocked feedback inverter, transparent while
CLK is high; 11 sites); Liberty at tt (25 C, 1.80 V) and ss (100 C, 1.60 V).
The latch has no setup, hold or minimum pulse width arcs yet (a row of the
unmet list).  Everything else of the specification is a row of the unmet
list.

## Layout of the repository

```
tech/vaskel.tcl       the one file of numbers: template, corners, characterisation
                      set-up, limits, block values (Tcl dict; flow/vnumbers.py reads it
                      for Python)
cells/<cell>/         <cell>.tcl (draws) <cell>.mag (written by it) <cell>.cdl (schematic,
                      written from the circuit) <cell>.lef <cell>.v datasheet.md
flow/magic/           Magic scripts: shared drawing procs, views, extraction, arrays, DRC
flow/gates.py         verdicts of the cell gates, read from the tools' reports
flow/rc_once.py       the rc1 netlist: extresist's resistors, each capacitor once;
                      flow/rc1_check.py checks it per net and pair (gate rc1-check)
flow/klayout/         the kit-equality XOR
char/                 ngspice characterisation and the Liberty writer
sim/                  the extracted-netlist simulation against the Verilog models
block/                the routed block: design, SDC writer, platform writer, its gates
lib/                  merged deliverables: vaskel.lef, vaskel_tt_025C_1v80.lib,
                      vaskel_ss_100C_1v60.lib, vaskel.v
tests/                pytest files; tests/cases/ holds inputs the project writes
                      (damaged copies as patches), tests/fixtures/ files taken from elsewhere
build/                everything generated (GDS, extraction, reports); never committed
```

`make update` copies the regenerated views that are committed (`.mag`, LEF,
Liberty, Verilog, datasheets) into the tree.  CI regenerates each and compares
it with the committed one.

## Make targets

| target | what it does |
|---|---|
| `make` | the library: `.mag`, GDS, LEF, extracted netlists, Liberty, Verilog, merged views in `build/lib` |
| `make test` | builds what the gates read, then runs `tests/run.py`: every gate and every test of the tests, the unmet list, and the closing count |
| `make unmet` | the unmet list; under `tests/run.py` it also reads that run's test results (a planted fault's row clears only when its tests, marked `@pytest.mark.fault`, passed in the same run) and CI's wall time and cores |
| `make signoff` | `reports/signoff.md`: every gate run on a committed tree, its summary line and the commit; `make signoff-ci CI_LOG=F CI_COMMIT=C` adds the CI section from a `.ci/run` output; `make signoff-check` fails when a file a gate reads changed since either commit (a test runs it) |
| `make update` | copy regenerated committed views into the tree |
| `make print-gates` | the gate targets; each is run as a test |
| `check-mag`, `check-lef`, `check-template`, `drc-magic`, `drc-klayout`, `lvs`, `xor` | the cell gates |
| `rc1-check` | each logic cell's rc1 netlist (the one characterised) against its capacitance-only netlist, per net and per net pair |
| `lib-check`, `arc-check` (char/char.mk); `verilog-check`, `sim-check` (sim/sim.mk); `check-datasheet` | the views' gates |
| `write-margin` (sim/write_margin.mk) | the latch's write fight on its extracted netlist at every corner: the input path against the feedback with the feedback's clocked devices held on, each direction at least `limit write_margin` of VDD past the forward inverter's threshold; `make write-margin-update` copies its report to `reports/write-margin.txt` (clean tree only) |
| `fo4`, `compare` (flow/compare.mk) | the fan-out-of-4 delay of `vaskel_inv_x1` on its extracted netlist; the comparison with the kit's nearest cells in `sky130_fd_sc_hd` and `sky130_fd_sc_hs` (area, delay, energy; the latch's D->Q in FO4); `make compare-update` writes `reports/compare.md` (clean tree only) |
| `block-sta-read`, `block-flow`, `block-drc`, `block-lvs`, `block-sta`, `block-sdc-check`, `block-sim` (block/block.mk) | the routed block's gates; `block-sim` sets OpenSTA's port-to-port delay of every chain beside ngspice on the block's own extracted layout (rc1, flattened) at tt and ss |

What each gate ran and its figure, with the commit it ran on: `reports/signoff.md`.

## Notes

- The routed block (`block/`, see `block/README.md`) has chains of
  `vaskel_inv_x1` and `vaskel_buf_x2` and a bank of `vaskel_latch_x1` on
  `clk` between inverter chains, to whose CLK pins CTS builds a tree of
  `vaskel_buf_x2`.  No flop is built yet, so the specification's shift
  registers are missing (a row of the unmet list).  With no diode cell, the
  flow's antenna repair can only warn; it found no violation.
- The characterised netlist is rc1 (`char extraction` in `tech/vaskel.tcl`,
  reasons in `char/extraction.md`): extresist's resistors with each
  capacitor of Magic's capacitance-only netlist once, written by
  `flow/rc_once.py`, each net's and net pair's capacitance held to the
  capacitance-only netlist's by the gate `rc1-check`.  extresist's own
  netlist counts every coupling capacitor a second time; the one without
  resistors puts delays and transitions 1.5 to 12.6 % (mean 5.5 %) on the
  fast side of rc1 on vaskel_inv_x1 (figures of `char/extraction_report.txt`,
  written by `make char-extraction-update` on commit da6b63b, a clean tree).

- The package names the specification gives are served as named; no
  substitute was needed.
- Every table of the Liberty is for inputs of the shape a real driver
  makes, not ramps: the characterisation and the arc-check's benches drive
  each input with the waveform recorded at a stage of a chain of
  `vaskel_inv_x1` (`char/drive.py`, `char drive_method` in
  `tech/vaskel.tcl`), scaled to the index's 20-80 % time.
  `make char-drive-compare` sets it beside the old ramp on `vaskel_inv_x1`
  (`char/drive_report.txt`, with its command and commit): table points of
  the inverter characterised both ways, and the routed block's chain delays
  in OpenSTA with a Liberty made each way against the block's simulation.
- Magic, KLayout and Netgen exit 0 after a finding; every gate reads and
  counts their reports and fails on a missing or unparsed one.
