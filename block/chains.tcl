#------------------------------------------------------------------------------
# block/chains.tcl -- writes the block's gate-level Verilog: one chain per
# entry of `block chains` (inverter cells) and then one per entry of
# `block buffer_chains` (buffer cells) in tech/vaskel.tcl, each from input
# port in<i> to output port out<i>, the chain's cells taken in turn, and an
# input port clk.
# What it is: the block's netlist, handed to the flow as SYNTH_NETLIST_FILES,
# so no synthesis runs and every instance is the library's own cell.  Each
# cell's input and output pin are read from its committed LEF (block/lef_pins.tcl):
# one input, one output, the rest power pins.
# What it is not: a place for tap or filler cells (the flow's tap and fill
# steps insert those), for power pins (the flow's global connections), nor
# for the port buffers the flow adds (block/config.mk, `block port_buffers`).
# usage: tclsh block/chains.tcl OUT.v 'INV_CELL...' 'BUF_CELL...'
#------------------------------------------------------------------------------
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. tech vaskel.tcl]
    set N $::vaskel::N
    set top   [dict get $N block design]
    set clk   [dict get $N block clock]
    if {[llength $argv] != 3} { error "usage: chains.tcl OUT.v 'INV_CELL...' 'BUF_CELL...'" }
    lassign $argv out invs bufs

    # the one input and one output pin of a cell, from its committed LEF
    source [file join $here lef_pins.tcl]
    proc pins {cell} {
        set path [file join $::here .. cells $cell $cell.lef]
        lassign [::vaskel::lef_signal_pins $path] in outp
        if {[llength $in] != 1 || [llength $outp] != 1} { error "$path: not one input and one output (in: $in; out: $outp)" }
        return [list [lindex $in 0] [lindex $outp 0]]
    }

    set groups {}
    foreach {key cells} [list chains $invs buffer_chains $bufs] {
        set lens [dict get $N block $key]
        if {[llength $lens] == 0} continue
        if {[llength $cells] == 0} { error "block $key is {$lens}, and no cell is given for it" }
        foreach n $lens {
            if {![string is integer -strict $n] || $n < 1} { error "block $key: chain length '$n' is not a whole number >= 1" }
            lappend groups $n $cells
        }
    }
    if {[llength $groups] == 0} { error "block chains and block buffer_chains are both empty" }

    set ports [list $clk]
    set decl  [list "  input $clk;"]
    set body  {}
    set i 0
    foreach {n cells} $groups {
        lappend ports in$i out$i
        lappend decl "  input in$i;" "  output out$i;"
        # node k of chain i is the input of stage k; node 0 is the port
        for {set k 0} {$k < $n} {incr k} {
            set a [expr {$k == 0 ? "in$i" : "c${i}_n$k"}]
            set y [expr {$k == $n - 1 ? "out$i" : "c${i}_n[expr {$k + 1}]"}]
            if {$k < $n - 1} { lappend decl "  wire c${i}_n[expr {$k + 1}];" }
            set cell [lindex $cells [expr {$k % [llength $cells]}]]
            lassign [pins $cell] pa py
            lappend body "  $cell c${i}_u$k (.$pa\($a\), .$py\($y\));"
        }
        incr i
    }
    set f [open $out w]
    puts $f "// $top -- written by block/chains.tcl from tech/vaskel.tcl (block chains: [dict get $N block chains];\
             buffer_chains: [dict get $N block buffer_chains]; cells: $invs; $bufs)."
    puts $f "// $clk only times the ports (see block/README.md); it drives nothing."
    puts $f "module $top ([join $ports {, }]);"
    puts $f [join $decl \n]
    puts $f [join $body \n]
    puts $f "endmodule"
    close $f
} err]} {
    puts stderr "chains.tcl: $err"
    exit 1
}
