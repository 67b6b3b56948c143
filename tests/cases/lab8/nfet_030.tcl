# Deliberate test bug, a broken lab8 attempt: the AL-2 adder with the AND/OR's first nfet (MNO1)
# trimmed to W = 0.30 um.
# expect: DRC adx_fa_al2_1
# expect: FUNC adx_fa_al2_1
# expect: LVS adx_fa_al2_1
# expect: SIZE adx_fa_al2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab8 adx_fa_al2_1 {
    set g [dict get $::layout_points(adx_fa_al2_1) andor_gate0]
    trim_nfet $g [expr {$g + $row::L}]
}
