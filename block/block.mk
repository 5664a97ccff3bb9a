#------------------------------------------------------------------------------
# block/block.mk -- the routed block and its sign-off; included by the
# Makefile (uses B, BA, TOP, PYTHON, MAGIC, CELLS, LOGIC, SEQ, PDK_ROOT, PDK).
#
#   make block-sta-read   OpenSTA reads every corner's Liberty, every logic and sequential cell in each
#   make block-flow       OpenROAD-flow-scripts places and routes the block; rows' site,
#                         every spine cell used, tap distance, fill, routing, the
#                         chains and latch paths, the clock tree to every latch
#   make block-drc        Magic drc(full) and the kit's KLayout deck on the merged GDS
#   make block-lvs        Netgen: Magic's flattened extraction against the routed netlist
#   make block-sta        setup, hold and limits at every corner (OpenRCX + OpenSTA),
#                         the latch paths and their time borrowing
#   make block-sdc-check  the SDC, derates, limits and corner-RC pairs as OpenSTA applied
#                         them, against tech/vaskel.tcl; every port of the routed netlist
#                         constrained and every output an endpoint at every corner
#   make block-sim        every chain's and latch path's port-to-port delay (the
#                         latches open), rise and fall, at every
#                         corner: OpenSTA (Magic's parasitics, derates 1) against
#                         ngspice on Magic's flattened extraction (block/blocksim.py)
#   make block            all seven
# Everything is written under $(B)/block and $(B)/platform/vaskel; each gate
# prints one summary line (block/gates.py) and fails on a miss.
# What it is not: the cells' own sign-off (the Makefile's drc/lvs targets).
#------------------------------------------------------------------------------
FLOW_HOME   ?= /opt/orfs/flow
# cores for the flow: CI has 2, and others share a developer's machine
BLOCK_CORES ?= 2
# the library views the block is built from; a test may point these at a
# finished build to run only the block's part
BLOCK_LEF    ?= $(B)/lib/vaskel.lef
BLOCK_GDS    ?= $(B)/lib/vaskel.gds
BLOCK_LIBDIR ?= $(B)/lib
# the cells the chains are made of: the inverters (chains of `block chains`)
# and the buffers (`block buffer_chains`); the first buffer is also the flow's
# (resizer, port buffers, clock tree)
BLOCK_INV_CELLS ?= $(filter vaskel_inv_%,$(LOGIC))
BLOCK_BUF_CELLS ?= $(filter vaskel_buf_%,$(LOGIC))
BLOCK_BUF       := $(firstword $(BLOCK_BUF_CELLS))
# the latches of the latch paths (`block latches`): the Makefile's SEQ cells
# named vaskel_latch_*
BLOCK_LATCH_CELLS ?= $(filter vaskel_latch_%,$(SEQ))
# every cell OpenSTA must find in each corner's Liberty
BLOCK_LIB_CELLS   := $(LOGIC) $(SEQ)

BB          := $(BA)/block
BLOCK_TOP   := $(shell tclsh flow/numbers_get.tcl block design)
BLOCK_LIBS  := $(foreach c,$(CORNERS),$(BLOCK_LIBDIR)/$(shell tclsh flow/numbers_get.tcl corner $(c) lib).lib)
BLOCK_RES   := $(BB)/flow/results/vaskel/chains/base
BLOCK_GATE  := $(PYTHON) block/gates.py
OPENROAD    := openroad -no_init -exit
NETGEN_SETUP_KIT := $(PDK_ROOT)/$(PDK)/libs.tech/netgen/$(PDK)_setup.tcl
KLAYOUT_DECK_KIT := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/drc/$(PDK)_mr.drc

BLOCK_GATES := block-sta-read block-flow block-drc block-lvs block-sta block-sdc-check block-sim
# The Makefile's .SECONDARY keeps make from remaking a report whose input was
# removed, so each gate first checks that the inputs its reports came from are there
block_need = for f in $(2); do test -s "$$f" || { echo "block-$(1): FAIL missing input $$f"; exit 1; }; done
# the library views as prerequisites: those under $(B) as they are (this
# make builds them); those from elsewhere (a test's finished build) only if
# present, so a missing one is the gate's own miss (block_need in the
# recipe) and not make's "No rule to make target"
block_dep = $(foreach f,$(1),$(if $(filter $(abspath $(B))/%,$(abspath $(f))),$(f),$(wildcard $(f))))
BLOCK_FINAL = $(BLOCK_RES)/6_final.odb $(BLOCK_RES)/6_final.gds $(BLOCK_RES)/6_final.v

