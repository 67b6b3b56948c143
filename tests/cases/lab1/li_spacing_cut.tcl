# Broken lab1 attempt: the reference, but adx_inv_1's input contact pad is
# widened towards the output column, leaving 0.10 um of li1 between them
# (li.3 wants 0.17).
# expect: DRC adx_inv_1
source [file join $env(ADX_ROOT) labs lab1 reference.tcl]
rename draw_adx_inv_1 reference_adx_inv_1
proc draw_adx_inv_1 {} {
    reference_adx_inv_1
    # A pad ends at x 1.315; the Y column starts at 1.525
    wire_li1 1.315 1.08 1.425 1.25
}
