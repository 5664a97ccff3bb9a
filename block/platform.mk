#------------------------------------------------------------------------------
# block/platform.mk -- the config.mk of the flow platform `vaskel`, copied by
# block/platform.tcl to $(B)/platform/vaskel/config.mk.
# What it is: the platform's tech/library variables for OpenROAD-flow-scripts;
# every file it names is in the built platform folder (PLATFORM_DIR), which
# block/platform.tcl writes from the library's own LEF, Liberty and GDS.
# Each @...@ placeholder is replaced by block/platform.tcl: with its value in
# tech/vaskel.tcl, with the Makefile's TAP and FILLS (tap and fill cells), or
# with the buffer cell of the Makefile's LOGIC and its pins from its committed LEF.
# What it is not: the design's settings (block/config.mk).  Values set here
# with `=` override the design's; those a design may change use `?=`.
#------------------------------------------------------------------------------
export PROCESS = 130

export TECH_LEF  = $(PLATFORM_DIR)/lef/vaskel_tech.tlef
export SC_LEF    = $(PLATFORM_DIR)/lef/vaskel.lef
# the flow runs at `block flow_corner`; sign-off STA (block/sta.tcl) takes every corner
export LIB_FILES = $(PLATFORM_DIR)/lib/@flow_lib@.lib
export GDS_FILES = $(PLATFORM_DIR)/gds/vaskel.gds

export PLACE_SITE    = @site@
export TAP_CELL_NAME = @tap_cell@
export TAPCELL_TCL   = $(PLATFORM_DIR)/tapcell.tcl
export FILL_CELLS    = @fill_cells@
# taps and fillers are placed by their own steps, never by the resizer
export DONT_USE_CELLS = @tap_cell@ @fill_cells@

# the library's buffer: the resizer's (repair_design, buffer_ports) and the
# clock tree's.  The flow has no root-buffer setting of its own; with one
# buffer in the library CTS can take no other at the root.
export MIN_BUF_CELL_AND_PORTS = @buf_cell@ @buf_in@ @buf_out@
export CTS_BUF_LIST ?= @buf_cell@

export PDN_TCL         = $(PLATFORM_DIR)/pdn.tcl
export SET_RC_TCL      = $(PLATFORM_DIR)/setRC.tcl
export FASTROUTE_TCL   = $(PLATFORM_DIR)/fastroute.tcl
export MAKE_TRACKS     = $(PLATFORM_DIR)/make_tracks.tcl
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/vaskel.lyt

export IO_PLACER_H ?= @io_h@
export IO_PLACER_V ?= @io_v@
export MIN_ROUTING_LAYER = @route_min@
export MIN_CLK_ROUTING_LAYER = @route_min@
export MAX_ROUTING_LAYER = @route_max@

export PLACE_DENSITY ?= @place_density@

# the supply of the flow's corner (its vdd in tech/vaskel.tcl)
export PWR_NETS_VOLTAGES ?= VPWR @flow_vdd@
export GND_NETS_VOLTAGES ?= VGND 0.0
# the layer of the flow's IR-drop picture in its final report
export IR_DROP_LAYER ?= met1
