# Deliberate test bug, a broken lab4 attempt: adx_mux2i_1 with the pins A0 and S exchanged.
# expect: LVS adx_mux2i_1
# expect: FUNC adx_mux2i_1
source [file join $env(ADX_ROOT) labs lab4 reference.tcl]
rename pin_near checked_pin_near
proc pin_near {name x y} {
    if {[cellname list self] eq "adx_mux2i_1"} { set name [string map {A0 S S A0} $name] }
    checked_pin_near $name $x $y
}
