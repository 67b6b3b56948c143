# Broken lab4 attempt: adx_mux2i_1's TG nfet on Sb (MN0, the TG block's
# first finger) trimmed to W = 0.30 um.
# expect: SIZE adx_mux2i_1
# expect: DRC adx_mux2i_1
source [file join $env(ADX_ROOT) labs lab4 reference.tcl]
rename draw_adx_mux2i_1 reference_adx_mux2i_1
proc draw_adx_mux2i_1 {} {
    reference_adx_mux2i_1
    # gate 0 of the TG block: x 2.955..3.305, diffusion 0.37..0.79
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t 2.955 $y0 3.305 $y1 }
    }
}
