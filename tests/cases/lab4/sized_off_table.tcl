# Deliberate test bug, a broken lab4 attempt: adx_mux2i_1's output pull-down MNY drawn at 2 x 0.45
# = 0.90 um instead of the table's 0.84.
# expect: SIZE adx_mux2i_1
# expect: LVS adx_mux2i_1
source [file join $env(ADX_ROOT) labs lab4 reference.tcl]
rename size table_size
proc size {cell dev} {
    if {$cell eq "adx_mux2i_1" && $dev eq "MNY"} { return 0.90 }
    table_size $cell $dev
}
