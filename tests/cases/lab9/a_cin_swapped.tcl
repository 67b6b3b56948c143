# Deliberate test bug, a broken lab9 attempt: the Ours1 adder with pins A and CIN exchanged.  The
# adder is symmetric in its three inputs, but CIN selects the two pass
# muxes while A feeds the XOR/XNOR and the AND/OR: LVS must catch it.
# expect: LVS adx_fa_pt_1
source [file join $env(ADX_ROOT) labs lab9 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_fa_pt_1"} { set name [string map {A CIN CIN A} $name] }
    checked_pin_on_track $name $x $y
}
