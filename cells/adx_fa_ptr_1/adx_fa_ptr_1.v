// adx_fa_ptr_1: full adder, the swing-restored "Ours1" (modified
// pass-transistor logic with restoring output buffers), drive 1
// (functional model; rail to rail, see labs/lab9/README.md).
`timescale 1ns / 1ps
`default_nettype none
module adx_fa_ptr_1 (
    input  A,
    input  B,
    input  CIN,
`ifdef USE_POWER_PINS
    input  VPWR,
    input  VGND,
    input  VPB,
    input  VNB,
`endif
    output COUT,
    output SUM
);
    assign COUT = (A & B) | (CIN & (A | B));
    assign SUM  = A ^ B ^ CIN;
    // timing paths: one per Liberty arc (kit style; delays come from the Liberty)
    specify
        if ((!B&CIN)) (A +=> COUT) = (0:0:0,0:0:0);
        if ((B&!CIN)) (A +=> COUT) = (0:0:0,0:0:0);
        if ((!A&CIN)) (B +=> COUT) = (0:0:0,0:0:0);
        if ((A&!CIN)) (B +=> COUT) = (0:0:0,0:0:0);
        if ((!A&B)) (CIN +=> COUT) = (0:0:0,0:0:0);
        if ((A&!B)) (CIN +=> COUT) = (0:0:0,0:0:0);
        if ((!B&!CIN)) (A +=> SUM) = (0:0:0,0:0:0);
        if ((!B&CIN)) (A -=> SUM) = (0:0:0,0:0:0);
        if ((B&!CIN)) (A -=> SUM) = (0:0:0,0:0:0);
        if ((B&CIN)) (A +=> SUM) = (0:0:0,0:0:0);
        if ((!A&!CIN)) (B +=> SUM) = (0:0:0,0:0:0);
        if ((!A&CIN)) (B -=> SUM) = (0:0:0,0:0:0);
        if ((A&!CIN)) (B -=> SUM) = (0:0:0,0:0:0);
        if ((A&CIN)) (B +=> SUM) = (0:0:0,0:0:0);
        if ((!A&!B)) (CIN +=> SUM) = (0:0:0,0:0:0);
        if ((!A&B)) (CIN -=> SUM) = (0:0:0,0:0:0);
        if ((A&!B)) (CIN -=> SUM) = (0:0:0,0:0:0);
        if ((A&B)) (CIN +=> SUM) = (0:0:0,0:0:0);
    endspecify
endmodule
`default_nettype wire