.PHONY: block block-prereqs $(BLOCK_GATES)
block: $(BLOCK_GATES)

# for the Makefile's test set-up: every gate is a test (tests/test_gates.py),
# and what the gates read is built once before the tests run
GATES   += $(BLOCK_GATES)
BLOCK_REPORTS = $(BB)/sta_read/read.rpt $(BB)/check/flow.facts $(BB)/drc/magic.rpt $(BB)/drc/klayout.xml \
                $(BB)/lvs/lvs.rpt $(BB)/sta/readback.txt
PREREQS += $(BLOCK_REPORTS)
block-prereqs: $(BLOCK_REPORTS)

#---- sta-read: both Liberty files, every logic and sequential cell in each
$(BB)/sta_read/read.rpt: $(call block_dep,$(BLOCK_LIBS)) block/sta_read.tcl tech/vaskel.tcl
	@$(call block_need,sta-read,$(BLOCK_LIBS))
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_LIBDIR=$(abspath $(BLOCK_LIBDIR)) VASKEL_CELLS="$(BLOCK_LIB_CELLS)" VASKEL_REPORT=$(BB)/sta_read/read.rpt \
	  sta -no_init -exit $(TOP)/block/sta_read.tcl < /dev/null > read.log 2>&1 || { tail -20 read.log; exit 1; }

block-sta-read: $(BB)/sta_read/read.rpt
	@$(call block_need,sta-read,$(BLOCK_LIBS))
	@$(BLOCK_GATE) sta-read $< $(BB)/sta_read/read.log $(BLOCK_LIB_CELLS)

#---- the platform, outside the source tree, from the library's own views
# the tap step's cell and the fill step's cells are the Makefile's TAP and FILLS
$(BA)/platform/vaskel/config.mk: $(call block_dep,$(BLOCK_LEF) $(BLOCK_GDS) $(BLOCK_LIBS)) block/platform.tcl \
    block/platform.mk block/lef_pins.tcl tech/vaskel.tcl $(foreach c,$(BLOCK_BUF),cells/$(c)/$(c).lef)
	@$(call block_need,flow,$(BLOCK_LEF) $(BLOCK_GDS) $(BLOCK_LIBS))
	@test -n "$(BLOCK_BUF)" || { echo "block-flow: FAIL no buffer cell in LOGIC for the flow"; exit 1; }
	@FLOW_HOME=$(FLOW_HOME) tclsh block/platform.tcl $(BA)/platform/vaskel $(abspath $(BLOCK_LEF)) \
	  $(abspath $(BLOCK_GDS)) $(abspath $(BLOCK_LIBDIR)) $(BLOCK_BUF) $(TAP) $(FILLS) < /dev/null

#---- the block's netlist and SDC, from the numbers file
$(BB)/src/$(BLOCK_TOP).v: block/chains.tcl block/lef_pins.tcl tech/vaskel.tcl char/cells.json \
    $(foreach c,$(BLOCK_INV_CELLS) $(BLOCK_BUF_CELLS) $(BLOCK_LATCH_CELLS),cells/$(c)/$(c).lef)
	@mkdir -p $(@D)
	@tclsh block/chains.tcl $@ "$(BLOCK_INV_CELLS)" "$(BLOCK_BUF_CELLS)" "$(BLOCK_LATCH_CELLS)" < /dev/null

$(BB)/src/$(BLOCK_TOP).sdc: block/sdc.tcl tech/vaskel.tcl
	@mkdir -p $(@D)
	@tclsh block/sdc.tcl $@ < /dev/null

#---- the flow, from a clean folder; the wall time goes to wall.txt.  The
# sub-make gets none of this make's flags; TMPDIR=/tmp keeps Yosys's abc
# from hanging on a long TMPDIR.
$(BLOCK_RES)/6_final.odb $(BLOCK_RES)/6_final.gds $(BLOCK_RES)/6_final.v &: $(BA)/platform/vaskel/config.mk \
    $(BB)/src/$(BLOCK_TOP).v $(BB)/src/$(BLOCK_TOP).sdc block/config.mk block/cts.tcl block/keep.tcl block/area.tcl
	@rm -rf $(BB)/flow && mkdir -p $(BB)/flow
	@cd $(BB)/flow && t0=$$(date +%s) && \
	  env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL TMPDIR=/tmp \
	  $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(TOP)/block/config.mk VASKEL_TOP=$(TOP) \
	    VASKEL_BUILD=$(BA) NUM_CORES=$(BLOCK_CORES) < /dev/null > flow.log 2>&1 \
	  || { tail -30 flow.log; echo "block-flow: FAIL the flow stopped; see $(BB)/flow/flow.log"; exit 1; }; \
	  echo "flow wall_seconds $$(( $$(date +%s) - t0 )) cores $(BLOCK_CORES) nproc $$(nproc)" > wall.txt

