# adx_nor3_1: 3-input NOR, drive 1.  Sizes: cells/adx_nor3_1/sizing.txt
# 30 sites: the method asks 2.52 um for each of the three stacked pfets,
# six 0.42 fingers each.  Grouped by input, A on the output side:
#   pfet  A x6 B x6  columns  x1 Y x1 Y x1 Y x1 x2 x1 x2 x1 x2 x1
#         | C x6     columns  x2 V x2 V x2 V x2   (a diffusion break)
#   nfet  A under the first gate, B under the eighth, C under the first two C gates
# x1 in met1 along the pfet strip; x2 in li1 above the pfet strip, so the
# C strip's VPWR columns reach the rail in met1; Y in li1 across the gate
# band and the nfet drains in met1 along the nfet strip.
proc draw_adx_nor3_1 {} {
    cell_frame 30
    set gx $row::pfet_gate_x
    set fp [expr {[size adx_nor3_1 MPA] / 6}]
    set pab [place_strip p $gx $row::pdiff_y0 [lrepeat 12 $fp]]
    set c [dict get $pab sd]
    set e0 [expr {[lindex $c 12] + 0.145 + 0.27 + 0.145 + 0.145}]   ;# diff/tap.3 break
    set pc [place_strip p $e0 $row::pdiff_y0 [lrepeat 6 [expr {[size adx_nor3_1 MPC] / 6}]]]
    set d [dict get $pc sd]
    set na [place_nfet [fet_gate $pab 0] $row::ndiff_y0 [size adx_nor3_1 MNA] 1]
    set nb [place_nfet [fet_gate $pab 7] $row::ndiff_y0 [size adx_nor3_1 MNB] 1]
    set nc [place_nfet [fet_gate $pc 0] $row::ndiff_y0 [size adx_nor3_1 MNC] 2]
    gate_poly_to $na 0 $row::pdiff_y0
    gate_poly_to $nb 0 $row::pdiff_y0
    foreach k {0 1} { gate_poly_to $nc $k $row::pdiff_y0 }
    set yc $row::gate_ct_y

    # rails: nfet sources down; C strip's VPWR columns up in met1 (x2's li1
    # strap runs above the strip)
    sd_to_rail $na 0 VGND
    sd_to_rail $nb 1 VGND
    foreach k {0 2} { sd_to_rail $nc $k VGND }
    set yp 1.70
    foreach k {1 3 5} {
        set x [lindex $d $k]
        mcon_at $x $yp
        wire_met1 [expr {$x - 0.115}] $yp [expr {$x + 0.115}] $row::height
    }

    # x1: met1 along the A/B strip
    foreach k {0 2 4 6 8 10 12} { mcon_at [lindex $c $k] $yp }
    strap_met1 [lindex $c 0] [lindex $c 12] $yp

    # x2: li1 above the pfet strips
    set yx 2.18
    foreach x [list [lindex $c 7] [lindex $c 9] [lindex $c 11] {*}[lmap k {0 2 4 6} {lindex $d $k}]] {
        li1_column $x $yp [expr {$yx + 0.085}]
    }
    wire_li1 [expr {[lindex $c 7] - 0.085}] [expr {$yx - 0.085}] [expr {[lindex $d 6] + 0.085}] [expr {$yx + 0.085}]

    # Y: pfet drains 1 3 5 down to a li1 strap in the band, nfet A's drain
    # up to it; nfet drains joined in met1
    foreach k {1 3 5} { li1_column [lindex $c $k] $yc $yp }
    wire_li1 [expr {[lindex $c 1] - 0.085}] [expr {$yc - 0.085}] [expr {[lindex $c 5] + 0.085}] [expr {$yc + 0.085}]
    li1_column [fet_sd $na 1] 0.6 $yc
    set yn 0.58
    foreach x [list [fet_sd $na 1] [fet_sd $nb 0] [fet_sd $nc 1]] { mcon_at $x $yn }
    strap_met1 [fet_sd $na 1] [fet_sd $nc 1] $yn

    # inputs: one poly bar each; A's contact clear of the Y strap
    gate_bar [fet_gate $pab 0] [expr {[fet_gate $pab 5] + $row::L}]
    gate_bar [fet_gate $pab 6] [expr {[fet_gate $pab 11] + $row::L}]
    gate_bar [fet_gate $pc 0] [expr {[fet_gate $pc 5] + $row::L}]
    set xa [contact_on_gate [fet_gate $pab 5] right]
    set xb [lindex $c 9]
    set xc [lindex $d 3]
    poly_contact $xa $yc v
    poly_contact $xb $yc
    poly_contact $xc $yc

    set ypin $row::gate_pin_y
    pin_near A $xa $ypin
    pin_near B $xb $ypin
    pin_near C $xc $ypin
    pin_near Y [lindex $c 3] $ypin
}
