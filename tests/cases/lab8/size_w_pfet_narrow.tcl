# Deliberate test bug, a broken lab8 attempt: adx_fa_al2_1's pfet MPH1 (table 0.48, one finger,
# alone on its diffusion at x 8.09..9.02, y 1.485..1.965) drawn at
# W = 0.475: its diffusion (pdiff, then the pfetlvt channel, which turns
# back into the poly it was) loses 0.005 along its bottom edge, one grid
# step under the table.  DRC stays clean; SIZE compares W in whole grid
# steps and fails.
# LVS fails too, unavoidably: netgen's 1 % is of the mean W, and one grid
# step is more than that below 0.50 um (0.005 / 0.4775 = 1.05 %); no pfet
# of the cell is one finger of 0.50 or more, and narrowing one finger of a
# two-finger pfet (MPBI, MPCI) would break DRC instead (the step in their
# shared 0.29 S/D column, poly.4 / poly.7 / poly.10).
# expect: LVS adx_fa_al2_1
# expect: SIZE adx_fa_al2_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab8 adx_fa_al2_1 {
    # MPH1's gate poly x 8.38..8.73 runs on down to the nfet row
    foreach t {pdiff pfetlvt} { draw::erase_rect $t 8.09 1.485 9.02 1.49 }
}
