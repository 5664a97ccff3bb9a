#------------------------------------------------------------------------------
# Vaskel -- builds the library from its sources and runs its sign-off.
#
#   make            the library: every cell's .mag from its script, GDS, LEF,
#                   extracted netlists, Liberty at every corner, Verilog,
#                   merged views in build/lib
#   make test       every gate and every test of the tests (tests/run.py)
#   make unmet      the unmet list
#   make update     copy the regenerated committed views (.mag, LEF, Liberty,
#                   Verilog) into the tree, for a commit
# Everything generated goes under $(B); the tree is written only by `update`.
#------------------------------------------------------------------------------
SHELL       := /bin/bash
.DELETE_ON_ERROR:
# nothing built is an intermediate: the gates read every file, and a file that
# is missing is rebuilt, and so is everything made from it
.NOTINTERMEDIATE:
.SECONDEXPANSION:

PDK_ROOT    ?= /opt/pdk
PDK         ?= sky130A
FLOW_HOME   ?= /opt/orfs/flow
PYTHON      ?= python3
B           ?= build
TOP         := $(abspath .)
BA          := $(abspath $(B))

# the cells built so far; the rest of the specification's are on the unmet list
LOGIC       := vaskel_inv_x1 vaskel_buf_x2
# the sequential cells: every cell gate takes them as it takes LOGIC
SEQ         := vaskel_latch_x1
TAP         := vaskel_tap
FILLS       := vaskel_fill1
CELLS       := $(LOGIC) $(SEQ) $(TAP) $(FILLS)
CORNERS     := $(shell tclsh flow/numbers_get.tcl corners)

NPROC       := $(shell nproc)
MAGICRC     := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC       := magic -dnull -noconsole -rcfile $(MAGICRC)
export PDK_ROOT PDK FLOW_HOME

.PHONY: all cells views extract lib update test unmet gates clean
# the library: merged LEF and GDS, Liberty at every corner (char/char.mk), Verilog (sim/sim.mk)
all: lib char verilog

#---- 1. each .mag from its script, in $(B)/mag (the committed one is compared)
$(B)/mag/%.mag: cells/$$*/$$*.tcl flow/magic/vaskel.tcl tech/vaskel.tcl
	@mkdir -p $(@D)
	@cd $(@D) && $(MAGIC) $(TOP)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "no $@ written"; exit 1; }

#---- 2. GDS and LEF of each cell, from the regenerated .mag
$(B)/cells/%.gds $(B)/cells/%.lef &: $(B)/mag/%.mag flow/magic/views.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$* VASKEL_SRC=$(BA)/mag $(MAGIC) $(TOP)/flow/magic/views.tcl < /dev/null > $*.views.log 2>&1 || { tail -20 $*.views.log; exit 1; }

#---- 3. netlists extracted from each cell's GDS (flow/magic/extract.tcl), one
# Magic run per netlist, each in its own folder $(B)/ext/<cell>/<kind>/.
# The LVS netlist: a failed run stops make here, with the run's log.
$(B)/ext/%.lvs.spice: $(B)/cells/%.gds flow/magic/extract.tcl
	@mkdir -p $(B)/ext/$*/lvs
	@cd $(B)/ext/$*/lvs && VASKEL_CELL=$* VASKEL_GDS=$(BA)/cells/$*.gds VASKEL_NETLISTS=lvs \
	  $(MAGIC) $(TOP)/flow/magic/extract.tcl < /dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }
	@cp $(B)/ext/$*/lvs/$*.lvs.spice $@

# The simulation netlists, capacitance (sim) and resistance (rc): each run's
# outcome is written to $(B)/ext/<cell>.<kind>.status, a line "ok ..." or
# "FAIL ...", and this rule itself does not fail, so that sim-check (which
# reads the status files) runs and names a failed extraction in its own
# verdict.  The netlist is copied to $(B)/ext only after an "ok".
define EXTRACT_SIM
$(B)/ext/%.$(1).status: $(B)/cells/%.gds flow/magic/extract.tcl
	@mkdir -p $(B)/ext/$$*/$(1)
	@rm -f $(B)/ext/$$*.$(1).spice $(B)/ext/$$*/$(1)/$$*.$(1).spice
	@cd $(B)/ext/$$*/$(1) && VASKEL_CELL=$$* VASKEL_GDS=$(BA)/cells/$$*.gds VASKEL_NETLISTS=$(1) \
	  $(MAGIC) $(TOP)/flow/magic/extract.tcl < /dev/null > extract.log 2>&1; rc=$$$$?; \
	if [ $$$$rc -eq 0 ]; then \
	  echo "ok $$*: $$*.$(1).spice written by flow/magic/extract.tcl (VASKEL_NETLISTS=$(1))" > $(BA)/ext/$$*.$(1).status \
	  && cp $$*.$(1).spice $(BA)/ext/; \
	else \
	  why=$$$$(grep -m1 '^vaskel: ' extract.log | cut -c1-200); \
	  echo "FAIL $$*: Magic's $(1) extraction exited $$$$rc$$$${why:+ ($$$$why)}; log $(BA)/ext/$$*/$(1)/extract.log" \
	    > $(BA)/ext/$$*.$(1).status; \
	fi
