# Broken lab5 attempt: adx_xnor2_1 with pins A and B exchanged.  XNOR is
# symmetric in A and B, so the function check passes; the schematic is
# not (A and B sit at different places in the stacks), so LVS must fail.
# expect: FUNC adx_xnor2_1
# expect: LVS adx_xnor2_1
source [file join $env(ADX_ROOT) labs lab5 reference.tcl]
rename pin_near checked_pin_near
proc pin_near {name x y} {
    if {[cellname list self] eq "adx_xnor2_1"} { set name [string map {A B B A} $name] }
    checked_pin_near $name $x $y
}
