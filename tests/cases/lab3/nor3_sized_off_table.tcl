# Deliberate test bug, a broken lab3 attempt: adx_nor3_1's C pull-down drawn as 2 x 0.50 = 1.00 um
# instead of the table's 0.84.
# expect: SIZE adx_nor3_1
# expect: LVS adx_nor3_1
source [file join $env(ADX_ROOT) labs lab3 reference.tcl]
rename size table_size
proc size {cell dev} {
    if {$cell eq "adx_nor3_1" && $dev eq "MNC"} { return 1.00 }
    table_size $cell $dev
}
