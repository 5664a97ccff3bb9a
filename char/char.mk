#------------------------------------------------------------------------------
# char/char.mk -- characterisation: Liberty at every corner, and its two gates.
# Included from the Makefile after its GATES line, which gives B, BA, TOP,
# PYTHON, CELLS, CORNERS, PDK_ROOT and PDK.  Numbers are in tech/vaskel.tcl.
#
#   make char          $(B)/char/<corner>/<cell>.json (measured figures, one
#                      ngspice session per logic or latch cell and corner) and
#                      $(B)/lib/<corner's lib>.lib for every corner; stops at a
#                      failed extraction with the extraction's status line
#   make char-update   copy the regenerated Liberty files into lib/, for a commit
#                      (stops as `make char` does)
#   make lib-check     gate: each committed Liberty figure (lib/) within
#                      limit lib_rel or, for times, limit lib_abs_ps of the
#                      regenerated one; no group or attribute missing or extra;
#                      every template's variables and indices and every
#                      table's own indices as the numbers say, in both files
#   make arc-check     gate: one bench result per corner of the numbers, each
#                      with every logic and latch cell; an independent bench
#                      (char/bench/<cell>.sp, .meas statements) at the
#                      datasheets' point, two points between grid points
#                      (tables interpolated) and the largest slew and load,
#                      within max(limit arc_rel * value, limit arc_abs_ps); for
#                      a latch both arcs so, and its latch group, each arc's
#                      timing_type and timing_sense against the bench's
#                      function, and its clock pin's energy (limit arc_energy_rel)
#   make char-extraction  the cap/rc/rc1 comparison behind `char extraction`;
#                      char-extraction-update keeps its report in the tree
#   make char-drive-compare  vaskel_inv_x1 characterised at tt and ss with the
#                      driver's waveform (as the Liberty is) and with a linear
#                      ramp (characterise.py --input ramp, used here only),
#                      side by side in char/drive_report.txt
# Every characterisation and bench drives its inputs with the waveform of
# $(B)/char/<corner>/drive.json (char/drive.py record: a chain of the driver
# cell on its extracted netlist; char drive_*); a failed extraction of the
# driver cell is recorded there and named by every cell it drives.
# LIB_DIR names the committed Liberty folder the gates read (default lib).
# When the extraction of a logic or latch cell's netlist (char extraction) failed, both
# gates still run: each prints its own FAIL line naming the cell and quoting
# the extraction's status line ($(B)/ext/<cell>.<kind>.status, written by the
# Makefile's step 3), judges the other cells, and fails.  For that, what the
# gates read is made from the status files, never from a rule that stops at
# the failed netlist: <cell>.outcome.json (the figures, or the record of the
# failed extraction) and the bench results (which name a cell not benched).
#------------------------------------------------------------------------------
LIB_DIR     ?= lib
NUMGET      := tclsh $(TOP)/flow/numbers_get.tcl
# the netlist of `char extraction`: cap -> <cell>.sim.spice, rc -> .rc.spice, rc1 -> .rc1.spice
CHAR_KIND   := $(shell $(NUMGET) char extraction)
CHAR_NET    := $(if $(filter cap,$(CHAR_KIND)),sim,$(filter rc rc1,$(CHAR_KIND)))
CHAR_SRC    := char/common.py char/characterise.py char/drive.py char/cells.json tech/vaskel.tcl flow/vnumbers.py
DRIVE_CELL  := $(shell $(NUMGET) char drive_cell)
CHAR_LIBS   := $(foreach c,$(CORNERS),$(B)/lib/$(shell $(NUMGET) corner $(c) lib).lib)
# the cells with measured figures (char/cells.json's logic and latch cells that
# the Makefile builds): characterised from their extraction's status file and
# the driver's waveform, and benched by the arc-check
ARC_CELLS   := $(filter $(CELLS),$(shell $(PYTHON) -c 'import json; d=json.load(open("$(TOP)/char/cells.json")); \
                 print(" ".join(k for k, v in d.items() if not k.startswith("_") and v["kind"] in ("logic", "latch")))'))
ARC_RUNS    := $(foreach c,$(CORNERS),$(B)/char/arc/$(c).json)
CHAR_OUTCOMES := $(foreach c,$(CORNERS),$(CELLS:%=$(B)/char/$(c)/%.outcome.json))
CHAR_JSONS  := $(CHAR_OUTCOMES:.outcome.json=.json)
# the committed Liberty files the gates read (through $(wildcard): a missing one
# is the gate's own FAIL line, not make's error; listed so that make's graph
# names them, see check-mag in the Makefile)
LIB_FILES   := $(wildcard $(foreach c,$(CORNERS),$(LIB_DIR)/$(shell $(NUMGET) corner $(c) lib).lib))

