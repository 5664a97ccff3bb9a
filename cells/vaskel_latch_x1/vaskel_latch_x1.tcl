#------------------------------------------------------------------------------
# cells/vaskel_latch_x1/vaskel_latch_x1.tcl -- draws vaskel_latch_x1.mag.
#
# What it is: the static latch of the CDL (Q = D while CLK is high, held
# while CLK is low), its fourteen devices at the CDL's sizes, eleven sites
# wide.  Two diffusions per half.  Along x the first runs
#   n: clkb | CLK | VGND | D | db | CLK  | X | clkb | nm | y | VGND | X | y
#   p: clkb | CLK | VPWR | D | db | clkb | X | CLK  | pm | y | VPWR | X | y
# (clock inverter, input inverter, transmission gate, the feedback's clocked
# and y-driven devices, forward inverter) and the second VGND or VPWR | X | Q
# (output inverter).  Where a diffusion changes width it keeps its wider
# part 0.25 past the wider gate and 0.075 from the narrower one.
# The transmission gate's column (n on CLK, p on clkb) and the feedback's
# clocked column (n on clkb, p on CLK) are split at the row's middle and
# joined crosswise: clkb by a poly jog from the transmission gate's p half to
# the feedback's n half, CLK on li1 from the transmission gate's n half over
# the jog to the feedback's p half.  X's n and p diffusions are joined
# through the forward inverter's gate (a poly contact from each, the gate
# 0.27 wide between them), and that gate to the output inverter's by a poly
# bar under y's li1.
# The input path's contacts: the rail contacts of the input inverter's
# sources are three a half (VGND and VPWR), X's p diffusion has two.  With
# one each (the ten-site drawing of commit 07d94f6) the extracted netlist's
# contact resistance (585 ohm a pfet diffusion contact in Magic's
# extraction) cut the write margin writing X high at tt from the
# schematic's 0.147 to 0.083; with them it is 0.121 at tt and 0.238 at ss.
# These figures are from one bench of the write fight run by hand (ngspice
# on build/ext/vaskel_latch_x1.rc1.spice, the feedback's clocked devices
# held on, y held, margin from the forward inverter's V_M as the plan of
# issue 7 defines it), not kept; the write-margin gate is the check.
# met1 inside the cell: one strap, at x 1.71..2.00 (an mcon at each end),
# joins db's n and p drains.  In this order of the diffusion an li1 join of
# db would cut the clock inverter (left of it) off from the crossed columns
# (right of it) on li1, where CLK and clkb run, and G2's poly column (D)
# cuts them off on poly; so db's join is the one wire on met1.  The strap
# lies 0.17 um or more inside the met1 rails and covers no signal pin's track
# crossing (D is on x = 1.20, CLK on x = 2.64, Q on x = 5.04).
# Area: 11 sites, 5.28 x 3.33 um = 17.58 um2.
# Every coordinate of its devices and wires is written out here (um), none
# computed; the template parts (rails, wells, implants, bbox) come from
# tech/vaskel.tcl through the ::vaskel procs.
# What it is not: a generator; change a number here only with the CDL and
# the datasheet.  Run from the output folder, as every cell script.
#------------------------------------------------------------------------------
source [file join [file dirname [info script]] .. .. flow magic vaskel.tcl]

