# adx_fa_al3_1: AL-3 full adder, 28 transistors ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length",
# Eq. 5; derivation in labs/lab6/README.md).  Sizes: sizing.txt.
#
# 57 sites (26.22 um): within the sky130hd platform's free span between
# two kit taps (59 sites), so it carries no tap column of its own
# (template: taps); the kit's taps tie its wells, pins VPB and VNB.
# Every finger but MN2B's is 0.42 tall, so neighbouring devices
# share a diffusion column wherever their nets meet; the devices sit on
# one gate grid (slot k: first gate at pfet_gate_x + k x 0.64), and a slot
# left empty is a diffusion break.  Left to right:
#   s0-3    NAND1's pfets (X1 = NAND(A, B)), with no nfets under them: room
#           for the A and B pins and their contacts
#   s5-14   one pfet strip: NOR1 (X2 = NOR(A, B), its stack folded A B B A
#           A B B A so that it starts and ends on X2), then the carry
#           mux's pfets (COB = CIN ? X2 : X1), which share X2 with NOR1
#           and end on X1.  Under NOR1's second half NAND1's nfets (gates
#           A B B A as the pfets above them) ending on X1, shared with the
#           carry mux's nfets: a transmission gate's nfet and pfet carry
#           the same gate in one poly column, their data ends crossed
#           (X1 / X2 below, X2 / X1 above), each end shared with the gate
#           that makes that net in its row.  NOR1's nfets under its first
#           half.
#   s16-19  CIN's inverter (CB) and the carry inverter (COUT), one strip on
#           a shared VPWR column
#   s22-29  NOR2 (ABC = NOR(X1, CB)), folded like NOR1, ending on ABC
#   s30-33  the sum mux (SUM = COUT ? ABC : APBC): its nfets first, its
#           pfets two slots on (the poly of each select jogs across the
#           gate band, as block_tgmux's), so that ABC crosses straight
#           down the column between them and reaches NOR2's last ABC
#           column in li1 over the two slots without pfets; the empty
#           quadrants leave room for APBC and SUM to cross the rows
#   s34-37  NAND2 (APBC = NAND(CB, X2)), its pfets sharing APBC with the
#           sum mux's
# Inputs join in poly: above the pfet rows where a net's gates are split
# by another's (A over NAND1 and NOR1, CIN over the carry mux and its
# inverter, X1 over NOR2, CB over NAND2), in the gate band otherwise.
# The nets that cross blocks run on met2 tracks clear of the rails'
# keep-out (template: m2_rail_keep; X2 on the lowest, met2_bus_low), one
# net a track, each landing where its track passes or dropping where no
# other track runs; X1 hops over the CIN and COUT pins on met3 (the
# router's via pads at a pin must find no other net's met2 near).  NOR2
# sits two slots past the inverters: room for X1's contact and its li1
# to the landing (x1_bridge, which the lab's broken attempts cut).
namespace eval al3 {}
proc al3::g {k} { format %.3f [expr {$row::pfet_gate_x + $k * ($row::L + 0.29)}] }
proc al3::c {k} { format %.3f [expr {[g $k] - 0.145}] }
proc al3::m {k} { format %.3f [expr {[g $k] + $row::L / 2.0}] }
proc al3::sz {d} { size adx_fa_al3_1 $d }
# the fingers of device D (each within the band: the strips want equal fingers)
proc al3::fingers {d type} {
    set w [sz $d]; set n [row::fingers $type $w]
    lrepeat $n [format %.2f [expr {$w / $n}]]
}
# met2 along y from x0 to x1, and down (or up) x from y0 to y1
proc al3::h2 {y x0 x1} { wire_met2 [expr {min($x0, $x1) - 0.07}] [expr {$y - 0.07}] [expr {max($x0, $x1) + 0.07}] [expr {$y + 0.07}] }
proc al3::v2 {x y0 y1} { wire_met2 [expr {$x - 0.07}] [expr {min($y0, $y1) - 0.07}] [expr {$x + 0.07}] [expr {max($y0, $y1) + 0.07}] }
# a met1 strap 0.14 tall (the mcon pads at its ends are taller): room for
# the tracks over and under it
proc al3::thin {x0 x1 y} { wire_met1 $x0 [expr {$y - 0.07}] $x1 [expr {$y + 0.07}] }
# li1 up from a column's pfet contact to an mcon at Y above the pfet row
proc al3::mcon_up {x y} { li1_column $x [expr {$row::pdiff_y1 - 0.1}] [expr {$y + 0.085}]; mcon_at $x $y }
# li1 up from a column's nfet contact to an mcon at Y above the nfet row
proc al3::mcon_nup {x y} { li1_column $x 0.5 [expr {$y + 0.085}]; mcon_at $x $y }

