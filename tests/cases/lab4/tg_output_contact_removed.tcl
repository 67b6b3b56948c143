# Deliberate test bug, a broken lab4 attempt: the reference, but the licon of the TG block's pfet
# column on the mux node M (the pfet side of both TGs' output) is removed;
# diffusion and li1 stay.  M then reaches the pfets only through nothing:
# the transmission gates lose their pfet halves.
# expect: LVS adx_mux2i_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab4 adx_mux2i_1 {
    # TG pfet column 3 (M) at x = 4.73, pfet diffusion 1.485..1.905
    set x0 [expr {4.73 - 0.085}]; set x1 [expr {4.73 + 0.085}]
    draw::erase_rect pdiffc $x0 $row::pdiff_y0 $x1 1.905
    draw::paint_rect pdiff $x0 $row::pdiff_y0 $x1 1.905
    li1_column 4.73 1.4 2.0
}
