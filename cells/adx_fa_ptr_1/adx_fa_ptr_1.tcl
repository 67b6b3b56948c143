# adx_fa_ptr_1: the swing-restored Ours1, 24 transistors: the core of
# adx_fa_pt_1 ("Implementation of energy efficient adder for ALU using modified pass transistor logic", section III and Fig. 5) with the output
# buffers its section III names (the XOR/XNOR interchanged at the sum mux,
# NAND/NOR instead of AND/OR at the carry mux, an inverter on each mux
# output) and a pair of pfet restorers on each mux output (derivation and
# costs in labs/lab9/README.md).  Sizes: sizing.txt.
# Five blocks, left to right (tech/blocks.tcl):
#   XNOR   XN = A xnor B  (block_ptxnor)     XN on a met3 track (y 1.20) to
#                                            the NOR and the sum's mux
#   XOR    X  = A xor B   (block_ptxor)      X over a met2 jumper to the
#                                            NAND, then in met1 along the
#                                            nfet row to the sum's mux
#   NAND/NOR  ND, NR      (block_ptnandnor)  ND on a met2 track above the
#                                            pfet rows, NR on the met2 track
#                                            along the VGND rail, to the
#                                            carry's mux
#   SUM    inverter, restorer, mux SB = CIN ? X : XN  (block_ptrsum)
#   CARRY  mux CB = CIN ? NR : ND, restorer, inverter (block_ptrcarry)
# The two muxes share one CIN bar, its contact between them; CB runs
# above the pfet rows in li1 from the carry's mux to its inverter and to
# the sum's restorer.  A runs in met1 along the gate band from the XNOR
# to the NAND/NOR; B on a met3 track (y 1.85) with drops on the XNOR, the
# XOR and the carry's restorer.  Narrower than the tap pitch: the cell
# sits between kit taps and has VPB / VNB pins.
proc draw_adx_fa_ptr_1 {} {
    set cell adx_fa_ptr_1
    set yc $row::gate_ct_y
    set gap [expr {0.27 + 0.145 + 0.145}]      ;# diff/tap.3 between blocks
    set yn 0.58; set yp 1.70
    set W [dict create]
    foreach d {MPX1 MNX1 MNX2 MPX2 MNN1 MPN1 MPN2 MNN2 MND MPD MNR MPR MNS MPS MNC MPC MNSO MPSO MNCO MPCO MPSF MPSC MPCF MPCB} {
        dict set W $d [size $cell $d]
    }
    cell_frame 46

    set xnor [block_ptxnor $row::pfet_gate_x [dict filter $W key MPN1 MPN2 MNN1 MNN2]]
    set xor  [block_ptxor [expr {[dict get $xnor x1] + $gap}] [dict filter $W key MNX1 MNX2 MPX1 MPX2]]
    set nn   [block_ptnandnor [expr {[dict get $xor x1] + $gap}] [dict filter $W key MND MPD MNR MPR]]
    set sum  [block_ptrsum [expr {[dict get $nn x1] + $gap}] [dict filter $W key MPSO MNSO MPSF MPSC MPS MNS]]
    set car  [block_ptrcarry [expr {[dict get $sum x1] + $gap}] [dict filter $W key MPC MNC MPCB MPCF MPCO MNCO]]

    # CIN: one bar over both muxes, its contact between them; the pin on
    # the band's track beside it
    set ms [dict get $sum mux]; set mc [dict get $car mux]
    gate_bar [ptr_g $ms] [expr {[ptr_g $mc] + $row::L}]
    set xci [expr {([dict get $sum x1] + [dict get $car x0]) / 2.0}]
    poly_contact $xci $yc h
    # CB above the pfet rows, from the carry's line on to the sum's MPSC
    set ycb [ptr_top_y]
    wire_li1 [expr {[lindex [dict get $sum cb_top] 0] - 0.165}] [expr {$ycb - 0.085}] [expr {[dict get $car cb_col] + 0.085}] [expr {$ycb + 0.085}]

    # X: the XOR's pfet-row strap over a met2 jumper to the NAND's first X
    # column, then in met1 along the nfet row to its second and to the
    # sum's mux nfet
    set xx [lindex [dict get $xor x_strap] 1]
    set xcols [concat [dict get $nn x_cols] [list [dict get $sum x_col]]]
    jumper $xx $yp [lindex $xcols 0] $yn
    foreach x [lrange $xcols 1 end] { mcon_at $x $yn }
    strap_met1 [lindex $xcols 0] [lindex $xcols end] $yn
    # XN: a met3 track, drops on the XNOR's XN line, the NOR's pfet and the
    # sum's mux pfet
    lassign [dict get $xnor xn_top] xxn -
    met3_bus 1.20 [list $xxn [pt_land_y] [dict get $nn xn_col] $yp [dict get $sum xn_col] $yp]
    # ND: on a met2 track above the pfet rows (as far from the VPWR rail's
    # keep-out as the low track from VGND's) to the carry's mux pfet
    set xnd [dict get $nn nd_col]
    li1_column $xnd $yp [expr {[pt_land_y] + 0.085}]
    met2_bus [expr {$row::height - [met2_bus_low]}] [list $xnd [pt_land_y] [dict get $car nd_col] $yp]
    # NR: from the band at the NOR's column down to the low met2 track and
    # on to the carry's mux nfet
    met2_bus [met2_bus_low] [list [dict get $nn nr_col] $yc [dict get $car nr_col] $yn]
    # A: met1 along the gate band, XNOR's nfet column to the NAND/NOR
    set as [list [dict get $xnor a_col] [lindex [dict get $xnor in_A] 0] \
                 [lindex [dict get $xor in_A] 0] [dict get $xor a_col] [lindex [dict get $nn in_A] 0]]
    foreach x $as { mcon_at $x $yc }
    strap_met1 [lindex $as 0] [lindex $as end] $yc
    # B: a met3 track; drops on the XNOR's B contact and nfet column, above
    # the XOR's pfet row and on the carry's MPCB contact
    lassign [dict get $xor b_top] - xbx
    met3_bus 1.85 [list [lindex [dict get $xnor in_B] 0] $yc [dict get $xnor b_col] $yn \
                        $xbx [pt_land_y] [lindex [dict get $car b_band] 0] $yc]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points($cell) [dict create \
        sum_feedback [fet_gate [dict get $sum mpf] 0] \
        sum_n_out [list [dict get $sum sb_col] [dict get [dict get $sum mns] y]] \
        nor_nfet_gate [fet_gate [dict get $nn mnr] 0] \
        sum_mux [list [dict get $sum x_col] $yn $yp]]

    # pins
    set yt [expr {$row::pin_y0 + 6 * $row::pin_ypitch}]    ;# above the pfet rows' met1
    set xa [dict get $xor a_col]
    li1_column $xa $yp [expr {$yt + 0.09}]
    pin_near A $xa $yt
    lassign [dict get $xor b_top] xb0 xb1
    pin_near B [expr {($xb0 + $xb1) / 2.0}] $yt
    pin_near CIN $xci [expr {$row::pin_y0 + 3 * $row::pin_ypitch}]
    # (SUM below ND's met2 track, where the router's via pads fit)
    pin_near SUM [dict get $sum sum_col] [expr {$row::pin_y0 + 5 * $row::pin_ypitch}]
    pin_near COUT [dict get $car cout_col] [expr {$row::pin_y0 + $row::pin_ypitch}]
}
