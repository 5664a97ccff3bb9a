#------------------------------------------------------------------------------
# block/sim_sta.tcl -- OpenSTA's side of the gate block-sim: every chain's
# port-to-port delay, rising and falling, at every corner of tech/vaskel.tcl,
# with the parasitics of Magic's extraction (block/blocksim.py map writes the
# SPEF) at every corner and the derates set to 1.
# env: VASKEL_VERILOG (6_final.v), VASKEL_LIBDIR (Liberty files), VASKEL_SPEF
#      (the SPEF, read for every corner), VASKEL_SDC (block/sdc.tcl's output:
#      clock, port delays, input transition, output load), VASKEL_OUT (folder).
# Writes <c>.paths.rpt per corner: for every chain i and input edge, the
# worst path from port in<i> to port out<i> (report_checks -format full with
# the slew, capacitance and input pins of every stage); for a latch path (the
# chains after `block chains` and `block buffer_chains`), whose latch OpenSTA
# takes as a path's end and a path's start, two paths under the one head:
# from in<i> to the latch's data pin, then through the latch's output (the
# edge that reached the data pin: the arc is positive unate) to out<i>, which
# OpenSTA starts with the data's arrival where
# the data arrives while the latch is open (`time given to startpoint`); and
# readback.sdc (the constraints as OpenSTA holds them after unset_timing_derate)
# and annotation.rpt (report_parasitic_annotation: drivers the SPEF misses).
# What it is not: a verdict (block/blocksim.py gate reads these files).
# usage: sta -no_init -exit block/sim_sta.tcl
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
        read_spef -corner $c $::env(VASKEL_SPEF)
    }
    report_parasitic_annotation > $out/annotation.rpt
    read_sdc $::env(VASKEL_SDC)
    # the comparison is with derates of 1: the SDC's derates are the sign-off's margin
    unset_timing_derate
    # the clock through the routed tree, as block/sta.tcl times it
    set_propagated_clock [all_clocks]
    set dg [v block report_digits]
    write_sdc -no_timestamp -digits $dg $out/readback.sdc
    set n [expr {[llength [v block chains]] + [llength [v block buffer_chains]]}]
    set nl [v block latches]
    lassign [v block latch_chain] na nb
    # each latch's data and output pin, by instance (block/chains.tcl: stage na of its path)
    set dpin [dict create]
    set qpin [dict create]
    foreach pin [all_registers -level_sensitive -data_pins] {
        dict set dpin [file dirname [get_full_name $pin]] $pin
    }
    foreach pin [all_registers -level_sensitive -output_pins] {
        dict set qpin [file dirname [get_full_name $pin]] $pin
    }
    foreach c $corners {
        set rpt $out/$c.paths.rpt
        close [open $rpt w]
        for {set i 0} {$i < $n} {incr i} {
            foreach edge {rise fall} {
                set f [open $rpt a]
                puts $f "#### chain $i corner $c edge $edge"
                close $f
                report_checks -corner $c -path_delay max -${edge}_from [get_ports in$i] \
                    -to [get_ports out$i] -format full -fields {slew cap input_pins} \
                    -digits $dg >> $rpt
            }
        }
        for {set i $n} {$i < $n + $nl} {incr i} {
            set inst c${i}_u$na
            if {![dict exists $dpin $inst] || ![dict exists $qpin $inst]} { error "no latch $inst" }
            set d [dict get $dpin $inst]
            set q [dict get $qpin $inst]
            foreach edge {rise fall} {
                # the edge at the data pin: na inverters after the port (its buffer keeps the sense)
                set dedge [expr {$na % 2 == 0 ? $edge : ($edge eq "rise" ? "fall" : "rise")}]
                set f [open $rpt a]
                puts $f "#### chain $i corner $c edge $edge"
                close $f
                report_checks -corner $c -path_delay max -${edge}_from [get_ports in$i] -to $d -unconstrained \
                    -format full -fields {slew cap input_pins} -digits $dg >> $rpt
                # (-fall_through on the data pin itself gave the rising edge's path)
                report_checks -corner $c -path_delay max -${dedge}_through $q -to [get_ports out$i] \
                    -format full -fields {slew cap input_pins} -digits $dg >> $rpt
            }
        }
    }
} err]} {
    puts stderr "sim_sta.tcl: $err"
    exit 1
}
