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
endmodule
`default_nettype wire
