# Deliberate test bug, a broken lab3 attempt: adx_nand3_1 with the met1 strap of the inner node
# x2 (between the B and C nfets) cut, so the third chain's x2 column floats
# apart from the other two.
# expect: DRC adx_nand3_1
# expect: LVS adx_nand3_1
# expect: SIZE adx_nand3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab3 adx_nand3_1 {
    # x2 strap: y 0.465..0.695, columns 4 6 8 at x 3.335 4.615 5.895
    draw::erase_rect metal1 5.1 0.43 5.5 0.73
}
