#------------------------------------------------------------------------------
# block/flow_facts.tcl -- facts of the routed block, read from the flow's
# final database, for the block-flow gate (block/gates.py flow).
# env: VASKEL_ODB (6_final.odb), VASKEL_REPORT (facts file).
# Writes one fact a line:
#   row <name> site <site> orient <o> x0 <um> x1 <um> y <um>
#   master <cell> <count>
#   msite <cell> <site>                 the SITE of each cell's LEF (none: "-")
#   mpin <cell> <pin> <direction>       each signal pin of each cell used
#                                       (INPUT, OUTPUT), for the clock tree
#   taps <row> <x centre um> ...        tap cells (CLASS CORE WELLTAP) per row
#   filled <row> <um>                   width of the row covered by cells
#   port <name> <net>                   each block pin and its net
#   inst <name> <master> <pin>=<net>... each instance with signal pins, and
#                                       the nets of those pins
#   placement ok | placement FAIL <message>
#   unrouted <n> <net> ...              signal nets of 2+ pins without wires
#   end
# What it is not: a verdict.  OpenROAD places cells of one SITE on rows of
# another without a word, so the rows' sites are written out for the gate.
# usage: openroad -no_init -exit block/flow_facts.tcl
#------------------------------------------------------------------------------
if {[catch {
    read_db $::env(VASKEL_ODB)
    set block [ord::get_db_block]
    set dbu [$block getDbUnitsPerMicron]
    proc um {x} { return [format %.3f [expr {double($x) / $::dbu}]] }
    set f [open $::env(VASKEL_REPORT) w]
    set rows {}
    foreach row [$block getRows] {
        set bb [$row getBBox]
        puts $f "row [$row getName] site [[$row getSite] getName] orient [$row getOrient] x0 [um [$bb xMin]] x1 [um [$bb xMax]] y [um [$bb yMin]]"
        lappend rows [list [$row getName] [$bb yMin] [$bb yMax]]
    }
    set count [dict create]
    set masters [dict create]
    set taps [dict create]
    set filled [dict create]
    foreach inst [$block getInsts] {
        set m [$inst getMaster]
        dict incr count [$m getName]
        dict set masters [$m getName] $m
        set ib [$inst getBBox]
        foreach r $rows {
            lassign $r name y0 y1
            if {[$ib yMin] < $y0 || [$ib yMax] > $y1} continue
            dict incr filled $name [expr {[$ib xMax] - [$ib xMin]}]
            if {[$m getType] eq "CORE_WELLTAP"} {
                dict lappend taps $name [um [expr {([$ib xMin] + [$ib xMax]) / 2.0}]]
            }
        }
    }
    foreach bt [$block getBTerms] {
        set net [$bt getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        puts $f "port [$bt getName] [$net getName]"
    }
    foreach inst [$block getInsts] {
        set conn {}
        foreach it [$inst getITerms] {
            set net [$it getNet]
            if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
            lappend conn "[[$it getMTerm] getName]=[$net getName]"
        }
        if {[llength $conn]} { puts $f "inst [$inst getName] [[$inst getMaster] getName] [join [lsort $conn] { }]" }
    }
    dict for {m n} $count {
        puts $f "master $m $n"
        set site [[dict get $masters $m] getSite]
        puts $f "msite $m [expr {$site eq {NULL} ? {-} : [$site getName]}]"
        foreach mt [[dict get $masters $m] getMTerms] {
            if {[$mt getSigType] in {POWER GROUND}} continue
            puts $f "mpin $m [$mt getName] [$mt getIoType]"
        }
    }
    foreach r $rows {
        set name [lindex $r 0]
        set xs [expr {[dict exists $taps $name] ? [lsort -real [dict get $taps $name]] : {}}]
        puts $f "taps $name $xs"
        puts $f "filled $name [um [expr {[dict exists $filled $name] ? [dict get $filled $name] : 0}]]"
    }
    if {[catch {check_placement -verbose} msg]} {
        puts $f "placement FAIL [string map {\n { }} $msg]"
    } else {
        puts $f "placement ok"
    }
    set unrouted {}
    foreach net [$block getNets] {
        if {[$net getSigType] ne "SIGNAL"} continue
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins >= 2 && [$net getWire] eq "NULL"} { lappend unrouted [$net getName] }
    }
    puts $f "unrouted [llength $unrouted] $unrouted"
    puts $f "end"
    close $f
} err]} {
    puts stderr "flow_facts.tcl: $err"
    exit 1
}
