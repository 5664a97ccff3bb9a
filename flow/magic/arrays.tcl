#------------------------------------------------------------------------------
# flow/magic/arrays.tcl -- the placements that DRC is run on.
# env: VASKEL_SRC (folder of the cells' .mag), VASKEL_CELLS (logic, sequential
# and filler cells), VASKEL_TAP (the tap cell).  Writes into the current folder:
#   between_<cell>.mag/.gds  tap | cell | tap: each cell between tap cells
#   abut.mag/.gds            three rows, the middle one mirrored so rails are
#                            shared, every cell side by side with every other,
#                            upright and flipped, a tap at the row's start and
#                            after each pair's four cells
# Both are flattened, so DRC sees every interaction in one cell.
# Not a DRC: flow/magic/drc.tcl checks them.
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] vaskel.tcl]

# place: an instance of cell with its bounding box's lower-left at (x, y) um;
# orient N, FN (flipped left-right), FS (flipped top-bottom, a mirrored row), S.
proc ::vaskel::place {cell x y orient} {
    set h [v template height]
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell
    # the instance's bounding box is its FIXED_BBOX; flip about its centre
    switch $orient {
        N  {}
        FN { sideways }
        FS { upsidedown }
        S  { sideways; upsidedown }
        default { error "unknown orientation $orient" }
    }
    set b [box values]
    return [expr {[lindex $b 2] - [lindex $b 0]}]
}

proc ::vaskel::cellwidth {cell} {
    set f [open [file join $::env(VASKEL_SRC) $cell.mag]]
    set t [read $f]; close $f
    if {![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t - x1 y1 x2 y2]} { error "$cell has no FIXED_BBOX" }
    set scale 1
    if {[regexp {magscale (\d+) (\d+)} $t - a b]} { set scale [expr {double($a)/$b}] }
    return [format %.3f [expr {($x2 - $x1) * $scale * 0.01}]]
}

proc ::vaskel::row {cells y orient} {
    set x 0.0
    foreach c $cells {
        lassign $c name o
        if {$orient eq "FS"} { set o [dict get {N FS FN S} $o] }
        place $name $x $y $o
        set x [expr {$x + [cellwidth $name]}]
    }
}

# finishflat: flatten the placement cell <name>_h into <name> and write both views
proc ::vaskel::finishflat {name} {
    select top cell
    flatten $name
    load $name
    select top cell
    save $name
    gds write $name.gds
}

::vaskel::run {
    drc off
    addpath $::env(VASKEL_SRC)
    set tap $::env(VASKEL_TAP)
    set cells $::env(VASKEL_CELLS)
    set h [::vaskel::v template height]

    foreach c $cells {
        load between_${c}_h
        ::vaskel::row [list [list $tap N] [list $c N] [list $tap N]] 0 N
        ::vaskel::finishflat between_$c
    }

    # every ordered pair side by side, upright and flipped, a tap after each
    # pair's four cells, so that no diffusion lies farther from a tap than the
    # kit's latch-up rule allows (well tap_rule): with the latch, ten sites
    # wide, and taps only where the tap is one of the pair, the longest run
    # between two taps was 128 sites (61.44 um), and Magic's full DRC gave
    # LU.2 and LU.3 errors on this array
    set seq [list [list $tap N]]
    foreach a $cells {
        foreach b $cells {
            lappend seq [list $a N] [list $b N] [list $a FN] [list $b FN] [list $tap N]
        }
    }
    load abut_h
    ::vaskel::row $seq 0 N
    ::vaskel::row $seq $h FS
    ::vaskel::row $seq [expr {2 * $h}] N
    ::vaskel::finishflat abut
}
quit -noprompt
