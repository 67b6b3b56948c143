# Deliberate test bug, a broken lab1 attempt, just past the rule: a piece of met2 (another net:
# none) whose edge comes 0.005 inside the clearance the router's via1 pad
# needs at adx_inv_1's only access point for A (1.15, 1.19): its met2 pad
# (0.23 square) would sit 0.135 from it, m2.2 wants 0.14.
# expect: PINS adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    draw::paint_rect metal2 1.40 1.06 1.66 1.32
}
