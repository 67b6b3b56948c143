# Lab 9 reference attempt: the library's own cell.
source [file join $env(ADX_ROOT) cells adx_fa_pt_1 adx_fa_pt_1.tcl]
