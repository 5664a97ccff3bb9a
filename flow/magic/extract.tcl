#------------------------------------------------------------------------------
# flow/magic/extract.tcl -- netlists of one layout, extracted from its GDS.
# env: VASKEL_CELL (top cell), VASKEL_GDS (GDS file), VASKEL_FLAT (1: flatten
# first, for a block), VASKEL_NETLISTS (the netlists this run writes):
#   lvs   <cell>.lvs.spice  devices only, for Netgen
#   sim   <cell>.sim.spice  devices and every coupling capacitance (cthresh 0),
#                           for ngspice
#   rc    <cell>.rc.spice   as .sim.spice plus extresist's resistors; with
#                           VASKEL_FLAT on the flattened copy (extresist crashed
#                           on a hierarchical cell, not on a flat one).  It
#                           counts each coupling a second time to the substrate:
#                           flow/rc_once.py makes <cell>.rc1.spice from it and
#                           .sim.spice
#   unset .lvs.spice and .sim.spice (the block's use, flat)
# The Makefile runs each cell's three in three Magic runs (step 3), so that a
# crash of the resistance extraction (Magic's extresist segfaults on some
# damaged layouts) keeps neither Netgen nor sim-check from giving its verdict.
# Each run ends with an error if a netlist it names is missing or empty.
# Extraction reads the GDS, not the .mag, so that what the GDS writer dropped
# is missing here too.  Not an LVS: Netgen compares (the Makefile).
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] vaskel.tcl]
::vaskel::run {
    set cell $::env(VASKEL_CELL)
    set flat [expr {[info exists ::env(VASKEL_FLAT)] && $::env(VASKEL_FLAT)}]
    set which [expr {[info exists ::env(VASKEL_NETLISTS)] ? $::env(VASKEL_NETLISTS) : "lvs sim"}]
    foreach w $which {
        if {$w ni {lvs sim rc}} { error "VASKEL_NETLISTS holds $w; lvs, sim or rc" }
    }
    drc off
    gds noduplicates true
    gds read $::env(VASKEL_GDS)
    load $cell
    if {$flat} {
        # the flat copy takes the cell's own name, so the subcircuit keeps it
        cellname rename $cell ${cell}_hier
        flatten $cell
        load $cell
    }
    select top cell
    extract do local
    extract all
    ext2spice lvs
    set want {}
    if {"lvs" in $which} {
        ext2spice -o $cell.lvs.spice
        lappend want $cell.lvs.spice
    }
    ext2spice cthresh 0
    if {"sim" in $which} {
        ext2spice -o $cell.sim.spice
        lappend want $cell.sim.spice
    }
    if {"rc" in $which} {
        extract do resistance
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        extresist tolerance 10
        extresist all
        ext2spice extresist on
        ext2spice -o $cell.rc.spice
        lappend want $cell.rc.spice
    }
    foreach f $want {
        if {![file exists $f] || [file size $f] == 0} { error "ext2spice wrote no $f" }
    }
}
quit -noprompt
