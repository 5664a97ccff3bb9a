#------------------------------------------------------------------------------
# block/chains.tcl -- writes the block's gate-level Verilog: one chain per
# entry of `block chains` (inverter cells), then one per entry of
# `block buffer_chains` (buffer cells), then `block latches` latch paths, in
# tech/vaskel.tcl, each from input port in<i> to output port out<i>, and an
# input port clk.  A latch path is `block latch_chain`'s first count of
# inverters, one latch (its data pin on the last inverter's output, its
# enable on clk) and the second count of inverters: stage k of path i is
# instance c<i>_u<k>, whichever its kind, and net c<i>_n<k> its input.
# What it is: the block's netlist, handed to the flow as SYNTH_NETLIST_FILES,
# so no synthesis runs and every instance is the library's own cell.  Each
# cell's input and output pin are read from its committed LEF (block/lef_pins.tcl):
# one input and one output for the inverters and buffers; for a latch two
# inputs and one output, which of the inputs is the enable and which the
# data pin from char/cells.json (its "latch" entry).
# What it is not: a place for tap or filler cells (the flow's tap and fill
# steps insert those), for power pins (the flow's global connections), nor
# for the port buffers and the clock tree the flow adds (block/config.mk,
# `block port_buffers`; the flow's CTS).
# usage: tclsh block/chains.tcl OUT.v 'INV_CELL...' 'BUF_CELL...' 'LATCH_CELL...'
#------------------------------------------------------------------------------
if {[catch {
    set here [file dirname [file normalize [info script]]]
    source [file join $here .. tech vaskel.tcl]
    set N $::vaskel::N
    set top   [dict get $N block design]
    set clk   [dict get $N block clock]
    if {[llength $argv] != 4} { error "usage: chains.tcl OUT.v 'INV_CELL...' 'BUF_CELL...' 'LATCH_CELL...'" }
    lassign $argv out invs bufs latches

    # the one input and one output pin of a cell, from its committed LEF
    source [file join $here lef_pins.tcl]
    proc pins {cell} {
        set path [file join $::here .. cells $cell $cell.lef]
        lassign [::vaskel::lef_signal_pins $path] in outp
        if {[llength $in] != 1 || [llength $outp] != 1} { error "$path: not one input and one output (in: $in; out: $outp)" }
        return [list [lindex $in 0] [lindex $outp 0]]
    }

    # a latch's enable and data pin, from char/cells.json; its LEF must have
    # exactly those two inputs and one output
    proc latch_pins {cell} {
        package require json
        set f [open [file join $::here .. char cells.json] r]; set j [::json::json2dict [read $f]]; close $f
        if {![dict exists $j $cell latch enable] || ![dict exists $j $cell latch data_in]} {
            error "char/cells.json: $cell has no latch enable and data_in"
        }
        set en [dict get $j $cell latch enable]
        set d [dict get $j $cell latch data_in]
        set path [file join $::here .. cells $cell $cell.lef]
        lassign [::vaskel::lef_signal_pins $path] in outp
        if {[lsort $in] ne [lsort [list $en $d]] || [llength $outp] != 1} {
            error "$path: inputs {$in} and outputs {$outp}, not {$en $d} and one output"
        }
        return [list $en $d [lindex $outp 0]]
    }

    # each chain: a list of stages, each {kind cell}
    set groups {}
    foreach {key cells kind} [list chains $invs inv buffer_chains $bufs buf] {
        set lens [dict get $N block $key]
        if {[llength $lens] == 0} continue
        if {[llength $cells] == 0} { error "block $key is {$lens}, and no cell is given for it" }
        foreach n $lens {
            if {![string is integer -strict $n] || $n < 1} { error "block $key: chain length '$n' is not a whole number >= 1" }
            set st {}
            for {set k 0} {$k < $n} {incr k} { lappend st [list $kind [lindex $cells [expr {$k % [llength $cells]}]]] }
            lappend groups $st
        }
    }
    set nl [dict get $N block latches]
    if {![string is integer -strict $nl] || $nl < 0} { error "block latches: '$nl' is not a whole number >= 0" }
    if {$nl > 0} {
        if {[llength $latches] == 0} { error "block latches is $nl, and no latch cell is given" }
        if {[llength $invs] == 0} { error "block latches is $nl, and no inverter cell is given" }
        lassign [dict get $N block latch_chain] na nb
        foreach x [list $na $nb] {
            if {![string is integer -strict $x] || $x < 0} { error "block latch_chain: '$x' is not a whole number >= 0" }
        }
        for {set l 0} {$l < $nl} {incr l} {
            set st {}
            for {set k 0} {$k < $na} {incr k} { lappend st [list inv [lindex $invs [expr {$k % [llength $invs]}]]] }
            lappend st [list latch [lindex $latches [expr {$l % [llength $latches]}]]]
            for {set k 0} {$k < $nb} {incr k} { lappend st [list inv [lindex $invs [expr {($na + $k) % [llength $invs]}]]] }
            lappend groups $st
        }
    }
    if {[llength $groups] == 0} { error "block chains, buffer_chains and latches are all empty" }

    set ports [list $clk]
    set decl  [list "  input $clk;"]
    set body  {}
    set i 0
    foreach st $groups {
        set n [llength $st]
        lappend ports in$i out$i
        lappend decl "  input in$i;" "  output out$i;"
        # node k of chain i is the input of stage k; node 0 is the port
        for {set k 0} {$k < $n} {incr k} {
            set a [expr {$k == 0 ? "in$i" : "c${i}_n$k"}]
            set y [expr {$k == $n - 1 ? "out$i" : "c${i}_n[expr {$k + 1}]"}]
            if {$k < $n - 1} { lappend decl "  wire c${i}_n[expr {$k + 1}];" }
            lassign [lindex $st $k] kind cell
            if {$kind eq "latch"} {
                lassign [latch_pins $cell] pen pd py
                lappend body "  $cell c${i}_u$k (.$pen\($clk\), .$pd\($a\), .$py\($y\));"
            } else {
                lassign [pins $cell] pa py
                lappend body "  $cell c${i}_u$k (.$pa\($a\), .$py\($y\));"
            }
        }
        incr i
    }
    set f [open $out w]
    puts $f "// $top -- written by block/chains.tcl from tech/vaskel.tcl (block chains: [dict get $N block chains];\
             buffer_chains: [dict get $N block buffer_chains];\
             latches: $nl, latch_chain: [dict get $N block latch_chain]; cells: $invs; $bufs; $latches)."
    puts $f "// $clk times the ports and enables the latches (see block/README.md)."
    puts $f "module $top ([join $ports {, }]);"
    puts $f [join $decl \n]
    puts $f [join $body \n]
    puts $f "endmodule"
    close $f
} err]} {
    puts stderr "chains.tcl: $err"
    exit 1
}
