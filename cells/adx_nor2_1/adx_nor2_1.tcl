# adx_nor2_1: 2-input NOR, drive 1.  Sizes: cells/adx_nor2_1/sizing.txt
# 15 sites.  The pull-up stack folds into four parallel A fingers on the
# output side and four parallel B fingers on the supply side, in one strip
# (gates of one input side by side, so each input is one poly bar):
#   pfet gates    A A A A B B B B     columns  x Y x Y x V x V x
#   nfet gates    A       B B         columns  G Y     G Y G
# The nfet fingers differ in width, so A and B sit on separate diffusions
# (unequal fingers sharing a column break poly.4).
# Y: nfet column 1 to pfet column 1 in li1 through the gate band, on to
# pfet column 3 in li1 under the pfet strip; the B nfet drain in met1.
# x (five columns): met1 across the pfet strip.
proc draw_adx_nor2_1 {} {
    cell_frame 15
    set gx $row::pfet_gate_x
    set fa [expr {[size adx_nor2_1 MPA] / 4}]
    set fb [expr {[size adx_nor2_1 MPB] / 4}]
    set mp [place_strip p $gx $row::pdiff_y0 [list $fa $fa $fa $fa $fb $fb $fb $fb]]
    set na [place_nfet [fet_gate $mp 0] $row::ndiff_y0 [size adx_nor2_1 MNA] 1]
    set nb [place_nfet [fet_gate $mp 4] $row::ndiff_y0 [size adx_nor2_1 MNB] 2]
    gate_poly_to $na 0 $row::pdiff_y0
    foreach k {0 1} { gate_poly_to $nb $k $row::pdiff_y0 }
    set yc $row::gate_ct_y

    # rails
    sd_to_rail $na 0 VGND
    foreach k {0 2} { sd_to_rail $nb $k VGND }
    foreach k {5 7} { sd_to_rail $mp $k VPWR }

    # Y
    li1_column [fet_sd $mp 1] [dict get $na y] [dict get $mp y1]
    set ys [li_under_p]
    wire_li1 [expr {[fet_sd $mp 1] - 0.085}] [expr {$ys - 0.085}] [expr {[fet_sd $mp 3] + 0.085}] [expr {$ys + 0.085}]
    li1_column [fet_sd $mp 3] $ys [dict get $mp y1]
    set yn 0.58
    mcon_at [fet_sd $na 1] $yn
    mcon_at [fet_sd $nb 1] $yn
    wire_met1 [fet_sd $na 1] [expr {$yn - 0.115}] [fet_sd $nb 1] [expr {$yn + 0.115}]

    # x: pfet columns 0 2 4 6 8
    set yx 1.70
    foreach k {0 2 4 6 8} { mcon_at [fet_sd $mp $k] $yx }
    wire_met1 [fet_sd $mp 0] [expr {$yx - 0.115}] [fet_sd $mp 8] [expr {$yx + 0.115}]

    # A: gates 0-3, B: gates 4-7; one poly bar and one contact each, the
    # contacts where no li1 crosses the band
    gate_bar [fet_gate $mp 0] [expr {[fet_gate $mp 3] + $row::L}]
    gate_bar [fet_gate $mp 4] [expr {[fet_gate $mp 7] + $row::L}]
    set xa [fet_sd $mp 0]
    set xb [fet_sd $mp 6]
    poly_contact $xa $yc
    poly_contact $xb $yc

    # pins on the nearest tracks
    set yp $row::gate_pin_y
    pin_near A $xa $yp
    pin_near B $xb $yp
    pin_near Y [expr {[fet_sd $mp 1] + 0.1}] $yp    ;# on the Y strap under the pfets
}
