# Deliberate test bug, a broken lab1 attempt: the reference, but adx_inv_1's nfet is cut to
# W = 0.30 um under the areaid.standardc marker (below the template's 0.42
# and the model's smallest bin).  The generator would raise a 0.30 request
# to 0.42, so the diffusion is trimmed after placement.
# expect: DRC adx_inv_1
# expect: FUNC adx_inv_1
# expect: LVS adx_inv_1
# expect: SIZE adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # nfet diffusion 0.37..0.89: keep 0.47..0.77 (its contacts sit at 0.545..0.715)
    trim_nfet 0.8 1.8 {0.37 0.47 0.77 0.89}
}
