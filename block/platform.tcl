#------------------------------------------------------------------------------
# block/platform.tcl -- writes the OpenROAD-flow-scripts platform `vaskel`
# into a folder outside the source tree, from the library's own views.
# What it is: lef/ (a technology LEF and the library's merged LEF), lib/ (the
# Liberty of every corner), gds/ (the merged GDS), config.mk (block/platform.mk
# with its @keys@ filled in), make_tracks.tcl, tapcell.tcl, pdn.tcl,
# fastroute.tcl, setRC.tcl, and the KLayout technology (.lyt, .lyp).
# What it is not: a copy of any kit cell.  The technology LEF is sky130hd's
# (it has nwell and pwell layers, so VPB and VNB get shapes) with its SITEs
# removed and its routing PITCH/OFFSET set to the template's tracks; the
# .lyt is sky130hd's with its paths renamed (sky130hs's puts routing on the
# wrong GDS layers under KLayout 0.30).
# usage: tclsh block/platform.tcl OUTDIR MERGED.lef MERGED.gds LIBDIR BUF TAP FILL...
# env: FLOW_HOME (the installed flow, read only)
#------------------------------------------------------------------------------
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. tech vaskel.tcl]
    set N $::vaskel::N
    proc v {args} { return [dict get $::vaskel::N {*}$args] }
    lassign $argv out lef gds libdir buf tap
    set fills [lrange $argv 6 end]
    if {[llength $argv] < 7} { error "usage: platform.tcl OUTDIR MERGED.lef MERGED.gds LIBDIR BUF TAP FILL..." }
    set hd [file join $::env(FLOW_HOME) platforms sky130hd]

    proc put {path text} {
        set f [open $path w]; puts -nonewline $f $text; close $f
    }
    proc slurp {path} {
        set f [open $path r]; set t [read $f]; close $f; return $t
    }

    # the buffer's input and output pin, from its committed LEF
    source [file join $here lef_pins.tcl]
    set leff [file join $here .. cells $buf $buf.lef]
    lassign [::vaskel::lef_signal_pins $leff] bin bout
    if {[llength $bin] != 1 || [llength $bout] != 1} { error "$leff: the buffer has not one input and one output (in: $bin; out: $bout)" }

    # every input checked before the old platform is removed
    set libs [lmap c [v corners] {file join $libdir [v corner $c lib].lib}]
    foreach src [list $lef $gds {*}$libs] {
        if {![file isfile $src]} { error "missing input $src" }
    }
    file delete -force $out
    file mkdir $out/lef $out/lib $out/gds

    #---- the library's own views, dereferenced (cp -L) so nothing points back
    exec cp -L $lef $out/lef/vaskel.lef
    exec cp -L $gds $out/gds/vaskel.gds
    foreach lib $libs { exec cp -L $lib $out/lib/ }

    #---- tracks: li1 and met1 from the template, met2..met5 from the block section
    set tr [dict create]
    foreach l {li1 met1} {
        dict set tr $l [list [v template vpitch] [v template voffset] [v template hpitch] [v template hoffset]]
    }
    foreach l {met2 met3 met4 met5} { dict set tr $l [v block track_$l] }
    set mt "# make_tracks.tcl -- written by block/platform.tcl from tech/vaskel.tcl\n"
    dict for {l t} $tr {
        lassign $t xp xo yp yo
        append mt "make_tracks $l -x_offset $xo -x_pitch $xp -y_offset $yo -y_pitch $yp\n"
    }
    put $out/make_tracks.tcl $mt

    #---- technology LEF: sky130hd's, no SITE of its own, our tracks
    set lines {}
    set layer ""
    set skip ""
    foreach ln [split [slurp $hd/lef/sky130_fd_sc_hd.tlef] \n] {
        if {$skip ne ""} {
            if {[regexp "^\\s*END\\s+$skip\\s*$" $ln]} { set skip "" }
            continue
        }
        if {[regexp {^\s*SITE\s+(\S+)\s*$} $ln -> s]} { set skip $s; continue }
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $ln -> l]} { set layer $l }
        if {[regexp {^\s*END\s+(\S+)\s*$} $ln -> l] && $l eq $layer} { set layer "" }
        if {[dict exists $tr $layer]} {
            lassign [dict get $tr $layer] xp xo yp yo
            if {[regexp {^(\s*)PITCH\s} $ln -> ind]} { lappend lines "${ind}PITCH $xp $yp ;"; continue }
            if {[regexp {^(\s*)OFFSET\s} $ln -> ind]} { lappend lines "${ind}OFFSET $xo $yo ;"; continue }
        }
        lappend lines $ln
    }
    set tlef [join $lines \n]
    if {[regexp {\mSITE\M} $tlef]} { error "a SITE is left in the technology LEF" }
    put $out/lef/vaskel_tech.tlef "# sky130hd technology LEF, SITEs removed and tracks set by block/platform.tcl\n$tlef"

    #---- tap step.  OpenROAD's `tapcell -distance d` places a checkerboard:
    # in each row taps stand 2*d apart, and odd rows are shifted by d.  So the
    # in-row centre-to-centre distance is 2*d; d is half the limit, rounded
    # down to whole sites (the block-flow gate measures it on the placed block).
    set sw [v template site width]
    set d [expr {floor([v well max_tap_distance] / 2.0 / $sw + 1e-9) * $sw}]
    put $out/tapcell.tcl [format "# tapcell.tcl -- written by block/platform.tcl: in-row tap pitch 2*distance <= well max_tap_distance %s um\ntapcell -distance %.3f -tapcell_master \$::env(TAP_CELL_NAME)\n" [v well max_tap_distance] $d]

    #---- power: rails on met1 (followpins, the cells' rail width), straps on
    # the strap layer, which also carries the block's power pins
    set sl [v block strap_layer]
    set pdn "# pdn.tcl -- written by block/platform.tcl from tech/vaskel.tcl\n"
    append pdn "add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR\$} -power\n"
    append pdn "add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB\$}\n"
    append pdn "add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND\$} -ground\n"
    append pdn "add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB\$}\n"
    append pdn "global_connect\n"
    append pdn "set_voltage_domain -name CORE -power VPWR -ground VGND\n"
    append pdn "define_pdn_grid -name grid -voltage_domains CORE -pins {$sl}\n"
    append pdn "add_pdn_stripe -grid grid -layer met1 -width [v rail met1_width] -followpins\n"
    append pdn "add_pdn_stripe -grid grid -layer $sl -width [v block strap_width] -pitch [v block strap_pitch] -offset [v block strap_offset]\n"
    append pdn "add_pdn_connect -grid grid -layers {met1 $sl}\n"
    put $out/pdn.tcl $pdn

    #---- routing layers
    lassign [v block route_layers] rmin rmax
    put $out/fastroute.tcl "# fastroute.tcl -- written by block/platform.tcl\nset_global_routing_layer_adjustment $rmin-$rmax 0.2\nset_routing_layers -signal $rmin-$rmax\nset_routing_layers -clock $rmin-$rmax\n"

    #---- the flow's own RC estimate (used by its repair steps only); sign-off
    # STA takes RC from the kit's OpenRCX rules instead (block/rcx.tcl)
    exec cp -L $hd/setRC.tcl $out/setRC.tcl

    #---- KLayout technology: sky130hd's, paths renamed
    set lyt [slurp $hd/sky130hd.lyt]
    set lyt [string map [list ./platforms/sky130hd/ $out/ sky130hd.lyp vaskel.lyp] $lyt]
    put $out/vaskel.lyt $lyt
    exec cp -L $hd/sky130hd.lyp $out/vaskel.lyp

    #---- config.mk
    lassign [v block io_layers] ioh iov
    set fc [v block flow_corner]
    if {$fc ni [v corners]} { error "block flow_corner $fc is not one of the corners [v corners]" }
    set map [list @io_h@ $ioh @io_v@ $iov @route_min@ $rmin @route_max@ $rmax \
                 @place_density@ [v block place_density] \
                 @flow_lib@ [v corner $fc lib] @flow_vdd@ [v corner $fc vdd] \
                 @tap_cell@ $tap @fill_cells@ $fills @site@ [v template site name] \
                 @buf_cell@ $buf @buf_in@ [lindex $bin 0] @buf_out@ [lindex $bout 0]]
    set cfg [string map $map [slurp $here/platform.mk]]
    if {[regexp {@[a-z_]+@} $cfg k]} { error "config.mk: key $k not filled in" }
    put $out/config.mk $cfg
} err]} {
    puts stderr "platform.tcl: $err"
    exit 1
}
