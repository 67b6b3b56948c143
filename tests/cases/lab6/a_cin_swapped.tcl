# Deliberate test bug, a broken lab6 attempt: the AL-3 adder with pins A and CIN exchanged.  A
# full adder is symmetric in its three inputs, but CIN selects the carry
# mux while A feeds the NAND/NOR pair: LVS must catch it.
# expect: LVS adx_fa_al3_1
source [file join $env(ADX_ROOT) labs lab6 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_fa_al3_1"} { set name [string map {A CIN CIN A} $name] }
    checked_pin_on_track $name $x $y
}
