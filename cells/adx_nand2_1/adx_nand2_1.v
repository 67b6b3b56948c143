// adx_nand2_1: 2-input NAND, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_nand2_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output Y
);
    assign Y = ~(A & B);
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        (A -=> Y) = (0:0:0,0:0:0);
        (B -=> Y) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
