# Deliberate test bug, a broken lab7 attempt: the AL-1 adder with the pull-down nfet of AND
# (MNAZ, under PULL's gate) trimmed to W = 0.30 um.
# expect: DRC adx_fa_al1_1
# expect: FUNC adx_fa_al1_1
# expect: LVS adx_fa_al1_1
# expect: SIZE adx_fa_al1_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab7 adx_fa_al1_1 {
    set g [dict get $::layout_points(adx_fa_al1_1) pull_ngate]
    trim_nfet $g [expr {$g + $row::L}]
}
