#------------------------------------------------------------------------------
# tech/vaskel.tcl -- Vaskel's one file of numbers.
#
# What it is: every number of the template, the corners, the characterisation
# set-up, the limits of sign-off and the block's timing set-up, as one Tcl
# dict, ::vaskel::N.  Values marked "specification" are the specification's
# (section named); values marked "project" are the ones the specification
# leaves to the project, fixed here and quoted in every datasheet.
# What it is not: a place for per-cell geometry (that is in cells/<cell>/).
#
# Every script and test reads its limits from here: Tcl by `source`, Python
# through flow/vnumbers.py (which asks tclsh for this dict as JSON).
# Units: um, ns, pF, V, C unless a key says otherwise.
#------------------------------------------------------------------------------

namespace eval ::vaskel {
    variable N [dict create]
}

#---- template (specification section 1) -------------------------------------
dict set ::vaskel::N template height            3.33   ;# um, cell height (specification)
dict set ::vaskel::N template site name         vaskel_site ;# the library's own SITE (project; not "unit")
dict set ::vaskel::N template site class        CORE   ;# (specification)
dict set ::vaskel::N template site width        0.48   ;# um (specification)
dict set ::vaskel::N template site symmetry     "X Y"  ;# rows are mirrored every other row (specification)
dict set ::vaskel::N template hpitch            0.37   ;# um, met1 horizontal track pitch (specification)
dict set ::vaskel::N template hoffset           0.185  ;# um, first met1 horizontal track, y = 0.185 + k*0.37 (specification)
dict set ::vaskel::N template htracks           9      ;# met1 horizontal tracks per row (specification)
dict set ::vaskel::N template vpitch            0.48   ;# um, li1 and met1 vertical track pitch (specification)
dict set ::vaskel::N template voffset           0.24   ;# um, first vertical track, x = 0.24 + k*0.48 (specification)
dict set ::vaskel::N template grid              0.005  ;# um, manufacturing grid of sky130A

#---- rails (project) ---------------------------------------------------------
dict set ::vaskel::N rail layers                {li1 met1} ;# each rail is drawn on li1 and met1, tied by mcon (project)
dict set ::vaskel::N rail met1_width            0.48   ;# um, met1 rail, centred on the cell's top and bottom edge (project)
dict set ::vaskel::N rail li1_width             0.34   ;# um, li1 rail under it, same centre (project)
dict set ::vaskel::N rail mcon_pitch            0.48   ;# um, one mcon per site, at x = 0.24 + k*0.48 (project)
dict set ::vaskel::N rail mcon_size             0.17   ;# um, side of the mcon square (the kit's ct.1), in the rails and in the template gate's pin access test (project)
dict set ::vaskel::N rail bottom                VGND   ;# rail at y = 0 in an unmirrored row
dict set ::vaskel::N rail top                   VPWR   ;# rail at y = height in an unmirrored row

#---- pins (project) ----------------------------------------------------------
dict set ::vaskel::N pin layer                  li1    ;# signal pins are li1 shapes (project)
dict set ::vaskel::N pin tracks                 {1 2 3 4 5 6 7} ;# k of the met1 horizontal tracks a pin may cover (0 and 8 lie under the rails) (project)
dict set ::vaskel::N pin vtrack_rule            "x = voffset + k*vpitch" ;# every signal pin covers at least one vertical track (project)
dict set ::vaskel::N pin min_access             2      ;# each signal pin covers at least this many track crossings (project)

