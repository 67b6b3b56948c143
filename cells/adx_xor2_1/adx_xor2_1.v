// adx_xor2_1: 2-input XOR, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_xor2_1 (
    input  A,
    input  B,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output X
);
    assign X = A ^ B;
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        if ((!B)) (A +=> X) = (0:0:0,0:0:0);
        if ((B)) (A -=> X) = (0:0:0,0:0:0);
        if ((!A)) (B +=> X) = (0:0:0,0:0:0);
        if ((A)) (B -=> X) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
