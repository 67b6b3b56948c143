# adx_nor2_1: 2-input NOR, drive 1.  Sizes: cells/adx_nor2_1/sizing.txt
# 15 sites.  block_nor2: the pull-up stack folds into four parallel A
# fingers on the output side and four B fingers on the supply side, in one
# strip (gates of one input side by side, each input one poly bar):
#   pfet gates    A A A A B B B B     columns  x Y x Y x V x V x
#   nfet gates    A       B B         columns  G Y     G Y G
proc draw_adx_nor2_1 {} {
    cell_frame 15
    set b [block_nor2 $row::pfet_gate_x [size adx_nor2_1 MNA] [size adx_nor2_1 MNB] \
               [size adx_nor2_1 MPA] [size adx_nor2_1 MPB]]
    set yp $row::gate_pin_y
    pin_near A [lindex [dict get $b in_A] 0] $yp
    pin_near B [lindex [dict get $b in_B] 0] $yp
    lassign [dict get $b out_strap] y0
    pin_near Y [expr {$y0 + 0.1}] $yp              ;# on the Y strap under the pfets
}
