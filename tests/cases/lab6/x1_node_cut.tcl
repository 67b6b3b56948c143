# Deliberate test bug, a broken lab6 attempt: the AL-3 adder with the node between NAND1 and NOR2
# (X1, in li1 along the top of the cell from its landing to NOR2's
# contact) cut just before NOR2's input: that input floats.
# expect: DRC adx_fa_al3_1
# expect: FUNC adx_fa_al3_1
# expect: LVS adx_fa_al3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab6 adx_fa_al3_1 {
    lassign [dict get $::layout_points(adx_fa_al3_1) x1_bridge] x0 x1 y
    # cut between the met2 landing (0.6 left of NOR2's contact) and the
    # contact's pad (0.165 round it)
    draw::erase_rect locali [expr {$x1 - 0.32}] [expr {$y - 0.1}] [expr {$x1 - 0.2}] [expr {$y + 0.1}]
}
