#------------------------------------------------------------------------------
# sim/write_margin.mk -- the gate `write-margin` (sim/write_margin.py).
#
#   make write-margin   gate: at every corner of the numbers, each latch of
#                       char/cells.json written high and low on a copy of its
#                       extracted netlist (char extraction) with the clocked
#                       feedback held on; X must end at least `limit
#                       write_margin` of VDD past the forward inverter's
#                       threshold.  Report $(B)/reports/write-margin.txt.
#
# What it is: a fragment that the Makefile includes; it uses B, PYTHON.  As
# sim-check, the gate reads the extraction's status files (the Makefile, step
# 3), so that a failed extraction is a line of its own verdict, not a make
# error before it.  What it is not: the extraction's rules.
#------------------------------------------------------------------------------
WM_CELLS    := $(shell $(PYTHON) -c 'import json; d=json.load(open("char/cells.json")); \
                 print(" ".join(k for k, v in d.items() if not k.startswith("_") and v.get("kind") == "latch"))')
WM_INPUTS   := $(foreach k,sim rc rc1,$(WM_CELLS:%=$(B)/ext/%.$(k).status)) sim/write_margin.py char/common.py \
               char/cells.json flow/vnumbers.py tech/vaskel.tcl

.PHONY: write-margin
GATES       += write-margin
PREREQS     += $(foreach k,sim rc rc1,$(WM_CELLS:%=$(B)/ext/%.$(k).status))

write-margin: $(WM_INPUTS)
	@mkdir -p $(B)/reports
	@set -o pipefail; $(PYTHON) sim/write_margin.py run --ext-dir $(B)/ext --out $(B)/wm $(WM_CELLS) \
	    | tee $(B)/reports/write-margin.txt

# the report kept in the tree, for the latch's datasheet (flow/datasheet.py):
# run it on a clean commit, as the report names the commit it ran on; copied
# whatever the verdict, which the report states
.PHONY: write-margin-update
write-margin-update:
	@git diff --quiet HEAD || { echo "write-margin-update: the tree differs from its commit; commit first"; exit 1; }
	-@$(MAKE) -s --no-print-directory write-margin > /dev/null 2>&1
	@grep -q '^write-margin: ' $(B)/reports/write-margin.txt && cp $(B)/reports/write-margin.txt reports/write-margin.txt
	@tail -n1 reports/write-margin.txt
