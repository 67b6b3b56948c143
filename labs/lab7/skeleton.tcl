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
    # column: poly.4).  Keep it within the sky130hd platform's free span
    # between two taps (59 sites, 27.14 um): then it carries no tap column
    # (the kit's taps tie its wells, pins VNB and VPB) and is graded
    # between kit taps.  The room is in the floor plan: the reference's
    # six blocks sit one contact gap apart (a block's first gate 0.40
    # past the last one's select contact pad), 58 sites.
    error "TODO: draw adx_fa_al1_1"
}
