# Deliberate test bug, a broken lab1 attempt: the reference, but a piece of li1 sits 0.10 um from
# adx_inv_1's output column in the gate band (li.3 wants 0.17).
# expect: DRC adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # the Y column starts at x 1.525; the A pin's li1 ends at 1.235
    wire_li1 1.235 1.08 1.425 1.25
}
