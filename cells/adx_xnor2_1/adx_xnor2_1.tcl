# adx_xnor2_1: 2-input XNOR: the XOR2 core and an output inverter.
# Sizes: cells/adx_xnor2_1/sizing.txt.  block_xor2 then block_inv; X
# reaches the inverter over a met2 jumper from its li1 strap above the
# XOR's pfet row.
proc draw_adx_xnor2_1 {} {
    cell_frame 43
    set b [block_xor2 $row::pfet_gate_x [xor2_widths adx_xnor2_1] 1]   ;# B's riser holds its pin
    set yc $row::gate_ct_y
    lassign [dict get $b in_A0] xa0; lassign [dict get $b in_A1] xa1
    mcon_at $xa0 $yc
    mcon_at $xa1 $yc
    strap_met1 $xa0 $xa1 $yc
    set gi [expr {[dict get $b x1] + 0.27 + 0.29}]
    set inv [block_inv $gi [size adx_xnor2_1 MNY] [size adx_xnor2_1 MPY]]
    lassign [dict get $b out_X] - - yt
    jumper [dict get $b x_top] $yt [lindex [dict get $inv in_A] 0] $yc
    set yp $row::gate_pin_y
    pin_near A $xa0 $yp
    pin_on_track B {*}[dict get $b in_B_pin]   ;# clear of A's strap
    pin_near Y [dict get $inv out] 0.85
}
