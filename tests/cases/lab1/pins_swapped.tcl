# Deliberate test bug, a broken lab1 attempt: the reference, but adx_inv_1's pins A and Y are
# swapped: each label sits on the other's net.  Every shape is legal, so
# the layout checks pass; LVS against the schematic finds A and Y on each
# other's nets, and FUNC, which drives the pin labelled A (now the
# inverter's output) and reads the one labelled Y (now its gates, which
# nothing else drives), fails too.
# expect: FUNC adx_inv_1
# expect: LVS adx_inv_1
source [file join $env(ADX_ROOT) labs lab1 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_inv_1"} { set name [string map {A Y Y A} $name] }
    checked_pin_on_track $name $x $y
}
