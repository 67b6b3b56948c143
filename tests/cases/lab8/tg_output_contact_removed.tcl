# Broken lab8 attempt: the AL-2 adder with the licon of the sum mux's
# output pfet column removed (its single contact: the node SUM on the pfet
# side); diffusion and li1 stay.  SUM then rises only through the nfets
# of the mux, a threshold short of the rail.
# expect: LVS adx_fa_al2_1
# expect: FUNC adx_fa_al2_1
source [file join $env(ADX_ROOT) labs lab8 reference.tcl]
rename draw_adx_fa_al2_1 reference_adx_fa_al2_1
proc draw_adx_fa_al2_1 {} {
    reference_adx_fa_al2_1
    set x [dict get $::layout_points(adx_fa_al2_1) tg_m_column]
    draw::erase_rect pdiffc [expr {$x - 0.085}] $row::pdiff_y0 [expr {$x + 0.085}] [expr {$row::pdiff_y0 + 0.42}]
    draw::paint_rect pdiff [expr {$x - 0.085}] $row::pdiff_y0 [expr {$x + 0.085}] [expr {$row::pdiff_y0 + 0.42}]
    li1_column $x [expr {$row::pdiff_y0 - 0.1}] [expr {$row::pdiff_y0 + 0.5}]
}
