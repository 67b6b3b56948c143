# Deliberate test bug, a broken lab4 attempt: adx_mux2i_1's TG nfet on Sb (MN0, the TG block's
# first finger) trimmed to W = 0.30 um.
# expect: DRC adx_mux2i_1
# expect: FUNC adx_mux2i_1
# expect: LVS adx_mux2i_1
# expect: SIZE adx_mux2i_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab4 adx_mux2i_1 {
    # gate 0 of the TG block: x 2.955..3.305, diffusion 0.37..0.79
    trim_nfet 2.955 3.305
}
