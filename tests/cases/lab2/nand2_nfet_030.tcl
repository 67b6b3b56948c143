# Broken lab2 attempt: the reference, but the first nfet finger of
# adx_nand2_1 (A, on the output side) is trimmed to W = 0.30 um.
# expect: SIZE adx_nand2_1
# expect: DRC adx_nand2_1
source [file join $env(ADX_ROOT) labs lab2 reference.tcl]
rename draw_adx_nand2_1 reference_adx_nand2_1
proc draw_adx_nand2_1 {} {
    reference_adx_nand2_1
    # finger 0: gate 1.295..1.645, diffusion 0.37..0.79, contacts 0.495..0.665
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t 1.295 $y0 1.645 $y1 }
    }
}
