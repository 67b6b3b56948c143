# Broken lab5 attempt: adx_xor2_1's first nfet (MNRA, gate A of the NOR)
# trimmed to W = 0.30 um.
# expect: SIZE adx_xor2_1
# expect: DRC adx_xor2_1
source [file join $env(ADX_ROOT) labs lab5 reference.tcl]
rename draw_adx_xor2_1 reference_adx_xor2_1
proc draw_adx_xor2_1 {} {
    reference_adx_xor2_1
    # NOR gate 0: x 0.94..1.29, diffusion 0.37..0.79
    foreach {y0 y1} {0.37 0.43 0.73 0.79} {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t 0.94 $y0 1.29 $y1 }
    }
}
