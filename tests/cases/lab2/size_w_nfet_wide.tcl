# Deliberate test bug, a broken lab2 attempt: adx_nor2_1's nfet MNB (table 0.84, two fingers of
# 0.42 at y 0.37..0.79) drawn at W = 0.845: its first finger (gate x
# 3.50..3.85) is 0.005 taller at its top edge (ndiff over its two S/D,
# nfetlvt over its gate), one grid step over the table.  netgen merges
# the fingers and matches 0.845 with 0.84 within 1 %, so LVS passes; SIZE
# compares W in whole grid steps and fails.
# DRC fails too, unavoidably in lab 2: the lab's only one-finger nfet
# (adx_nor2_1 MNA, 0.52) fills the nfet band (nsdm and the input
# contacts above, lvtn below), and every 0.42 finger shares a 0.29 S/D
# column with the next, where a step in the diffusion cannot keep both
# poly.7 (0.25 from its own gate) and poly.4 (0.075 from the next
# finger's poly); at the next gate's edge its corner sits under poly
# (poly.10).
# expect: DRC adx_nor2_1
# expect: SIZE adx_nor2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab2 adx_nor2_1 {
    # MNB diffusion x 3.21..4.78; gates x 3.50..3.85 and 4.14..4.49
    draw::paint_rect ndiff   3.21 0.79 3.50 0.795
    draw::paint_rect nfetlvt 3.50 0.79 3.85 0.795
    draw::paint_rect ndiff   3.85 0.79 4.14 0.795
}