#---- wells and implants (project) ---------------------------------------------
dict set ::vaskel::N well nwell_bottom          1.665  ;# um, nwell lower edge, the row's mid-line, met1 track 4 (project)
dict set ::vaskel::N well nwell_top             3.52   ;# um, nwell upper edge, 0.19 past the VPWR rail's centre so taps are enclosed (project)
dict set ::vaskel::N well nwell_side            0.19   ;# um, nwell overhang past the cell's side edges, so the one-site tap's n+ tap is enclosed by 0.18 (project)
dict set ::vaskel::N well implant_mid           1.665  ;# um, nsdm/psdm boundary: nsdm below, psdm above (project)
dict set ::vaskel::N well nsdm_bottom          -0.19   ;# um, nsdm lower edge in logic cells (project)
dict set ::vaskel::N well psdm_top              3.52   ;# um, psdm upper edge in logic cells (project)
dict set ::vaskel::N well tap_band              0.19   ;# um, in the tap cell the row's own implant stays within this distance of each rail centre ... (project)
dict set ::vaskel::N well tap_mid_band          0.38   ;# um, ... and within this distance of the mid-line, so no implant meets its like at a corner only (nsdm/psdm width and spacing 0.38) (project)
dict set ::vaskel::N well poly_side_keepout     0.105  ;# um, least distance of poly from a cell's side edge: half the 0.21 poly spacing (project)
dict set ::vaskel::N well npc_side_keepout      0.135  ;# um, least distance of NPC (0.1 around a poly contact) from a side edge: half the 0.27 NPC spacing (project)
dict set ::vaskel::N well diff_side_keepout     0.135  ;# um, least distance of any diffusion from a cell's side edge: half the 0.27 diff spacing (project)
dict set ::vaskel::N well max_tap_distance      28.8   ;# um, largest centre-to-centre distance between tap cells in one row (60 sites) (project)
dict set ::vaskel::N well tap_rule              15.0   ;# um, the kit's latch-up rule that bounds it: no diffusion farther than this from a tap (Magic full DRC)

#---- devices (specification section 1) --------------------------------------
dict set ::vaskel::N device nfet                sky130_fd_pr__nfet_01v8
dict set ::vaskel::N device pfet                sky130_fd_pr__pfet_01v8
dict set ::vaskel::N device pg_pins             {VPWR VGND VPB VNB}

#---- corners (specification section 3) --------------------------------------
dict set ::vaskel::N corners                    {tt ss}
dict set ::vaskel::N corner tt process          tt     ;# section of the kit's model library
dict set ::vaskel::N corner tt temp             25     ;# C
dict set ::vaskel::N corner tt vdd              1.80   ;# V
dict set ::vaskel::N corner tt lib              vaskel_tt_025C_1v80
dict set ::vaskel::N corner tt rc               nominal ;# corner-RC pair (specification section 7)
dict set ::vaskel::N corner ss process          ss
dict set ::vaskel::N corner ss temp             100
dict set ::vaskel::N corner ss vdd              1.60
dict set ::vaskel::N corner ss lib              vaskel_ss_100C_1v60
dict set ::vaskel::N corner ss rc               maximum

