# adx_inv_1: inverter, drive 1.  Sizes: cells/adx_inv_1/sizing.txt
# 7 sites.  Pull-up folded into two fingers (a pfet finger is at most
# 0.485 um tall in the row); the output column sits between them, on a
# pin track, straight above the nfet's drain (block_inv).
proc draw_adx_inv_1 {} {
    cell_frame 7
    set b [block_inv 1.115 [size adx_inv_1 MN] [size adx_inv_1 MP]]   ;# output on a track
    pin_near A [lindex [dict get $b in_A] 0] $row::gate_pin_y
    pin_on_track Y [dict get $b out] 0.85
}
