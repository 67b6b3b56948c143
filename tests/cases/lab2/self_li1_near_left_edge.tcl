# Deliberate test bug, a broken lab2 attempt, just past the rule, the other way round from
# self_li1_near_edge: a piece of li1 0.080 from adx_nor2_1's left edge,
# one grid step inside half of li.3 (0.085).  Beside a mirrored copy of
# itself the two pieces are 0.160 apart (li.3 wants 0.17); the correct
# NAND2 beside it is not charged.
# expect: BUILD adx_nor2_1
# expect: DRC adx_nor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nor2_1 {
    # (clear of the cell's own li1: the VGND rail's piece ends at 0.91,
    # VPWR's starts at 1.465, A's contact at x 0.605)
    draw::paint_rect locali 0.08 1.09 0.36 1.295
}
