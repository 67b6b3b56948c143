# Deliberate test bug, a broken lab3 attempt, gross: a met3 bus drawn straight (bypassing
# wire_met3) right over adx_nor3_1's VPWR rail, edge to edge: the power
# grid's via stacks would short it wherever a stripe crosses.
# expect: BUILD adx_nor3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab3 adx_nor3_1 {
    draw::paint_rect metal3 0 2.57 [cell_width] 2.87
}
