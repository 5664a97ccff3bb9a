#------------------------------------------------------------------------------
# block/sdc.tcl -- writes the block's SDC from tech/vaskel.tcl (block section),
# the set-up of the specification's section 7.
# What it is: clock, port delays, input transition, output load, derates and
# the design-wide limits.  Max capacitance is not set here: each output pin's
# Liberty max_capacitance is the limit (the STA gate checks every output pin
# has one).  What it is not: a per-corner file; the same SDC serves both
# corners, whose Liberty and RC are paired by block/sta.tcl.
# The clock: it enables the latches and is the reference of the port
# delays; sign-off STA propagates it through the routed tree (block/sta.tcl),
# which is the flow's doing and not a constraint of this file.
# usage: tclsh block/sdc.tcl OUT.sdc
#------------------------------------------------------------------------------
if {[catch {
    source [file join [file dirname [info script]] .. tech vaskel.tcl]
    proc b {key} { return [dict get $::vaskel::N block $key] }
    foreach k {period io_delay input_transition output_load derate_early derate_late max_transition max_fanout} {
        if {![string is double -strict [b $k]]} { error "block $k = '[b $k]' is not a number" }
    }
    if {[b max_capacitance] ne "liberty"} { error "block max_capacitance is '[b max_capacitance]'; this script knows only 'liberty'" }
    set clk [b clock]
    set f [open [lindex $argv 0] w]
    puts $f "# [b design] -- written by block/sdc.tcl from tech/vaskel.tcl; do not edit."
    puts $f "current_design [b design]"
    puts $f "create_clock -name $clk -period [b period] \[get_ports $clk\]"
    puts $f "set_input_delay [b io_delay] -clock $clk \[all_inputs -no_clocks\]"
    puts $f "set_output_delay [b io_delay] -clock $clk \[all_outputs\]"
    puts $f "set_input_transition [b input_transition] \[all_inputs\]"
    puts $f "set_load [b output_load] \[all_outputs\]"
    foreach {side key} {-early derate_early -late derate_late} {
        puts $f "set_timing_derate $side -cell_delay [b $key]"
        puts $f "set_timing_derate $side -net_delay [b $key]"
    }
    puts $f "set_max_transition [b max_transition] \[current_design\]"
    puts $f "set_max_fanout [b max_fanout] \[current_design\]"
    close $f
} err]} {
    puts stderr "sdc.tcl: $err"
    exit 1
}
