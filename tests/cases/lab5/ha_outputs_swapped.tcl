# Deliberate test bug, a broken lab5 attempt: adx_ha_1 with its outputs COUT and SUM exchanged.
# expect: LVS adx_ha_1
# expect: FUNC adx_ha_1
source [file join $env(ADX_ROOT) labs lab5 reference.tcl]
rename pin_near checked_pin_near
proc pin_near {name x y} {
    if {[cellname list self] eq "adx_ha_1"} { set name [string map {COUT SUM SUM COUT} $name] }
    checked_pin_near $name $x $y
}