.PHONY: char char-update lib-check arc-check char-extraction char-extraction-update
GATES   += lib-check arc-check
PREREQS += $(CHAR_LIBS) $(ARC_RUNS)

#---- measured figures of one cell at one corner (stem: <corner>/<cell>)
# <cell>.outcome.json, from the status of the cell's extraction: its measured
# figures when the status says ok, else a record of the failed extraction
# (its status line).  The Liberty files are written from these, so they and
# the gates are made, and name a failed extraction, when one failed.
$(B)/char/%.outcome.json: $$(if $$(filter $(ARC_CELLS),$$(notdir $$*)),$(B)/ext/$$(notdir $$*).$(CHAR_NET).status \
                          $(B)/char/$$(firstword $$(subst /, ,$$*))/drive.json) \
                          $(B)/cells/$$(notdir $$*).lef $(CHAR_SRC)
	@mkdir -p $(@D)
	@$(PYTHON) char/characterise.py --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --build $(BA) \
	  $(if $(filter $(ARC_CELLS),$(notdir $*)),--status $(BA)/ext/$(notdir $*).$(CHAR_NET).status) --out $@

# <cell>.json, the measured figures themselves: needs the netlist, so it stops
# at a failed extraction with the extraction's status line (the Makefile's
# $(B)/ext/%.sim.spice rule); a copy of the outcome otherwise.
$(B)/char/%.json: $$(if $$(filter $(ARC_CELLS),$$(notdir $$*)),$(B)/ext/$$(notdir $$*).$(CHAR_NET).spice) \
                  $(B)/char/%.outcome.json
	@$(PYTHON) char/characterise.py --figures-of $(B)/char/$*.outcome.json --out $@

# extraction writes the rc netlist beside the sim one (Makefile, step 3)
$(B)/ext/%.rc.spice: $(B)/ext/%.sim.spice
	@test -f $@ || { echo "char: extraction wrote no $@"; exit 1; }

#---- the driver's waveform at one corner (char/drive.py): made from the
# driver cell's status file, so that a failed extraction of it is recorded
# (and named by each cell's characterisation and bench), not a stop here
define DRIVE_CORNER
$(B)/char/$(1)/drive.json: $(B)/ext/$(DRIVE_CELL).$(CHAR_NET).status char/drive.py char/common.py char/cells.json \
    tech/vaskel.tcl flow/vnumbers.py
	@mkdir -p $$(@D)
	@$(PYTHON) char/drive.py record --corner $(1) --build $(BA) --status $(BA)/ext/$(DRIVE_CELL).$(CHAR_NET).status --out $$@
endef
$(foreach c,$(CORNERS),$(eval $(call DRIVE_CORNER,$(c))))

#---- one Liberty file per corner
define CHAR_CORNER
# (a cell whose outcome is a failed extraction is left out, with a comment
# saying so; `char` and `char-update` stop at it, lib-check names it)
$(B)/lib/$(shell $(NUMGET) corner $(1) lib).lib: $(CELLS:%=$(B)/char/$(1)/%.outcome.json) char/write_lib.py \
    char/liberty.py $(CHAR_SRC)
	@mkdir -p $$(@D)
	@$(PYTHON) char/write_lib.py --corner $(1) --build $(BA) --out $$@ $(CELLS)
endef
$(foreach c,$(CORNERS),$(eval $(call CHAR_CORNER,$(c))))

char: $(CHAR_LIBS) $(CHAR_JSONS)

char-update: $(CHAR_LIBS) $(CHAR_JSONS)
	@mkdir -p lib
	@for f in $(CHAR_LIBS); do cp $$f lib/; done

#---- the gates
lib-check: $(CHAR_LIBS) $(CHAR_OUTCOMES) $(LIB_FILES) char/lib_check.py char/liberty.py tech/vaskel.tcl \
           flow/vnumbers.py
	@$(PYTHON) char/lib_check.py --ref $(B)/lib --got $(LIB_DIR) $(CHAR_OUTCOMES)

# the bench's measurements of one cell at one corner (stem <corner>/<cell>),
# one ngspice session; a cell whose extraction failed (its status file) is
# named in the result, not benched.  One file per cell, so that a change to
# one cell's layout reruns that cell's bench only.
$(B)/char/arc-cell/%.json: $(B)/ext/$$(notdir $$*).$(CHAR_NET).status char/bench/$$(notdir $$*).sp \
                           $(B)/char/$$(firstword $$(subst /, ,$$*))/drive.json \
                           char/arc_check.py char/liberty.py char/common.py tech/vaskel.tcl flow/vnumbers.py
	@mkdir -p $(@D)
	@$(PYTHON) char/arc_check.py run --corner $(firstword $(subst /, ,$*)) --build $(BA) --out $@ $(notdir $*)

