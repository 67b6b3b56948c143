# Deliberate test bug, a broken lab1 attempt: adx_inv_1's proc calls a proc that does not exist.
# expect: BUILD adx_inv_1
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
proc draw_adx_inv_1 {} {
    cell_frame 7
    place_nmos 1.115 0.37 0.52
}
