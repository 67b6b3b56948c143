# Deliberate test bug, a broken lab2 attempt, just past the rule: adx_nor2_1's VGND rail one
# grid step (0.005 um) narrower than the template's 0.48, along its whole
# width.
# expect: BUILD adx_nor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nor2_1 {
    draw::erase_rect metal1 0 -0.24 [cell_width] -0.235
}
