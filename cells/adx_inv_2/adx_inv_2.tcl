# adx_inv_2: inverter, drive 2.  Sizes: cells/adx_inv_2/sizing.txt
# 10 sites.  Pull-up in four fingers, pull-down in two, gates aligned; the
# two pfet drain columns are strapped in met1 over the source column
# between them (li1 cannot cross it: that column runs to VPWR).
proc draw_adx_inv_2 {} {
    cell_frame 10
    set gx 1.115
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_2 MP]]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_2 MN]]

    foreach k {0 1} { gate_poly_to $mn $k $row::pdiff_y0 }
    gate_bar $gx [expr {[fet_gate $mp 3] + $row::L}]
    poly_contact 1.15 $row::gate_ct_y

    # output: nfet drain and first pfet drain share a column; the second
    # pfet drain joins it over met1
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    set ys 1.87
    mcon_at [fet_sd $mp 1] $ys
    mcon_at [fet_sd $mp 3] $ys
    wire_met1 [fet_sd $mp 1] [expr {$ys - 0.115}] [fet_sd $mp 3] [expr {$ys + 0.115}]
    foreach k {0 2} { sd_to_rail $mn $k VGND }
    foreach k {0 2 4} { sd_to_rail $mp $k VPWR }

    pin_on_track A 1.15 $row::gate_pin_y
    pin_on_track Y [fet_sd $mp 1] 0.85
}
