# Broken lab7 attempt: the AL-1 adder with the pull-down nfet of AND
# (MNAZ, under PULL's gate) trimmed to W = 0.30 um.
# expect: SIZE adx_fa_al1_1
# expect: DRC adx_fa_al1_1
source [file join $env(ADX_ROOT) labs lab7 reference.tcl]
rename draw_adx_fa_al1_1 reference_adx_fa_al1_1
proc draw_adx_fa_al1_1 {} {
    reference_adx_fa_al1_1
    set g [dict get $::layout_points(adx_fa_al1_1) pull_ngate]
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t $g $y0 [expr {$g + $row::L}] $y1 }
    }
}