#---- characterisation (project, the method) -----------------------------------
dict set ::vaskel::N char models                libs.tech/combined/sky130.lib.spice ;# under $PDK_ROOT/$PDK; loads faster than libs.tech/ngspice's
dict set ::vaskel::N char slew_index            {0.01 0.03 0.08 0.2 0.5 1.0 1.5} ;# ns, input transition, 20-80 %
dict set ::vaskel::N char load_index            {0.0005 0.0015 0.0045 0.009 0.02 0.05 0.12} ;# pF, output load
dict set ::vaskel::N char delay_threshold       50     ;# %, input and output
dict set ::vaskel::N char slew_lower            20     ;# %
dict set ::vaskel::N char slew_upper            80     ;# %
dict set ::vaskel::N char slew_derate           1.0    ;# slew_derate_from_library: tables hold 20-80 % times as they are
dict set ::vaskel::N char gmin                  1e-15  ;# S; the default gmin inflated a 0.2 pW leakage to 3.4 pW
dict set ::vaskel::N char max_step              2e-12  ;# s; without it 20-80 % times of fast edges moved by up to 12 %
dict set ::vaskel::N char sim_options           {klu}  ;# ngspice options of the characterisation deck (char/characterise.py) besides gmin: KLU, the sparse solver; on vaskel_buf_x2's rc1 deck at tt it took 164 s instead of 222 s, every output crossing within 3e-23 s of the default solver's (one run each, the deck of `make prereqs` on commit 47b9379); the arc-check's benches keep the default solver, but the latch's (char/bench/vaskel_latch_x1.sp says why) (project)
dict set ::vaskel::N char leak_settle           200e-9 ;# s after the last edge before leakage is read
dict set ::vaskel::N char leakage_rule          mean   ;# cell_leakage_power is the mean of the per-state leakage_power groups (each with its `when`), as the kit's Liberty books it and OpenSTA uses it when no `when` matches (project)
dict set ::vaskel::N char point_slew            0.08   ;# ns, the stated point of the datasheets
dict set ::vaskel::N char point_load            0.009  ;# pF, the stated point of the datasheets
dict set ::vaskel::N char arc_points            {{0.05 0.006} {0.35 0.035}} ;# {ns pF}: input transition and load of the arc-check's two points between grid points, each inside a cell of the slew and load indices; the table value there is interpolated bilinearly, as OpenSTA does (project)
dict set ::vaskel::N char template_delay        {input_net_transition total_output_net_capacitance} ;# variable_1 and variable_2 of the template of the delay and transition tables (project)
dict set ::vaskel::N char template_energy       {input_transition_time total_output_net_capacitance} ;# variable_1 and variable_2 of the template of the internal energy tables (project)
dict set ::vaskel::N char template_energy_pin   {input_transition_time} ;# variable_1 of the template of an input pin's own internal energy table (one variable: a latch's clock pin with its output unchanged, its data pin while opaque) (project)
dict set ::vaskel::N char template_constraint   {related_pin_transition constrained_pin_transition} ;# variable_1 and variable_2 of the template of constraint tables (setup, hold), for the sequential cells to come (project)
dict set ::vaskel::N char variable_index        {input_net_transition slew_index input_transition_time slew_index total_output_net_capacitance load_index related_pin_transition slew_index constrained_pin_transition slew_index} ;# the index of this section each template variable takes its values from; lib-check holds every template and every table's own indices to it (project)
dict set ::vaskel::N char fanout_load           1      ;# fanout units of each input pin (Liberty default_fanout_load), so the block's max fanout counts input pins (project)
dict set ::vaskel::N char extraction            rc1    ;# the netlist characterised: "cap" (build/ext/<cell>.sim.spice, every capacitor, no resistor), "rc" (.rc.spice, extresist's: resistors, couplings counted twice) or "rc1" (.rc1.spice, flow/rc_once.py: extresist's resistors, each capacitor of .sim.spice once); see extraction_why (project)
dict set ::vaskel::N char rc1_spread_max        0      ;# nodes: flow/rc_once.py spreads a net's half of each coupling over the net's sub-nodes when the net has at most this many, else puts it at the net's heaviest node (ground capacitors are always spread).  0, all at the heaviest node: spread (a value of 16 or more, for the inverter) the deck of vaskel_inv_x1 at tt ran 35.5 s against 24.4 s and its delays at three points moved by 0.06 % at most; spread in the block, its rails' 2000 nodes each made 291 269 capacitors of its 605 (a trial on the tree of commit 969aec0, ngspice -b on the characteriser's deck with each netlist; not kept) (project)
dict set ::vaskel::N char extraction_why        "rc1: extresist's resistors with each capacitor of the cap netlist once (flow/rc_once.py; every net's and net pair's capacitance within limit rc1_rel or rc1_abs_fF of cap's, gate rc1-check). On vaskel_inv_x1 at tt, cap's delays and transitions are 1.5 to 12.6 %, mean 5.5 %, below rc1's, for want of the resistors; rc counts every coupling capacitor a second time, as a ground capacitor, which puts 9.1 % on the input capacitance and 13.2 % on the rise energy at the datasheet point, where rc1 is within 0.3 % of cap; on vaskel_buf_x2, cap is 3.4 to 13.8 %, mean 7.9 %, below rc1, and rc, which also drops the couplings of the internal net, has mean delays 1.9 % (rise) and 2.5 % (fall) below rc1's (all from `make char-extraction-update` on commit da6b63b, a clean tree; see 'Which extracted netlist the characterisation uses')"

