# adx_nand3_1: 3-input NAND, drive 1.  Sizes: cells/adx_nand3_1/sizing.txt
# 16 sites.  The pull-down stack A-B-C (A at the output) folds into three
# fingers per device, grouped by input so that each input is one poly bar:
#   nfet gates   A A A B B B C C C      columns  Y x1 Y x1 x2 x1 x2 G x2 G
#   pfet gates     A A B B   C C C      columns    V Y V Y V | V Y V Y
# (the pfets skip the sixth gate: a diffusion break between B and C).
# x1 (three columns) joins in li1 across the gate band; x2 in met1 low in
# the nfet strip; Y in met1: along the pfet strip, down at column 2, and
# across the first three nfet columns.
proc draw_adx_nand3_1 {} {
    cell_frame 16
    set gx $row::nfet_gate_x
    set fn [expr {[size adx_nand3_1 MNA] / 3}]
    set mn [place_strip n $gx $row::ndiff_y0 [lrepeat 9 $fn]]
    set pa [expr {[size adx_nand3_1 MPA] / 2}]
    set mp1 [place_strip p [fet_gate $mn 1] $row::pdiff_y0 [lrepeat 4 $pa]]
    set mp2 [place_strip p [fet_gate $mn 6] $row::pdiff_y0 [lrepeat 3 [expr {[size adx_nand3_1 MPC] / 3}]]]
    set bar_top [expr {$row::pdiff_y0 - $draw::poly_ext}]
    foreach k {0 5} { gate_poly_to $mn $k $bar_top }                ;# nfet-only gates
    foreach k {1 2 3 4 6 7 8} { gate_poly_to $mn $k $row::pdiff_y0 }
    set yc $row::gate_ct_y
    set c [dict get $mn sd]                                          ;# column x, 0..9

    # rails
    foreach k {7 9} { sd_to_rail $mn $k VGND }
    foreach k {0 2 4} { sd_to_rail $mp1 $k VPWR }
    foreach k {0 2} { sd_to_rail $mp2 $k VPWR }

    # x1: columns 1 3 5 up into the band, one li1 strap there
    foreach k {1 3 5} { li1_column [lindex $c $k] 0.6 $yc }
    wire_li1 [expr {[lindex $c 1] - 0.085}] [expr {$yc - 0.085}] [expr {[lindex $c 5] + 0.085}] [expr {$yc + 0.085}]

    # x2: columns 4 6 8 in met1
    set yn 0.58
    foreach k {4 6 8} { mcon_at [lindex $c $k] $yn }
    strap_met1 [lindex $c 4] [lindex $c 8] $yn

    # Y: pfet drains (columns 2 4 7 9) along the pfet strip, nfet 0 and 2
    set yp 1.70
    foreach x [list [fet_sd $mp1 1] [fet_sd $mp1 3] [fet_sd $mp2 1] [fet_sd $mp2 3]] { mcon_at $x $yp }
    strap_met1 [fet_sd $mp1 1] [fet_sd $mp2 3] $yp
    foreach k {0 2} { mcon_at [lindex $c $k] $yn }
    strap_met1 [lindex $c 0] [lindex $c 2] $yn
    wire_met1 [expr {[lindex $c 2] - 0.115}] $yn [expr {[lindex $c 2] + 0.115}] $yp

    # inputs: one poly bar each; contacts clear of the x1 strap
    gate_bar [fet_gate $mn 0] [expr {[fet_gate $mn 2] + $row::L}]
    gate_bar [fet_gate $mn 3] [expr {[fet_gate $mn 5] + $row::L}]
    gate_bar [fet_gate $mn 6] [expr {[fet_gate $mn 8] + $row::L}]
    set xa [expr {max([lindex $c 0], $row::ct_edge_x)}]
    set xb [contact_on_gate [fet_gate $mn 5] right]
    set xc [lindex $c 9]
    poly_contact $xa $yc
    poly_contact $xb $yc v
    poly_contact $xc $yc

    set ypin $row::gate_pin_y
    pin_near A $xa $ypin
    wire_li1 $xb [expr {$ypin - 0.085}] 4.37 [expr {$ypin + 0.085}]
    pin_on_track B 4.37 $ypin
    pin_near C $xc $ypin
    pin_near Y [lindex $c 2] 1.53
}
