#------------------------------------------------------------------------------
# char/char.mk -- characterisation: Liberty at every corner, and its two gates.
# Included from the Makefile after its GATES line, which gives B, BA, TOP,
# PYTHON, CELLS, CORNERS, PDK_ROOT and PDK.  Numbers are in tech/vaskel.tcl.
#
#   make char          $(B)/char/<corner>/<cell>.json (measured figures, one
#                      ngspice session per logic cell and corner) and
#                      $(B)/lib/<corner's lib>.lib for every corner
#   make char-update   copy the regenerated Liberty files into lib/, for a commit
#   make lib-check     gate: each committed Liberty figure (lib/) within
#                      limit lib_rel or, for times, limit lib_abs_ps of the
#                      regenerated one; no group or attribute missing or extra;
#                      every template's variables and indices and every
#                      table's own indices as the numbers say, in both files
#   make arc-check     gate: one bench result per corner of the numbers, each
#                      with every logic cell; an independent bench
#                      (char/bench/<cell>.sp, .meas statements) at the
#                      datasheets' point, two points between grid points
#                      (tables interpolated) and the largest slew and load,
#                      within max(limit arc_rel * value, limit arc_abs_ps)
#   make char-extraction  the cap/rc comparison behind `char extraction`;
#                      char-extraction-update keeps its report in the tree
# LIB_DIR names the committed Liberty folder the gates read (default lib).
#------------------------------------------------------------------------------
LIB_DIR     ?= lib
NUMGET      := tclsh $(TOP)/flow/numbers_get.tcl
CHAR_NET    := $(if $(filter rc,$(shell $(NUMGET) char extraction)),rc,sim)
CHAR_SRC    := char/common.py char/characterise.py char/cells.json tech/vaskel.tcl flow/vnumbers.py
CHAR_LIBS   := $(foreach c,$(CORNERS),$(B)/lib/$(shell $(NUMGET) corner $(c) lib).lib)
ARC_CELLS   := $(shell $(PYTHON) -c 'import json; d=json.load(open("$(TOP)/char/cells.json")); \
                 print(" ".join(k for k, v in d.items() if not k.startswith("_") and v["kind"] == "logic"))')
ARC_RUNS    := $(foreach c,$(CORNERS),$(B)/char/arc/$(c).json)

.PHONY: char char-update lib-check arc-check char-extraction char-extraction-update
GATES   += lib-check arc-check
PREREQS += $(CHAR_LIBS) $(ARC_RUNS)

#---- measured figures of one cell at one corner (stem: <corner>/<cell>)
$(B)/char/%.json: $$(if $$(filter $(ARC_CELLS),$$(notdir $$*)),$(B)/ext/$$(notdir $$*).$(CHAR_NET).spice) \
                  $(B)/cells/$$(notdir $$*).lef $(CHAR_SRC)
	@mkdir -p $(@D)
	@$(PYTHON) char/characterise.py --cell $(notdir $*) --corner $(patsubst %/,%,$(dir $*)) --build $(BA)

# extraction writes the rc netlist beside the sim one (Makefile, step 3)
$(B)/ext/%.rc.spice: $(B)/ext/%.sim.spice
	@test -f $@ || { echo "char: extraction wrote no $@"; exit 1; }

#---- one Liberty file per corner
define CHAR_CORNER
$(B)/lib/$(shell $(NUMGET) corner $(1) lib).lib: $(CELLS:%=$(B)/char/$(1)/%.json) char/write_lib.py char/liberty.py
	@mkdir -p $$(@D)
	@$(PYTHON) char/write_lib.py --corner $(1) --build $(BA) --out $$@ $(CELLS)
endef
$(foreach c,$(CORNERS),$(eval $(call CHAR_CORNER,$(c))))

char: $(CHAR_LIBS)

char-update: $(CHAR_LIBS)
	@mkdir -p lib
	@for f in $(CHAR_LIBS); do cp $$f lib/; done

#---- the gates
lib-check: $(CHAR_LIBS) char/lib_check.py char/liberty.py
	@$(PYTHON) char/lib_check.py --ref $(B)/lib --got $(LIB_DIR)

# the bench's measurements at one corner, one ngspice session per cell
$(B)/char/arc/%.json: $(ARC_CELLS:%=$(B)/ext/%.$(CHAR_NET).spice) $(ARC_CELLS:%=char/bench/%.sp) \
                      char/arc_check.py tech/vaskel.tcl
	@mkdir -p $(@D)
	@$(PYTHON) char/arc_check.py run --corner $* --build $(BA) --out $@ $(ARC_CELLS)

arc-check: $(ARC_RUNS) char/arc_check.py char/liberty.py char/cells.json
	@$(PYTHON) char/arc_check.py check --libdir $(LIB_DIR) $(ARC_RUNS)

char-extraction: $(B)/ext/vaskel_inv_x1.sim.spice $(B)/ext/vaskel_inv_x1.rc.spice
	@$(PYTHON) char/compare_extraction.py --cell vaskel_inv_x1 --build $(BA)

# the comparison's report, kept in the tree: char/extraction.md and `char extraction_why` quote it
char-extraction-update: char-extraction
	@cp $(B)/char/extraction/report.txt char/extraction_report.txt
