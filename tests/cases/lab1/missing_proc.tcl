# Deliberate test bug, a broken lab1 attempt: only adx_inv_1 is drawn; draw_adx_inv_2 is missing.
# expect: BUILD adx_inv_2
source [file join $env(ADX_ROOT) cells adx_inv_1 adx_inv_1.tcl]
