# Lab 9 reference attempt: the library's own cells.
source [file join $env(ADX_ROOT) cells adx_fa_pt_1 adx_fa_pt_1.tcl]
source [file join $env(ADX_ROOT) cells adx_fa_ptr_1 adx_fa_ptr_1.tcl]
