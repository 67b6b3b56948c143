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
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        (A +=> COUT) = (0:0:0,0:0:0);
        (B +=> COUT) = (0:0:0,0:0:0);
        if ((!B)) (A +=> SUM) = (0:0:0,0:0:0);
        if ((B)) (A -=> SUM) = (0:0:0,0:0:0);
        if ((!A)) (B +=> SUM) = (0:0:0,0:0:0);
        if ((A)) (B -=> SUM) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
