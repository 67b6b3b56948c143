# Deliberate test bug, a broken lab9 attempt: the swing-restored Ours1 with its sum's restoring
# feedback pfet (MPSF, gate SUM) left out: its gate is not drawn and the
# diffusion runs on under where it was, so the restorer's other pfet (MPSC,
# gate CB) reaches VPWR directly and pulls SB up whenever COUT = 1, SUM or
# not.  The device is missing (LVS, SIZE).
# expect: LVS adx_fa_ptr_1
# expect: SIZE adx_fa_ptr_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_ptr_1 {
    set g [dict get $::layout_points(adx_fa_ptr_1) sum_feedback]
    set y0 $row::pdiff_y0; set y1 [expr {$row::pdiff_y0 + $row::wmin}]
    set x1 [expr {$g + $row::L}]
    # the channel becomes plain diffusion, the gate poly and its contact
    # in the band go
    draw::erase_rect pfetlvt $g $y0 $x1 $y1
    draw::paint_rect pdiff $g $y0 $x1 $y1
    set c0 [expr {$row::gate_ct_y - 0.1}]; set c1 [expr {$row::gate_ct_y + 0.1}]
    draw::erase_rect polycont $g $c0 $x1 $c1
    draw::erase_rect poly $g [expr {$row::gate_ct_y - 0.2}] $x1 $y0
    draw::erase_rect poly $g $y1 $x1 [expr {$y1 + 0.2}]
    # (the contact took its square of li1 with it: SUM's li1 pad stays)
    draw::paint_rect locali [expr {$g + $row::L / 2.0 - 0.085}] [expr {$row::gate_ct_y - 0.085}] [expr {$g + $row::L / 2.0 + 0.085}] [expr {$row::gate_ct_y + 0.085}]
}
