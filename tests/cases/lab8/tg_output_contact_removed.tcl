# Deliberate test bug, a broken lab8 attempt: the AL-2 adder with the licon of the sum mux's
# output pfet column removed (its single contact: the node SUM on the pfet
# side); diffusion and li1 stay.  SUM then rises only through the nfets
# of the mux, a threshold short of the rail.
# expect: LVS adx_fa_al2_1
# expect: FUNC adx_fa_al2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab8 adx_fa_al2_1 {
    set x [dict get $::layout_points(adx_fa_al2_1) tg_m_column]
    remove_pfet_contact $x
}
