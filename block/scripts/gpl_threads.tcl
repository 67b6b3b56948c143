# PRE_GLOBAL_PLACE_SKIP_IO_TCL / PRE_GLOBAL_PLACE_TCL of adx_block.
# On this block (8-core machine, OpenROAD 26Q2) global placement ran far
# slower with 8 threads than with 4 or 2, for the same result (no report).
# Cap its threads at 4; every other step keeps NUM_CORES.
set adx_gpl_threads [expr {min($::env(NUM_CORES), 4)}]
set_thread_count $adx_gpl_threads
puts "adx_block: global placement on $adx_gpl_threads threads (NUM_CORES $::env(NUM_CORES))"
