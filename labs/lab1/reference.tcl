# Lab 1 reference attempt: the library's own cells.
source [file join $env(ADX_ROOT) cells adx_inv_1 adx_inv_1.tcl]
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
