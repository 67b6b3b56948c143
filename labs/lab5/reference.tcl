# Lab 5 reference attempt: the library's own cells.
foreach c {adx_xor2_1 adx_xnor2_1 adx_ha_1} { source [file join $env(ADX_ROOT) cells $c $c.tcl] }