# A folded NOR2 from slot K (pfets A B B A A B B A over its two nfets):
# its output's pfet columns (K, K+4, K+8) along the pfet row at YP, the
# inner pfet node p over them at YT, its output's nfet columns (K, K+2)
# along the nfet row at YN
proc al3::nor_straps {k yP yT yN} {
    foreach i {0 4 8} { mcon_at [c [expr {$k + $i}]] $yP }
    strap_met1 [c $k] [c [expr {$k + 8}]] $yP
    foreach i {1 3 5 7} { mcon_up [c [expr {$k + $i}]] $yT }
    strap_met1 [c [expr {$k + 1}]] [c [expr {$k + 7}]] $yT
    foreach i {0 2} { mcon_at [c [expr {$k + $i}]] $yN }
    thin [c $k] [c [expr {$k + 2}]] $yN
}

proc draw_adx_fa_al3_1 {} {
    cell_frame 57
    set L $row::L
    set yc $row::gate_ct_y
    set pd $row::pdiff_y0; set nd $row::ndiff_y0
    # met1 tracks: nfet row, over the nfet row, gate band, pfet row, over it
    set yN 0.50; set yL 0.865; set yB 1.19; set yP 1.65; set yT 2.03
    # top contacts: above the pfet row, licon.14 clear of it
    set yK 2.25; set yKm 2.2
    # met2 tracks: X2, CB, COB, COUT, X1 (met3 for X1's hop)
    set t0 [met2_bus_low]; set t1 0.80; set t2 1.19; set t3 1.65; set t4 2.2; set t3x 2.09

    # --- devices -----------------------------------------------------------
    # NAND1 pfets: VPWR [A] X1 [B] VPWR [B] X1 [A] VPWR
    set f1a [al3::fingers MP1A p]; set f1b [al3::fingers MP1B p]
    set pN1 [place_strip p [al3::g 0] $pd [list [lindex $f1a 0] {*}$f1b [lindex $f1a 1]]]
    # NOR1 (A B B A A B B A: X2 p2 V p2 X2 p2 V p2 X2), carry mux pfets
    # (X2 [CB] COB [CIN] X1)
    set f2a [al3::fingers MP2A p]; set f2b [al3::fingers MP2B p]
    set pR1 [place_strip p [al3::g 5] $pd [list [lindex $f2a 0] [lindex $f2b 0] [lindex $f2b 1] [lindex $f2a 1] \
                 [lindex $f2a 2] [lindex $f2b 2] [lindex $f2b 3] [lindex $f2a 3] [al3::sz MPT1] [al3::sz MPT0]]]
    # NOR1's nfets: X2 [A] VGND, X2 [B] VGND (0.52: a diffusion of its own)
    set nM2A [place_nfet [al3::g 5] $nd [al3::sz MN2A] 1]
    set nM2B [place_nfet [al3::g 7] $nd [al3::sz MN2B] 1]
    # NAND1's nfets X1 [A] n1 [B] VGND [B] n1 [A] X1, the carry mux's
    # X1 [CB] COB [CIN] X2
    set f1na [al3::fingers MN1A n]; set f1nb [al3::fingers MN1B n]
    set nR1 [place_strip n [al3::g 9] $nd [list [lindex $f1na 0] {*}$f1nb [lindex $f1na 1] [al3::sz MNT0] [al3::sz MNT1]]]
    # inverters: VPWR [CIN] CB [CIN] VPWR [COB] COUT [COB] VPWR
    set pR2 [place_strip p [al3::g 16] $pd [concat [al3::fingers MPCI p] [al3::fingers MPCO p]]]
    set nR2 [place_strip n [al3::g 17] $nd [list [al3::sz MNCI] [al3::sz MNCO]]]
    # NOR2 (X1 CB CB X1 X1 CB CB X1: ABC p3 V p3 ABC p3 V p3 ABC)
    set f3x [al3::fingers MP3X p]; set f3c [al3::fingers MP3C p]
    set pR3 [place_strip p [al3::g 22] $pd [list [lindex $f3x 0] [lindex $f3c 0] [lindex $f3c 1] [lindex $f3x 1] \
                 [lindex $f3x 2] [lindex $f3c 2] [lindex $f3c 3] [lindex $f3x 3]]]
    set nR3 [place_strip n [al3::g 22] $nd [list [al3::sz MN3X] [al3::sz MN3C]]]
    # sum mux nfets APBC [COB] SUM [COUT] ABC; its pfets ABC [COB] SUM
    # [COUT] APBC and NAND2's APBC [CB] V [X2] APBC [X2] V [CB] APBC
    set nTG [place_strip n [al3::g 30] $nd [list [al3::sz MNS0] [al3::sz MNS1]]]
    set f4c [al3::fingers MP4C p]; set f4x [al3::fingers MP4X p]
    set pR4 [place_strip p [al3::g 32] $pd [list [al3::sz MPS1] [al3::sz MPS0] [lindex $f4c 0] {*}$f4x [lindex $f4c 1]]]
    set f4nc [al3::fingers MN4C n]; set f4nx [al3::fingers MN4X n]
    set nN2 [place_strip n [al3::g 34] $nd [list [lindex $f4nc 0] {*}$f4nx [lindex $f4nc 1]]]

    # --- gates ------------------------------------------------------------------
    # nfet and pfet of one slot on one net: straight through the band
    foreach {dev ks} [list $nM2A {0} $nM2B {0} $nR1 {0 1 2 3 4 5} $nR2 {0 1} $nR3 {0 1} $nN2 {0 1 2 3}] {
        foreach k $ks { gate_poly_to $dev $k $pd }
    }
    # above the pfet rows: A (NAND1 s0, s3; NOR1 s5, s8, s9, s12), CIN (carry
    # mux s14, its inverter s16, s17), X1 (NOR2 s22, s25, s26, s29), CB (NAND2
    # s34, s37)
    top_poly_bar $pN1 {0 3}
    top_poly_bar $pR1 {0 3 4 7}
    set ybar0 [expr {[dict get $pR1 y1] + $draw::poly_ext + 0.21}]; set ybar1 [expr {$ybar0 + 0.15}]
    wire_poly [al3::g 3] $ybar0 [al3::g 5] $ybar1
    top_poly_bar $pR1 {9}
    top_poly_bar $pR2 {0 1}
    wire_poly [al3::g 14] $ybar0 [al3::g 16] $ybar1
    top_poly_bar $pR3 {0 3 4 7}
    top_poly_bar $pR4 {2 5}
    # in the band: B (s1-s2, s6-s7, s10-s11), COB (s18-s19), CB (s23-s24,
    # s27-s28), X2 (s35-s36)
    foreach {a b} {1 2 6 7 10 11 18 19 23 24 27 28 35 36} { gate_bar [al3::g $a] [expr {[al3::g $b] + $L}] }
    # the sum mux's selects: COB from its nfet (s30) up to a jog high in the
    # band and over to its pfet (s32); COUT from its nfet (s31) into a jog
    # low in the band and up to its pfet (s33)
    set nt [dict get $nTG y1]
    set ya0 1.225; set ya1 1.375
    set yb0 [expr {$nt + 0.075}]; set yb1 [expr {$yb0 + 0.15}]
    wire_poly [al3::g 30] $nt [expr {[al3::g 30] + $L}] $ya1
    wire_poly [al3::g 30] $ya0 [expr {[al3::g 32] + $L}] $ya1
    wire_poly [al3::g 32] $ya0 [expr {[al3::g 32] + $L}] $pd
    wire_poly [al3::g 31] $yb0 [expr {[al3::g 33] + $L}] $yb1
    wire_poly [al3::g 33] $yb0 [expr {[al3::g 33] + $L}] $pd

    # --- rails --------------------------------------------------------------------
    foreach {dev ks rail} [list $pN1 {0 2 4} VPWR $pR1 {2 6} VPWR $pR2 {0 2 4} VPWR $pR3 {2 6} VPWR $pR4 {3 5} VPWR \
                               $nM2A {1} VGND $nM2B {1} VGND $nR1 {2} VGND $nR2 {1} VGND $nR3 {1} VGND $nN2 {2} VGND] {
        foreach k $ks { sd_to_rail $dev $k $rail }
    }
    # columns one net top to bottom: X2 (c5), CB (c17), COUT (c19), ABC
    # (c22, c32), APBC (c34, c38)
    foreach k {5 17 19 22 32 34 38} { li1_column [al3::c $k] $nd [dict get $pR1 y1] }

    # --- nets inside the blocks -------------------------------------------------------
    # X1 of NAND1's pfets: met1 over the pfet row
    foreach k {1 3} { al3::mcon_up [al3::c $k] $yT }
    strap_met1 [al3::c 1] [al3::c 3] $yT
    # NOR1: X2's pfet columns along the pfet row (c5 takes it to the nfets),
    # p2 over it; X2's nfets and NAND1's n1 along the nfet row; NAND1's
    # X1 nfet columns (c9, c13) over the nfet row
    al3::nor_straps 5 $yP $yT $yN
    foreach k {10 12} { mcon_at [al3::c $k] $yN }
    al3::thin [al3::c 10] [al3::c 12] $yN
    foreach k {9 13} { al3::mcon_nup [al3::c $k] $yL }
    al3::thin [al3::c 9] [al3::c 13] $yL
    # COB (c14): its nfet and pfet contacts joined in met1, so that CB's
    # li1 can cross the band beside it
    mcon_at [al3::c 14] $yN
    mcon_at [al3::c 14] $yP
    wire_met1 [expr {[al3::c 14] - 0.07}] $yN [expr {[al3::c 14] + 0.07}] $yP
    # NOR2: ABC's pfet columns along the pfet row, p3 over it, its nfets
    # along the nfet row; ABC on to the sum mux's straight column (c32)
    # in li1 across the slots where the mux has no pfets
    al3::nor_straps 22 $yP $yT $yN
    wire_li1 [expr {[al3::c 30] - 0.085}] [expr {$yP - 0.085 + 0.05}] [expr {[al3::c 32] + 0.085}] [expr {$yP + 0.085 + 0.05}]
    # sum mux: APBC from its nfet (c30) over the nfet row to NAND2's
    # straight column (c34); SUM from its nfet (c31) along the nfet row to
    # its pfet column (c33), which comes down to meet it
    set yL2 [expr {$yL - 0.025}]   ;# under the COB landing above it
    al3::mcon_nup [al3::c 30] $yL2
    mcon_at [al3::c 34] $yL2
    al3::thin [al3::c 30] [al3::c 34] $yL2
    foreach k {31 33} { mcon_at [al3::c $k] $yN }
    al3::thin [al3::c 31] [al3::c 33] $yN
    li1_column [al3::c 33] [expr {$yN - 0.085}] [dict get $pR4 y1]
    # NAND2: APBC's pfet columns, n4 along the nfet row
    foreach k {34 36 38} { mcon_at [al3::c $k] $yP }
    strap_met1 [al3::c 34] [al3::c 38] $yP
    foreach k {35 37} { mcon_at [al3::c $k] $yN }
    al3::thin [al3::c 35] [al3::c 37] $yN

    # --- input contacts -------------------------------------------------------------------
    # A: NAND1's first gate down into the empty nfet row, its contact there
    set xa [al3::m 0]; set ypa [expr {$row::pin_y0 + $row::pin_ypitch}]
    wire_poly [al3::g 0] [expr {$ypa - 0.165}] [expr {[al3::g 0] + $L}] [expr {$pd - $draw::poly_ext}]
    poly_contact $xa $ypa v
    # B: contacts on its three bars, joined along the band in met1; from
    # the first, li1 down into the empty nfet row
    foreach k {2 7 11} { poly_contact [al3::c $k] $yc; mcon_at [al3::c $k] $yB }
    al3::thin [al3::c 2] [al3::c 11] $yB
    li1_column [al3::c 2] [expr {$ypa - 0.085}] $yc
    # CB: contact on the carry mux's CB gate (s13), li1 along the band to
    # its inverter's output column (c17)
    set xcb [contact_on_gate [al3::g 13] right]
    poly_contact $xcb $yc v
    wire_li1 [expr {$xcb - 0.085}] [expr {$yc - 0.085}] [expr {[al3::c 17] + 0.085}] [expr {$yc + 0.085}]
    # CIN: a contact on its bar above c17 (CB's column, nothing above it)
    poly_contact [al3::c 17] $yK
    # COB: on the carry inverter's second gate (s19: its first, s18, has
    # CIN's gate beside it) and on the sum mux's nfet gate (s30), each
    # shifted off COUT's / ABC's column, with li1 over to an mcon
    set xco [contact_on_gate [al3::g 19] right]
    poly_contact $xco $yc v
    mcon_at $xco $yB v
    set xsb [contact_on_gate [al3::g 30] right]
    poly_contact $xsb $yc v
    wire_li1 [expr {$xsb - 0.085}] [expr {$yB - 0.085}] [expr {[al3::c 31] + 0.085}] [expr {$yB + 0.085}]
    mcon_at [al3::c 31] $yB
    # COUT: the sum mux's pfet gate (s33) up to a contact above the row
    wire_poly [al3::g 33] [dict get $pR4 y1] [expr {[al3::g 33] + $L}] $yK
    poly_contact [al3::m 33] $yK
    li1_column [al3::m 33] [expr {$yKm - 0.085}] $yK
    mcon_at [al3::m 33] $yKm
    # X1 at NOR2: its bar reaches into the gap left of NOR2, a contact
    # there touching the first gate, and li1 along the top of the cell to
    # its landing (x1_bridge: the landing's li1 alone keeps li1's minimum
    # area)
    set xx1 [format %.3f [expr {[al3::c 22] - 0.02}]]
    set xl1 [format %.3f [expr {$xx1 - 0.6}]]
    wire_poly [expr {$xx1 - 0.165}] $ybar0 [al3::g 22] $ybar1
    poly_contact $xx1 $yK
    wire_li1 $xl1 [expr {$yK - 0.085}] $xx1 [expr {$yK + 0.085}]
    li1_column $xl1 [expr {$yKm - 0.085}] [expr {$yK + 0.085}]
    mcon_at $xl1 $yKm
    # CB at NOR2: contacts on its two bars, met1 along the band
    foreach k {24 28} { poly_contact [al3::c $k] $yc; mcon_at [al3::c $k] $yB }
    al3::thin [al3::c 24] [al3::c 28] $yB
    wire_met1 [expr {[al3::c 26] - 0.07}] $t1 [expr {[al3::c 26] + 0.07}] $yB
    # CB at NAND2: a contact on its first gate above the row, clear of the
    # VPWR column beside it
    set xcb2 [contact_on_gate [al3::g 34] left]
    wire_poly [al3::g 34] [dict get $pR4 y1] [expr {[al3::g 34] + $L}] $yK
    poly_contact $xcb2 $yK v
    mcon_at $xcb2 $yKm
    # X2 at NAND2: a contact on its band bar, right of the middle column
    set xx2 [contact_on_gate [al3::g 36] right]
    poly_contact $xx2 $yc
    mcon_at $xx2 $yB

    # --- the nets that cross blocks ------------------------------------------------------
    # X2 (lowest track): NOR1's nfets, the carry mux's nfet, NAND2
    set yNv [expr {$yN + 0.02}]
    via1_at [al3::c 6] $yNv
    mcon_at [al3::c 15] $yN
    via1_at [al3::c 15] $yNv
    via1_at $xx2 $yB v
    al3::h2 $t0 [al3::c 6] $xx2
    al3::v2 $xx2 $t0 $yB
    # CB: its inverter's column, NOR2's band strap, NAND2's contact
    li1_to_met2 [al3::c 17] $t1
    via1_at [al3::c 26] $t1
    via1_at $xcb2 $yKm
    al3::h2 $t1 [al3::c 17] $xcb2
    al3::v2 $xcb2 $t1 $yKm
    # COB: the carry mux's output, its inverter, the sum mux's nfet gate
    via1_at [al3::c 14] $t2 v
    via1_at $xco $t2 v
    via1_at [al3::c 31] $t2
    al3::h2 $t2 [al3::c 14] [al3::c 31]
    # COUT: its inverter's column, the sum mux's pfet gate
    li1_to_met2 [al3::c 19] $t3 v
    via1_at [al3::m 33] $yKm
    al3::h2 $t3 [al3::c 19] [al3::m 33]
    al3::v2 [al3::m 33] $t3 $yKm
    # X1: NAND1's pfets, its nfets (c13), the carry mux's pfet (c15), on
    # met3 over the CIN and COUT pins, NOR2's landing (c21)
    via1_at [al3::c 2] $yT
    li1_to_met2 [al3::c 13] $yL
    al3::mcon_up [al3::c 15] $yT
    via1_at [al3::c 15] $yT
    li1_to_met2 $xl1 $yKm
    set xh [expr {[al3::c 15] + 0.3}]
    al3::h2 $t4 [al3::c 2] $xh
    al3::v2 [al3::c 13] $yL $t4
    via2_at $xh $t3x
    via2_at $xl1 $t3x
    wire_met3 $xh [expr {$t3x - 0.15}] $xl1 [expr {$t3x + 0.15}]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points(adx_fa_al3_1) [dict create \
        x1_bridge [list $xl1 $xx1 $yK] tg2_m_column [al3::c 33] nor1_gate0 [al3::g 5]]

    # --- pins ------------------------------------------------------------------------------
    pin_near A $xa $ypa
    pin_near B [al3::c 2] $ypa
    pin_near CIN [al3::c 17] [expr {$row::pin_y0 + 6 * $row::pin_ypitch}]
    pin_near COUT [al3::c 19] [expr {$row::pin_y0 + 5 * $row::pin_ypitch}]
    pin_near SUM [al3::c 33] $yB
    # SUM's met1 along the nfet row lies between X2's and CB's met2
    # tracks: the router could land on it and not leave
    pin_internal SUM met1
}
