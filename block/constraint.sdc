# adx_block timing constraints.  One clock; inputs and outputs registered,
# so the interesting path is aq/bq -> the four adders' carries -> sum/flags.
# The period is set by the slow corner (ss, 1.60 V, 100 C), where block/check
# requires it met as well as at tt.  With the Liberty characterized on the
# simulator's error control (tech/char.tcl), the worst path (r_b0 through
# the four adders' carries, AL-3's SUM, the XNOR and the MUX into r_pn)
# needs 7.46 ns at ss, 0.06 ns more than 7 ns allowed: the earlier tables
# had the adders' slow-edge transitions short.  8 ns leaves half a
# nanosecond there.
current_design adx_block

set clk_period 8.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
