# Deliberate test bug, a broken lab5 attempt: adx_xnor2_1 with pins A and B exchanged (every pin
# is made by pin_on_track, pin_near's too).  XNOR is symmetric in A and B,
# so the function check passes; the schematic is not (A and B sit at
# different places in the stacks), so LVS must fail.
# expect: LVS adx_xnor2_1
source [file join $env(ADX_ROOT) labs lab5 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_xnor2_1"} { set name [string map {A B B A} $name] }
    checked_pin_on_track $name $x $y
}
