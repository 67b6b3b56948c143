// adx_nand3_1: 3-input NAND, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_nand3_1 (
    input  A,
    input  B,
    input  C,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output Y
);
    assign Y = ~(A & B & C);
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        (A -=> Y) = (0:0:0,0:0:0);
        (B -=> Y) = (0:0:0,0:0:0);
        (C -=> Y) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
