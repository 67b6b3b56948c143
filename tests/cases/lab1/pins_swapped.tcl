# Broken lab1 attempt: the reference, but adx_inv_1's pins A and Y are
# swapped: each label sits on the other's net.  Every shape is legal; only
# LVS against the schematic can tell.
# expect: LVS adx_inv_1
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
proc draw_adx_inv_1 {} {
    cell_frame 7
    set gx 1.115
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_1 MP]]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_1 MN]]
    gate_poly_to $mn 0 $row::pdiff_y0
    gate_bar $gx [expr {[fet_gate $mp 1] + $row::L}]
    poly_contact 1.15 $row::gate_ct_y
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    sd_to_rail $mn 0 VGND
    sd_to_rail $mp 0 VPWR
    sd_to_rail $mp 2 VPWR
    pin_on_track Y 1.15 $row::gate_pin_y
    pin_on_track A [fet_sd $mp 1] 0.85
}
