# Deliberate test bug, a broken lab6 attempt: the AL-3 adder with NOR1's A nfet trimmed to
# W = 0.30 um.
# expect: DRC adx_fa_al3_1
# expect: FUNC adx_fa_al3_1
# expect: LVS adx_fa_al3_1
# expect: SIZE adx_fa_al3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab6 adx_fa_al3_1 {
    set g [dict get $::layout_points(adx_fa_al3_1) nor1_gate0]
    trim_nfet $g [expr {$g + $row::L}]
}
