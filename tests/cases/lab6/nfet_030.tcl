# Broken lab6 attempt: the AL-3 adder with NOR1's A nfet trimmed to
# W = 0.30 um.
# expect: SIZE adx_fa_al3_1
# expect: DRC adx_fa_al3_1
source [file join $env(ADX_ROOT) labs lab6 reference.tcl]
rename draw_adx_fa_al3_1 reference_adx_fa_al3_1
proc draw_adx_fa_al3_1 {} {
    reference_adx_fa_al3_1
    set g [dict get $::layout_points(adx_fa_al3_1) nor1_gate0]
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t $g $y0 [expr {$g + $row::L}] $y1 }
    }
}
