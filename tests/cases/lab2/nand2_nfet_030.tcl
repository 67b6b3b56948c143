# Deliberate test bug, a broken lab2 attempt: the reference, but the first nfet finger of
# adx_nand2_1 (A, on the output side) is trimmed to W = 0.30 um.
# expect: DRC adx_nand2_1
# expect: FUNC adx_nand2_1
# expect: LVS adx_nand2_1
# expect: SIZE adx_nand2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nand2_1 {
    # finger 0: gate 1.295..1.645, diffusion 0.37..0.79, contacts 0.495..0.665
    trim_nfet 1.295 1.645
}
