# Deliberate test bug, a broken lab1 attempt, just past the rule: adx_inv_1's output column cut
# in the gate band by the smallest gap li1 allows (0.17, li.3: DRC-clean)
# and the pfet half given a pin Y of its own.  The halves join only by
# their label: the extraction must keep them apart.
# expect: LVS adx_inv_1
# expect: FUNC adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # the output column is x 1.525..1.695 (pin Y at 1.61, 0.85)
    draw::erase_rect locali 1.525 1.05 1.695 1.22
    pin_on_track Y 1.61 1.87
}
