# Deliberate test bug, a broken lab9 attempt: the Ours1 adder with the OR's nfet (MNO, the
# groundless OR's pull-up from VPWR) trimmed to W = 0.30 um under its gate.
# expect: DRC adx_fa_pt_1
# expect: FUNC adx_fa_pt_1
# expect: LVS adx_fa_pt_1
# expect: SIZE adx_fa_pt_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_pt_1 {
    set g [dict get $::layout_points(adx_fa_pt_1) or_nfet_gate]
    trim_nfet $g [expr {$g + $row::L}]
}
