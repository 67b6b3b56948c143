# Deliberate test bug, a broken lab8 attempt: the AL-2 adder with pins A and B exchanged.  A full
# adder is symmetric in A and B, but here B drives the inverter and the
# pass gates' gates while A feeds their sources: LVS must catch it.
# expect: LVS adx_fa_al2_1
source [file join $env(ADX_ROOT) labs lab8 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_fa_al2_1"} { set name [string map {A B B A} $name] }
    checked_pin_on_track $name $x $y
}