$(BB)/check/flow.facts: $(BLOCK_RES)/6_final.odb block/flow_facts.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_ODB=$(BLOCK_RES)/6_final.odb VASKEL_REPORT=$(BB)/check/flow.facts \
	  $(OPENROAD) $(TOP)/block/flow_facts.tcl < /dev/null > facts.log 2>&1 || { tail -20 facts.log; exit 1; }

block-flow: $(BB)/check/flow.facts
	@$(call block_need,flow,$(BLOCK_LEF) $(BLOCK_GDS) $(BLOCK_LIBS) $(BLOCK_FINAL))
	@$(BLOCK_GATE) flow $< $(BB)/flow/reports/vaskel/chains/base/5_route_drc.rpt \
	  $(BB)/flow/logs/vaskel/chains/base/5_2_route.log "$(CELLS)" "$(BLOCK_INV_CELLS)" "$(BLOCK_BUF_CELLS)" \
	  "$(BLOCK_LATCH_CELLS)"

#---- DRC: Magic drc(full) on the GDS as written; the kit's deck on a copy
# with the pins also on drawing
$(BB)/drc/magic.rpt: $(BLOCK_RES)/6_final.gds block/drc_magic.tcl flow/magic/vaskel.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_TOP_CELL=$(BLOCK_TOP) VASKEL_GDS=$(BLOCK_RES)/6_final.gds VASKEL_REPORT=$(BB)/drc/magic.rpt \
	  $(MAGIC) $(TOP)/block/drc_magic.tcl < /dev/null > magic.log 2>&1 || { tail -20 magic.log; exit 1; }

$(BB)/drc/pins.gds: $(BLOCK_RES)/6_final.gds block/gds_pins.py
	@mkdir -p $(@D)
	@$(PYTHON) block/gds_pins.py $< $@ > $(BB)/drc/pins.log 2>&1 || { cat $(BB)/drc/pins.log; exit 1; }

$(BB)/drc/klayout.xml: $(BB)/drc/pins.gds
	@rm -f $@
	@cd $(@D) && klayout -b -r $(KLAYOUT_DECK_KIT) -rd input=$(BB)/drc/pins.gds -rd top_cell=$(BLOCK_TOP) \
	  -rd report=$(BB)/drc/klayout.xml -rd feol=1 -rd beol=1 -rd offgrid=1 < /dev/null > klayout.log 2>&1 \
	  || { tail -20 klayout.log; exit 1; }

block-drc: $(BB)/drc/magic.rpt $(BB)/drc/klayout.xml
	@$(call block_need,drc,$(BLOCK_FINAL))
	@$(BLOCK_GATE) drc $^

#---- LVS: the routed netlist with power pins, names unescaped; Magic's
# flattened extraction of the merged GDS (flow/magic/extract.tcl)
$(BB)/lvs/netlist.v: $(BLOCK_RES)/6_final.odb block/netlist.tcl block/unescape.py
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_ODB=$(BLOCK_RES)/6_final.odb VASKEL_OUT=$(BB)/lvs/netlist.raw.v \
	  $(OPENROAD) $(TOP)/block/netlist.tcl < /dev/null > netlist.log 2>&1 || { tail -20 netlist.log; exit 1; }
	@$(PYTHON) block/unescape.py $(BB)/lvs/netlist.raw.v $@ >> $(BB)/lvs/netlist.log

$(BB)/lvs/$(BLOCK_TOP).lvs.spice: $(BLOCK_RES)/6_final.gds flow/magic/extract.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$(BLOCK_TOP) VASKEL_GDS=$(BLOCK_RES)/6_final.gds VASKEL_FLAT=1 \
	  $(MAGIC) $(TOP)/flow/magic/extract.tcl < /dev/null > extract.log 2>&1 || { tail -20 extract.log; exit 1; }

