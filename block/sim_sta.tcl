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
# the slew, capacitance and input pins of every stage), and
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
    set dg [v block report_digits]
    write_sdc -no_timestamp -digits $dg $out/readback.sdc
    set n [expr {[llength [v block chains]] + [llength [v block buffer_chains]]}]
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
    }
} err]} {
    puts stderr "sim_sta.tcl: $err"
    exit 1
}
