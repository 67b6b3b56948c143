# adx_inv_1: inverter, drive 1.  Sizes: cells/adx_inv_1/sizing.txt
# 7 sites.  Pull-up folded into two fingers (a pfet finger is at most
# 0.485 um tall in the row); the output column sits between them, on a
# pin track, straight above the nfet's drain.
proc draw_adx_inv_1 {} {
    cell_frame 7
    set gx 1.115                      ;# >= pfet_gate_x, puts the output column on a track
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_1 MP]]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_1 MN]]

    # input: the nfet gate and both pfet gates meet in a poly bar in the gate band
    gate_poly_to $mn 0 $row::pdiff_y0
    gate_bar $gx [expr {[fet_gate $mp 1] + $row::L}]
    set xa 1.15                       ;# a pin track, 0.21 clear of the output column
    poly_contact $xa $row::gate_ct_y

    # output: drain columns of both devices line up
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    sd_to_rail $mn 0 VGND
    sd_to_rail $mp 0 VPWR
    sd_to_rail $mp 2 VPWR

    pin_on_track A $xa $row::gate_pin_y
    pin_on_track Y [fet_sd $mp 1] 0.85
}
