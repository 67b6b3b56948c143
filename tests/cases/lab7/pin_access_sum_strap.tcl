# Deliberate test bug, a broken lab7 attempt, gross: the AL-1 adder drawn as the reference but
# SUM's met1 strap left in the pin (no pin_internal SUM met1).  The strap
# is walled in by the CB strap and A's met2: in a routed block the router
# took it and shorted through the CB strap.  PINS must see it in the cell.
# expect: PINS adx_fa_al1_1
source [file join $env(ADX_ROOT) labs lab7 reference.tcl]
rename pin_internal reference_pin_internal
proc pin_internal {name layer} { if {$name ne "SUM"} { reference_pin_internal $name $layer } }