endef
$(eval $(call EXTRACT_SIM,sim))
$(eval $(call EXTRACT_SIM,rc))

# A target that needs the capacitance netlist itself (a cell's figures,
# make char, make char-update) stops here with the extraction's own line when
# its run failed; lib-check and arc-check read the status files instead
# (char/char.mk) and name a failed extraction in their own verdict.  The resistance run
# is made with it (char/char.mk takes the .rc.spice from beside it); its
# failure stops only what reads the .rc.spice, and sim-check.
$(B)/ext/%.sim.spice: $(B)/ext/%.sim.status $(B)/ext/%.rc.status
	@grep -q '^ok ' $(B)/ext/$*.sim.status || { cat $(B)/ext/$*.sim.status; exit 1; }
	@test -s $@ || { rm -f $(B)/ext/$*.sim.status; echo "extraction: no $@ although its status said ok; run make again"; exit 1; }
	@touch $@

# The rc1 netlist (flow/rc_once.py): the rc netlist's devices and resistors
# with the sim netlist's capacitors, each once.  As for sim and rc, the outcome
# is $(B)/ext/<cell>.rc1.status ("ok ..." or "FAIL ..." naming a failed sim or
# rc extraction, or the writer's own line) and the rule itself does not fail;
# what needs the netlist ($(B)/ext/<cell>.rc1.spice) stops at a FAIL with that line.
$(B)/ext/%.rc1.status: $(B)/ext/%.sim.status $(B)/ext/%.rc.status flow/rc_once.py
	@rm -f $(B)/ext/$*.rc1.spice
	@s=$$(head -n1 $(B)/ext/$*.sim.status); r=$$(head -n1 $(B)/ext/$*.rc.status); \
	if [ "$${s#ok }" = "$$s" ]; then echo "FAIL $*: no rc1 netlist, the sim extraction failed: $$s" > $@; \
	elif [ "$${r#ok }" = "$$r" ]; then echo "FAIL $*: no rc1 netlist, the rc extraction failed: $$r" > $@; \
	elif out=$$($(PYTHON) flow/rc_once.py write --cell $* --sim $(BA)/ext/$*.sim.spice --rc $(BA)/ext/$*.rc.spice \
	    --out $(BA)/ext/$*.rc1.spice 2>&1); then \
	  echo "ok $*: $*.rc1.spice written by flow/rc_once.py from $*.sim.spice and $*.rc.spice" > $@; \
	else echo "FAIL $*: flow/rc_once.py wrote no rc1 netlist: $$(echo "$$out" | tail -n1 | cut -c1-300)" > $@; fi

$(B)/ext/%.rc1.spice: $(B)/ext/%.rc1.status
	@grep -q '^ok ' $< || { cat $<; exit 1; }
	@test -s $@ || { rm -f $<; echo "extraction: no $@ although its status said ok; run make again"; exit 1; }
	@touch $@

cells:   $(CELLS:%=$(B)/mag/%.mag)
views:   $(CELLS:%=$(B)/cells/%.gds) $(CELLS:%=$(B)/cells/%.lef)
extract: $(CELLS:%=$(B)/ext/%.sim.spice) $(CELLS:%=$(B)/ext/%.lvs.spice)

#---- 4. merged LEF (with the library's SITE) and merged GDS
$(B)/lib/vaskel.lef: $(CELLS:%=$(B)/cells/%.lef) flow/lef_merge.tcl tech/vaskel.tcl
	@mkdir -p $(@D)
	@tclsh flow/lef_merge.tcl $@ $(CELLS:%=$(B)/cells/%.lef)

$(B)/lib/vaskel.gds: $(CELLS:%=$(B)/cells/%.gds) flow/gds_merge.py
	@mkdir -p $(@D)
	@$(PYTHON) flow/gds_merge.py $@ $(CELLS:%=$(B)/cells/%.gds)

