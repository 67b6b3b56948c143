# Lab 9 skeleton: fill in the procs, then grade with
#     bin/grade lab9 path/to/this-file.tcl
# Sizes: [size adx_fa_pt_1 DEV], [size adx_fa_ptr_1 DEV]; rules and helpers: labs/README.md; the
# gate blocks this lab allows (labs/lab9/lab.tcl: blocks) are yours to
# use; the grader refuses the library's others (its answers).

proc draw_adx_fa_pt_1 {} {
    # The 16 transistors (labs/lab9/README.md derives them): the modified
    # inverter XOR and XNOR of A and B, the powerless AND and groundless OR,
    # two pass muxes on CIN (one nfet, one pfet each, no complement of CIN).
    # Plan the floor first: which nets can two rows share at one column
    # (a crossing of the band in li1), which input's slots can share one
    # poly bar, and which nets must run between blocks on met1 along the
    # rows, along the band, or on met2 / met3 tracks clear of the rails'
    # keep-out?  The outputs do not reach the rails: the cell's data
    # states its swing, and the grader holds the outputs to it.
    error "TODO: draw adx_fa_pt_1"
}

proc draw_adx_fa_ptr_1 {} {
    # The 24 transistors (labs/lab9/README.md, "The restoring stage"):
    # Ours1's XOR and XNOR, the NAND and NOR as pass gates on A, the two
    # muxes carrying !SUM and !COUT (X and XN interchanged at the sum
    # mux), an inverter and a pair of restoring pfets on each mux output.
    # The outputs must reach the rails (no swing in the cell's data), and
    # the restorers must not conduct where their node is low.
    error "TODO: draw adx_fa_ptr_1"
}
