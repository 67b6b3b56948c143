# Deliberate test bug, a broken lab1 attempt: adx_inv_1's proc reads a variable it never set.
# The grader names the file and line, and still grades adx_inv_2.
# expect: BUILD adx_inv_1
proc draw_adx_inv_1 {} {
    cell_frame 7
    set b [block_inv 1.115 [size adx_inv_1 MN] [size adx_inv_1 MP]]
    pin_near A [lindex [dict get $b in_A] 0] $row::gate_pin_y
    pin_on_track Y [dict get $b out] $y_out
}
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
