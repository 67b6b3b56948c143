# Deliberate test bug, a broken lab1 attempt: adx_inv_1's nfet MN (table 0.52, one finger filling
# the nfet band 0.37..0.89) drawn at W = 0.515, one 0.005 grid step under
# its table width.  Its diffusion (ndiff, then the nfetlvt channel, which
# turns back into the poly it was) loses 0.005 along the finger's top
# edge, where the gate poly runs on up to the pfet, so the poly end cap
# below stays 0.13.  netgen matches W within 1 % of the mean (0.005 /
# 0.5175 is 0.97 %), so LVS passes; the contacts keep their enclosure, so
# DRC stays clean: only SIZE, which compares W in whole grid steps with
# cells/adx_inv_1/sizing.txt, sees it.
# expect: SIZE adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # nfet diffusion x 0.825..1.755, y 0.37..0.89; gate poly x 1.115..1.465
    foreach t {ndiff nfetlvt} { draw::erase_rect $t 0.825 0.885 1.755 0.89 }
}
