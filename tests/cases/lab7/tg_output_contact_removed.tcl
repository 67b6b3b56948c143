# Deliberate test bug, a broken lab7 attempt: the AL-1 adder with the licon of the SUM mux's
# output pfet column removed (TGS, column 3: the node SUM on the pfet
# side, its only contact there); diffusion and li1 stay.
# expect: LVS adx_fa_al1_1
# expect: FUNC adx_fa_al1_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab7 adx_fa_al1_1 {
    set x [dict get $::layout_points(adx_fa_al1_1) tgs_m_column]
    remove_pfet_contact $x
}
