//------------------------------------------------------------------------------
// vaskel_buf_x2 -- Verilog model: X = A.
// What it is: the function (with FUNCTIONAL) or the function and its specify
// delays, which are the table values of the Liberty vaskel_tt_025C_1v80 at input
// transition 0.08 ns and load 0.009 pF (rise, fall); with USE_POWER_PINS the
// module has its power ports.  What it is not: a model of power: the power
// ports carry no logic.  Written by flow/verilog.py; `make verilog-update`.
//------------------------------------------------------------------------------
`ifndef VASKEL_BUF_X2_V
`define VASKEL_BUF_X2_V
`timescale 1ns / 1ps
`default_nettype none
`celldefine
`ifdef USE_POWER_PINS
module vaskel_buf_x2 (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
`else
module vaskel_buf_x2 (X, A);
    output X;
    input A;
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    wire buf0_out_X;
    buf buf0 (buf0_out_X, A);
    buf buf1 (X, buf0_out_X);
`ifndef FUNCTIONAL
    specify
        (A +=> X) = (0.1123359, 0.1229585);
    endspecify
`endif
endmodule
`endcelldefine
`default_nettype wire
`endif // VASKEL_BUF_X2_V