#---- sign-off limits (specification sections 4 and 5) ------------------------
dict set ::vaskel::N limit lib_rel              0.01   ;# a committed Liberty figure lies within 1 % ...
dict set ::vaskel::N limit lib_abs_ps           0.5    ;# ... or 0.5 ps of the regenerated one
dict set ::vaskel::N limit arc_rel              0.05   ;# one re-simulated arc per cell lies within 5 % ...
dict set ::vaskel::N limit arc_abs_ps           2.0    ;# ... or 2 ps of its table, whichever is larger
dict set ::vaskel::N limit arc_energy_rel       0.05   ;# the arc-check's energy of a latch's clock pin (its output unchanged): each of the rise and the fall lies within this fraction of the bench's energy over the whole clock cycle (rise plus fall, at that slew), as the rise alone lies near zero at fast slews (project)
dict set ::vaskel::N limit rc1_rel              0.01   ;# each net's and each net pair's capacitance in the rc1 netlist (flow/rc_once.py) lies within 1 % ... (project)
dict set ::vaskel::N limit rc1_abs_fF           0.01   ;# ... or 0.01 fF of the sim netlist's, whichever is larger (project)
dict set ::vaskel::N limit block_sim_rel        0.05   ;# block-sim: OpenSTA's port-to-port delay of every chain of the routed block, at every corner and edge, lies within 5 % of the transistor-level simulation of the block's own extracted layout; the arc-check's 5 % for one arc, as the chains are made of the cells' arcs and both sides see the same parasitics (project)
dict set ::vaskel::N limit drc_errors           0      ;# Magic full DRC and the kit's KLayout deck
dict set ::vaskel::N limit ci_minutes           60     ;# CI ends within this ... (specification section 4)
dict set ::vaskel::N limit ci_cores             2      ;# ... on a machine of this many cores (specification section 4)
dict set ::vaskel::N limit puf_bias             {0.40 0.60} ;# fraction of ones per instance
dict set ::vaskel::N limit puf_uniqueness       {0.40 0.60} ;# mean inter-instance Hamming distance
dict set ::vaskel::N limit lvs_tolerance_source "netgen setup of the kit (property tolerance of the nfet and pfet); read from there, not restated"

#---- block timing set-up (specification section 7) ---------------------------
dict set ::vaskel::N block clock                clk
dict set ::vaskel::N block period               10.0   ;# ns, at both corners
dict set ::vaskel::N block io_delay             2.0    ;# ns, input and output, relative to clk
dict set ::vaskel::N block input_transition     0.10   ;# ns
dict set ::vaskel::N block output_load          0.010  ;# pF
dict set ::vaskel::N block derate_early         0.95   ;# cells and nets
dict set ::vaskel::N block derate_late          1.05   ;# cells and nets
dict set ::vaskel::N block max_transition       1.5    ;# ns
dict set ::vaskel::N block max_fanout           10
dict set ::vaskel::N block max_capacitance      liberty ;# from each output pin's Liberty value

#---- kit-equality XOR (specification section 4 item 6) -----------------------
dict set ::vaskel::N xor layers                 {65/20 66/20 68/20} ;# GDS layer/datatype of diffusion, poly, met1 drawing: the layers compared (specification)
dict set ::vaskel::N xor layer_names            {diff poly met1} ;# names of the same layers, in the same order, for reports
dict set ::vaskel::N xor boundary               {235/4 236/0 81/4} ;# a cell's boundary is the box of the first of these it holds: prBoundary.boundary, boundary, areaid.standardc (project)
dict set ::vaskel::N xor orients                {N FN FS S} ;# orientations of our cell tried against each kit cell (project)
dict set ::vaskel::N xor dbu                    0.001  ;# um, every layout is brought to this grid before the XOR (project)

#---- comparison with the kit (specification section 8; make compare, flow/compare.py) ----
dict set ::vaskel::N compare hd_lib             libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib ;# under $PDK_ROOT/$PDK: sky130_fd_sc_hd at tt (specification)
dict set ::vaskel::N compare hs_lib             platforms/sky130hs/lib/sky130_fd_sc_hs__tt_025C_1v80.lib ;# under $FLOW_HOME: sky130_fd_sc_hs at tt, the flow's sky130hs platform (specification)
dict set ::vaskel::N compare kit_cells          {vaskel_inv_x1 inv_1 vaskel_buf_x2 buf_2 vaskel_latch_x1 dlxtp_1} ;# each cell's nearest kit cell, the part after sky130_fd_sc_<lib>__ in both libraries: the same function at the smallest drive that matches ours (inv_1: nfet 0.65, pfet 1.00 um as ours; buf_2 as the x2 buffer; dlxtp_1, the positive-enable latch with Q only) (project)
dict set ::vaskel::N compare kit_pins           {CLK GATE} ;# our pin and the kit cell's name of the same pin, where they differ (project)
dict set ::vaskel::N compare point              {0.05 0.005} ;# {ns pF}: input transition and load of the first point of the comparison (issue 7, item 7); the second is the datasheets' point, char point_slew and point_load (project)

