# adx_nand2_1: 2-input NAND, drive 1.  Sizes: cells/adx_nand2_1/sizing.txt
# 10 sites.  Both strips carry four 0.42 fingers with gates in the order
# A B B A, so that every poly column serves one input top and bottom:
#   nfet columns  Y  x  G  x  Y   (two A-B chains sharing the ground column;
#                                  the inner nodes x joined in met1, as the
#                                  schematic has one node x)
#   pfet columns  Y  V  Y  V  Y   (A and B each two fingers in parallel)
# Y: li1 straight through the gate band at both ends, the middle pfet
# drain over met1.  A's two outer gates join over met1 in the gate band;
# B's two inner gates join in poly.
proc draw_adx_nand2_1 {} {
    cell_frame 10
    set gx 1.295                      ;# puts the first column (Y) on a pin track
    set wn [size adx_nand2_1 MNA]
    set wp [size adx_nand2_1 MPA]
    set mn [place_strip n $gx $row::ndiff_y0 [list [expr {$wn/2}] [expr {[size adx_nand2_1 MNB]/2}] [expr {[size adx_nand2_1 MNB]/2}] [expr {$wn/2}]]]
    set mp [place_strip p $gx $row::pdiff_y0 [list [expr {$wp/2}] [expr {[size adx_nand2_1 MPB]/2}] [expr {[size adx_nand2_1 MPB]/2}] [expr {$wp/2}]]]
    foreach k {0 1 2 3} { gate_poly_to $mn $k $row::pdiff_y0 }
    set yc $row::gate_ct_y

    # rails
    sd_to_rail $mn 2 VGND
    sd_to_rail $mp 1 VPWR
    sd_to_rail $mp 3 VPWR

    # Y: end columns through the band, middle pfet drain over met1
    set yp 1.70
    foreach k {0 4} {
        li1_column [fet_sd $mn $k] [dict get $mn y] [dict get $mp y1]
        mcon_at [fet_sd $mp $k] $yp
    }
    mcon_at [fet_sd $mp 2] $yp
    wire_met1 [fet_sd $mp 0] [expr {$yp - 0.115}] [fet_sd $mp 4] [expr {$yp + 0.115}]

    # x: the two chains' inner nodes
    set yn 0.58
    foreach k {1 3} { mcon_at [fet_sd $mn $k] $yn }
    wire_met1 [fet_sd $mn 1] [expr {$yn - 0.115}] [fet_sd $mn 3] [expr {$yn + 0.115}]

    # A: outer gates, contacts kept 0.17 off the Y columns, joined in met1
    set a0 [expr {[fet_gate $mn 0] + 0.195}]
    set a1 [expr {[fet_gate $mn 3] + 0.155}]
    foreach xa [list $a0 $a1] {
        poly_contact $xa $yc v
        mcon_at $xa $yc
    }
    wire_met1 $a0 [expr {$yc - 0.115}] $a1 [expr {$yc + 0.115}]

    # B: inner gates joined by a poly bar, one contact between them
    gate_bar [fet_gate $mn 1] [expr {[fet_gate $mn 2] + $row::L}]
    set xb [fet_sd $mn 2]
    poly_contact $xb $yc

    # pins on tracks: li from each contact to the nearest track
    set ya $row::gate_pin_y
    set xpa [expr {[fet_sd $mn 0] + 0.46}]
    wire_li1 [expr {$a0 - 0.085}] [expr {$ya - 0.085}] [expr {$xpa + 0.085}] [expr {$ya + 0.085}]
    pin_on_track A $xpa $ya
    pin_on_track B [expr {$xb + 0.10}] $ya
    pin_on_track Y [fet_sd $mn 0] $ya
}
