# Deliberate test bug, a broken lab6 attempt, gross: the AL-3 adder's node X1 (NAND1 to NOR2)
# cut where it bridges to NOR2's input, as if the student left the
# jumper out, and both ends labelled X1 for the reader.  The two pieces
# are one net only by name: the extraction must keep them apart.
# expect: LVS adx_fa_al3_1
# expect: FUNC adx_fa_al3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab6 adx_fa_al3_1 {
    lassign [dict get $::layout_points(adx_fa_al3_1) x1_bridge] x0 x1 y
    # a gap of li1's spacing between the met2 landing and NOR2's contact
    draw::erase_rect locali [expr {$x1 - 0.335}] [expr {$y - 0.1}] [expr {$x1 - 0.165}] [expr {$y + 0.1}]
    foreach x [list [expr {$x1 - 0.45}] $x1] {
        draw::box_um [expr {$x - 0.02}] [expr {$y - 0.02}] [expr {$x + 0.02}] [expr {$y + 0.02}]
        label X1 c locali
    }
}
