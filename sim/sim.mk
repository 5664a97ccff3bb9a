#------------------------------------------------------------------------------
# sim/sim.mk -- make targets of the Verilog models and of the simulation gate.
#
#   make verilog          $(B)/verilog/<cell>.v and $(B)/lib/vaskel.v, from each
#                         cell's schematic ports and the typical Liberty
#   make verilog-update   copy them to cells/<cell>/<cell>.v and lib/vaskel.v
#   make verilog-check    gate: committed = regenerated, specify = Liberty,
#                         iverilog in all four switch combinations
#   make sim-check        gate: extracted netlist (char extraction) against the
#                         Verilog model at every corner; DC test of tap and fill;
#                         the extraction's status files (a failed extraction is
#                         a line of this gate, not a make error before it)
#
# What it is: a fragment that the Makefile includes; it uses B, TOP, PYTHON,
# CELLS.  What it is not: the rules of the Liberty (char/) or the extraction
# (the Makefile); it only names their files as prerequisites.
# Each gate's report is $(B)/reports/<gate>.txt, its last line the summary.
#------------------------------------------------------------------------------
# the committed Liberty: the committed Verilog is made from it, and lib-check
# holds it within the specification's tolerance of the regenerated one
VERILOG_TT   := lib/$(shell tclsh flow/numbers_get.tcl corner tt lib).lib
VERILOG_OUT  := $(CELLS:%=$(B)/verilog/%.v) $(B)/lib/vaskel.v
VERILOG_CDL  := $(foreach c,$(CELLS),cells/$c/$c.cdl)

.PHONY: verilog verilog-update verilog-check sim-check

$(VERILOG_OUT) &: $(VERILOG_TT) $(VERILOG_CDL) flow/verilog.py tech/vaskel.tcl
	$(PYTHON) flow/verilog.py gen --liberty $(VERILOG_TT) --cells-dir cells \
	    --out $(B)/verilog --merged $(B)/lib/vaskel.v $(CELLS)

verilog: $(VERILOG_OUT)

verilog-update: $(VERILOG_OUT)
	@for c in $(CELLS); do cp $(B)/verilog/$$c.v cells/$$c/$$c.v; done
	@mkdir -p lib && cp $(B)/lib/vaskel.v lib/vaskel.v
	@echo "verilog-update: copied $(words $(CELLS)) cell models and lib/vaskel.v"

# the committed models are prerequisites too (through $(wildcard), as in the
# Makefile's check-mag), so that make's graph names every file the gate reads
verilog-check: $(VERILOG_OUT) $(wildcard $(foreach c,$(CELLS),cells/$c/$c.v) lib/vaskel.v)
	@mkdir -p $(B)/reports
	@set -o pipefail; $(PYTHON) flow/verilog.py check --liberty $(VERILOG_TT) --cells-dir cells \
	    --regen $(B)/verilog --regen-merged $(B)/lib/vaskel.v --merged lib/vaskel.v \
	    --work $(B)/verilog $(CELLS) | tee $(B)/reports/verilog-check.txt

# The gate reads the extraction's status file of each cell (the Makefile, step
# 3), so that it runs even when an extraction failed and names that failure in
# its own verdict, and then the netlist that `char extraction` names.  The
# tree files its recipe reads are prerequisites (the committed ones through
# $(wildcard): a missing one is the gate's own FAIL line, not make's error),
# so that make's dependency graph tells which changes it must see.
SIM_INPUTS  := $(CELLS:%=$(B)/ext/%.sim.status) $(CELLS:%=$(B)/ext/%.rc.status) $(CELLS:%=$(B)/ext/%.rc1.status) sim/simcheck.py flow/verilog.py flow/vnumbers.py tech/vaskel.tcl \
               $(wildcard $(foreach c,$(CELLS),cells/$c/$c.cdl cells/$c/$c.v sim/vectors/$c.vec))
sim-check: $(SIM_INPUTS)
	@mkdir -p $(B)/reports
	@set -o pipefail; $(PYTHON) sim/simcheck.py run --ext-dir $(B)/ext --ext-status --cells-dir cells \
	    --verilog-dir cells --out $(B)/sim --jobs 2 $(CELLS) | tee $(B)/reports/sim-check.txt
