# Deliberate test bug, a broken lab1 attempt: the reference, but the single licon of adx_inv_1's
# nfet drain (the output node Y) is removed: the diffusion stays, the li1
# column stays, nothing joins them.  The pull-down no longer reaches Y.
# expect: LVS adx_inv_1
# expect: FUNC adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # Magic draws the contact as a region (the whole column inside the
    # diffusion) and cuts it into licon squares on output: erase the whole
    # region, then give back the diffusion and the li1 column that the
    # contact type carried (../shared/FLOW-FACTS.md: erase the contact type).
    set x [expr {1.61 - 0.085}]
    draw::erase_rect ndiffc $x $row::ndiff_y0 [expr {$x + 0.17}] $row::ndiff_y1
    draw::paint_rect ndiff $x $row::ndiff_y0 [expr {$x + 0.17}] $row::ndiff_y1
    li1_column 1.61 $row::ndiff_y0 1.0
}
