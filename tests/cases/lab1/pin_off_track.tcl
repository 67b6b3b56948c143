# Broken lab1 attempt: the reference, but adx_inv_2's output pin is put
# half a track off the router's grid.  pin_on_track refuses it, so the
# cell is never drawn.
# expect: BUILD adx_inv_2
source [file join $env(ADX_ROOT) cells adx_inv_1 adx_inv_1.tcl]
rename pin_on_track checked_pin_on_track
source [file join $env(ADX_ROOT) cells adx_inv_2 adx_inv_2.tcl]
proc draw_adx_inv_2 {} {
    proc pin_on_track {name x y} {
        if {$name eq "Y"} { set y [expr {$y + 0.17}] }
        checked_pin_on_track $name $x $y
    }
    cell_frame 10
    set gx 1.115
    set mp [place_pfet $gx $row::pdiff_y0 [size adx_inv_2 MP]]
    set mn [place_nfet $gx $row::ndiff_y0 [size adx_inv_2 MN]]
    foreach k {0 1} { gate_poly_to $mn $k $row::pdiff_y0 }
    gate_bar $gx [expr {[fet_gate $mp 3] + $row::L}]
    poly_contact 1.15 $row::gate_ct_y
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    foreach k {0 2} { sd_to_rail $mn $k VGND }
    foreach k {0 2 4} { sd_to_rail $mp $k VPWR }
    pin_on_track A 1.15 $row::gate_pin_y
    pin_on_track Y [fet_sd $mp 1] 0.85
}
