# Deliberate test bug, a broken lab3 attempt: adx_nand3_1 with pins A and C exchanged.  Still a
# 3-input NAND, so the function holds; the schematic has A at the output
# end of the stack and C at the ground end, so LVS must fail.
# expect: LVS adx_nand3_1
source [file join $env(ADX_ROOT) labs lab3 reference.tcl]
rename pin_near checked_pin_near
proc pin_near {name x y} {
    if {[cellname list self] eq "adx_nand3_1"} { set name [string map {A C C A} $name] }
    checked_pin_near $name $x $y
}
