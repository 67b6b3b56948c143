# Deliberate test bug, a broken lab5 attempt, gross: a met3 track drawn edge to edge through
# adx_xor2_1 (clear of the rails' keep-out).  Alone it is legal metal; two
# copies side by side, a carry chain, join it into one net.
# expect: BUILD adx_xor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab5 adx_xor2_1 {
    draw::paint_rect metal3 0 1.2 [cell_width] 1.5
}