lib: $(B)/lib/vaskel.lef $(B)/lib/vaskel.gds

clean:
	rm -rf $(B)

#==============================================================================
# Gates.  Each prints one line per subject and a summary line, and fails on a
# miss; the verdicts are read from the tools' reports by flow/gates.py.
#==============================================================================
GATE        := $(PYTHON) flow/gates.py
ARRAYS      := $(CELLS:%=between_%) abut
KLAYOUT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc
NETGEN_SETUP:= $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl

.PHONY: check-mag check-lef drc-magic drc-klayout drc lvs gates

#---- each cell between tap cells, and the abutment array (flow/magic/arrays.tcl)
$(ARRAYS:%=$(B)/arrays/%.mag) $(ARRAYS:%=$(B)/arrays/%.gds) &: $(CELLS:%=$(B)/mag/%.mag) flow/magic/arrays.tcl
	@mkdir -p $(B)/arrays
	@cd $(B)/arrays && VASKEL_SRC=$(BA)/mag VASKEL_CELLS="$(LOGIC) $(SEQ) $(FILLS) $(TAP)" VASKEL_TAP=$(TAP) \
	  $(MAGIC) $(TOP)/flow/magic/arrays.tcl < /dev/null > arrays.log 2>&1 || { tail -20 arrays.log; exit 1; }

$(B)/drc/%.magic.rpt: $(B)/arrays/%.mag flow/magic/drc.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$* VASKEL_SRC=$(BA)/arrays VASKEL_REPORT=$(BA)/drc/$*.magic.rpt \
	  $(MAGIC) $(TOP)/flow/magic/drc.tcl < /dev/null > $*.magic.log 2>&1 || { tail -20 $*.magic.log; exit 1; }

# the deck checks nothing unless its groups are on; its report path is made absolute
$(B)/drc/%.klayout.xml: $(B)/arrays/%.gds
	@mkdir -p $(@D)
	@klayout -b -r $(KLAYOUT_DRC) -rd input=$(BA)/arrays/$*.gds -rd top_cell=$* \
	  -rd report=$(BA)/drc/$*.klayout.xml -rd feol=1 -rd beol=1 -rd offgrid=1 > $(B)/drc/$*.klayout.log 2>&1 \
	  || { tail -20 $(B)/drc/$*.klayout.log; exit 1; }

drc-magic: $(ARRAYS:%=$(B)/drc/%.magic.rpt)
	@$(GATE) magic-drc $^

drc-klayout: $(ARRAYS:%=$(B)/drc/%.klayout.xml)
	@$(GATE) klayout-drc $^

drc: drc-magic drc-klayout

#---- LVS: Netgen on the netlist extracted from the GDS against the CDL
$(B)/lvs/%.rpt: $(B)/ext/%.lvs.spice cells/$$*/$$*.cdl
	@mkdir -p $(@D)
	@cd $(@D) && netgen -batch lvs "$(BA)/ext/$*.lvs.spice $*" "$(TOP)/cells/$*/$*.cdl $*" \
	  $(NETGEN_SETUP) $(BA)/lvs/$*.rpt < /dev/null > $*.netgen.log 2>&1 || { tail -20 $*.netgen.log; exit 1; }

lvs: $(CELLS:%=$(B)/lvs/%.rpt) $(CELLS:%=$(B)/mag/%.mag) $(wildcard $(foreach c,$(CELLS),cells/$(c)/$(c).cdl))
	@$(GATE) lvs $(foreach c,$(CELLS),$(c) $(B)/lvs/$(c).rpt cells/$(c)/$(c).cdl $(B)/mag/$(c).mag)

#---- committed views equal the regenerated ones.  The committed files are
# prerequisites too, through $(wildcard) (a missing one is the gate's own FAIL
# line, not make's error), so that make's dependency graph names every file a
# gate reads (tests/conftest.py gates_reading follows it).
check-mag: $(CELLS:%=$(B)/mag/%.mag) $(wildcard $(foreach c,$(CELLS),cells/$(c)/$(c).mag))
	@$(GATE) same-mag $(foreach c,$(CELLS),cells/$(c)/$(c).mag $(B)/mag/$(c).mag)

check-lef: $(CELLS:%=$(B)/cells/%.lef) $(B)/lib/vaskel.lef $(wildcard $(foreach c,$(CELLS),cells/$(c)/$(c).lef) lib/vaskel.lef)
	@$(GATE) same-file $(foreach c,$(CELLS),cells/$(c)/$(c).lef $(B)/cells/$(c).lef) lib/vaskel.lef $(B)/lib/vaskel.lef

