// adx_ha_1: half adder, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_ha_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output COUT,
    output SUM
);
    assign COUT = A & B;
    assign SUM  = A ^ B;
endmodule
`default_nettype wire
