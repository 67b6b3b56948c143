# Lab 4 reference attempt: the library's own cell.
source [file join $env(ADX_ROOT) cells adx_mux2i_1 adx_mux2i_1.tcl]
