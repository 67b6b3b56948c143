# Deliberate test bug, a broken lab1 attempt: adx_inv_1's pfet MP (table 0.84, two fingers of
# 0.42 at y 1.485..1.905) drawn at W = 0.845: its first finger (gate x
# 1.115..1.465) is 0.005 taller at its bottom edge (pdiff under its two
# S/D, pfetlvt under its gate), one grid step over the table.  netgen
# merges the fingers and matches 0.845 with 0.84 within 1 %, so LVS
# passes; SIZE compares W in whole grid steps and fails.
# DRC fails too, unavoidably in lab 1: every pfet finger of adx_inv_1 and
# adx_inv_2 shares a 0.29 S/D column with the next finger, and one finger
# alone cannot grow without a step in that column (poly.7 wants it 0.25
# from its own gate, poly.4 0.075 from the next finger's poly, and at the
# gate edge the diffusion corner sits under poly, poly.10); at the bottom
# the pdiff also leaves the nwell's 0.18 enclosure (diff/tap.8: pdiff_y0
# is nwell_y0 + 0.18, and the frame fixes the nwell).
# expect: DRC adx_inv_1
# expect: SIZE adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    # pfet diffusion x 0.825..2.395; gates x 1.115..1.465 and 1.755..2.105
    draw::paint_rect pdiff   0.825 1.48 1.115 1.485
    draw::paint_rect pfetlvt 1.115 1.48 1.465 1.485
    draw::paint_rect pdiff   1.465 1.48 1.755 1.485
}
