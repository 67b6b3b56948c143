# adx_fa_al3_1: AL-3 full adder, 28 transistors ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length",
# Eq. 5; derivation in labs/lab6/README.md).  Sizes: sizing.txt.
# Six blocks, left to right, chosen so that most nets reach their
# neighbour along the gate band:
#   NOR1   X2 = NOR(A, B)        A in met1 and B in li1 along the band to ...
#   NAND1  X1 = NAND(A, B)       (B its outer input) ... whose output X1
#                                runs in li1 along the band to ...
#   NOR2   ABC = NOR(X1, CB)     ... whose output leaves in met1 along the
#                                nfet row into ...
#   TGMUX2 SUM = COB ? APBC : ABC, its select inverter making COUT
#   TGMUX1 COB = CIN ? X2 : X1, its select inverter making CB; COB runs
#                                in met1 along the nfet row back into
#                                TGMUX2's select input, CB in met1 along
#                                the band on to ...
#   NAND2  APBC = NAND(CB, X2)
# Four nets still cross blocks: X2 (met2 along the VGND rail, clear of
# the rails' keep-out), X1 (met2 above the pfet rows), CB back to NOR2
# (met3 low, its via2 pads clear of X2) and APBC back to TGMUX2 (met3
# high).  Two tap columns (after NAND1, after TGMUX2) keep every
# diffusion within the template's tap reach of one of them.
proc draw_adx_fa_al3_1 {} {
    cell_frame 73
    set yc $row::gate_ct_y
    set gap [expr {0.27 + 0.145 + 0.145}]      ;# diff/tap.3 between blocks
    set c al3
    proc sz {d} { size adx_fa_al3_1 $d }

    set nor1  [block_nor2 $row::pfet_gate_x [sz MN2A] [sz MN2B] [sz MP2A] [sz MP2B]]
    # B's pin: an li1 riser on a pin track between NOR1 and NAND1 (A's met1
    # strap covers the band there), 0.17 clear of both blocks' li1 columns
    set xgb [format %.3f [expr {$row::pin_x0 + ceil(([dict get $nor1 x1] + 0.195 - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]]
    set nand1 [block_nand2 [expr {max([dict get $nor1 x1] + $gap, $xgb + 0.485)}] [sz MN1A] [sz MN1B] [sz MP1A] [sz MP1B] B]
    # the cell is wider than the tap pitch: a tap column in each half
    # (template: tap_reach), after NAND1 and after the sum mux; the li1
    # along the band (X1) passes between a column's two taps
    set nor2  [block_nor2 [tap_column_after [dict get $nand1 x1]] [sz MN3X] [sz MN3C] [sz MP3X] [sz MP3C]]
    set tg2   [block_tgmux [expr {[dict get $nor2 x1] + $gap}] \
                   [tgmux_widths adx_fa_al3_1 {MN0 MNS1 MP0 MPS1 MN1 MNS0 MP1 MPS0 MNS MNCO MPS MPCO}]]
    set tg1   [block_tgmux [tap_column_after [dict get $tg2 x1]] \
                   [tgmux_widths adx_fa_al3_1 {MN0 MNT0 MP0 MPT0 MN1 MNT1 MP1 MPT1 MNS MNCI MPS MPCI}] 1.87]
    set nand2 [block_nand2 [expr {[dict get $tg1 x1] + $gap}] [sz MN4C] [sz MN4X] [sz MP4C] [sz MP4X] A]

    # A: met1 along the band, NOR1 to NAND1 (its inner input)
    set xa0 [lindex [dict get $nor1 in_A] 0]; set xa1 [lindex [dict get $nand1 in_A] 0]
    foreach x [list $xa0 $xa1] { mcon_at $x $yc }
    strap_met1 $xa0 $xa1 $yc
    # B: li1 along the band, NOR1's B contact to NAND1's (its outer input)
    set xb0 [lindex [dict get $nor1 in_B] 0]; set xb1 [lindex [dict get $nand1 in_B] 0]
    wire_li1 $xb0 [expr {$yc - 0.085}] $xb1 [expr {$yc + 0.085}]
    # X1: li1 along the band, NAND1's output to NOR2's first input
    set x1a [lindex [dict get $nand1 out] 0]; set x1b [lindex [dict get $nor2 in_A] 0]
    wire_li1 $x1a [expr {$yc - 0.085}] $x1b [expr {$yc + 0.085}]
    # ABC: NOR2's output (met1 along its nfet row) on into TGMUX2's D0
    set t2 [dict get $tg2 c]
    lassign [dict get [dict get $nor2 nb] sd] - nb1
    set yn 0.58
    mcon_at [lindex $t2 0] $yn
    strap_met1 $nb1 [lindex $t2 0] $yn
    # COB: TGMUX1's M (met1 along its nfet row) back into TGMUX2's S
    lassign [dict get $tg1 m_strap] m0
    lassign [dict get $tg2 in_S] xs2
    strap_met1 [expr {$xs2 - 0.115}] $m0 $yn
    mcon_at $xs2 [lindex [dict get $tg2 in_S] 1] v
    wire_met1 [expr {$xs2 - 0.115}] [expr {$yn - 0.115}] [expr {$xs2 + 0.115}] [expr {[lindex [dict get $tg2 in_S] 1] + 0.145}]
    # CB: TGMUX1's Sb strap on along the band to NAND2's outer input
    lassign [dict get $tg1 sb_strap] - sb1
    set xcb [lindex [dict get $nand2 in_A] 0]
    mcon_at $xcb $yc
    strap_met1 $sb1 $xcb $yc

    # the long nets
    set t1 [dict get $tg1 c]
    # X2: NOR1's output (its met1 along the nfet row) to TGMUX1's D1 and
    # NAND2's inner input, along the VGND rail in met2
    set x2n [fet_sd [dict get $nor1 nb] 1]
    set yx2 [met2_bus_low]     ;# as low as the rails' keep-out allows
    met2_bus $yx2 [list $x2n $yn [lindex $t1 2] 1.70 [lindex [dict get $nand2 in_B] 0] $yc]
    # X1: from its li1 between NAND1 and NOR2 to TGMUX1's pfet D0 column,
    # above the pfet rows in met2
    set x1g [expr {([dict get $nand1 x1] + [dict get $nor2 x0]) / 2}]
    met2_bus 2.20 [list $x1g $yc [lindex $t1 4] 1.70]
    # CB back to NOR2's second input: met3, low
    set xcb2 [lindex [dict get $nor2 in_B] 0]
    set xcbt [expr {[dict get $tg1 out_Sb] - 0.64}]
    met3_bus [met3_bus_over $yx2] [list $xcb2 $yc $xcbt [list m1 $yc]]
    # APBC: NAND2's output (its met1 along the pfet row) to TGMUX2's D1
    set xap [lindex [dict get $nand2 out] 1]
    met3_bus 1.85 [list [lindex $t2 2] 1.70 $xap [list m1 1.70]]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points(adx_fa_al3_1) [dict create \
        x1_bridge [list $x1a $x1b $yc] tg2_m_column [lindex $t2 3] \
        nor1_gate0 [fet_gate [dict get $nor1 na] 0]]

    # pins
    set yp $row::gate_pin_y
    # A's pin left of its met1, so the router can land on it
    # (the pin's met1 access pad, 0.145 round its centre, 0.14 from the
    # strap that starts 0.145 left of the contact)
    set xt [expr {$row::pin_x0 + floor(($xa0 - 0.43 - $row::pin_x0) / $row::pin_xpitch + 1e-9) * $row::pin_xpitch}]
    wire_li1 [expr {$xt - 0.085}] [expr {$yc - 0.085}] $xa0 [expr {$yc + 0.085}]
    pin_on_track A [format %.3f $xt] $yp
    set ypb [expr {$row::pin_y0 + 6 * $row::pin_ypitch}]   ;# above the pfet rows' met1
    li1_column $xgb $yc [expr {$ypb + 0.09}]
    pin_on_track B [format %.3f $xgb] $ypb
    pin_on_track CIN {*}[dict get $tg1 pin_S]
    pin_near COUT [dict get $tg2 out_Sb] 0.85
    pin_near SUM [lindex $t2 3] 1.87     ;# above COUT's strap, below X1's met2
    # SUM's met1 strap on the nfet row is walled in (no track point on it
    # leaves room for the router's via pads): it reaches SUM on the li1 pin
    pin_internal SUM met1
}
