# Lab 2 reference attempt: the library's own cells.
source [file join $env(ADX_ROOT) cells adx_nand2_1 adx_nand2_1.tcl]
source [file join $env(ADX_ROOT) cells adx_nor2_1 adx_nor2_1.tcl]
