# Deliberate test bug, a broken lab1 attempt: it sources a helper file that does not exist, then
# defines both cells.  The grader names the file and line and still
# grades the cells.
# expect: BUILD attempt
source [file join [file dirname [info script]] my_helpers.tcl]
source [file join $env(ADX_ROOT) cells adx_inv_1 adx_inv_1.tcl]
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