::vaskel::run {
    namespace import -force ::vaskel::rect
    set cell vaskel_latch_x1
    set w [::vaskel::start $cell 11]         ;# 5.28 um
    ::vaskel::rails $w
    ::vaskel::wells $w
    ::vaskel::implants $w

    #---- nfets, first diffusion 0.17..4.155, bottom at 0.32:
    #     W 0.42 (MN0) to x 1.315, W 0.55 (MN1, MN2) to 2.415, W 0.42 (MN3 MN4 MN5) on
    rect ndiff  0.17 0.32 1.315 0.74
    rect ndiff  1.315 0.32 2.415 0.87
    rect ndiff  2.415 0.32 4.155 0.74
    rect ndiffc 0.23 0.36 0.40 0.53           ;# clkb
    rect ndiffc 0.66 0.36 0.83 0.53           ;# VGND, three
    rect ndiffc 1.00 0.36 1.17 0.53
    rect ndiffc 1.34 0.36 1.51 0.53
    rect ndiffc 1.77 0.44 1.94 0.61           ;# db
    rect ndiffc 2.20 0.44 2.37 0.61           ;# X
    rect ndiffc 3.495 0.36 3.665 0.53         ;# VGND
    rect ndiffc 3.925 0.44 4.095 0.61         ;# y
    #     second diffusion 4.425..5.145 x 0.36..1.01, W 0.65 (MN6)
    rect ndiff  4.425 0.36 5.145 1.01
    rect ndiffc 4.485 0.42 4.655 0.59         ;# VGND
    rect ndiffc 4.485 0.76 4.655 0.93
    rect ndiffc 4.915 0.44 5.085 0.61         ;# Q
    rect ndiffc 4.915 0.78 5.085 0.95

    #---- pfets, first diffusion 0.17..4.155, top at 3.01:
    #     W 0.64 (MP0) to x 1.315, W 1.00 (MP1, MP2) to 2.415, W 0.42 (MP3 MP4 MP5) on
    rect pdiff  0.17 2.37 1.315 3.01
    rect pdiff  1.315 2.01 2.415 3.01
    rect pdiff  2.415 2.59 4.155 3.01
    rect pdiffc 0.23 2.46 0.40 2.63           ;# clkb
    rect pdiffc 0.23 2.80 0.40 2.97
    rect pdiffc 0.66 2.80 0.83 2.97           ;# VPWR, three
    rect pdiffc 1.00 2.80 1.17 2.97
    rect pdiffc 1.34 2.80 1.51 2.97
    rect pdiffc 1.77 2.72 1.94 2.89           ;# db
    rect pdiffc 2.20 2.38 2.37 2.55           ;# X, two
    rect pdiffc 2.20 2.72 2.37 2.89
    rect pdiffc 3.495 2.80 3.665 2.97         ;# VPWR
    rect pdiffc 3.925 2.72 4.095 2.89         ;# y
    #     second diffusion 4.425..5.145, W 1.00 (MP6)
    rect pdiff  4.425 2.01 5.145 3.01
    rect pdiffc 4.485 2.10 4.655 2.27         ;# VPWR
    rect pdiffc 4.485 2.46 4.655 2.63
    rect pdiffc 4.485 2.80 4.655 2.97
    rect pdiffc 4.915 2.06 5.085 2.23         ;# Q
    rect pdiffc 4.915 2.40 5.085 2.57
    rect pdiffc 4.915 2.74 5.085 2.91

    #---- gates, 0.13 end caps
    # G1, CLK (MN0, MP0), with its contact pad on the right
    rect poly   0.455 0.19 0.605 3.14
    rect poly   0.445 0.98 0.715 1.31
    rect polycont 0.495 1.06 0.665 1.23
    # G2, D (MN1, MP1), with its contact pad on the left
    rect poly   1.565 0.19 1.715 3.14
    rect poly   1.45 1.52 1.72 1.85
    rect polycont 1.50 1.60 1.67 1.77
    # G3, the transmission gate: n half on CLK (MN2) with its contact,
    # p half on clkb (MP2) with its contact and the jog to G4's n half
    rect poly   1.995 0.19 2.145 1.31
    rect poly   1.935 0.98 2.205 1.31
    rect polycont 1.985 1.06 2.155 1.23
    rect poly   1.995 1.525 2.145 3.14
    rect poly   1.935 1.525 2.205 1.855
    rect polycont 1.985 1.605 2.155 1.775
    rect poly   2.145 1.525 2.74 1.675        ;# the jog (clkb)
    # G4, the feedback's clocked devices, L 0.35: n half on clkb (MN3) up to
    # the jog, p half on CLK (MP3) down to its contact
    rect poly   2.49 0.19 2.84 0.87
    rect poly   2.59 0.87 2.74 1.675
    rect poly   2.49 2.46 2.84 3.14
    rect poly   2.69 2.25 2.84 2.46
    rect poly   2.60 1.92 2.87 2.25
    rect polycont 2.65 2.00 2.82 2.17
    # G5, y (MN4, MP4), L 0.35, its contact inside the column
    rect poly   3.09 0.19 3.44 3.14
    rect polycont 3.18 1.40 3.35 1.57
    # G6, X (MN5, MP5): a contact for X's n diffusion and one for its p diffusion
    rect poly   3.72 0.19 3.87 3.14
    rect poly   3.66 0.86 3.93 2.435          ;# 0.27 wide between them: X's n-to-p join
    rect polycont 3.71 0.94 3.88 1.11
    rect polycont 3.71 2.185 3.88 2.355
    # G7, X (MN6, MP6), joined to G6 by a bar under y's li1
    rect poly   4.71 0.19 4.86 3.14          ;# 0.13 past both diffusions (0.36..1.01, 2.01..3.01)
    rect poly   3.87 1.70 4.71 1.85

    #---- li1
    # sources to the rails
    rect locali 0.66 0.0  1.51 0.61           ;# VGND
    rect locali 3.415 0.0 3.745 0.53
    rect locali 4.485 0.0 4.655 1.01
    rect locali 0.66 2.72 1.51 3.33           ;# VPWR
    rect locali 3.415 2.80 3.745 3.33
    rect locali 4.485 2.02 4.655 3.33
    # clkb: the clock inverter's drains, and its route over the p diffusion
    # to the contact on G3's p half
    rect locali 0.15 0.36 0.48 0.53
    rect locali 0.15 0.36 0.325 2.97
    rect locali 0.15 2.29 0.48 2.97
    rect locali 0.15 2.29 2.01 2.46
    rect locali 1.84 1.605 2.01 2.46
    rect locali 1.84 1.605 2.235 1.775
    # CLK: G1's contact, along to G3's n-half contact, up to G4's p-half contact
    rect locali 0.495 0.98 0.665 1.31
    rect locali 0.495 1.06 2.73 1.23
    rect locali 2.54 1.06 2.73 2.17           ;# CLK's pin, over vertical track x = 2.64
    rect locali 2.54 2.00 2.90 2.17
    # D: G2's contact and the pin over vertical track x = 1.20
    rect locali 1.115 1.52 1.285 2.12
    rect locali 1.115 1.52 1.67 1.85
    # db: n and p drains, joined by the met1 strap
    rect locali 1.68 0.44 2.03 0.61
    rect locali 1.68 2.72 2.03 2.89
    rect viali  1.77 0.44 1.94 0.61
    rect viali  1.77 2.72 1.94 2.89
    rect metal1 1.71 0.41 2.00 2.92
    # X: the n diffusion's contact to G6's lower contact
    rect locali 2.20 0.36 2.37 0.87
    rect locali 2.20 0.70 3.725 0.87
    rect locali 3.555 0.70 3.725 1.11
    rect locali 3.71 0.86 3.88 1.19
    #    the p diffusion's contacts to G6's upper contact
    rect locali 2.20 2.30 2.37 2.97
    rect locali 2.20 2.46 3.725 2.63
    rect locali 3.555 2.185 3.725 2.63
    rect locali 3.71 2.105 3.88 2.435
    # y: drains of the forward inverter, and the route to G5's contact
    rect locali 3.925 0.36 4.225 0.69
    rect locali 4.055 0.36 4.225 2.97
    rect locali 3.925 2.64 4.225 2.97
    rect locali 3.10 1.40 4.225 1.57
    # Q: drains of the output inverter, over vertical track x = 5.04
    rect locali 4.915 0.36 5.085 2.99
    rect locali 4.915 1.21 5.125 1.75

    #---- ports, in the order of the CDL's subcircuit line
    ::vaskel::pin CLK  locali 2.54 1.21 2.73 1.75   input  signal
    ::vaskel::pin D    locali 1.115 1.52 1.285 2.12 input  signal
    ::vaskel::pin VGND metal1 0 -0.24 $w 0.24       inout  ground
    ::vaskel::pin VNB  pwell  0 0 $w 1.665          inout  ground
    ::vaskel::pin VPB  nwell  0 1.665 $w 3.52       inout  power
    ::vaskel::pin VPWR metal1 0 3.09 $w 3.57        inout  power
    ::vaskel::pin Q    locali 4.915 1.21 5.125 1.75 output signal

    #---- internal nets named (labels that are not ports), so that every
    #     extracted netlist names them; drawn after the ports, so that no port
    #     is made on one of them
    foreach {name x1 y1 x2 y2} {
        clkb 0.15 1.00 0.325 1.20
        db   1.68 0.44 1.76 0.61
        X    2.20 0.70 2.37 0.87
        y    4.055 1.00 4.225 1.20
    } {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name FreeSans 0.1um 0 0 0 c locali
    }

    ::vaskel::finish $cell $w
}
quit -noprompt
