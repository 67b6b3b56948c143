# adx_xor2_1: 2-input XOR, static CMOS (R = NOR(A,B), X = !(A.B + R)).
# Sizes: cells/adx_xor2_1/sizing.txt.  37 sites: block_xor2 (a NOR2 and an
# AOI21 side by side); the cell joins the two A contacts in met1 along
# the gate band.
proc draw_adx_xor2_1 {} {
    cell_frame 37
    set b [block_xor2 $row::pfet_gate_x [xor2_widths adx_xor2_1] 1]   ;# B's riser holds its pin
    set yc $row::gate_ct_y
    lassign [dict get $b in_A0] xa0; lassign [dict get $b in_A1] xa1
    mcon_at $xa0 $yc
    mcon_at $xa1 $yc
    strap_met1 $xa0 $xa1 $yc
    set yp $row::gate_pin_y
    pin_near A $xa0 $yp
    pin_on_track B {*}[dict get $b in_B_pin]   ;# clear of A's strap
    pin_near X [expr {[lindex [dict get $b out_X] 0] + 1.28}] 2.21
}
