//------------------------------------------------------------------------------
// vaskel_inv_x1 -- Verilog model: Y = !A.
// What it is: the function (with FUNCTIONAL) or the function and its specify
// delays, which are the table values of the Liberty vaskel_tt_025C_1v80 at input
// transition 0.08 ns and load 0.009 pF (rise, fall); with USE_POWER_PINS the
// module has its power ports.  What it is not: a model of power: the power
// ports carry no logic.  Written by flow/verilog.py; `make verilog-update`.
//------------------------------------------------------------------------------
`ifndef VASKEL_INV_X1_V
`define VASKEL_INV_X1_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
`ifdef USE_POWER_PINS
module vaskel_inv_x1 (Y, A, VPWR, VGND, VPB, VNB);
    output Y;
    input A;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
module vaskel_inv_x1 (Y, A);
    output Y;
    input A;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire not0_out_Y;
    not not0 (not0_out_Y, A);
    buf buf0 (Y, not0_out_Y);
`ifndef FUNCTIONAL
    specify
        (A -=> Y) = (0.1040442, 0.07768957);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // VASKEL_INV_X1_V
