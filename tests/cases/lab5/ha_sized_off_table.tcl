# Deliberate test bug, a broken lab5 attempt: adx_ha_1's carry inverter pull-up MPC drawn at
# 2 x 0.45 = 0.90 um instead of the table's 0.84.
# expect: SIZE adx_ha_1
# expect: LVS adx_ha_1
source [file join $env(ADX_ROOT) labs lab5 reference.tcl]
rename size table_size
proc size {cell dev} {
    if {$cell eq "adx_ha_1" && $dev eq "MPC"} { return 0.90 }
    table_size $cell $dev
}
