# Deliberate test bug, a broken lab3 attempt: the reference, but one nfet finger of adx_nand3_1
# (the first C finger, gate 6) is trimmed to W = 0.30 um.
# expect: DRC adx_nand3_1
# expect: FUNC adx_nand3_1
# expect: LVS adx_nand3_1
# expect: SIZE adx_nand3_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab3 adx_nand3_1 {
    # gate 6: x 4.4..4.75, diffusion 0.37..0.79; keep 0.43..0.73
    trim_nfet 4.4 4.75
}
