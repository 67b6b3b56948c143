# adx_fa_al1_1: AL-1 full adder, 28 transistors ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length",
# section 2.2, Eq. 4A / 4B; derivation in labs/lab7/README.md).  Sizes:
# sizing.txt.  Six blocks, left to right, each one contact gap after the
# last (58 sites, 26.68 um):
#   TGX   XOR  = A ? BB : B      block_tgmux on A, its select inverter
#                                making AB
#   TGN   XNOR = B ? A : AB      block_tgmux on B, its inverter making BB
#   TGS   SUM  = CIN ? XNOR : XOR  block_tgmux on CIN, its inverter making CB
#   TGC   COUT = CIN ? OR : AND  block_tgpair on CIN / CB (MNC0 wider than
#                                MNC1: its own diffusion)
#   TGAO  AND and OR: block_tgpair on BB / B passing A (M = A, D0 = AND,
#                                D1 = OR)
#   PULL  AND's pull-down and OR's pull-up on BB (block_pull2)
# Along the rows: AB in met1 on the nfet row from TGX's inverter to TGN's
# D0; A from TGX's select contact up to the pfet row and along it in met1
# to TGN's D1; XNOR in met1 on the pfet row into TGS's D1; CB's strap on
# along the band to TGC's Sb; AND round the top of TGC and TGAO in li1
# down to PULL's nfet; BB in poly from TGAO's select contact into PULL's
# gates.  Across blocks, the pins' nets on met2 (A along the VGND rail, B
# along the VPWR rail, CIN in the band), the inner nets XOR, BB and OR on
# the three met3 tracks.  No tap columns: the cell fits between the row's
# kit taps (the platform's free span), which tie its wells (VPB, VNB).
proc draw_adx_fa_al1_1 {} {
    # PULL's last pfet gate ends 25.525 from the left edge: 0.94 more
    # (pfet_gate_x) is 26.465, 58 sites
    cell_frame 58
    set yc $row::gate_ct_y
    # between blocks: a block's first gate this far past the last one's S
    # contact pad (x1): its D0 column's li1 keeps li.3 from the pad, its
    # diffusion then licon.14 (0.19) from the contact
    set gap [expr {$draw::li_space + 0.085 + 0.145}]
    proc sz {d} { size adx_fa_al1_1 $d }
    set yn 0.58; set yp 1.70

    # TGX's first nfet gate at the lvtn box's limit
    set gx $row::nfet_gate_x
    set tgx [block_tgmux $gx [tgmux_widths adx_fa_al1_1 {MN0 MNX0 MP0 MPX0 MN1 MNX1 MP1 MPX1 MNS MNIA MPS MPIA}] $yp]
    set tgn [block_tgmux [expr {[dict get $tgx x1] + $gap}] \
                 [tgmux_widths adx_fa_al1_1 {MN0 MNN0 MP0 MPN0 MN1 MNN1 MP1 MPN1 MNS MNIB MPS MPIB}]]
    set tgs [block_tgmux [expr {[dict get $tgn x1] + $gap}] \
                 [tgmux_widths adx_fa_al1_1 {MN0 MNS0 MP0 MPS0 MN1 MNS1 MP1 MPS1 MNS MNIC MPS MPIC}] $yp]
    set tgc [block_tgpair [expr {[dict get $tgs x1] + $gap}] \
                 [tgmux_widths adx_fa_al1_1 {MN0 MNC0 MP0 MPC0 MN1 MNC1 MP1 MPC1}] 1.87]
    set tgao [block_tgpair [expr {[dict get $tgc x1] + $gap}] \
                 [tgmux_widths adx_fa_al1_1 {MN0 MNAN MP0 MPAN MN1 MNOR MP1 MPOR}]]
    # PULL: its AND column li.3 clear of TGAO's select contact
    lassign [dict get $tgao in_S] xbb ybb
    set pull [block_pull2 [expr {[dict get $tgao x1] + $gap}] [sz MNAZ] [sz MPOZ]]

    set cx [dict get $tgx c]; set cn [dict get $tgn c]; set cs [dict get $tgs c]
    set cc [dict get $tgc c]; set ca [dict get $tgao c]

    # AB: TGX's select inverter out along the nfet row to TGN's D0
    set xab [dict get $tgx out_Sb]
    mcon_at $xab $yn
    mcon_at [lindex $cn 0] $yn
    strap_met1 $xab [lindex $cn 0] $yn
    # A: TGX's select contact (risen to the pfet row) along it to TGN's D1
    lassign [dict get $tgx pin_S] xa
    mcon_at $xa $yp
    mcon_at [lindex $cn 2] $yp
    strap_met1 $xa [lindex $cn 2] $yp
    # XNOR: TGN's M column along the pfet row to TGS's D1
    mcon_at [lindex $cn 3] $yp
    mcon_at [lindex $cs 2] $yp
    strap_met1 [lindex $cn 3] [lindex $cs 2] $yp
    # CB: TGS's Sb strap on along the band to TGC's Sb contact
    lassign [dict get $tgs sb_strap] - sb1
    lassign [dict get $tgc in_Sb] xcb
    strap_met1 $sb1 $xcb $yc
    # AND: TGC's D0 bar on over TGAO's to PULL's nfet column
    set ya [dict get $tgc top_y]
    set xdn [dict get $pull dn]
    wire_li1 [expr {[lindex $cc 4] - 0.085}] [expr {$ya - 0.085}] [expr {$xdn + 0.085}] [expr {$ya + 0.085}]
    li1_column $xdn $row::ndiff_y0 [expr {$ya + 0.085}]
    # BB: TGAO's select contact in poly into PULL's gate bar
    lassign [dict get $pull g_bar] gb0 - by0
    wire_poly $xbb $by0 $gb0 [expr {$ybb + 0.115}]

    # the long nets.  The pins' nets (A, B, CIN) keep to li1, met1 and met2
    # (a LEF pin is its whole net, checked through via1 only); the inner
    # nets XOR, BB and OR take the three met3 tracks.
    # A: from its pfet-row met1 to TGAO's M strap, met2 along the VGND rail
    set y2a [met2_bus_low]
    met2_bus $y2a [list [lindex $cn 1] [list m1 $yp] [lindex $ca 3] [list m1 $yn]]
    # B: TGX's D0 (pfet column), TGN's select contact, TGAO's Sb contact,
    # met2 along the VPWR rail (its drops all rise to it)
    set y2b [expr {$row::height - $row::m2_rail_keep - 0.07}]
    lassign [dict get $tgn in_S] xbn ybn
    lassign [dict get $tgao in_Sb] xbao
    met2_bus $y2b [list [lindex $cx 4] $yp $xbn $ybn $xbao [list m1 $yc]]
    # CIN: TGS's select riser to TGC's select contact, met2 in the band
    lassign [dict get $tgs pin_S] xcin
    lassign [dict get $tgc in_S] xsc ysc
    met2_bus 1.20 [list $xcin $yp $xsc $ysc]
    # XOR (met3 low), BB (met3 middle), OR (met3 high): tracks 0.615 apart,
    # a via2 pad's met3 (0.165) plus m3.2 plus a track's half width (0.15)
    set y3x [met3_bus_over $y2a]
    set y3bb [expr {$y3x + 0.615}]
    set y3or [expr {$y3bb + 0.615}]
    met3_bus $y3x [list [lindex $cx 3] [list m1 $yn] [lindex $cs 4] $yp]
    met3_bus $y3bb [list [lindex $cx 2] $yp [lindex $cn 3] [list m1 $yc] $xbb $ybb]
    met3_bus $y3or [list [lindex $cc 2] 1.75 [lindex $ca 2] 1.75 [lindex [dict get $pull dp] 0] $yp]

    # named points, for the lab's broken attempts and for readers
    set ::layout_points(adx_fa_al1_1) [dict create \
        ab_strap [list $xab [lindex $cn 0] $yn] tgs_m_column [lindex $cs 3] \
        pull_ngate [fet_gate [dict get $pull mn] 0]]

    # pins
    pin_on_track A $xa $row::gate_pin_y
    # B on TGX's D0 column, bridged to the nearest track
    pin_near B [lindex $cx 0] 1.87
    pin_on_track CIN {*}[dict get $tgc pin_S]
    pin_near SUM [lindex $cs 3] 1.87
    # SUM's met1 strap (TGS's two output columns tied on the nfet row) is
    # walled in by the CB strap above and A's met2: the router took it and
    # shorted through the CB strap; it reaches SUM on the li1 pin instead
    pin_internal SUM met1
    # COUT: TGC's M column bridged to the first track from where the
    # router's met2 pad (0.115) keeps m2.2 from OR's via2 (0.185 round the
    # D1 column on the left); li.3 from the D0 column on the right holds
    # for any track up to 0.30 right of M, so one of them is in the window
    set xco [lindex $cc 3]
    set lo [expr {[lindex $cc 2] + 0.185 + 0.14 + 0.115}]
    set xt [format %.3f [expr {$row::pin_x0 + ceil(($lo - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]]
    wire_li1 [expr {min($xco, $xt) - 0.085}] [expr {1.87 - 0.085}] [expr {max($xco, $xt) + 0.085}] [expr {1.87 + 0.085}]
    pin_on_track COUT $xt 1.87
    # COUT's met1 strap on the nfet row is walled in likewise
    pin_internal COUT met1
}
