# Deliberate test bug, a broken lab6 attempt: the AL-3 adder with the licon of the SUM mux's
# output pfet column removed (the node SUM on the pfet side, between the
# mux's two pfets); diffusion and li1 stay.
# expect: FUNC adx_fa_al3_1
# expect: LVS adx_fa_al3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab6 adx_fa_al3_1 {
    set x [dict get $::layout_points(adx_fa_al3_1) tg2_m_column]
    remove_pfet_contact $x
}
