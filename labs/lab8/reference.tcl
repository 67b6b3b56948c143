# Lab 8 reference attempt: the library's own cell.
source [file join $env(ADX_ROOT) cells adx_fa_al2_1 adx_fa_al2_1.tcl]
