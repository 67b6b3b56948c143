# Deliberate test bug, a broken lab9 attempt: the Ours1 adder with the one licon of the sum mux's
# pass nfet on its output side removed (MNS, single finger: the node SUM
# on the nfet side); diffusion and li1 stay.  With CIN = 1 nothing drives
# SUM.
# expect: LVS adx_fa_pt_1
# expect: FUNC adx_fa_pt_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_pt_1 {
    remove_nfet_contact {*}[dict get $::layout_points(adx_fa_pt_1) sum_n_out]
}
