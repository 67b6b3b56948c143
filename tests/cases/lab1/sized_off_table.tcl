# Deliberate test bug, a broken lab1 attempt: adx_inv_2's pull-down drawn at the method's start
# size (MN 0.84, two fingers of 0.42) instead of the table's final 1.04.
# expect: SIZE adx_inv_2
# expect: LVS adx_inv_2
source [file join $env(ADX_ROOT) cells adx_inv_1 adx_inv_1.tcl]
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
rename size table_size
proc size {cell dev} {
    if {$cell eq "adx_inv_2" && $dev eq "MN"} { return 0.84 }
    table_size $cell $dev
}
