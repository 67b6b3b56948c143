# Deliberate test bug, a broken lab3 attempt: adx_nor3_1 with the li1 strap of x2 (between the B
# and C pull-ups) cut at the diffusion break, so the C strip's x2 columns
# lose the B strip's.
# expect: LVS adx_nor3_1
# expect: FUNC adx_nor3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab3 adx_nor3_1 {
    # x2 strap: y 2.095..2.265; B strip ends at x 8.62, C strip starts at 9.035
    draw::erase_rect locali 8.7 2.05 8.95 2.3
}