#---- block: the routed block of inverter chains (block/) ---------------------
dict set ::vaskel::N block design               vaskel_chains ;# top module of the routed block (project)
dict set ::vaskel::N block chains               {8 16 24 32} ;# inverters in chain i, from port in<i> to port out<i> (project)
dict set ::vaskel::N block core_sites           144    ;# core width in sites, 69.12 um: more than two tap distances per row (project)
dict set ::vaskel::N block core_rows            9      ;# rows of the core (project)
dict set ::vaskel::N block margin_x             4.8    ;# um, die edge to core, left and right (project)
dict set ::vaskel::N block margin_y             6.66   ;# um, die edge to core, bottom and top (project)
dict set ::vaskel::N block place_density        0.60   ;# the flow's PLACE_DENSITY (project)
dict set ::vaskel::N block io_layers            {met3 met2} ;# layers of the block's pins: horizontal edges' pins, vertical edges' pins (project)
dict set ::vaskel::N block route_layers         {met1 met3} ;# lowest and highest signal routing layer; met4 carries the power straps (project)
dict set ::vaskel::N block track_met2           {0.48 0.24 0.48 0.24} ;# um, x pitch, x offset, y pitch, y offset (project)
dict set ::vaskel::N block track_met3           {0.74 0.37 0.74 0.37} ;# um, as above (project)
dict set ::vaskel::N block track_met4           {0.96 0.48 0.96 0.48} ;# um, as above (project)
dict set ::vaskel::N block track_met5           {3.33 1.665 3.33 1.665} ;# um, as above (project)
dict set ::vaskel::N block strap_layer          met4   ;# vertical power straps, also the block's power pins (project)
dict set ::vaskel::N block strap_width          1.6    ;# um (project)
dict set ::vaskel::N block strap_pitch          27.84  ;# um, one VPWR and one VGND strap per pitch (project)
dict set ::vaskel::N block strap_offset         6.96   ;# um, first strap from the core's left edge (project)
dict set ::vaskel::N block rc_rules_nominal     libs.tech/openlane/rules.openrcx.sky130A.nom.calibre ;# under $PDK_ROOT/$PDK: OpenRCX rules of the nominal RC corner (project)
dict set ::vaskel::N block rc_rules_maximum     libs.tech/openlane/rules.openrcx.sky130A.max.calibre ;# the maximum RC corner (project)
dict set ::vaskel::N block seed                 1      ;# the flow's OR_SEED, its only seed (project)
dict set ::vaskel::N block buffer_chains        {16}   ;# buffers in chain j, after the inverter chains: from port in<n+j> to port out<n+j>, n the number of inverter chains (project)
dict set ::vaskel::N block latches              4      ;# latch paths, after the buffer chains, each from port in<k> to port out<k> through one vaskel_latch_x1 (the Makefile's SEQ) whose enable is `block clock`: 4 clock sinks, on which the flow's CTS builds a tree of the library's buffer (a root buffer and two leaf buffers, two latches each; with 8 latches the same three buffers, four latches each; a run of the flow on each with a stand-in Liberty of the latch, by hand); few, as each latch path adds a latch's extracted netlist to block-sim's simulation of the whole block (with 8, its two ngspice runs took 101.2 and 102.5 s, by hand on the code of commit f49b5bb with a stand-in Liberty of the latch, against 46.4 and 48.4 s without latches, make block-sim on commit 618d3fd) (project)
dict set ::vaskel::N block latch_chain          {2 2}  ;# inverters of each latch path before the latch's data pin and after its output; even counts, so each port sees the latch's own sense (project)
dict set ::vaskel::N block port_buffers         1      ;# 1: the flow's buffer_ports may put one buffer on each data port (an input but clk, an output); 0: none, DONT_BUFFER_PORTS (project)
dict set ::vaskel::N block flow_corner          tt     ;# corner of the flow's own timing: its Liberty (LIB_FILES) and its supply (PWR_NETS_VOLTAGES, the corner's vdd); sign-off STA takes every corner (project)
dict set ::vaskel::N block report_digits        4      ;# digits OpenSTA prints in the block's reports and write_sdc (block/sta.tcl); a difference below half a unit of the last digit is rounding to the gates (project)
dict set ::vaskel::N block wire_cap_rel         1e-6   ;# relative: the wire capacitance OpenSTA holds at a corner equals the sum of that corner's SPEF within this (block-sdc-check); the two corners' sums differ by far more (project)
dict set ::vaskel::N block sim_first_edge       0.5    ;# ns, block-sim: the input's first (rising) edge, after the start of the transient (project)
dict set ::vaskel::N block sim_window           3.0    ;# ns, block-sim: each edge's window, the falling edge this long after the rising one; every node of the chain must lie within char settle_frac of a rail at its end (project)
dict set ::vaskel::N block sim_options          {klu}  ;# ngspice options of block-sim besides char gmin: KLU, the sparse solver; on chain 3 at tt it gave the default solver's delays to 1e-6 ps in 12.5 s instead of 20 s (capacitance only) and 56 s instead of 99 s (with extresist's resistors) (project)

