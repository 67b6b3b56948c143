# Broken lab9 attempt: the Ours1 adder with the OR's nfet (MNO, the
# groundless OR's pull-up from VPWR) trimmed to W = 0.30 um under its gate.
# expect: SIZE adx_fa_pt_1
# expect: DRC adx_fa_pt_1
source [file join $env(ADX_ROOT) labs lab9 reference.tcl]
rename draw_adx_fa_pt_1 reference_adx_fa_pt_1
proc draw_adx_fa_pt_1 {} {
    reference_adx_fa_pt_1
    set g [dict get $::layout_points(adx_fa_pt_1) or_nfet_gate]
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t $g $y0 [expr {$g + $row::L}] $y1 }
    }
}
