# adx_block timing constraints.  One clock; inputs and outputs registered,
# so the interesting path is aq/bq -> 4 x adx_fa_al3_1 -> sum/flags.
# The period is set by the slow corner (ss, 1.60 V, 100 C), where block/check
# requires it met as well as at tt: the carry chain and the parity path
# arrive at 6.2 ns there (3.5 ns at tt), so 5 ns failed ss by 1.0 ns.
current_design adx_block

set clk_period 7.0
set clk_io_pct 0.2

create_clock -name core_clock -period $clk_period [get_ports clk]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock core_clock [all_outputs]
