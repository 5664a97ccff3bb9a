#------------------------------------------------------------------------------
# block/sim_hier.tcl -- Magic's hierarchical (not flattened) extraction of
# the routed block's merged GDS, for the gate block-sim: the top cell's .ext
# (its `use` lines: each instance's Magic id, cell and transform) and the
# hierarchical netlist <cell>.hier.spice (ext2spice hierarchy on; every
# capacitance, cthresh 0), whose X lines tie Magic's ids to the nets.
# env: VASKEL_CELL (top cell), VASKEL_GDS (GDS file).
# The GDS is read as flow/magic/extract.tcl reads it (gds noduplicates), so
# the ids are the ones its flattened extraction names nodes by.
# What it is not: the netlists that are simulated (flow/magic/extract.tcl,
# VASKEL_FLAT=1) nor a verdict (block/blocksim.py map maps and checks).
# usage: magic -dnull -noconsole -rcfile <kit magicrc> block/sim_hier.tcl
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] .. flow magic vaskel.tcl]
::vaskel::run {
    set cell $::env(VASKEL_CELL)
    drc off
    gds noduplicates true
    gds read $::env(VASKEL_GDS)
    load $cell
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy on
    ext2spice -o $cell.hier.spice
    foreach f [list $cell.ext $cell.hier.spice] {
        if {![file exists $f] || [file size $f] == 0} { error "no $f written" }
    }
}
quit -noprompt
