# Deliberate test bug, a broken lab1 attempt, gross: adx_inv_1 drawn without its
# areaid.standardc marker (81/4), as a cell drawn without cell_frame's
# mask hint would be.  Alone it is a working inverter; the frame check
# must miss the marker.
# expect: BUILD adx_inv_1
source [file join $env(ADX_ROOT) tests cases damage.tcl]
break_reference lab1 adx_inv_1 {
    property MASKHINTS_STDCELL {}
}