$(BB)/lvs/lvs.rpt: $(BB)/lvs/netlist.v $(BB)/lvs/$(BLOCK_TOP).lvs.spice block/lvs_netgen.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)
	@rm -f $@ $(BB)/lvs/lvs.json
	@cd $(@D) && VASKEL_LAYOUT=$(BB)/lvs/$(BLOCK_TOP).lvs.spice VASKEL_VERILOG=$(BB)/lvs/netlist.v \
	  VASKEL_TOP_CELL=$(BLOCK_TOP) VASKEL_CDLS="$(foreach c,$(CELLS),$(TOP)/cells/$(c)/$(c).cdl)" \
	  VASKEL_SETUP=$(NETGEN_SETUP_KIT) VASKEL_REPORT=$(BB)/lvs/lvs.rpt \
	  netgen -batch source $(TOP)/block/lvs_netgen.tcl < /dev/null > netgen.log 2>&1 || { tail -20 netgen.log; exit 1; }

block-lvs: $(BB)/lvs/lvs.rpt
	@$(call block_need,lvs,$(BLOCK_FINAL) $(foreach c,$(CELLS),cells/$(c)/$(c).cdl))
	@$(BLOCK_GATE) lvs $< $(BB)/lvs/lvs.json $(BB)/lvs/netlist.v $(foreach c,$(CELLS),cells/$(c)/$(c).cdl)

#---- STA: one SPEF per corner (OpenRCX, the kit's rules of the corner's RC),
# then OpenSTA at every corner with the SDC of block/sdc.tcl
$(BB)/sta/rcx.txt: $(BLOCK_RES)/6_final.odb block/rcx.tcl tech/vaskel.tcl
	@mkdir -p $(@D)
	@cd $(@D) && VASKEL_ODB=$(BLOCK_RES)/6_final.odb VASKEL_OUT=$(BB)/sta \
	  $(OPENROAD) $(TOP)/block/rcx.tcl < /dev/null > rcx.log 2>&1 || { tail -20 rcx.log; exit 1; }

$(BB)/sta/readback.txt: $(BB)/sta/rcx.txt $(BLOCK_RES)/6_final.v $(BB)/src/$(BLOCK_TOP).sdc \
    $(call block_dep,$(BLOCK_LIBS)) block/sta.tcl tech/vaskel.tcl
	@$(call block_need,sta,$(BLOCK_LIBS))
	@rm -f $@
	@cd $(@D) && VASKEL_VERILOG=$(BLOCK_RES)/6_final.v VASKEL_LIBDIR=$(abspath $(BLOCK_LIBDIR)) VASKEL_SPEFDIR=$(BB)/sta \
	  VASKEL_SDC=$(BB)/src/$(BLOCK_TOP).sdc VASKEL_OUT=$(BB)/sta \
	  sta -no_init -exit $(TOP)/block/sta.tcl < /dev/null > sta.log 2>&1 || { tail -20 sta.log; exit 1; }

block-sta: $(BB)/sta/readback.txt
	@$(call block_need,sta,$(BLOCK_FINAL) $(BLOCK_LIBS) $(BB)/src/$(BLOCK_TOP).sdc)
	@$(BLOCK_GATE) sta $(BB)/sta

block-sdc-check: $(BB)/sta/readback.txt
	@$(call block_need,sdc-check,$(BLOCK_FINAL) $(BLOCK_LIBS) $(BB)/src/$(BLOCK_TOP).sdc)
	@$(BLOCK_GATE) sdc-check $(BB)/sta $(BLOCK_RES)/6_final.v

#---- block-sim: the chains simulated on Magic's flattened extraction of the
# merged GDS against OpenSTA with the same parasitics and derates of 1
# (block/blocksim.py).  The netlist simulated: rc1 (extresist's resistors,
# each capacitor once: flow/rc_once.py) or sim (capacitance only).  The
# SPEF is made from the capacitance-only netlist either way (rc_once keeps
# each net's capacitance).
BLOCK_SIM_NETLIST ?= rc1
BS          := $(BB)/sim
BLOCK_SIM_IDS := $(shell n=$$(echo $$(tclsh flow/numbers_get.tcl block chains) $$(tclsh flow/numbers_get.tcl block buffer_chains) | wc -w); \
  seq 0 $$((n + $$(tclsh flow/numbers_get.tcl block latches) - 1)))
