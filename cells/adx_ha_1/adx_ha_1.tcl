# adx_ha_1: half adder: COUT = !NAND(A,B), SUM = the XOR2 core.
# Sizes: cells/adx_ha_1/sizing.txt.  Left to right: block_nand2 (B as its
# outer input), block_inv (the NAND's output reaches the inverter in li1
# along the gate band), block_xor2 with B's riser.  A runs in met1 along
# the gate band from the NAND to both XOR halves; B leaves the NAND over a
# met2 jumper above the pfet rows and lands on the XOR's riser.
proc draw_adx_ha_1 {} {
    cell_frame 57
    set yc $row::gate_ct_y
    set nd [block_nand2 1.295 [size adx_ha_1 MNNA] [size adx_ha_1 MNNB] \
                [size adx_ha_1 MPNA] [size adx_ha_1 MPNB] B]
    set gi [expr {[dict get $nd x1] + 0.27 + 0.29}]
    set inv [block_inv $gi [size adx_ha_1 MNC] [size adx_ha_1 MPC]]
    wire_li1 [lindex [dict get $nd out] 0] [expr {$yc - 0.085}] [lindex [dict get $inv in_A] 0] [expr {$yc + 0.085}]
    set gx [expr {[dict get $inv x1] + 0.27 + 0.29}]
    set xr [block_xor2 $gx [xor2_widths adx_ha_1] 1]
    # A: met1 along the band
    set as [list [lindex [dict get $nd in_A] 0] [lindex [dict get $xr in_A0] 0] [lindex [dict get $xr in_A1] 0]]
    foreach x $as { mcon_at $x $yc }
    strap_met1 [lindex $as 0] [lindex $as end] $yc
    # B: met2 jumper from the NAND's contact up and over to the XOR's riser
    lassign [dict get $xr in_B_top] xg yt
    jumper $xg $yt [lindex [dict get $nd in_B] 0] $yc
    set yp $row::gate_pin_y
    pin_near A [lindex $as 0] $yp
    pin_near B [lindex [dict get $nd in_B] 0] $yp
    pin_near COUT [dict get $inv out] 0.51   ;# below A's strap
    lassign [dict get $xr out_X] x0
    pin_near SUM [expr {$x0 + 1.28}] 2.21
}
