//------------------------------------------------------------------------------
// vaskel_latch_x1 -- Verilog model: Q = D while CLK is 1, held while CLK is 0 (a latch).
// What it is: the function (with FUNCTIONAL) or the function and its specify
// delays, which are the table values of the Liberty vaskel_tt_025C_1v80 at input
// transition 0.08 ns and load 0.009 pF (rise, fall); with USE_POWER_PINS the
// module has its power ports.  What it is not: a model of power: the power
// ports carry no logic.  Written by flow/verilog.py; `make verilog-update`.
//------------------------------------------------------------------------------
`ifndef VASKEL_LATCH_X1_V
`define VASKEL_LATCH_X1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
`ifdef USE_POWER_PINS
module vaskel_latch_x1 (Q, CLK, D, VPWR, VGND, VPB, VNB);
    output Q;
    input CLK;
    input D;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
module vaskel_latch_x1 (Q, CLK, D);
    output Q;
    input CLK;
    input D;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    // IQ, the state: D while CLK is 1, held while CLK is 0; with CLK
    // neither 0 nor 1 it is kept only where D equals it.  The notifier
    // is the timing checks' (the next issue's $setuphold and $width):
    // any change of it makes IQ unknown, as in the kit's latch
    // primitives; nothing drives it yet.
    reg notifier;
    reg IQ;
    always @(notifier)
        IQ = 1'bx;
    always @(CLK or D)
        if (CLK === 1'b1) IQ = D;
        else if (CLK !== 1'b0 && IQ !== D) IQ = 1'bx;
    buf buf0 (Q, IQ);
`ifndef FUNCTIONAL
    specify
        (posedge CLK => (Q +: D)) = (0.1806963, 0.2127558);
        (D +=> Q) = (0.1944598, 0.2084419);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // VASKEL_LATCH_X1_V
