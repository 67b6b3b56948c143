# Lab 3 skeleton: fill in the two procs, then grade with
#     bin/grade lab3 path/to/this-file.tcl
# Sizes: [size adx_nand3_1 MNA] ...; rules and helpers: labs/README.md.

proc draw_adx_nand3_1 {} {
    # Three stacked nfets A-B-C (A at the output), three fingers each.
    # Group the fingers by input (one poly bar per input); the stack's two
    # inner nodes x1 and x2 then each touch three columns: one can join in
    # li1 across the gate band, the other in met1 along the nfet strip.
    # Which input contacts can still sit in the band?
    error "TODO: draw adx_nand3_1"
}

proc draw_adx_nor3_1 {} {
    # Three stacked pfets, six fingers each.  With an even number of
    # fingers a group starts and ends on the same node: where does the
    # strip need a diffusion break?  x1 and x2 both need a strap along the
    # pfet strip; there is room for one met1 strap in it, one li1 strap
    # above it -- and then how do the VPWR columns under that li1 strap
    # reach the rail?
    error "TODO: draw adx_nor3_1"
}
