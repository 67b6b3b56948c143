# adx_nand2_1: 2-input NAND, drive 1.  Sizes: cells/adx_nand2_1/sizing.txt
# 10 sites.  block_nand2: gates A B B A in both strips (two A-B chains in
# the pull-down, their inner nodes joined in met1), B's inner gates in one
# poly bar, A's outer gates joined above the pfet row.
proc draw_adx_nand2_1 {} {
    cell_frame 10
    set b [block_nand2 1.295 [size adx_nand2_1 MNA] [size adx_nand2_1 MNB] \
               [size adx_nand2_1 MPA] [size adx_nand2_1 MPB]]     ;# Y column on a track
    set yp $row::gate_pin_y
    pin_near A [lindex [dict get $b in_A] 0] $yp
    pin_near B [lindex [dict get $b in_B] 0] $yp
    pin_on_track Y [lindex [dict get $b out] 0] $yp
}
