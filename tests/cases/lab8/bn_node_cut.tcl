# Deliberate test bug, a broken lab8 attempt: the AL-2 adder with the inner node BN cut inside
# the XOR/XNOR block: the li1 along the gate band from the BN column to the
# contact of the BN gate (MNH1, MPX2) is broken, so that gate floats.
# expect: LVS adx_fa_al2_1
# expect: FUNC adx_fa_al2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab8 adx_fa_al2_1 {
    lassign [dict get $::layout_points(adx_fa_al2_1) bn_xor] x0 x1 y
    # from the H/HB column (its li1 stays in the rows) to just short of the
    # BN column: the ends left keep li.3 apart, so only the netlist changes
    draw::erase_rect locali [expr {$x0 - 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.17}] [expr {$y + 0.1}]
}