#---- characterisation windows (char/) -----------------------------------------
dict set ::vaskel::N char edge_window           10     ;# ns, each input edge's window in the characterisation deck; the output and every internal node must end it within settle_frac of a rail, else the characterisation fails. 10 ns, not 20: with 10 every table figure of vaskel_inv_x1 and vaskel_buf_x2 at tt and ss was the same as with 20 within 0.11 % (an energy of the inverter at ss; delays, transitions and capacitances within 0.002 %), and each deck ran in about half the time (characterise.py on the build of commit b573f3d, run once with each value; not a make target) (project)
dict set ::vaskel::N char settle_frac           0.01   ;# fraction of VDD: at the end of each edge window the output and every internal node of each instance lie within this of a rail, else the characterisation fails (project)
dict set ::vaskel::N char still_window          1.0    ;# ns: an internal node of the latch off every rail at a window's end counts as settled only if it moved by less than settle_frac of VDD over the window's last still_window: the middle node of the feedback stack while both of its devices are off is held by its own charge (a gate's coupling lifts it past the rail) and drifts back by leakage over microseconds; each such node is named in the cell's figures (held_by_charge) (project)
dict set ::vaskel::N char cap_pre               0.2    ;# ns: an input's charge is integrated from this long before each of its edges to the end of that edge's window (edge_window), when the input, the output and every internal node have settled (settle_frac); capacitance = charge / VDD (project)
dict set ::vaskel::N char tol_time              0.02   ;# tests: a delay or transition of the Liberty lies within this fraction of the independent bench's (project)
dict set ::vaskel::N char tol_cap               0.01   ;# tests: a pin capacitance within this fraction of the resistor-driven bench's (project)
dict set ::vaskel::N char tol_energy            0.03   ;# tests: an internal energy within this fraction of the bench's (project)
dict set ::vaskel::N char tol_leak              0.01   ;# tests: a leakage power within this fraction of the bench's (project)
dict set ::vaskel::N char bench_r_drive         2000   ;# ohm: the independent bench drives the input through this resistor when it measures the input's charge (project)
dict set ::vaskel::N char drive_method          "each table instance's input, and each bench's, is a PWL source: the waveform at the input of stage drive_stage of a chain of drive_stages drive_cell on the characterised netlist, each stage loaded by the next and drive_load, the first driven by a linear ramp of drive_ramp (char/drive.py record, build/char/<corner>/drive.json, one per corner); normalised to its own 20-80 % time with 0 at its 50 % crossing, trimmed within drive_trim of VDD of the rails, drive_points points per edge; scaled so that its 20-80 % time is the index's slew, its 50 % crossing at the edge's time, held at the rails outside. Delay is from that 50 % crossing; the source is the driver, its energy is not the cell's" ;# why: in a routed chain each input is driven by a cell, whose output has a soft start and a long tail; a ramp of the same 20-80 % time made a stage 29.1 ps where the real waveform made 31.6 ps, as measured at review (issue 6, section Why) (project)
dict set ::vaskel::N char drive_cell            vaskel_inv_x1 ;# the driver of the recorded waveform: the library's smallest inverter (project)
dict set ::vaskel::N char drive_stages          7      ;# cells in the chain: the recorded stage is followed by two, so that it is loaded as in a chain, by a stage that drives a stage (project)
dict set ::vaskel::N char drive_stage           5      ;# the stage whose input is recorded, four stages after the ramp: there its normalised shape differs from the stage before's by 0.2 to 0.25 % of VDD at tt (0.2 % is the trim of the two ends), while at stage 4 the rise still differed from stage 3's by 1.1 %; written in drive.json as change_from_previous_stage and held below char tol_drive_shape by a test (project)
dict set ::vaskel::N char drive_load            0.006  ;# pF, extra load on each stage's output; with the next inverter's input (2.7 fF) a stage drives about the datasheets' point load, point_load (project)
dict set ::vaskel::N char drive_ramp            0.08   ;# ns, 20-80 % time of the linear ramp driving the chain's first stage: the datasheets' point slew (project)
dict set ::vaskel::N char drive_trim            0.002  ;# fraction of VDD: each recorded edge is trimmed where it lies within this of a rail; the PWL holds the rail there (project)
dict set ::vaskel::N char drive_points          96     ;# points kept per edge, chosen one by one where linear interpolation is farthest off; the largest error left is written in drive.json as interp_error (about 1e-4 of VDD), below a tenth of char tol_drive_shape (tested). Against 400 points, vaskel_inv_x1's tables at tt moved by up to 0.25 % and 0.3 ps with 96 points (0.3 ps is the spread of the transient's own time steps), by up to 0.7 % with 64 and 0.8 % (0.5 ps) with 48, all at the slowest slew (a one-off run by hand of char/drive.py's record and characterise() with this key changed, on the tree of commit 2cc718c; not a make target) (project)
dict set ::vaskel::N char drive_max_step        0.5e-12 ;# s, largest time step of the chain's transient, so that the kept samples follow the waveform (project)
dict set ::vaskel::N char tol_drive_pwl         0.002  ;# tests: the 20-80 % time of a PWL made for a slew lies within this fraction of the slew, and its 50 % crossing within this fraction of the slew of the time asked, measured by ngspice's .meas (project)
dict set ::vaskel::N char tol_drive_shape       0.01   ;# tests: fraction of VDD: each point of the recorded shape lies within this of the shape of an inverter chain the test simulates and normalises by itself (project)

