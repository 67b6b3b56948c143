# Lab 6 skeleton: fill in the proc, then grade with
#     bin/grade lab6 path/to/this-file.tcl
# Sizes: [size adx_fa_al3_1 DEV]; rules and helpers: labs/README.md; the
# gate blocks this lab allows (labs/lab6/lab.tcl: blocks) are yours to
# use; the grader refuses the library's others (its answers).

proc draw_adx_fa_al3_1 {} {
    # The 28 transistors (labs/lab6/README.md derives them): NAND1 and
    # NOR1 of A and B, an inverter on CIN, NOR2 (X1, CB) and NAND2 (X2, CB),
    # two transmission-gate muxes.  Plan the floor first: which outputs can
    # reach their next input along the gate band next door, and which nets
    # must cross blocks on met2 or met3 tracks (clear of the rails'
    # keep-out)?  The cell is wider than the tap pitch: it needs its own
    # tap columns, every diffusion within the template's tap_reach of one
    # (tap_column, tap_column_after): it is also graded alone.
    error "TODO: draw adx_fa_al3_1"
}
