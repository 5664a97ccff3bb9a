#------------------------------------------------------------------------------
# block/lef_pins.tcl -- the signal pins of one cell, from its committed LEF
# (cells/<cell>/<cell>.lef, which check-lef holds to the one made from the
# .mag): ::vaskel::lef_signal_pins PATH returns {INPUTS OUTPUTS}, the names of
# the pins with USE SIGNAL and DIRECTION INPUT or OUTPUT, in the file's order.
# A pin of USE SIGNAL with another direction, or a PIN without both
# statements, is an error.  Sourced by block/chains.tcl and block/platform.tcl,
# which read nothing else of a cell to build the block's netlist and the
# platform (so a change to a cell's CDL remakes neither).
#------------------------------------------------------------------------------
namespace eval ::vaskel {}
proc ::vaskel::lef_signal_pins {path} {
    if {![file isfile $path]} { error "no LEF $path" }
    set f [open $path r]; set text [read $f]; close $f
    set ins {}; set outs {}
    set pin ""
    foreach line [split $text \n] {
        set w [string trim $line]
        if {[regexp {^PIN\s+(\S+)$} $w -> name]} {
            set pin $name; set dir ""; set use ""
        } elseif {$pin ne "" && [regexp {^DIRECTION\s+(\S+)\s*;$} $w -> d]} {
            set dir $d
        } elseif {$pin ne "" && [regexp {^USE\s+(\S+)\s*;$} $w -> u]} {
            set use $u
        } elseif {$pin ne "" && $w eq "END $pin"} {
            if {$dir eq "" || $use eq ""} { error "$path: pin $pin has no DIRECTION or no USE" }
            if {$use eq "SIGNAL"} {
                switch -- $dir {
                    INPUT  { lappend ins $pin }
                    OUTPUT { lappend outs $pin }
                    default { error "$path: signal pin $pin is $dir, neither INPUT nor OUTPUT" }
                }
            }
            set pin ""
        }
    }
    if {$pin ne ""} { error "$path: pin $pin has no END" }
    return [list $ins $outs]
}
