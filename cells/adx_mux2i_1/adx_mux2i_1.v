// adx_mux2i_1: inverting 2:1 mux, drive 1 (functional model)
`timescale 1ns / 1ps
`default_nettype none
module adx_mux2i_1 (
    input  A0,
    input  A1,
    input  S,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output Y
);
    assign Y = ~(S ? A1 : A0);
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        if ((!A1&!S)) (A0 -=> Y) = (0:0:0,0:0:0);
        if ((A1&!S)) (A0 -=> Y) = (0:0:0,0:0:0);
        if ((!A0&S)) (A1 -=> Y) = (0:0:0,0:0:0);
        if ((A0&S)) (A1 -=> Y) = (0:0:0,0:0:0);
        if ((!A0&A1)) (S -=> Y) = (0:0:0,0:0:0);
        if ((A0&!A1)) (S +=> Y) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
