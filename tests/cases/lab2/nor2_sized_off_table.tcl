# Deliberate test bug, a broken lab2 attempt: adx_nor2_1's B pull-down drawn at 2 x 0.45 = 0.90 um
# instead of the table's 0.84.
# expect: SIZE adx_nor2_1
# expect: LVS adx_nor2_1
source [file join $env(ADX_ROOT) labs lab2 reference.tcl]
rename size table_size
proc size {cell dev} {
    if {$cell eq "adx_nor2_1" && $dev eq "MNB"} { return 0.90 }
    table_size $cell $dev
}
