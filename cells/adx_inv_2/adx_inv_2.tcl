# adx_inv_2: inverter, drive 2.  Sizes: cells/adx_inv_2/sizing.txt
# 11 sites.  Pull-up in five fingers, pull-down in two, gates aligned from
# the left:   pfet columns  V Y V Y V Y     nfet columns  G Y G
# The first output column runs through the gate band in li1; the other
# two pfet drains join it in met1 over the source columns between them
# (li1 cannot cross those: they run to VPWR).
proc draw_adx_inv_2 {} {
    cell_frame 11
    set gx 1.115
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_2 MP]]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_2 MN]]
    set np [dict get $mp nf]

    foreach k {0 1} { gate_poly_to $mn $k $row::pdiff_y0 }
    gate_bar $gx [expr {[fet_gate $mp [expr {$np - 1}]] + $row::L}]
    set xa 1.15
    poly_contact $xa $row::gate_ct_y

    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    set ys 1.70
    for {set k 1} {$k <= $np} {incr k 2} { mcon_at [fet_sd $mp $k] $ys }
    wire_met1 [fet_sd $mp 1] [expr {$ys - 0.115}] [fet_sd $mp [expr {$np % 2 ? $np : $np - 1}]] [expr {$ys + 0.115}]
    foreach k {0 2} { sd_to_rail $mn $k VGND }
    for {set k 0} {$k <= $np} {incr k 2} { sd_to_rail $mp $k VPWR }

    pin_on_track A $xa $row::gate_pin_y
    pin_on_track Y [fet_sd $mp 1] 0.85
}
