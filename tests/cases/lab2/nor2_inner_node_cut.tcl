# Deliberate test bug, a broken lab2 attempt: adx_nor2_1 with the met1 that joins the pull-up
# stack's inner node x cut between its third and fourth columns.
# expect: LVS adx_nor2_1
# expect: SIZE adx_nor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nor2_1 {
    # x strap: y 1.585..1.815; x columns at 0.795 2.075 3.355 4.635 5.915
    draw::erase_rect metal1 3.7 1.55 4.3 1.85
}