#---- simulation gate, sim-check (project) ------------------------------------
dict set ::vaskel::N sim high                   0.9    ;# fraction of VDD: a sample the Verilog model gives as 1 lies above this (project)
dict set ::vaskel::N sim low                    0.1    ;# fraction of VDD: a sample the Verilog model gives as 0 lies below this (project)
dict set ::vaskel::N sim dc_current_max         1e-14  ;# A, largest DC current into any supply port of a cell without devices; below the leakage of one off minimum nfet (W 0.42 L 0.15) at every corner, as a test of sim-check shows (project)
dict set ::vaskel::N sim dc_probe_wl            {0.42 0.15} ;# um, W and L of that off nfet: the kit's least nfet, which the test of dc_current_max simulates (project)
dict set ::vaskel::N sim guard_s                600    ;# s, wall-clock guard per ngspice session: a safety net that fails, never a limit (project)
dict set ::vaskel::N limit write_margin         0.10   ;# fraction of VDD: gate write-margin; at every corner of the numbers, writing the latch's state node X high and writing it low, X must end at least this far past the forward inverter's switching threshold V_M while the clocked feedback fights the input path at full strength. A tenth of the supply, so that the written level clears V_M with room for what this DC check leaves out (device mismatch, supply noise, the timing of the clock's edges); a choice of the project, not a measured spread (project)
dict set ::vaskel::N sim write_margin_method    "on a copy of the latch's extracted netlist (the one char extraction names) the gates of the feedback's two clocked devices (the nfet between X and nm gated by clkb, the pfet between X and pm gated by CLK, found by their terminals) are tied to the rail that turns each on; CLK high (the transmission gate on), y held at the old value by a voltage source, D set to write the new one; V(X) is read at the operating point where the forward inverter takes it, at its two gates (in the rc1 netlist the fight's current drops along X's resistors), the one of less margin. V_M is the X at which V(y) = V(X), from a DC sweep of a source on X in a second copy of the same netlist with the feedback's two devices tied off and CLK low, so that nothing but gates hangs on X. Margin = (V(X) - V_M) / VDD writing X high (y held at VDD, D low), (V_M - V(X)) / VDD writing X low (y held at 0, D high)" ;# the fight that the input path must win (Sequential Circuit Design, VLSI II, slide 48), taken with the feedback on although in the cell it is off while CLK is high (sim/write_margin.py) (project)
dict set ::vaskel::N sim write_margin_step      0.0005 ;# fraction of VDD: step of the DC sweep of X that finds V_M, which is interpolated linearly between steps (project)
