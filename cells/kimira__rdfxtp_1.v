// Retention flip-flop: a D flip-flop clocked on CLK and not SAVE
`timescale 1ns / 1ps
`default_nettype none

module kimira__rdfxtp_1 (
    input  wire CLK,
    input  wire D,
    input  wire SAVE,
    output reg  Q
`ifdef USE_POWER_PINS
    ,
    inout  wire KAPWR,
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB
`endif
);

  // The slave latch keeps Q while SAVE holds the internal clock low
  wire clock = CLK & ~SAVE;

  always @(posedge clock)
    Q <= D;

endmodule

`default_nettype wire
