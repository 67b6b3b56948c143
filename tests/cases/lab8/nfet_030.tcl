# Broken lab8 attempt: the AL-2 adder with the AND/OR's first nfet (MNO1)
# trimmed to W = 0.30 um.
# expect: SIZE adx_fa_al2_1
# expect: DRC adx_fa_al2_1
source [file join $env(ADX_ROOT) labs lab8 reference.tcl]
rename draw_adx_fa_al2_1 reference_adx_fa_al2_1
proc draw_adx_fa_al2_1 {} {
    reference_adx_fa_al2_1
    set g [dict get $::layout_points(adx_fa_al2_1) andor_gate0]
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t $g $y0 [expr {$g + $row::L}] $y1 }
    }
}
