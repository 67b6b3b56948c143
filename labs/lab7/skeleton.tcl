# Lab 7 skeleton: fill in the proc, then grade with
#     bin/grade lab7 path/to/this-file.tcl
# Sizes: [size adx_fa_al1_1 DEV]; rules and helpers: labs/README.md; the
# gate blocks this lab allows (labs/lab7/lab.tcl: blocks) are yours to
# use; the grader refuses the library's others (its answers).

proc draw_adx_fa_al1_1 {} {
    # The 28 transistors (labs/lab7/README.md derives them): XOR and XNOR
    # as TG pairs switched on A and on B (each with its select inverter,
    # making AB and BB), AND and OR as pass gates on B / BB from A with one
    # fixed-level device each, CIN's inverter, two TG muxes on CIN / CB.
    # Plan the floor first: which nets reach their next block along a row
    # (li1 in the band, met1 on the nfet row, the pfet row or the band),
    # and which must cross blocks on met2 or met3 tracks (clear of the
    # rails' keep-out)?  A pin's net is checked through via1 only: keep
    # A, B and CIN off met3.  MNC0 is wider than MNC1: a TG pair
    # must put it on its own diffusion (unequal fingers cannot share a
    # column: poly.4).  The cell is wider
    # than the tap pitch: it needs its own tap columns, every diffusion
    # within the template's tap_reach of one (tap_column_after): it is also
    # graded alone.
    error "TODO: draw adx_fa_al1_1"
}