# the bench's measurements at one corner: the cells' results put together
# (arc_check.py merge, which fails on results of another corner or set-up)
define ARC_CORNER
$(B)/char/arc/$(1).json: $(ARC_CELLS:%=$(B)/char/arc-cell/$(1)/%.json) char/arc_check.py
	@mkdir -p $$(@D)
	@$(PYTHON) char/arc_check.py merge --corner $(1) --out $$@ $(ARC_CELLS:%=$(B)/char/arc-cell/$(1)/%.json)
endef
$(foreach c,$(CORNERS),$(eval $(call ARC_CORNER,$(c))))

arc-check: $(ARC_RUNS) $(LIB_FILES) char/arc_check.py char/liberty.py char/common.py char/cells.json \
           tech/vaskel.tcl flow/vnumbers.py
	@$(PYTHON) char/arc_check.py check --libdir $(LIB_DIR) $(ARC_RUNS)

EXTRACTION_CELLS := vaskel_inv_x1 vaskel_buf_x2
char-extraction: $(foreach c,$(EXTRACTION_CELLS),$(B)/ext/$(c).sim.spice $(B)/ext/$(c).rc.spice $(B)/ext/$(c).rc1.spice)
	@$(PYTHON) char/compare_extraction.py $(EXTRACTION_CELLS:%=--cell %) --build $(BA)

# the comparison's report, kept in the tree: char/extraction.md and `char extraction_why` quote it
char-extraction-update: char-extraction
	@cp $(B)/char/extraction/report.txt char/extraction_report.txt

#---- the driver's waveform against the old ramp, on vaskel_inv_x1 at tt and ss
# (characterise.py --input ramp is used here and nowhere else); the report is
# kept in the tree, with the command and the commit at its top
DRIVE_CMP_CORNERS := tt ss
DRIVE_CMP := $(foreach c,$(DRIVE_CMP_CORNERS),$(foreach i,driver ramp,$(B)/char/drive-compare/$(i)/$(c)/vaskel_inv_x1.json))
.PHONY: char-drive-compare
$(B)/char/drive-compare/%/vaskel_inv_x1.json: $(B)/ext/vaskel_inv_x1.$(CHAR_NET).spice $(B)/cells/vaskel_inv_x1.lef \
    $$(B)/char/$$(notdir $$*)/drive.json $(CHAR_SRC)
	@mkdir -p $(@D)
	@$(PYTHON) char/characterise.py --cell vaskel_inv_x1 --corner $(notdir $*) --build $(BA) \
	  --input $(patsubst %/,%,$(dir $*)) --work $(basename $(abspath $@)) --out $@

# the chain half: every cell characterised with the ramp too, a Liberty of
# those figures (write_lib.py --input ramp, this comparison's only use) and
# OpenSTA on the routed block with it; the other STA, the simulation and
# their rules are block-sim's (block/block.mk adds them as prerequisites)
DRIVE_CMP_DIR  := $(B)/char/drive-compare/ramp-all
DRIVE_CMP_LIBS := $(foreach c,$(CORNERS),$(DRIVE_CMP_DIR)/lib/$(shell $(NUMGET) corner $(c) lib).lib)
$(DRIVE_CMP_DIR)/%.outcome.json: $$(if $$(filter $(ARC_CELLS),$$(notdir $$*)),$(B)/ext/$$(notdir $$*).$(CHAR_NET).spice) \
    $(B)/cells/$$(notdir $$*).lef $(CHAR_SRC)
	@mkdir -p $(@D)
	@$(PYTHON) char/characterise.py --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --build $(BA) \
	  --input ramp --work $(basename $(basename $(abspath $@))) --out $@
define DRIVE_CMP_CORNER
$(DRIVE_CMP_DIR)/lib/$(shell $(NUMGET) corner $(1) lib).lib: $(CELLS:%=$(DRIVE_CMP_DIR)/$(1)/%.outcome.json) \
    char/write_lib.py char/liberty.py $(CHAR_SRC)
	@mkdir -p $$(@D)
	@$(PYTHON) char/write_lib.py --corner $(1) --build $(BA) --figures $(DRIVE_CMP_DIR)/$(1) --input ramp \
	  --out $$@ $(CELLS)
endef
$(foreach c,$(CORNERS),$(eval $(call DRIVE_CMP_CORNER,$(c))))

char-drive-compare: $(DRIVE_CMP) char/drive.py
	@$(PYTHON) char/drive.py report --build $(BA) --out char/drive_report.txt \
	  --command "make char-drive-compare" \
	  --sim $(BS)/$(BLOCK_SIM_NETLIST) --sta-driver $(BS)/sta --sta-ramp $(DRIVE_CMP_DIR)/sta \
	  --libdir-driver $(abspath $(BLOCK_LIBDIR)) --libdir-ramp $(DRIVE_CMP_DIR)/lib $(DRIVE_CMP_CORNERS)
