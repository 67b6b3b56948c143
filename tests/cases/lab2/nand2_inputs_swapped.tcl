# Deliberate test bug, a broken lab2 attempt: adx_nand2_1 with its pins A and B exchanged.  The
# cell is still a NAND of its two inputs, so the function check passes;
# but the schematic puts A on the output side of the stack (A and B are
# not declared permutable), so LVS must fail.
# expect: LVS adx_nand2_1
source [file join $env(ADX_ROOT) labs lab2 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {[cellname list self] eq "adx_nand2_1"} { set name [string map {A B B A} $name] }
    checked_pin_on_track $name $x $y
}
