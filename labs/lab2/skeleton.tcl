# Lab 2 skeleton: fill in the two procs, then grade with
#     bin/grade lab2 path/to/this-file.tcl
# Sizes: [size adx_nand2_1 MNA] ...; rules and helpers: labs/README.md.

proc draw_adx_nand2_1 {} {
    # The pull-down stack A (output side) over B (ground side): each of
    # MNA and MNB is wider than one nfet finger, so fold the stack into
    # parallel chains that share a column, and join the chains' inner
    # nodes (the schematic has one node x).  Keep the gates of each input
    # in one poly column top and bottom; where two gates of one input are
    # not neighbours, join them over met1.
    error "TODO: draw adx_nand2_1"
}

proc draw_adx_nor2_1 {} {
    # The pull-up stack A (output side) over B (supply side), each MP
    # several fingers: which column order lets every A finger touch the
    # output and every B finger the supply?  Mind the fingers' widths:
    # place_strip refuses unequal neighbours (poly.4).
    error "TODO: draw adx_nor2_1"
}
