#------------------------------------------------------------------------------
# flow/magic/vaskel.tcl -- drawing procedures shared by every cell script.
#
# What it is: procs in ::vaskel that paint rectangles in um, and draw the
# template parts every cell has (rails, nwell, pwell, implant mask hints,
# bounding box, LEF properties, ports), all from tech/vaskel.tcl.
# What it is not: a cell generator; each cell script places its own devices
# with every coordinate written out in the cell script.
#------------------------------------------------------------------------------

source [file join [file dirname [info script]] .. .. tech vaskel.tcl]

namespace eval ::vaskel {
    variable portnum 0
    namespace export rect
}

#---- v: one number of tech/vaskel.tcl ---------------------------------------
proc ::vaskel::v {args} {
    return [dict get $::vaskel::N {*}$args]
}

#---- rect: paint one layer over a box given in um -----------------------------
proc ::vaskel::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

#---- start: a new, empty cell of the given width in sites ---------------------
proc ::vaskel::start {cell sites} {
    variable portnum
    set portnum 0

    drc off                                  ;# no checkpaint sections in the saved .mag
    cellname rename (UNNAMED) $cell
    load $cell
    set w [expr {$sites * [v template site width]}]
    return [format %.3f $w]
}

#---- rails: VGND at y=0 and VPWR at y=height on li1 and met1, one mcon a site --
proc ::vaskel::rails {w} {
    set h  [v template height]
    set m1 [expr {[v rail met1_width] / 2.0}]
    set li [expr {[v rail li1_width] / 2.0}]
    foreach yc [list 0 $h] {
        rect metal1 0 [expr {$yc - $m1}] $w [expr {$yc + $m1}]
        rect locali 0 [expr {$yc - $li}] $w [expr {$yc + $li}]
        for {set x [v template voffset]} {$x < $w} {set x [expr {$x + [v rail mcon_pitch]}]} {
            set hv [expr {[v rail mcon_size] / 2.0}]
            rect viali [expr {$x - $hv}] [expr {$yc - $hv}] [expr {$x + $hv}] [expr {$yc + $hv}]
        }
    }
}

#---- wells: nwell over the upper half, pwell marker over the lower half --------
proc ::vaskel::wells {w} {
    set s [v well nwell_side]
    rect nwell [expr {-$s}] [v well nwell_bottom] [expr {$w + $s}] [v well nwell_top]
    rect pwell 0 0 $w [v well nwell_bottom]
}

#---- implants: nsdm below the mid-line, psdm above, as mask hints --------------
# Drawn as hints so that every cell carries the same implant edges and any two
# cells abut cleanly; Magic still adds its own implant around each diffusion.
proc ::vaskel::implants {w {tap 0}} {
    set lo  [v well nsdm_bottom]
    set mid [v well implant_mid]
    set hi  [v well psdm_top]
    set h   [v template height]
    if {!$tap} {
        property MASKHINTS_NSDM 0um ${lo}um ${w}um ${mid}um
        property MASKHINTS_PSDM 0um ${mid}um ${w}um ${hi}um
    } else {
        # In the tap cell the implant is swapped around each tap only: the
        # bands next to each rail and next to the mid-line keep the row's
        # implant, so the tap abuts any cell and any mirrored row.
        set t0 [v well tap_band]
        set t1 [expr {$h - $t0}]
        set m0 [expr {$mid - [v well tap_mid_band]}]
        set m1 [expr {$mid + [v well tap_mid_band]}]
        property MASKHINTS_NSDM 0um ${lo}um ${w}um ${t0}um 0um ${m0}um ${w}um ${mid}um 0um ${m1}um ${w}um ${t1}um
        property MASKHINTS_PSDM 0um ${t0}um ${w}um ${m0}um 0um ${mid}um ${w}um ${m1}um 0um ${t1}um ${w}um ${hi}um
    }
}

#---- pin: label a shape as a port, in the order ports are declared ------------
# dir: input output inout; use: signal power ground
proc ::vaskel::pin {name layer x1 y1 x2 y2 dir use} {
    variable portnum
    incr portnum
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make $portnum
    port class [expr {$dir eq "inout" ? "bidirectional" : $dir}]
    port use $use
}

#---- finish: bounding box, LEF properties, save -------------------------------
proc ::vaskel::finish {cell w {class CORE}} {
    set h [v template height]
    property FIXED_BBOX 0um 0um ${w}um ${h}um
    property LEFclass $class
    property LEFsite [v template site name]
    property LEFsymmetry [v template site symmetry]
    select top cell
    save $cell
}

#---- drc_report: full-style DRC of the loaded cell, every error box written out --
# The report's last line is "magic_drc <name> style drc(full) errors N", N the
# error boxes listed above it (drc listall why, one line each); the line before
# it, "# magic_drc_count <name> N2", is Magic's own count of the cell's error
# areas (drc list count total), a figure from the error plane and not from the
# list, so that flow/gates.py has a witness that the list is not short.
# Magic's exit code says nothing, so nothing relies on it.
proc ::vaskel::drc_report {name report from} {
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n 0
    set out [open $report w]
    puts $out "# Magic DRC, style drc(full), cell $name, from $from"
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            incr n
            puts $out "error: $why at [lmap c $b {format %.3f [expr {$c * 0.005}]}] um"
        }
    }
    set total [drc list count total]
    if {![string is integer -strict $total]} { error "drc list count total gave no number: $total" }
    puts $out "# magic_drc_count $name $total"
    puts $out "magic_drc $name style [drc list style] errors $n"
    close $out
}

#---- run: run a cell body so that a Tcl error exits Magic with status 1 --------
proc ::vaskel::run {body} {
    if {[catch {uplevel #0 $body} err]} {
        puts stderr "vaskel: $err"
        puts stderr $::errorInfo
        exit 1
    }
}
