# adx_mux2i_1: inverting 2:1 mux from transmission gates.  Sizes:
# cells/adx_mux2i_1/sizing.txt.  18 sites, left to right:
#   output inverter  pfet V [M] Y [M] V       nfet G [M] Y [M] G
#   TG block         nfet A0 [Sb] M [S] A1 [S] M      (MN0, MN1 x 2)
#                    pfet           A1 [Sb] M [S] A0  (MP1, MP0), one gate
#                                                     pitch to the right
#   select inverter  pfet V [S] Sb [S] V      nfet G [S] Sb
# Each TG pairs an nfet and a pfet with opposite gates.  Shifting the pfet
# strip two pitches right lets both gate nets reach their pfet with two
# parallel poly jogs in the gate band that never cross (Sb high, S low),
# and puts A1's and M's nfet and pfet columns one above the other.  What
# still crosses: A0 (li1 around the top of the block), M (met1 along the
# nfet strip to the output inverter), Sb (met1 across the band).
proc draw_adx_mux2i_1 {} {
    cell_frame 18
    set P [expr {$row::L + 0.29}]
    set L $row::L
    set nt [expr {$row::ndiff_y0 + [size adx_mux2i_1 MN0]}]   ;# nfet tops (all fingers 0.42)
    set yc $row::gate_ct_y

    # --- output inverter ---
    set h0 1.115                                  ;# Y column on a pin track
    set oy_p [place_pfet $h0 $row::pdiff_y0 [size adx_mux2i_1 MPY]]
    set oy_n [place_nfet $h0 $row::ndiff_y0 [size adx_mux2i_1 MNY]]
    foreach k {0 1} { gate_poly_to $oy_n $k $row::pdiff_y0 }
    gate_bar $h0 [expr {[fet_gate $oy_p 1] + $L}]
    set xm [fet_sd $oy_p 2]
    poly_contact $xm $yc
    li1_column [fet_sd $oy_p 1] [dict get $oy_n y] [dict get $oy_p y1]
    foreach k {0 2} { sd_to_rail $oy_n $k VGND; sd_to_rail $oy_p $k VPWR }

    # --- TG block ---
    set c0 [expr {[fet_sd $oy_n 2] + 0.145 + 0.27 + 0.145}]  ;# diff/tap.3 from the inverter
    set g0 [expr {$c0 + 0.145}]
    set tn [place_strip n $g0 $row::ndiff_y0 [lrepeat 3 [size adx_mux2i_1 MN0]]]
    set tp [place_strip p [expr {$g0 + 2 * $P}] $row::pdiff_y0 [list [size adx_mux2i_1 MP1] [size adx_mux2i_1 MP0]]]
    set c [dict get $tn sd]                        ;# c0..c3
    lappend c [fet_sd $tp 2]                       ;# c4
    set g1 [fet_gate $tn 1]; set g2 [fet_gate $tn 2]; set g3 [fet_gate $tp 1]
    # Sb: nfet gate 0 up to a high jog, across to the pfet over gate 2
    set ya0 1.225; set ya1 1.375
    wire_poly $g0 $nt [expr {$g0 + $L}] $ya1
    wire_poly $g0 $ya0 [expr {$g2 + $L}] $ya1
    wire_poly $g2 $ya0 [expr {$g2 + $L}] $row::pdiff_y0
    # S: nfet gates 1 and 2 into a low jog that runs on to the select
    # inverter; up to the pfet over gate 3
    set yb0 [expr {$nt + 0.075}]; set yb1 [expr {$yb0 + 0.15}]
    wire_poly $g3 $yb0 [expr {$g3 + $L}] $row::pdiff_y0

    # A1: column 2 top to bottom
    li1_column [lindex $c 2] [dict get $tn y] [dict get $tp y1]
    # M: column 3 top to bottom; nfet columns 1 and 3 in met1, on to the
    # output inverter's input contact
    li1_column [lindex $c 3] [dict get $tn y] [dict get $tp y1]
    set yn 0.58
    foreach k {1 3} { mcon_at [lindex $c $k] $yn }
    wire_met1 [expr {$xm - 0.115}] [expr {$yn - 0.115}] [expr {[lindex $c 3] + 0.145}] [expr {$yn + 0.115}]
    mcon_at $xm $yc v
    wire_met1 [expr {$xm - 0.115}] [expr {$yn - 0.115}] [expr {$xm + 0.115}] [expr {$yc + 0.145}]
    # A0: nfet column 0 up past the empty pfet row, over the block, down
    # into pfet column 4
    set ya 2.28
    li1_column [lindex $c 0] [dict get $tn y] [expr {$ya + 0.085}]
    wire_li1 [expr {[lindex $c 0] - 0.085}] [expr {$ya - 0.085}] [expr {[lindex $c 4] + 0.085}] [expr {$ya + 0.085}]
    li1_column [lindex $c 4] [dict get $tp y] [expr {$ya + 0.085}]

    # --- select inverter ---
    set e0 [expr {[lindex $c 4] + 0.145 + 0.27 + 0.145}]
    set f0 [expr {$e0 + 0.145}]
    set sp [place_pfet $f0 $row::pdiff_y0 [size adx_mux2i_1 MPS]]
    set sn [place_nfet $f0 $row::ndiff_y0 [size adx_mux2i_1 MNS]]
    set f1 [fet_gate $sp 1]
    foreach g [list $f0 $f1] { wire_poly $g $yb0 [expr {$g + $L}] $row::pdiff_y0 }
    wire_poly $g1 $yb0 [expr {$f1 + $L}] $yb1
    li1_column [fet_sd $sp 1] [dict get $sn y] [dict get $sp y1]
    sd_to_rail $sn 0 VGND
    foreach k {0 2} { sd_to_rail $sp $k VPWR }
    # S contact on the low jog, over the select inverter's first column
    set xs [fet_sd $sp 0]
    set ys [expr {$nt + $draw::licon_diff + $draw::ct / 2.0}]   ;# licon.14 above the nfet
    poly_contact $xs $ys
    # Sb: the select inverter's output column to a contact on the TG's
    # nfet gate 0, in met1 across the band
    set xsb [contact_on_gate $g0 right]
    poly_contact $xsb $yc v
    mcon_at $xsb $yc
    mcon_at [fet_sd $sp 1] $yc
    wire_met1 $xsb [expr {$yc - 0.115}] [fet_sd $sp 1] [expr {$yc + 0.115}]

    # pins
    set yp $row::gate_pin_y
    pin_near A0 [lindex $c 0] 1.87
    pin_near A1 [lindex $c 2] $yp
    pin_near S $xs $yp
    pin_on_track Y [fet_sd $oy_p 1] 0.85
}
