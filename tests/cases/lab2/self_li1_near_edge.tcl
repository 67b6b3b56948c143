# Deliberate test bug, a broken lab2 attempt, just past the rule: a piece of li1 0.080 from
# adx_nand2_1's right edge, one grid step inside half of li.3 (0.085).
# Beside a kit cell it passes; beside a mirrored copy of itself the two
# pieces are 0.160 apart (li.3 wants 0.17).
# expect: BUILD adx_nand2_1
# expect: DRC adx_nand2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nand2_1 {
    set W [cell_width]
    # (clear of the cell's own li1, which leaves 0.81..1.465 free at this edge)
    draw::paint_rect locali [expr {$W - 0.26}] 0.98 [expr {$W - 0.08}] 1.295
}
