# Lab 5 skeleton: fill in the three procs, then grade with
#     bin/grade lab5 path/to/this-file.tcl
# Sizes: [size CELL DEV]; rules and helpers: labs/README.md.  The gate
# blocks this lab allows (labs/lab5/lab.tcl: blocks) are yours to use;
# the XOR2 core is yours to draw (the library's block_xor2 is its answer,
# and the grader refuses it).

proc draw_adx_xor2_1 {} {
    # R = NOR(A, B) and X = !(A.B + R): a NOR2 and an AOI21 side by side.
    # Group fingers by input; A and B each reach both halves; R crosses
    # from the NOR's output to the AOI's R gates.  Count the nets that
    # must cross the gate band: one li1 track, one met1 track -- where do
    # you need a met2 jumper (`jumper`)?
    error "TODO: draw adx_xor2_1"
}

proc draw_adx_xnor2_1 {} {
    # The XOR2 core and an output inverter.
    error "TODO: draw adx_xnor2_1"
}

proc draw_adx_ha_1 {} {
    # COUT = !NAND(A, B), SUM = the XOR2 core: A and B now reach three
    # blocks.  Which block puts which input where the others can reach it?
    error "TODO: draw adx_ha_1"
}
