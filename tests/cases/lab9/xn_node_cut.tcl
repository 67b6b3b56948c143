# Deliberate test bug, a broken lab9 attempt: the Ours1 adder with the XNOR's inner node cut: the
# li1 along the gate band that joins the two nfets' XN (the pass nfet's
# and the modified inverter's) to the pull-up's XN columns is broken
# midway, so those nfets drive nothing and XN goes only high.
# expect: LVS adx_fa_pt_1
# expect: FUNC adx_fa_pt_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_pt_1 {
    lassign [dict get $::layout_points(adx_fa_pt_1) xn_bridge] x0 x1 y
    set xm [expr {($x0 + $x1) / 2.0}]
    draw::erase_rect locali [expr {$xm - 0.1}] [expr {$y - 0.1}] [expr {$xm + 0.1}] [expr {$y + 0.1}]
}
