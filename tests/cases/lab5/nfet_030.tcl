# Deliberate test bug, a broken lab5 attempt: adx_xor2_1's first nfet (MNRA, gate A of the NOR)
# trimmed to W = 0.30 um.
# expect: DRC adx_xor2_1
# expect: FUNC adx_xor2_1
# expect: LVS adx_xor2_1
# expect: SIZE adx_xor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab5 adx_xor2_1 {
    # NOR gate 0: x 0.94..1.29, diffusion 0.37..0.79
    trim_nfet 0.94 1.29
}
