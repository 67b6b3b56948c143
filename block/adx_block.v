// adx_block: the Adtrax demonstration block.  Structural Verilog written
// for the block, not synthesized: every adx_ cell is instantiated at least once,
// between sky130_fd_sc_hd flip-flops (dfxtp_1) on every input and output.
//
//   aq, bq, ciq, selq      input registers (kit dfxtp_1)
//   u_fa0 .. u_fa3         4-bit ripple adder: adx_fa_al3_1, adx_fa_al1_1,
//                          adx_fa_al2_1, adx_fa_ptr_1
//   glue (each small adx_ cell once):
//     u_ha    adx_ha_1     g0 = aq0 & bq0, p0 = aq0 ^ bq0
//     u_nor2  adx_nor2_1   k0 = !(g0 | p0)           (bit 0 kills)
//     u_xor   adx_xor2_1   x01 = s0 ^ s1
//     u_xnor  adx_xnor2_1  xn23 = !(s2 ^ s3)
//     u_mux   adx_mux2i_1  par_n = !(selq ? xn23 : x01)
//     u_nor3  adx_nor3_1   z012 = !(s0 | s1 | s2)
//     u_inv1  adx_inv_1    s3n = !s3
//     u_nand2 adx_nand2_1  zero_n = !(z012 & s3n)
//     u_inv2  adx_inv_2    zero = !zero_n
//     u_nand3 adx_nand3_1  all_n = !(aq3 & bq3 & c4)
//   kit glue: u_ovf sky130_fd_sc_hd__xor2_1  ovf = c3 ^ c4 (signed overflow)
//   output registers (kit dfxtp_1): sum, cout, ovf, zero, par_n, k0, all_n
`default_nettype none
module adx_block (
    input  wire       clk,
    input  wire [3:0] a,
    input  wire [3:0] b,
    input  wire       cin,
    input  wire       sel,
    output wire [3:0] sum,
    output wire       cout,
    output wire       ovf,
    output wire       zero,
    output wire       par_n,
    output wire       kill0,
    output wire       all_n
);
    wire [3:0] aq, bq;
    wire       ciq, selq;
    wire [4:0] c;
    wire [3:0] s;
    wire       g0, p0, k0, x01, xn23, pn, z012, s3n, zero_n, zr, an, ov;

    // ---- input registers ----------------------------------------------
    sky130_fd_sc_hd__dfxtp_1 r_a0 (.CLK(clk), .D(a[0]), .Q(aq[0]));
    sky130_fd_sc_hd__dfxtp_1 r_a1 (.CLK(clk), .D(a[1]), .Q(aq[1]));
    sky130_fd_sc_hd__dfxtp_1 r_a2 (.CLK(clk), .D(a[2]), .Q(aq[2]));
    sky130_fd_sc_hd__dfxtp_1 r_a3 (.CLK(clk), .D(a[3]), .Q(aq[3]));
    sky130_fd_sc_hd__dfxtp_1 r_b0 (.CLK(clk), .D(b[0]), .Q(bq[0]));
    sky130_fd_sc_hd__dfxtp_1 r_b1 (.CLK(clk), .D(b[1]), .Q(bq[1]));
    sky130_fd_sc_hd__dfxtp_1 r_b2 (.CLK(clk), .D(b[2]), .Q(bq[2]));
    sky130_fd_sc_hd__dfxtp_1 r_b3 (.CLK(clk), .D(b[3]), .Q(bq[3]));
    sky130_fd_sc_hd__dfxtp_1 r_ci (.CLK(clk), .D(cin),  .Q(ciq));
    sky130_fd_sc_hd__dfxtp_1 r_se (.CLK(clk), .D(sel),  .Q(selq));

    // ---- 4-bit ripple adder: AL-3, AL-1, AL-2, AL-3 ------------------------
    // (the reduced-swing lab 9 adder has no Liberty and stays out)
    assign c[0] = ciq;
    adx_fa_al3_1 u_fa0 (.A(aq[0]), .B(bq[0]), .CIN(c[0]), .COUT(c[1]), .SUM(s[0]));
    adx_fa_al1_1 u_fa1 (.A(aq[1]), .B(bq[1]), .CIN(c[1]), .COUT(c[2]), .SUM(s[1]));
    adx_fa_al2_1 u_fa2 (.A(aq[2]), .B(bq[2]), .CIN(c[2]), .COUT(c[3]), .SUM(s[2]));
    adx_fa_ptr_1 u_fa3 (.A(aq[3]), .B(bq[3]), .CIN(c[3]), .COUT(c[4]), .SUM(s[3]));

    // ---- glue: each small adx_ cell once --------------------------------
    adx_ha_1    u_ha    (.A(aq[0]), .B(bq[0]), .COUT(g0), .SUM(p0));
    adx_nor2_1  u_nor2  (.A(g0), .B(p0), .Y(k0));
    adx_xor2_1  u_xor   (.A(s[0]), .B(s[1]), .X(x01));
    adx_xnor2_1 u_xnor  (.A(s[2]), .B(s[3]), .Y(xn23));
    adx_mux2i_1 u_mux   (.A0(x01), .A1(xn23), .S(selq), .Y(pn));
    adx_nor3_1  u_nor3  (.A(s[0]), .B(s[1]), .C(s[2]), .Y(z012));
    adx_inv_1   u_inv1  (.A(s[3]), .Y(s3n));
    adx_nand2_1 u_nand2 (.A(z012), .B(s3n), .Y(zero_n));
    adx_inv_2   u_inv2  (.A(zero_n), .Y(zr));
    adx_nand3_1 u_nand3 (.A(aq[3]), .B(bq[3]), .C(c[4]), .Y(an));

    // ---- kit glue ---------------------------------------------------------
    sky130_fd_sc_hd__xor2_1 u_ovf (.A(c[3]), .B(c[4]), .X(ov));

    // ---- output registers ---------------------------------------------------
    sky130_fd_sc_hd__dfxtp_1 r_s0 (.CLK(clk), .D(s[0]),  .Q(sum[0]));
    sky130_fd_sc_hd__dfxtp_1 r_s1 (.CLK(clk), .D(s[1]),  .Q(sum[1]));
    sky130_fd_sc_hd__dfxtp_1 r_s2 (.CLK(clk), .D(s[2]),  .Q(sum[2]));
    sky130_fd_sc_hd__dfxtp_1 r_s3 (.CLK(clk), .D(s[3]),  .Q(sum[3]));
    sky130_fd_sc_hd__dfxtp_1 r_co (.CLK(clk), .D(c[4]),  .Q(cout));
    sky130_fd_sc_hd__dfxtp_1 r_ov (.CLK(clk), .D(ov),    .Q(ovf));
    sky130_fd_sc_hd__dfxtp_1 r_zr (.CLK(clk), .D(zr),    .Q(zero));
    sky130_fd_sc_hd__dfxtp_1 r_pn (.CLK(clk), .D(pn),    .Q(par_n));
    sky130_fd_sc_hd__dfxtp_1 r_k0 (.CLK(clk), .D(k0),    .Q(kill0));
    sky130_fd_sc_hd__dfxtp_1 r_an (.CLK(clk), .D(an),    .Q(all_n));
endmodule
`default_nettype wire
