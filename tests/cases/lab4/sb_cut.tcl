# Deliberate test bug, a broken lab4 attempt: adx_mux2i_1 with the met1 that carries Sb from the
# select inverter to the TGs cut: the TG gates on Sb float.
# expect: LVS adx_mux2i_1
# expect: FUNC adx_mux2i_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab4 adx_mux2i_1 {
    # the Sb strap runs in the gate band from x 3.0 to 6.6
    draw::erase_rect metal1 5.0 1.0 5.4 1.33
}
