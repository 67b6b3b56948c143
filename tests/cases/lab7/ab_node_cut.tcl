# Deliberate test bug, a broken lab7 attempt: the AL-1 adder with the node AB (TGX's select
# inverter out, in met1 along the nfet row to TGN's D0) cut halfway
# between the two blocks: XNOR's D0 floats (SUM wrong wherever it passes
# XNOR).
# expect: LVS adx_fa_al1_1
# expect: FUNC adx_fa_al1_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab7 adx_fa_al1_1 {
    lassign [dict get $::layout_points(adx_fa_al1_1) ab_strap] x0 x1 y
    set xm [expr {round(($x0 + $x1) / 2.0 / $row::grid) * $row::grid}]   ;# on the grid
    draw::erase_rect metal1 [expr {$xm - 0.1}] [expr {$y - 0.2}] [expr {$xm + 0.1}] [expr {$y + 0.2}]
}
