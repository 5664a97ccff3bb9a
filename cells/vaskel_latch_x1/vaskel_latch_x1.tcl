#------------------------------------------------------------------------------
# cells/vaskel_latch_x1/vaskel_latch_x1.tcl -- draws vaskel_latch_x1.mag.
#
# What it is: the static latch of the CDL (Q = D while CLK is high, held
# while CLK is low), its fourteen devices at the CDL's sizes, ten sites wide.
# Two diffusions per half.  Along x the first runs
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
# met1 inside the cell: one strap, over the track x = 1.20 (an mcon at each
# end), joins db's n and p drains.  In this order of the diffusion an li1
# join of db would cut the clock inverter (left of it) off from the crossed
# columns (right of it) on li1, where CLK and clkb run, and G2's poly column
# (D) cuts them off on poly; so db's join is the one wire on met1.  The
# strap lies 0.17 um or more inside the met1 rails and covers no signal
# pin's track crossing (D is on x = 0.72, CLK on x = 2.16, Q on x = 4.56).
# Area: 10 sites, 4.80 x 3.33 um = 15.98 um2.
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
    set w [::vaskel::start $cell 10]         ;# 4.80 um
    ::vaskel::rails $w
    ::vaskel::wells $w
    ::vaskel::implants $w

    #---- nfets, first diffusion 0.17..3.50, bottom at 0.32:
    #     W 0.42 (MN0) to x 0.68, W 0.55 (MN1, MN2) to 1.76, W 0.42 (MN3 MN4 MN5) on
    rect ndiff  0.17 0.32 0.68 0.74
    rect ndiff  0.68 0.32 1.76 0.87
    rect ndiff  1.76 0.32 3.50 0.74
    rect ndiffc 0.23 0.36 0.40 0.53           ;# clkb
    rect ndiffc 0.66 0.36 0.83 0.53           ;# VGND
    rect ndiffc 1.135 0.44 1.305 0.61         ;# db
    rect ndiffc 1.565 0.44 1.735 0.61         ;# X
    rect ndiffc 2.84 0.36 3.01 0.53           ;# VGND
    rect ndiffc 3.27 0.44 3.44 0.61           ;# y
    #     second diffusion 3.77..4.49 x 0.36..1.01, W 0.65 (MN6)
    rect ndiff  3.77 0.36 4.49 1.01
    rect ndiffc 3.83 0.42 4.00 0.59           ;# VGND
    rect ndiffc 3.83 0.76 4.00 0.93
    rect ndiffc 4.26 0.44 4.43 0.61           ;# Q
    rect ndiffc 4.26 0.78 4.43 0.95

    #---- pfets, first diffusion 0.17..3.50, top at 3.01:
    #     W 0.64 (MP0) to x 0.68, W 1.00 (MP1, MP2) to 1.76, W 0.42 (MP3 MP4 MP5) on
    rect pdiff  0.17 2.37 0.68 3.01
    rect pdiff  0.68 2.01 1.76 3.01
    rect pdiff  1.76 2.59 3.50 3.01
    rect pdiffc 0.23 2.46 0.40 2.63           ;# clkb
    rect pdiffc 0.23 2.80 0.40 2.97
    rect pdiffc 0.66 2.80 0.83 2.97           ;# VPWR
    rect pdiffc 1.135 2.72 1.305 2.89         ;# db
    rect pdiffc 1.565 2.72 1.735 2.89         ;# X
    rect pdiffc 2.84 2.80 3.01 2.97           ;# VPWR
    rect pdiffc 3.27 2.72 3.44 2.89           ;# y
    #     second diffusion 3.77..4.49, W 1.00 (MP6)
    rect pdiff  3.77 2.01 4.49 3.01
    rect pdiffc 3.83 2.10 4.00 2.27           ;# VPWR
    rect pdiffc 3.83 2.46 4.00 2.63
    rect pdiffc 3.83 2.80 4.00 2.97
    rect pdiffc 4.26 2.06 4.43 2.23           ;# Q
    rect pdiffc 4.26 2.40 4.43 2.57
    rect pdiffc 4.26 2.74 4.43 2.91

    #---- gates, 0.13 end caps
    # G1, CLK (MN0, MP0), with its contact pad on the right
    rect poly   0.455 0.19 0.605 3.14
    rect poly   0.445 0.98 0.715 1.31
    rect polycont 0.495 1.06 0.665 1.23
    # G2, D (MN1, MP1), with its contact pad on the left
    rect poly   0.93 0.19 1.08 3.14
    rect poly   0.815 1.52 1.085 1.85
    rect polycont 0.865 1.60 1.035 1.77
    # G3, the transmission gate: n half on CLK (MN2) with its contact,
    # p half on clkb (MP2) with its contact and the jog to G4's n half
    rect poly   1.36 0.19 1.51 1.31
    rect poly   1.30 0.98 1.57 1.31
    rect polycont 1.35 1.06 1.52 1.23
    rect poly   1.36 1.525 1.51 3.14
    rect poly   1.30 1.525 1.57 1.855
    rect polycont 1.35 1.605 1.52 1.775
    rect poly   1.51 1.525 2.085 1.675        ;# the jog (clkb)
    # G4, the feedback's clocked devices, L 0.35: n half on clkb (MN3) up to
    # the jog, p half on CLK (MP3) down to its contact
    rect poly   1.835 0.19 2.185 0.87
    rect poly   1.935 0.87 2.085 1.675
    rect poly   1.835 2.46 2.185 3.14
    rect poly   2.035 2.25 2.185 2.46
    rect poly   1.945 1.92 2.215 2.25
    rect polycont 1.995 2.00 2.165 2.17
    # G5, y (MN4, MP4), L 0.35, its contact inside the column
    rect poly   2.435 0.19 2.785 3.14
    rect polycont 2.525 1.40 2.695 1.57
    # G6, X (MN5, MP5): a contact for X's n diffusion and one for its p diffusion
    rect poly   3.065 0.19 3.215 3.14
    rect poly   3.005 0.86 3.275 2.435        ;# 0.27 wide between them: X's n-to-p join
    rect polycont 3.055 0.94 3.225 1.11
    rect poly   3.005 2.105 3.275 2.435
    rect polycont 3.055 2.185 3.225 2.355
    # G7, X (MN6, MP6), joined to G6 by a bar under y's li1
    rect poly   4.055 0.19 4.205 3.14        ;# 0.13 past both diffusions (0.36..1.01, 2.01..3.01)
    rect poly   3.215 1.70 4.055 1.85

    #---- li1
    # sources to the rails
    rect locali 0.66 0.0  0.83 0.61           ;# VGND
    rect locali 2.76 0.0  3.09 0.53
    rect locali 3.83 0.0  4.00 1.01
    rect locali 0.66 2.72 0.83 3.33           ;# VPWR
    rect locali 2.76 2.80 3.09 3.33
    rect locali 3.83 2.02 4.00 3.33
    # clkb: the clock inverter's drains, and its route over the p diffusion
    # to the contact on G3's p half
    rect locali 0.15 0.36 0.48 0.53
    rect locali 0.15 0.36 0.325 2.97
    rect locali 0.15 2.29 0.48 2.97
    rect locali 0.15 2.29 1.44 2.46
    rect locali 1.27 1.605 1.44 2.46
    rect locali 1.27 1.605 1.60 1.775
    # CLK: G1's contact, along to G3's n-half contact, up to G4's p-half contact
    rect locali 0.495 0.98 0.665 1.31
    rect locali 0.495 1.06 1.94 1.23
    rect locali 1.77 1.06 1.94 2.17
    rect locali 1.77 1.21 2.245 1.75          ;# CLK's pin, over vertical track x = 2.16
    rect locali 1.77 2.00 2.245 2.17
    # D: G2's contact and the pin over vertical track x = 0.72
    rect locali 0.635 1.52 0.805 2.12
    rect locali 0.635 1.52 1.035 1.85
    # db: n and p drains, joined by the met1 strap
    rect locali 1.045 0.44 1.395 0.61
    rect locali 1.045 2.72 1.395 2.89
    rect viali  1.135 0.44 1.305 0.61
    rect viali  1.135 2.72 1.305 2.89
    rect metal1 1.075 0.41 1.365 2.92
    # X: the n diffusion's contact to G6's lower contact
    rect locali 1.565 0.36 1.735 0.87
    rect locali 1.565 0.70 3.07 0.87
    rect locali 2.90 0.70 3.07 1.11
    rect locali 3.055 0.86 3.225 1.19
    #    the p diffusion's contact to G6's upper contact
    rect locali 1.565 2.64 1.78 2.97
    rect locali 1.61 2.46 1.78 2.97
    rect locali 1.61 2.46 3.07 2.63
    rect locali 2.90 2.185 3.07 2.63
    rect locali 3.055 2.105 3.225 2.435
    # y: drains of the forward inverter, and the route to G5's contact
    rect locali 3.27 0.36 3.57 0.69
    rect locali 3.40 0.36 3.57 2.97
    rect locali 3.27 2.64 3.57 2.97
    rect locali 2.445 1.40 3.57 1.57
    # Q: drains of the output inverter, over vertical track x = 4.56
    rect locali 4.26 0.36 4.43 2.99
    rect locali 4.26 1.21 4.645 1.75

    #---- ports, in the order of the CDL's subcircuit line
    ::vaskel::pin CLK  locali 1.77 1.21 2.245 1.75  input  signal
    ::vaskel::pin D    locali 0.635 1.52 0.805 2.12 input  signal
    ::vaskel::pin VGND metal1 0 -0.24 $w 0.24       inout  ground
    ::vaskel::pin VNB  pwell  0 0 $w 1.665          inout  ground
    ::vaskel::pin VPB  nwell  0 1.665 $w 3.52       inout  power
    ::vaskel::pin VPWR metal1 0 3.09 $w 3.57        inout  power
    ::vaskel::pin Q    locali 4.26 1.21 4.645 1.75  output signal

    #---- internal nets named (labels that are not ports), so that every
    #     extracted netlist names them; drawn after the ports, so that no port
    #     is made on one of them
    foreach {name x1 y1 x2 y2} {
        clkb 0.15 1.00 0.325 1.20
        db   1.045 0.44 1.125 0.61
        X    1.565 0.70 1.735 0.87
        y    3.40 1.00 3.57 1.20
    } {
        box ${x1}um ${y1}um ${x2}um ${y2}um
        label $name FreeSans 0.1um 0 0 0 c locali
    }

    ::vaskel::finish $cell $w
}
quit -noprompt
