# adx_fa_pt_1: "Ours1", the modified pass-transistor full adder, 16
# transistors ("Implementation of energy efficient adder for ALU using modified pass transistor logic", section III and Fig. 5;
# derivation in labs/lab9/README.md).  Sizes: sizing.txt.
# Five blocks, left to right (tech/blocks.tcl):
#   XNOR   XN = A xnor B  (block_ptxnor)   its XN leaves above the pfet
#                                          row on a met2 track along the
#                                          VGND rail to ...
#   XOR    X  = A xor B   (block_ptxor)    ... X in met1 along the pfet row
#   MUX S  SUM  = CIN ? XN : X   (block_ptmux)    into this mux's pfet; XN
#                                          into its nfet
#   MUX C  COUT = CIN ? AOB : AB (block_ptmux)    the two muxes share one
#                                          CIN bar; AB in met1 along the
#                                          pfet row and AOB along the nfet
#                                          row from ...
#   AND/OR AB = A.B, AOB = A + B  (block_ptandor)
# A runs in met1 along the gate band from the XNOR to the AND/OR; B on a
# met3 track (its drops land above the pfet rows and on the XNOR's nfet
# row and B contact).  16.6 um of devices: narrower than the tap pitch,
# so the cell sits between kit taps and has VPB / VNB pins.
proc draw_adx_fa_pt_1 {} {
    cell_frame 39
    set yc $row::gate_ct_y
    set gap [expr {0.27 + 0.145 + 0.145}]      ;# diff/tap.3 between blocks
    set yn 0.58; set yp 1.70
    proc sz {d} { size adx_fa_pt_1 $d }

    set xnor [block_ptxnor $row::pfet_gate_x [dict create MPN1 [sz MPN1] MPN2 [sz MPN2] MNN1 [sz MNN1] MNN2 [sz MNN2]]]
    set xor  [block_ptxor [expr {[dict get $xnor x1] + $gap}] [dict create MNX1 [sz MNX1] MNX2 [sz MNX2] MPX1 [sz MPX1] MPX2 [sz MPX2]]]
    set muxs [block_ptmux [expr {[dict get $xor x1] + $gap}] [sz MNS] [sz MPS] 0]
    set muxc [block_ptmux [expr {[dict get $muxs x1] + $gap}] [sz MNC] [sz MPC] 3]
    set ao   [block_ptandor [expr {[dict get $muxc x1] + $gap}] [dict create MNO [sz MNO] MPO [sz MPO] MNA [sz MNA] MPA [sz MPA]]]

    # CIN: one bar over both muxes, its contact in the carry mux's band
    lassign [dict get $muxs bar] - sb1
    lassign [dict get $muxc bar] cb0 -
    wire_poly $sb1 [expr {$yc - 0.135}] $cb0 [expr {$yc + 0.135}]
    set cc [dict get $muxc c]
    set xci [expr {$row::pin_x0 + ceil(([lindex $cc 0] + 0.2 - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]
    set xci [format %.3f $xci]
    poly_contact $xci $yc
    set ycin [expr {$row::pin_y0 + $row::pin_ypitch}]
    li1_column $xci [expr {$ycin - 0.085}] $yc

    # X: XOR's pfet-row strap on into the sum mux's pfet (D0) strap
    lassign [dict get $xor x_strap] - xx1
    lassign [dict get $muxs d0_strap] xs0
    strap_met1 $xx1 $xs0 $yp
    # AB: the AND's column into the carry mux's pfet (D0) strap
    lassign [dict get $muxc d0_strap] - xc1
    set xab [dict get $ao ab_col]
    mcon_at $xab $yp
    strap_met1 $xc1 $xab $yp
    # AOB: the OR's column along the nfet row into the carry mux's nfet (D1)
    set xd1 [dict get $muxc d1_col]; set xaob [dict get $ao aob_col]
    foreach x [list $xd1 $xaob] { mcon_at $x $yn }
    strap_met1 $xd1 $xaob $yn
    # A: met1 along the gate band, XNOR's nfet column to the AND/OR contact
    set as [list [dict get $xnor a_col] [lindex [dict get $xnor in_A] 0] \
                 [lindex [dict get $xor in_A] 0] [dict get $xor a_col] [lindex [dict get $ao in_A] 0]]
    foreach x $as { mcon_at $x $yc }
    strap_met1 [lindex $as 0] [lindex $as end] $yc

    # XN: above the XNOR's pfet row, down and along the VGND rail in met2
    # to the sum mux's nfet (D1)
    lassign [dict get $xnor xn_top] xxn -
    met2_bus [met2_bus_low] [list $xxn [pt_land_y] [dict get $muxs d1_col] $yn]
    # B: a met3 track; drops on the XNOR's B contact and nfet column, and
    # above the pfet rows of the XOR and the AND/OR
    lassign [dict get $xor b_top] - xbx
    set xbo [dict get $ao b_col]
    li1_column $xbo $yp [expr {[pt_top_y] + 0.085}]
    met3_bus 1.85 [list [lindex [dict get $xnor in_B] 0] $yc [dict get $xnor b_col] $yn \
                        $xbx [pt_land_y] $xbo [pt_land_y]]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points(adx_fa_pt_1) [dict create \
        xn_bridge [dict get $xnor xn_bridge] \
        sum_n_out [list [dict get $muxs m_col] [dict get [dict get $muxs mn] y]] \
        or_nfet_gate [fet_gate [dict get $ao nmo] 0]]

    # pins
    set yt [expr {$row::pin_y0 + 6 * $row::pin_ypitch}]    ;# above the pfet rows' met1
    set xa [dict get $xor a_col]
    li1_column $xa $yp [expr {$yt + 0.09}]
    pin_near A $xa $yt
    pin_near B $xbo $ycin
    pin_on_track CIN $xci $ycin
    set ms [dict get $muxc m_top]
    pin_near COUT [expr {([lindex $ms 0] + [lindex $ms end]) / 2.0}] $yt
    pin_near SUM [dict get $muxs m_col] $ycin
}
