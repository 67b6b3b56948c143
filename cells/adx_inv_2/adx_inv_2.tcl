# adx_inv_2: inverter, drive 2.  Sizes: cells/adx_inv_2/sizing.txt
# 11 sites.  Pull-up in five fingers, pull-down in two (block_inv): the
# first output column runs through the gate band in li1, the other pfet
# drains join it in met1 over the source columns between them (li1
# cannot cross those: they run to VPWR).
proc draw_adx_inv_2 {} {
    cell_frame 11
    set b [block_inv 1.115 [size adx_inv_2 MN] [size adx_inv_2 MP]]
    pin_near A [lindex [dict get $b in_A] 0] $row::gate_pin_y
    pin_on_track Y [dict get $b out] 0.85
}
