# Deliberate test bug, a broken lab9 attempt: the swing-restored Ours1 with the XOR/XNOR not
# interchanged at the sum mux (as adx_fa_pt_1 has them): its nfet takes XN
# and its pfet X, so SB = CIN ? XN : X and the inverter gives SUM
# inverted.  At the mux's outer column X leaves the nfet and climbs in met1
# to the pfet's contact; XN leaves the pfet, its met2 drop runs on down
# and over to the free nfet row beside the mux, and li1 brings it back to
# the nfet.
# expect: LVS adx_fa_ptr_1
# expect: FUNC adx_fa_ptr_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab9 adx_fa_ptr_1 {
    lassign [dict get $::layout_points(adx_fa_ptr_1) sum_mux] x yn yp
    set h 0.085
    # both columns off their nets: the contacts go (each took its square of
    # the layers it joined: those stay)
    foreach y [list $yn $yp] {
        set r [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
        draw::erase_rect mcon {*}$r
        foreach t {locali metal1} { draw::paint_rect $t {*}$r }
    }
    set r [list [expr {$x - 0.13}] [expr {$yp - 0.13}] [expr {$x + 0.13}] [expr {$yp + 0.13}]]
    draw::erase_rect via1 {*}$r
    foreach t {metal1 metal2} { draw::paint_rect $t {*}$r }
    # X: up from its strap's end to the pfet
    wire_met1 [expr {$x - 0.115}] $yn [expr {$x + 0.115}] $yp
    mcon_at $x $yp
    # XN: its drop on down to y 0.80, over to the free nfet row beside the
    # mux, and back to the nfet in li1
    set yx 0.80; set xx [expr {$x + 0.515}]
    wire_met2 [expr {$x - 0.07}] [expr {$yx - 0.07}] [expr {$x + 0.07}] [expr {$yp - 0.5}]
    wire_met2 [expr {$x - 0.07}] [expr {$yx - 0.07}] $xx [expr {$yx + 0.07}]
    li1_to_met2 $xx $yx
    wire_li1 [expr {$x - $h}] [expr {$yx - $h}] $xx [expr {$yx + $h}]
}
