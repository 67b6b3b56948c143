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
    # keep-out)?  Keep it within the sky130hd platform's free span
    # between two taps (59 sites, 27.14 um): then it carries no tap
    # column (the kit's taps tie its wells, pins VNB and VPB) and is
    # graded between kit taps.  The room is in the floor plan: fingers
    # of one height share a diffusion column wherever neighbours' nets
    # meet; a NOR's stack folded A B B A ends on its output at both
    # ends; a transmission gate's nfet and pfet can share one poly
    # column (their data ends then cross: let each row meet the gate
    # that makes that net).  The reference is 57 sites.
    error "TODO: draw adx_fa_al3_1"
}
