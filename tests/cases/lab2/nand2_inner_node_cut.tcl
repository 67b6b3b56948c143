# Deliberate test bug, a broken lab2 attempt: adx_nand2_1 with the met1 that joins the two
# chains' inner nodes cut in the middle.  Each chain still pulls Y down,
# so the function holds; the schematic has one inner node x, so LVS must
# fail.
# expect: LVS adx_nand2_1
# expect: SIZE adx_nand2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nand2_1 {
    # the x strap runs at y 0.465..0.695 from x 1.645 to 3.215
    draw::erase_rect metal1 2.2 0.40 2.6 0.76
}
