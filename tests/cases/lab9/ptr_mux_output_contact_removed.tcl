# Deliberate test bug, a broken lab9 attempt: the swing-restored Ours1 with the one licon of the
# sum mux's pass nfet on its output side removed (MNS, single finger: the
# node SB on the nfet side); diffusion and li1 stay.  With CIN = 1 nothing
# drives SB but its restorer, which only pulls up.
# expect: LVS adx_fa_ptr_1
# expect: FUNC adx_fa_ptr_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_ptr_1 {
    remove_nfet_contact {*}[dict get $::layout_points(adx_fa_ptr_1) sum_n_out]
}
