# Deliberate test bug, a broken lab4 attempt, just past the rule: a met2 wire drawn straight
# (bypassing wire_met2) one grid step inside the power grid's keep-out
# above the VGND rail: its lower edge at 0.320, the keep-out 0.325 (the
# grid's met2 pad half-height 0.185 plus m2.2's 0.14).  Where a block's
# stripe crosses, the via stack's pad comes within 0.135 of it.
# expect: BUILD adx_mux2i_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab4 adx_mux2i_1 {
    draw::paint_rect metal2 1.0 0.32 1.6 0.6
}
