# Lab 8 skeleton: fill in the proc, then grade with
#     bin/grade lab8 path/to/this-file.tcl
# Sizes: [size adx_fa_al2_1 DEV]; rules and helpers: labs/README.md; the
# gate blocks this lab allows (labs/lab8/lab.tcl: blocks) are yours to
# use; the grader refuses the library's others (its answers).

proc draw_adx_fa_al2_1 {} {
    # The 26 transistors (labs/lab8/README.md derives them): an inverter on
    # B, the DPL XOR and XNOR sharing it, the DPL AND and OR, an inverter
    # on CIN, two transmission-gate muxes selected by CIN / CB.  The DPL
    # gates' outputs come out crossed (AO over AB, H over H' on the same
    # column): plan which ends reach their mux along the nfet row, the
    # pfet row and the li1 round the mux's top, and which need a jumper.
    # Then the inputs: A, B and BN each reach gates and sources in two
    # blocks (poly bars above the pfet rows, li1 and met1 along the band,
    # met2 tracks clear of the rails' keep-out), CIN and CB both muxes.
    # The cell fits between two kit taps if it stays under the tap pitch.
    error "TODO: draw adx_fa_al2_1"
}
