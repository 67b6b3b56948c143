# adx_inv_1: inverter, drive 1.  Sizes: cells/adx_inv_1/sizing.txt
# 7 sites.  Pull-up folded into two fingers (the lvtn box caps a pfet finger
# at 0.675 um); the output column sits between them, on a pin track.
proc draw_adx_inv_1 {} {
    cell_frame 7
    set gx 1.115                      ;# pfet gates centred: 0.94 lvtn clearance each side
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_1 MP] 2]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_1 MN] 1]

    # input: both pfet gates and the nfet gate meet in a poly bar in the gate band
    set yc $row::gate_ct_y
    gate_poly_to $mn 0 $row::pdiff_y0
    gate_bar $gx [expr {[fet_gate $mp 1] + $row::L}]
    poly_contact 1.15 $yc

    # output: drain columns of both devices line up on a pin track
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    sd_to_rail $mn 0 VGND
    sd_to_rail $mp 0 VPWR
    sd_to_rail $mp 2 VPWR

    pin_on_track A 1.15 $row::gate_pin_y
    pin_on_track Y [fet_sd $mp 1] 0.85
}
