#------------------------------------------------------------------------------
# block/sta.tcl -- sign-off STA of the routed block at every corner of
# tech/vaskel.tcl, in OpenSTA: corner <c> pairs the Liberty of corner <c>
# with the SPEF that block/rcx.tcl extracted with that corner's RC rules
# (typical Liberty with nominal RC, slow Liberty with maximum RC).
# env: VASKEL_VERILOG (routed netlist), VASKEL_LIBDIR (Liberty files),
#      VASKEL_SPEFDIR (<c>.spef), VASKEL_SDC (block/sdc.tcl's output),
#      VASKEL_OUT (report folder).
# Writes, per corner c:
#   c.setup.rpt  c.hold.rpt  every endpoint's worst max / min slack
#   c.limits.rpt           every pin's max slew, max fanout and max
#                          capacitance check (capacitance limits are the
#                          Liberty's own max_capacitance)
#   c.dcalc.rpt            one arc's delay calculation (P, V, T of the corner)
#   c.latch.rpt            for every latch (all_registers -level_sensitive),
#                          each under a line `#### latch <inst> corner <c> <what>`:
#                          the worst path to its data pin (to_data, max; a
#                          path with no check there is printed as
#                          unconstrained), the worst path from its enable
#                          (from_enable, max: the opening edge at the pin),
#                          and the worst max and min path through its output
#                          (through_output_max, through_output_min), each
#                          with OpenSTA's lines of time borrowing (`time
#                          given to startpoint`, `time borrowed from
#                          endpoint`, its Time Borrowing Information) where a
#                          path borrows
#   c.clock.rpt            report_clock_latency: the tree's latency, rise and
#                          fall, least and most over the sinks
# and fanout.rpt (load pins of every net: OpenSTA's fanout check sums the
# Liberty fanout_load, which a library may leave at 0),
# outputs.txt (`outputs <n>`: the output pins of the netlist's cells, each of
# which must have a max capacitance check), readback.sdc (write_sdc: the
# constraints as OpenSTA holds them) and readback.txt (per corner the wire
# capacitance OpenSTA holds, pF).
# The clock is propagated (set_propagated_clock after the SDC): after CTS the
# clock reaches each latch through the routed tree, whose delays are timed.
# What it is not: a verdict; block/gates.py sta and sdc read these files.
# usage: sta -no_init -exit block/sta.tcl
#------------------------------------------------------------------------------
if {[catch {
    source [file join [file dirname [info script]] .. tech vaskel.tcl]
    proc v {args} { return [dict get $::vaskel::N {*}$args] }
    set out $::env(VASKEL_OUT)
    set corners [v corners]
    define_corners {*}$corners
    foreach c $corners {
        read_liberty -corner $c [file join $::env(VASKEL_LIBDIR) [v corner $c lib].lib]
    }
    read_verilog $::env(VASKEL_VERILOG)
    link_design [v block design]
    foreach c $corners {
        read_spef -corner $c [file join $::env(VASKEL_SPEFDIR) $c.spef]
    }
    read_sdc $::env(VASKEL_SDC)
    # after CTS the clock reaches the latches through the routed tree
    set_propagated_clock [all_clocks]

    # every figure printed with the digits the gates take rounding from
    set dg [v block report_digits]
    write_sdc -no_timestamp -digits $dg $out/readback.sdc
    # one arc for the delay calculation report: the first input to output of the first cell
    set arc {}
    foreach inst [get_cells *] {
        set a [get_pins -quiet -of_objects $inst -filter "direction==input"]
        set y [get_pins -quiet -of_objects $inst -filter "direction==output"]
        if {$a ne {} && $y ne {}} {
            set arc [list [get_full_name [lindex $a 0]] [get_full_name [lindex $y 0]]]
            break
        }
    }
    if {$arc eq {}} { error "no cell with an input and an output pin" }
    set no 0
    foreach inst [get_cells *] {
        incr no [llength [get_pins -quiet -of_objects $inst -filter "direction==output"]]
    }
    set fo [open $out/outputs.txt w]
    puts $fo "outputs $no"
    close $fo
    set fo [open $out/fanout.rpt w]
    foreach net [get_nets *] {
        set n [llength [get_pins -quiet -of_objects $net -filter "direction==input"]]
        incr n [llength [get_ports -quiet -of_objects $net -filter "direction==output"]]
        puts $fo "net [get_full_name $net] loads $n"
    }
    close $fo
    # the latches: instance -> {data pin, enable pin, output pin}
    set lat [dict create]
    foreach {kind flag} {d -data_pins en -clock_pins q -output_pins} {
        foreach pin [all_registers -level_sensitive $flag] {
            set name [get_full_name $pin]
            dict set lat [file dirname $name] $kind $name
        }
    }
    set rb [open $out/readback.txt w]
    foreach c $corners {
        set rpt $out/$c.latch.rpt
        close [open $rpt w]
        foreach inst [lsort [dict keys $lat]] {
            foreach k {d en q} {
                if {![dict exists $lat $inst $k]} { error "latch $inst: no $k pin found" }
            }
            foreach {what args} [list to_data [list -path_delay max -to [dict get $lat $inst d] -unconstrained] \
                                     from_enable [list -path_delay max -from [dict get $lat $inst en]] \
                                     through_output_max [list -path_delay max -through [dict get $lat $inst q]] \
                                     through_output_min [list -path_delay min -through [dict get $lat $inst q]]] {
                set f [open $rpt a]
                puts $f "#### latch $inst corner $c $what"
                close $f
                report_checks -corner $c {*}$args -format full -digits $dg >> $rpt
            }
        }
        report_clock_latency -scene $c -digits $dg > $out/$c.clock.rpt
        report_checks -corner $c -path_delay max -format end -group_path_count 100000 -digits $dg > $out/$c.setup.rpt
        report_checks -corner $c -path_delay min -format end -group_path_count 100000 -digits $dg > $out/$c.hold.rpt
        report_check_types -corner $c -max_slew -max_fanout -max_capacitance -max_count 100000 -digits $dg > $out/$c.limits.rpt
        report_dcalc -corner $c -from [lindex $arc 0] -to [lindex $arc 1] -digits $dg > $out/$c.dcalc.rpt
        set wc 0.0
        foreach net [get_nets *] {
            set wc [expr {$wc + [$net wire_capacitance $c max]}]
        }
        puts $rb "corner $c wire_capacitance_pf [format %.9g [expr {$wc * 1e12}]] nets [llength [get_nets *]]"
    }
    close $rb
} err]} {
    puts stderr "sta.tcl: $err"
    exit 1
}