BLOCK_SIM_NET := $(BS)/ext/$(BLOCK_TOP).$(BLOCK_SIM_NETLIST).spice
BLOCK_SIM_RUNS := $(foreach c,$(CORNERS),$(foreach i,$(BLOCK_SIM_IDS),$(BS)/$(BLOCK_SIM_NETLIST)/$(c).$(i).txt))
BLOCK_SIM_REPORTS = $(BLOCK_SIM_RUNS) $(BS)/sta/annotation.rpt
BLOCK_SIM_GATE := $(PYTHON) block/blocksim.py
# every step the verdict reads first removes the last report, so that no
# earlier verdict (the unmet list reads its first line) outlives a failed step
block_sim_stale = rm -f $(BS)/report.txt
PREREQS += $(BLOCK_SIM_REPORTS)
# the block's reports for tests/test_block_sim.py (block-prereqs stays without them)
.PHONY: block-sim-prereqs
block-sim-prereqs: $(BLOCK_SIM_REPORTS)

# Magic's flattened extraction: capacitances (sim), and in a run of its own
# (extresist may crash where the other netlists are fine) the resistors (rc)
$(BS)/ext/$(BLOCK_TOP).sim.spice: $(BLOCK_RES)/6_final.gds flow/magic/extract.tcl
	@$(block_sim_stale); mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$(BLOCK_TOP) VASKEL_GDS=$(BLOCK_RES)/6_final.gds VASKEL_FLAT=1 VASKEL_NETLISTS=sim \
	  $(MAGIC) $(TOP)/flow/magic/extract.tcl < /dev/null > extract.log 2>&1 \
	  || { tail -20 extract.log; echo "block-sim: FAIL Magic's flattened extraction (sim) stopped"; exit 1; }

$(BS)/ext/rc/$(BLOCK_TOP).rc.spice: $(BLOCK_RES)/6_final.gds flow/magic/extract.tcl
	@$(block_sim_stale); mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$(BLOCK_TOP) VASKEL_GDS=$(BLOCK_RES)/6_final.gds VASKEL_FLAT=1 VASKEL_NETLISTS=rc \
	  $(MAGIC) $(TOP)/flow/magic/extract.tcl < /dev/null > extract.log 2>&1 \
	  || { tail -20 extract.log; echo "block-sim: FAIL Magic's flattened extraction (rc) stopped"; exit 1; }

# resistors and each capacitor once (flow/rc_once.py), and its check
$(BS)/ext/$(BLOCK_TOP).rc1.spice: $(BS)/ext/$(BLOCK_TOP).sim.spice $(BS)/ext/rc/$(BLOCK_TOP).rc.spice
	@$(block_sim_stale)
	@test -f flow/rc_once.py || { echo "block-sim: FAIL no flow/rc_once.py to write the rc1 netlist"; exit 1; }
	@$(PYTHON) flow/rc_once.py write --cell $(BLOCK_TOP) --sim $(BS)/ext/$(BLOCK_TOP).sim.spice \
	  --rc $(BS)/ext/rc/$(BLOCK_TOP).rc.spice --out $@.tmp > $(BS)/ext/rc1.log 2>&1 \
	  || { cat $(BS)/ext/rc1.log; echo "block-sim: FAIL rc_once write"; exit 1; }
	@$(PYTHON) flow/rc_once.py check --cell $(BLOCK_TOP) --sim $(BS)/ext/$(BLOCK_TOP).sim.spice --rc1 $@.tmp \
	  >> $(BS)/ext/rc1.log 2>&1 || { cat $(BS)/ext/rc1.log; echo "block-sim: FAIL rc_once check"; exit 1; }
	@mv $@.tmp $@

# Magic's hierarchical extraction: the instances' ids and transforms
$(BS)/hier/$(BLOCK_TOP).hier.spice: $(BLOCK_RES)/6_final.gds block/sim_hier.tcl
	@$(block_sim_stale); mkdir -p $(@D)
	@cd $(@D) && VASKEL_CELL=$(BLOCK_TOP) VASKEL_GDS=$(BLOCK_RES)/6_final.gds \
	  $(MAGIC) $(TOP)/block/sim_hier.tcl < /dev/null > extract.log 2>&1 \
	  || { tail -20 extract.log; echo "block-sim: FAIL Magic's hierarchical extraction stopped"; exit 1; }

# Magic's instances and nets mapped to the routed netlist's; the SPEF
$(BS)/map/map.txt $(BS)/map/magic.spef &: $(BS)/ext/$(BLOCK_TOP).sim.spice $(BS)/hier/$(BLOCK_TOP).hier.spice \
    $(BLOCK_RES)/6_final.odb $(call block_dep,$(BLOCK_LEF)) $(foreach c,$(BLOCK_LIB_CELLS),$(B)/ext/$(c).sim.spice) block/blocksim.py
	@$(block_sim_stale)
	@$(call block_need,sim,$(BLOCK_LEF) $(BLOCK_RES)/6_final.def)
	@$(BLOCK_SIM_GATE) map $(BS)/ext/$(BLOCK_TOP).sim.spice $(BS)/hier/$(BLOCK_TOP).hier.spice \
	  $(BS)/hier/$(BLOCK_TOP).ext $(BLOCK_RES)/6_final.def $(BLOCK_LEF) $(B)/ext $(BS)/map

