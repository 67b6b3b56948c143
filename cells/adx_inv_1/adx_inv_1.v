// adx_inv_1: inverter, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_inv_1 (
    input  A,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output Y
);
    assign Y = ~A;
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        (A -=> Y) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
