# Lab 3 reference attempt: the library's own cells.
source [file join $env(ADX_ROOT) cells adx_nand3_1 adx_nand3_1.tcl]
source [file join $env(ADX_ROOT) cells adx_nor3_1 adx_nor3_1.tcl]