# one ngspice run per corner: every chain's input gets the same two edges at
# the same times, one result file per chain (switching them one at a time, in
# a run each, moved no delay by more than 0.11 %: block/README.md)
define block_sim_run
$(foreach i,$(BLOCK_SIM_IDS),$(BS)/$(BLOCK_SIM_NETLIST)/$(1).$(i).txt) &: $(BLOCK_SIM_NET) $(BS)/map/map.txt \
    $(B)/char/$(1)/drive.json block/blocksim.py char/drive.py tech/vaskel.tcl
	@$$(block_sim_stale); mkdir -p $(BS)/$(BLOCK_SIM_NETLIST); rm -f $(foreach i,$(BLOCK_SIM_IDS),$(BS)/$(BLOCK_SIM_NETLIST)/$(1).$(i).txt)
	@$(BLOCK_SIM_GATE) sim $(1) $(BLOCK_SIM_NET) $(BS)/map/map.txt $(BA) $(BS)/$(BLOCK_SIM_NETLIST) $(BLOCK_SIM_IDS)
endef
$(foreach c,$(CORNERS),$(eval $(call block_sim_run,$(c))))

# OpenSTA with the SPEF at every corner, derates 1
$(BS)/sta/annotation.rpt: $(BS)/map/magic.spef $(BLOCK_RES)/6_final.v $(BB)/src/$(BLOCK_TOP).sdc \
    $(call block_dep,$(BLOCK_LIBS)) block/sim_sta.tcl tech/vaskel.tcl
	@$(block_sim_stale)
	@$(call block_need,sim,$(BLOCK_LIBS))
	@rm -f $@ && mkdir -p $(@D)
	@cd $(@D) && VASKEL_VERILOG=$(BLOCK_RES)/6_final.v VASKEL_LIBDIR=$(abspath $(BLOCK_LIBDIR)) \
	  VASKEL_SPEF=$(BS)/map/magic.spef VASKEL_SDC=$(BB)/src/$(BLOCK_TOP).sdc VASKEL_OUT=$(BS)/sta \
	  sta -no_init -exit $(TOP)/block/sim_sta.tcl < /dev/null > sta.log 2>&1 \
	  || { tail -20 sta.log; echo "block-sim: FAIL OpenSTA stopped"; exit 1; }

# the chain half of make char-drive-compare (char/char.mk): OpenSTA as above
# with the Liberty of figures measured with linear ramps, against the same
# simulation; the report compares both Liberty files' chain delays with it
$(DRIVE_CMP_DIR)/sta/annotation.rpt: $(BS)/map/magic.spef $(BLOCK_RES)/6_final.v $(BB)/src/$(BLOCK_TOP).sdc \
    $(DRIVE_CMP_LIBS) block/sim_sta.tcl tech/vaskel.tcl
	@rm -f $@ && mkdir -p $(@D)
	@cd $(@D) && VASKEL_VERILOG=$(BLOCK_RES)/6_final.v VASKEL_LIBDIR=$(abspath $(DRIVE_CMP_DIR))/lib \
	  VASKEL_SPEF=$(BS)/map/magic.spef VASKEL_SDC=$(BB)/src/$(BLOCK_TOP).sdc VASKEL_OUT=$(abspath $(DRIVE_CMP_DIR))/sta \
	  sta -no_init -exit $(TOP)/block/sim_sta.tcl < /dev/null > sta.log 2>&1 \
	  || { tail -20 sta.log; echo "char-drive-compare: OpenSTA stopped"; exit 1; }
char-drive-compare: $(BLOCK_SIM_REPORTS) $(DRIVE_CMP_DIR)/sta/annotation.rpt

block-sim: $(BLOCK_SIM_REPORTS)
	@$(block_sim_stale)
	@$(call block_need,sim,$(BLOCK_FINAL) $(BLOCK_LIBS) $(BLOCK_SIM_NET) $(BS)/map/map.txt)
	@$(BLOCK_SIM_GATE) gate $(BLOCK_SIM_NET) $(BS)/map/map.txt $(BS)/$(BLOCK_SIM_NETLIST) $(BS)/sta $(BS)/report.txt
