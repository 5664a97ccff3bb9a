* vaskel_latch_x1 -- Q = D while CLK is high; Q holds while CLK is low.
* Written from the circuit, not from the layout: the static latch of
* Sequential Circuit Design, VLSI II, slides 44 to 47.  CLK -> clkb is the
* local clock inverter; D -> db the input inverter (D drives gates only);
* db -> X the transmission gate (nfet on CLK, pfet on clkb); X -> y the
* forward inverter; y -> X the clocked (tri-state) feedback inverter, on
* while CLK is low (nfet stack on clkb, pfet stack on CLK); X -> Q the output
* inverter, so that Q's load and noise stay off X.
* Devices (W/L, um), each with the reason for its size in the datasheet:
*   clock inverter   nfet 0.42/0.15, pfet 0.64/0.15
*   input inverter   nfet 0.55/0.15, pfet 1.00/0.15
*   transmission gate nfet 0.55/0.15, pfet 1.00/0.15
*   feedback (tri-state) nfets and pfets 0.42/0.35: long, so that the input
*                    path overpowers it (the write-margin check, tech/vaskel.tcl
*                    limit write_margin)
*   forward inverter nfet 0.42/0.15, pfet 0.42/0.15
*   output inverter  nfet 0.65/0.15, pfet 1.00/0.15 (vaskel_inv_x1's drive)
.SUBCKT vaskel_latch_x1 CLK D VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I VGND:B VNB:B VPB:B VPWR:B Q:O
XMN0 clkb CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 clkb CLK VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
XMN1 db D VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMP1 db D VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
XMN2 X CLK db VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XMP2 X clkb db VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
XMN3 X clkb nm VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XMN4 nm y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.35
XMP3 X CLK pm VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.35
XMP4 pm y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.35
XMN5 y X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 y X VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XMN6 Q X VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP6 Q X VPWR VPB sky130_fd_pr__pfet_01v8 W=1.00 L=0.15
.ENDS vaskel_latch_x1
