# adx_mux2i_1: inverting 2:1 mux from transmission gates.  Sizes:
# cells/adx_mux2i_1/sizing.txt.  Left to right: the output inverter
# (block_inv), then block_tgmux (the TG pair with its select inverter).
# Why the TG pair looks the way it does: tech/blocks.tcl, block_tgmux.
# The mux node M runs in met1 along the nfet row to the output inverter's
# input contact.
proc draw_adx_mux2i_1 {} {
    cell_frame 18
    set yc $row::gate_ct_y
    set inv [block_inv 1.115 [size adx_mux2i_1 MNY] [size adx_mux2i_1 MPY]]   ;# Y on a track
    lassign [dict get $inv in_A] xm
    set gx [expr {[dict get $inv x1] + 0.27 + 0.145 + 0.145}]   ;# diff/tap.3 from the inverter
    set tg [block_tgmux $gx [tgmux_widths adx_mux2i_1 {MN0 MN0 MP0 MP0 MN1 MN1 MP1 MP1 MNS MNS MPS MPS}]]
    lassign [dict get $tg m_strap] m0 m1 yn
    strap_met1 [expr {$xm - 0.115}] $m0 $yn
    mcon_at $xm $yc v
    wire_met1 [expr {$xm - 0.115}] [expr {$yn - 0.115}] [expr {$xm + 0.115}] [expr {$yc + 0.145}]
    set c [dict get $tg c]
    set yp $row::gate_pin_y
    pin_near A0 [lindex $c 0] 1.87
    pin_near A1 [lindex $c 2] 1.87   ;# clear of the Sb strap
    pin_near S [lindex [dict get $tg in_S] 0] $yp
    pin_on_track Y [dict get $inv out] 0.85
}
