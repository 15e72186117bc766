// Mirror full adder, x2
`timescale 1ns / 1ps
`default_nettype none

module kimira__mfa_2 (
    input  wire A,
    input  wire B,
    input  wire CIN,
    output wire COUT,
    output wire SUM
`ifdef USE_POWER_PINS
    ,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

  assign COUT = (A & B) | (CIN & (A | B));
  assign SUM  = A ^ B ^ CIN;

endmodule

`default_nettype wire