#---- the rc1 netlist of every logic and sequential cell against its sim netlist: each net's
# and each net pair's capacitance within limit rc1_rel or rc1_abs_fF
# (flow/rc1_check.py); a cell whose rc1 netlist was not written (its status
# file) is named in the gate's own FAIL line
.PHONY: rc1-check
rc1-check: $(LOGIC:%=$(B)/ext/%.rc1.status) $(SEQ:%=$(B)/ext/%.rc1.status) flow/rc1_check.py flow/vnumbers.py tech/vaskel.tcl
	@mkdir -p $(B)/reports
	@set -o pipefail; $(PYTHON) flow/rc_once.py gate --ext-dir $(B)/ext $(LOGIC) $(SEQ) | tee $(B)/reports/rc1-check.txt

# GATES: every gate make target; tests/test_gates.py runs each as a test.
# Each fragment below adds its own.
GATES       := check-mag check-lef check-template drc-magic drc-klayout lvs rc1-check
include flow/xor_unmet.mk
include char/char.mk
include sim/sim.mk
GATES       += verilog-check sim-check check-datasheet
include sim/write_margin.mk
include flow/compare.mk
include block/block.mk

#---- every cell on the template (height, sites, SITE, rails, pin access)
.PHONY: check-template
check-template: $(CELLS:%=$(B)/cells/%.lef)
	@$(GATE) template $^

#---- datasheets, from the views and the committed Liberty (flow/datasheet.py)
.PHONY: datasheets check-datasheet
datasheets:
	@$(PYTHON) flow/datasheet.py gen --out $(B)/datasheet $(CELLS)

# the tree files flow/datasheet.py opens or imports, so that make's graph names them (see check-mag)
DATASHEET_INPUTS := flow/datasheet.py flow/gates.py flow/vnumbers.py char/liberty.py tech/vaskel.tcl \
    $(wildcard lib/*.lib $(foreach c,$(CELLS),cells/$(c)/$(c).tcl cells/$(c)/$(c).cdl cells/$(c)/$(c).lef cells/$(c)/datasheet.md \
    cells/$(c)/schematic.txt cells/$(c)/sizes.txt) reports/write-margin.txt reports/compare.md)
check-datasheet: $(DATASHEET_INPUTS)
	@$(PYTHON) flow/datasheet.py check --out $(B)/datasheet $(CELLS)

#---- update: copy the regenerated committed views into the tree, for a commit
.PHONY: update update-mag update-lef
update-mag: $(CELLS:%=$(B)/mag/%.mag)
	@for c in $(CELLS); do cp $(B)/mag/$$c.mag cells/$$c/$$c.mag; done

update-lef: $(CELLS:%=$(B)/cells/%.lef) $(B)/lib/vaskel.lef
	@for c in $(CELLS); do cp $(B)/cells/$$c.lef cells/$$c/$$c.lef; done
	@cp $(B)/lib/vaskel.lef lib/vaskel.lef

update: update-mag update-lef char-update verilog-update
	@$(MAKE) -s datasheets
	@for c in $(CELLS); do cp $(B)/datasheet/$$c.md cells/$$c/datasheet.md; done

#==============================================================================
# The areas' fragments: characterisation, Verilog and simulation, the block,
# the kit-equality XOR and the unmet list.
#==============================================================================

#---- tests
.PHONY: print-gates prereqs test
print-gates:
	@echo $(GATES)

# everything the gates read, built once in parallel before the tests run
PREREQS     += all $(ARRAYS:%=$(B)/drc/%.magic.rpt) $(ARRAYS:%=$(B)/drc/%.klayout.xml) \
               $(CELLS:%=$(B)/lvs/%.rpt) $(CELLS:%=$(B)/ext/%.sim.status) $(CELLS:%=$(B)/ext/%.rc.status) \
               $(CELLS:%=$(B)/ext/%.rc1.status)
# the longest jobs are named first, so that make -j starts them first and the
# cores stay busy to the end: each sequential cell's characterisation (about
# four minutes a corner for vaskel_latch_x1 on one core) and the arc-check's
# benches; the rest fills in beside them
PREREQS_FIRST := $(foreach c,$(CORNERS),$(SEQ:%=$(B)/char/$(c)/%.outcome.json)) $(ARC_RUNS)
prereqs: $(PREREQS_FIRST) $(PREREQS)

test:
	-$(MAKE) -k -j$(NPROC) prereqs
	$(PYTHON) tests/run.py
