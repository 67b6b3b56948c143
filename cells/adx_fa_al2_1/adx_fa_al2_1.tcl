# adx_fa_al2_1: AL-2 full adder, 26 transistors ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length",
# section 2.2, Eq. 4; derivation in labs/lab8/README.md).  Sizes:
# sizing.txt.  Five blocks, left to right:
#   TGPAIR  COUT = CIN ? AO : AB       (block_tgpair_left: selects CB / CIN
#                                       from the far right on met3, data
#                                       columns facing ...)
#   ANDOR   AB = A.B, AO = A + B       (block_andor_dpl) ... whose outputs
#                                       reach it on the rows: AO on the nfet
#                                       row and the li1 round the top, AB on
#                                       the pfet row (its nfet side over a
#                                       met2 jumper)
#   INV     BN = !B                    (block_inv; BN also ends the AND/OR's
#                                       poly bar, B arrives along the band)
#   XOR     H = A xor B, HB = !H       (block_xor_xnor_dpl) into ...
#   TGMUX   SUM = CIN ? HB : H, its select inverter making CB (block_tgmux):
#                                       H on the nfet row and the li1 round
#                                       the top, HB on the pfet row (its
#                                       nfet side over a met2 jumper)
# A joins the AND/OR and the XOR on a met2 track under the VPWR rail, BN on
# a met3 track, B on met1 along the band; CIN crosses the cell on the
# lowest met2 track, CB on a second met3 track.
proc draw_adx_fa_al2_1 {} {
    cell_frame 39
    set c adx_fa_al2_1
    set yc $row::gate_ct_y
    set gap [expr {0.27 + 0.145 + 0.145}]      ;# diff/tap.3 between blocks
    set yn 0.58; set yp 1.70; set yt 2.28      ;# nfet row, pfet row, li1 round the top
    set yj 0.75                                ;# a jumper's landing on an nfet column
    proc sz {d} { size adx_fa_al2_1 $d }

    set cm  [block_tgpair_left $row::pfet_gate_x [tgmux_widths $c {MN0 MNT1 MP0 MPT1 MN1 MNT0 MP1 MPT0}]]
    set ao  [block_andor_dpl [expr {[dict get $cm x1] + $gap}] \
                 [tgmux_widths $c {MNO1 MNO1 MNG1 MNG1 MNG2 MNG2 MPG1 MPG1 MPO1 MPO1 MPO2 MPO2}]]
    set inv [block_inv [expr {[dict get $ao x1] + $gap}] [sz MNBI] [sz MPBI]]
    # the XOR's break wide enough for A's bar contact, its centre on a pin
    # track (A's pin)
    set gx  [expr {[dict get $inv x1] + $gap}]
    set c1  [expr {$gx + $row::L + 0.145}]
    set xa  [format %.3f [expr {$row::pin_x0 + ceil(($c1 + 0.45 - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]]
    set xr  [block_xor_xnor_dpl $gx [tgmux_widths $c {MNX2 MNX2 MPH1 MPH1 MNX1 MNX1 MNH1 MNH1 MNH2 MNH2 MPH2 MPH2 MPX2 MPX2 MPX1 MPX1}] \
                 [format %.3f [expr {2 * ($xa - $c1)}]]]
    set sm  [block_tgmux [expr {[dict get $xr x1] + $gap}] \
                 [tgmux_widths $c {MN0 MNS0 MP0 MPS0 MN1 MNS1 MP1 MPS1 MNS MNCI MPS MPCI}] 1.87]

    set k [dict get $cm c]     ;# D0 p, M p, D1, M n, D0 n
    set q [dict get $ao c]     ;# AO/AB, A, AB/AO, B
    set x [dict get $xr c]     ;# B, HB/H, HB/H, A, H/HB, BN
    set t [dict get $sm c]     ;# D0 n, M n, D1, M, D0 p

    # AO (the carry's D0): nfet q0 on the nfet row, pfet q2 round the top
    mcon_at [lindex $q 0] $yn
    mcon_at [lindex $k 4] $yn
    strap_met1 [lindex $k 4] [lindex $q 0] $yn
    li1_column [lindex $q 2] $yp [expr {$yt + 0.085}]
    wire_li1 [lindex $k 4] [expr {$yt - 0.085}] [expr {[lindex $q 2] + 0.085}] [expr {$yt + 0.085}]
    # AB (the carry's D1): pfet q0 on the pfet row; nfet q2 over a met2 jumper
    mcon_at [lindex $q 0] $yp
    mcon_at [lindex $k 2] $yp
    strap_met1 [lindex $k 2] [lindex $q 2] $yp
    li1_to_met2 [lindex $q 2] $yj h
    wire_met2 [expr {[lindex $q 2] - 0.07}] $yj [expr {[lindex $q 2] + 0.07}] $yp
    via1_at [lindex $q 2] $yp v
    # B: along the band in li1 from the AND/OR to the inverter's input, in
    # met1 over the inverter to the XOR
    lassign [dict get $inv in_A] xin
    wire_li1 [lindex $q 3] [expr {$yc - 0.085}] $xin [expr {$yc + 0.085}]
    mcon_at [lindex $q 3] $yc
    mcon_at [lindex $x 0] $yc
    strap_met1 [lindex $q 3] [lindex $x 0] $yc
    # BN: the AND/OR's poly bar on to a contact over the inverter's output;
    # to the XOR on the low met3 track, its landing on the inverter's nfet
    # column keeping m2.2 from CIN's met2 track under it
    set xo [dict get $inv out]
    lassign [dict get $ao bar_y] by0 by1
    set mp [dict get $ao mp]
    wire_poly [fet_gate $mp 2] $by0 [expr {$xo + 0.165}] $by1
    set ybc [expr {$by0 + 0.135}]              ;# the contact's poly pad flush with the bar
    poly_contact $xo $ybc
    li1_column $xo $yp $ybc
    # (its vias stacked flat, between CIN's track and B's strap on the band)
    set ybn [expr {[met3_bus_over [met2_bus_low]] + 0.005}]
    li1_to_met2 $xo $ybn h
    via2_at $xo $ybn
    met3_bus $ybn [list [lindex $x 5] $yc]
    wire_met3 [expr {$xo - 0.165}] [expr {$ybn - 0.15}] [lindex $x 5] [expr {$ybn + 0.15}]
    # A: the AND/OR's and XOR's A columns and the XOR's bar contact on a
    # met2 track under the VPWR rail
    set ya 2.21
    lassign [dict get $xr in_A] xac yac
    li1_column $xac $ya $yac
    li1_to_met2 $xac $ya h
    met2_bus $ya [list [lindex $q 1] $yc [lindex $x 3] $yc]
    # H (the sum mux's D0): nfet x4 on the nfet row, pfet x1/x2 round the top
    mcon_at [lindex $x 4] $yn
    mcon_at [lindex $t 0] $yn
    strap_met1 [lindex $x 4] [lindex $t 0] $yn
    li1_column [lindex $x 2] $yp [expr {$yt + 0.085}]
    wire_li1 [lindex $x 2] [expr {$yt - 0.085}] [lindex $t 0] [expr {$yt + 0.085}]
    # HB (D1): pfet x4 on the pfet row; nfet x1/x2 over a met2 jumper,
    # its landing clear of BN's track
    mcon_at [lindex $x 4] $yp
    mcon_at [lindex $t 2] $yp
    strap_met1 [lindex $x 2] [lindex $t 2] $yp
    li1_to_met2 [lindex $x 2] $yj h
    wire_met2 [expr {[lindex $x 2] - 0.07}] $yj [expr {[lindex $x 2] + 0.07}] $yp
    via1_at [lindex $x 2] $yp v
    # CIN and CB across the cell: CIN, a pin, on the lowest met2 track (a
    # pin's net stays on li1 .. met2, where the LEF check follows it), CB
    # on met3 above BN's track (two via2 pads and m3.2 apart); CB lands on
    # the sum mux's Sb strap over the select inverter's output, clear of
    # SUM's pin
    met2_bus [met2_bus_low] [list {*}[dict get $cm in_Sb] {*}[dict get $sm in_S]]
    met3_bus [expr {$ybn + 0.165 + 0.30 + 0.165}] [list {*}[dict get $cm in_S] [dict get $sm out_Sb] [list m1 $yc]]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points($c) [dict create \
        andor_gate0 [fet_gate [dict get $ao mn] 0] bn_xor [list [lindex $x 4] [lindex $x 5] $yc] \
        tg_m_column [lindex $t 3]]

    # pins
    pin_on_track A $xa $ya
    pin_near B [lindex $q 3] 1.87
    pin_on_track CIN {*}[dict get $sm pin_S]
    pin_near COUT [lindex $k 1] 0.85
    pin_near SUM [lindex $t 3] 1.87           ;# above the Sb strap
    # SUM's met1 strap on the nfet row is walled in (no track point on it
    # leaves room for the router's via pads): it reaches SUM on the li1 pin
    pin_internal SUM met1
}
