# Broken lab7 attempt: the AL-1 adder with the licon of the SUM mux's
# output pfet column removed (TGS, column 3: the node SUM on the pfet
# side, its only contact there); diffusion and li1 stay.
# expect: LVS adx_fa_al1_1
# expect: FUNC adx_fa_al1_1
source [file join $env(ADX_ROOT) labs lab7 reference.tcl]
rename draw_adx_fa_al1_1 reference_adx_fa_al1_1
proc draw_adx_fa_al1_1 {} {
    reference_adx_fa_al1_1
    set x [dict get $::layout_points(adx_fa_al1_1) tgs_m_column]
    draw::erase_rect pdiffc [expr {$x - 0.085}] $row::pdiff_y0 [expr {$x + 0.085}] [expr {$row::pdiff_y0 + 0.42}]
    draw::paint_rect pdiff [expr {$x - 0.085}] $row::pdiff_y0 [expr {$x + 0.085}] [expr {$row::pdiff_y0 + 0.42}]
    li1_column $x [expr {$row::pdiff_y0 - 0.1}] [expr {$row::pdiff_y0 + 0.5}]
}
