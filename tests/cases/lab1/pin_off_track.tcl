# Deliberate test bug, a broken lab1 attempt: the reference, but adx_inv_2's output pin is put
# half a track off the router's grid.  pin_on_track refuses it, so the
# cell is never drawn.
# expect: BUILD adx_inv_2
source [file join $env(ADX_ROOT) labs lab1 reference.tcl]
rename pin_on_track checked_pin_on_track
proc pin_on_track {name x y} {
    if {$name eq "Y" && [cellname list self] eq "adx_inv_2"} { set y [expr {$y + 0.17}] }
    checked_pin_on_track $name $x $y
}
