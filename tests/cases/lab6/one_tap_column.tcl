# Deliberate test bug, a broken lab6 attempt: the AL-3 adder with its second tap column left out
# (the space stays, so nothing else moves).  The missing column stood
# between the sum mux and the carry mux; the one left, after NAND1,
# reaches the sum mux but not most of the carry mux, nor NAND2.  Between
# two kit taps the cell still passes Magic (the kit tap at its right edge
# covers the carry mux and NAND2), but alone -- as a block may place it,
# with no kit tap beside it -- those devices are more than the
# template's tap reach from any tap of the cell: the grader's alone check
# (tap reach, LU.2 / LU.3) fails.
# expect: DRC adx_fa_al3_1
source [file join $env(ADX_ROOT) labs lab6 reference.tcl]
rename tap_column reference_tap_column
proc tap_column {x} {
    if {[llength $draw::taps] == 0} { return [reference_tap_column $x] }
    expr {$x + $row::tap_col_w}
}
