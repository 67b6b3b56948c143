# Deliberate test bug, a broken lab9 attempt: the swing-restored Ours1 with the NOR's nfet (MNR,
# its pull-down to VGND) trimmed to W = 0.30 um under its gate (the
# models have no bin below 0.42: the extracted netlist does not simulate).
# expect: DRC adx_fa_ptr_1
# expect: FUNC adx_fa_ptr_1
# expect: LVS adx_fa_ptr_1
# expect: SIZE adx_fa_ptr_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_ptr_1 {
    set g [dict get $::layout_points(adx_fa_ptr_1) nor_nfet_gate]
    trim_nfet $g [expr {$g + $row::L}]
}
