# Deliberate test bug, a broken lab5 attempt: adx_xor2_1 with the met2 jumper that carries R (the
# NOR's output) to the AOI's R gates removed: those gates float.
# expect: FUNC adx_xor2_1
# expect: LVS adx_xor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab5 adx_xor2_1 {
    # the R jumper runs in met2 at y 0.51..0.65 from x 4.0 to 12.8
    draw::erase_rect metal2 8.0 0.45 9.0 0.71
}
