# Gate blocks: the pieces that several cells are built from (an inverter,
# a NAND2, the XOR2 core).  A block draws its devices and its own wiring
# from a given first gate x and returns a dict of where the cell can reach
# it:  in_<pin> {x y}  contact points in the gate band,  out {x ...}
# its output's li1 column(s),  x0 / x1  its leftmost / rightmost diffusion
# edge.  Widths come from the caller (the cell reads its sizing table).
# Sourced after draw.tcl.

# Inverter: pfet and nfet folded as wide as needed, gates aligned from gx.
# Output on S/D column 1 (li1 through the band); further drains in met1
# along their row.  Input contact at column 0, left of the output.
proc block_inv {gx wn wp} {
    set mp [place_pfet $gx $row::pdiff_y0 $wp]
    set mn [place_nfet $gx $row::ndiff_y0 $wn]
    set np [dict get $mp nf]; set nn [dict get $mn nf]
    for {set k 0} {$k < $nn} {incr k} { gate_poly_to $mn $k $row::pdiff_y0 }
    set last [expr {max($np, $nn) - 1}]
    gate_bar $gx [expr {$gx + $last * ($row::L + 0.29) + $row::L}]
    set xin [fet_sd $mp 0]
    poly_contact $xin $row::gate_ct_y
    li1_column [fet_sd $mp 1] [dict get $mn y] [dict get $mp y1]
    foreach {dev nf rail ys} [list $mp $np VPWR 1.70 $mn $nn VGND 0.58] {
        for {set k 0} {$k <= $nf} {incr k 2} { sd_to_rail $dev $k $rail }
        if {$nf >= 3} {
            for {set k 1} {$k <= $nf} {incr k 2} { mcon_at [fet_sd $dev $k] $ys }
            set kl [expr {$nf % 2 ? $nf : $nf - 1}]
            strap_met1 [fet_sd $dev 1] [fet_sd $dev $kl] $ys
        }
    }
    set xl [expr {[fet_sd $mp [expr {max($np, $nn)}]] + 0.145}]
    dict create in_A [list $xin $row::gate_ct_y] out [fet_sd $mp 1] \
        x0 [expr {[fet_sd $mp 0] - 0.145}] x1 $xl mp $mp mn $mn
}

# NAND2 (Y = !(A.B)), A at the output end of the stack.  Both strips carry
# four fingers in two chains that share a column; the OUTER input's two
# gates (A by default, or B) join in poly above the pfet row, so the gate
# band's met1 stays free for the cell; the inner input's two gates share a
# poly bar in the band.
#   outer A:  gates A B B A, nfet Y x G x Y, pfet Y V Y V Y; Y leaves by
#             both end columns (li1 through the band), the middle pfet
#             drain joins in met1 along the pfet row; B's contact between
#             its gates.
#   outer B:  gates B A A B, nfet G x Y x G, pfet Y V Y V Y; Y leaves by
#             the middle column, the end pfet drains join in met1; A's
#             contact on its first gate, 0.17 clear of the Y column.
# The chains' inner nodes x join in met1 along the nfet row.
proc block_nand2 {gx wna wnb wpa wpb {outer A}} {
    if {$outer eq "A"} {
        set wn [list [expr {$wna/2}] [expr {$wnb/2}] [expr {$wnb/2}] [expr {$wna/2}]]
        set wp [list [expr {$wpa/2}] [expr {$wpb/2}] [expr {$wpb/2}] [expr {$wpa/2}]]
    } else {
        set wn [list [expr {$wnb/2}] [expr {$wna/2}] [expr {$wna/2}] [expr {$wnb/2}]]
        set wp [list [expr {$wpb/2}] [expr {$wpa/2}] [expr {$wpa/2}] [expr {$wpb/2}]]
    }
    set mn [place_strip n $gx $row::ndiff_y0 $wn]
    set mp [place_strip p $gx $row::pdiff_y0 $wp]
    foreach k {0 1 2 3} { gate_poly_to $mn $k $row::pdiff_y0 }
    set yc $row::gate_ct_y
    set yp 1.70; set yn 0.58
    foreach k {1 3} { sd_to_rail $mp $k VPWR }
    foreach k {1 3} { mcon_at [fet_sd $mn $k] $yn }
    strap_met1 [fet_sd $mn 1] [fet_sd $mn 3] $yn
    foreach k {0 2 4} { mcon_at [fet_sd $mp $k] $yp }
    strap_met1 [fet_sd $mp 0] [fet_sd $mp 4] $yp
    top_poly_bar $mp {0 3}
    gate_bar [fet_gate $mn 1] [expr {[fet_gate $mn 2] + $row::L}]
    if {$outer eq "A"} {
        sd_to_rail $mn 2 VGND
        foreach k {0 4} { li1_column [fet_sd $mn $k] [dict get $mn y] [dict get $mp y1] }
        set xo [contact_on_gate [fet_gate $mn 0] right]     ;# clear of the Y column
        set xi [fet_sd $mn 2]
        poly_contact $xo $yc v
        poly_contact $xi $yc
        set out [list [fet_sd $mn 0] [fet_sd $mn 4]]
    } else {
        foreach k {0 4} { sd_to_rail $mn $k VGND }
        li1_column [fet_sd $mn 2] [dict get $mn y] [dict get $mp y1]
        set xo [expr {[fet_gate $mn 0] + $row::L / 2}]
        set xi [contact_on_gate [fet_gate $mn 1] left]      ;# clear of the Y column
        poly_contact $xo $yc v
        poly_contact $xi $yc v
        set out [list [fet_sd $mn 2]]
    }
    set pins [expr {$outer eq "A" ? [list in_A [list $xo $yc] in_B [list $xi $yc]] : [list in_A [list $xi $yc] in_B [list $xo $yc]]}]
    dict create {*}$pins out $out \
        x0 [expr {[fet_sd $mn 0] - 0.145}] x1 [expr {[fet_sd $mn 4] + 0.145}] mn $mn mp $mp
}

# XOR2 core, static CMOS: R = NOR(A, B), X = !(A.B + R).  W is a dict of
# widths: MNRA MNRB MPRA MPRB (NOR2), MNA MNB MNR MPA MPB MPR (AOI21).
# Left to right:
#   NOR2   pfet A x4, B x n    columns x1 R x1 R x1 V x1 V ...
#          nfet A under gate 0 (G R), B under gates 4.. (G R [G])
#   AOI21  pfet B x4 A x4      columns X xp X xp X xp X xp X
#          | R x4              columns xp V xp V xp   (a diffusion break)
#          nfet B B A A under pfet gates 2-5 (xn G xn X xn), R under the
#          last R gate (X G)
# Inside: B runs from the NOR's B contact to the AOI's in li1 along the
# gate band; R leaves the NOR in met1 along its nfet row and reaches the
# AOI's R gates over a met2 jumper; X joins its pfet columns in li1 above
# the pfet row (y_top) and reaches the R-gated nfet over a met2 jumper.
# A has a contact in each half (in_A0, in_A1): the cell joins them.
# RISER 1: B also rises in li1 between the halves, on a pin track, to
# in_B_top (a point above the pfet rows where a met2 jumper can land) and
# in_B_pin (a pin-track point clear of the cell's met1).
proc block_xor2 {gx W {riser 0}} {
    set L $row::L
    set yc $row::gate_ct_y
    set yn 0.58; set yp 1.70; set yt 2.20
    # --- NOR2 ---
    set nbp [row::fingers p [dict get $W MPRB]]
    set fa [expr {[dict get $W MPRA] / 4}]
    set fb [expr {[dict get $W MPRB] / $nbp}]
    set np [place_strip p $gx $row::pdiff_y0 [concat [lrepeat 4 $fa] [lrepeat $nbp $fb]]]
    set c [dict get $np sd]
    set nlast [expr {4 + $nbp}]
    set na [place_nfet [fet_gate $np 0] $row::ndiff_y0 [dict get $W MNRA] 1]
    set nb [place_nfet [fet_gate $np 4] $row::ndiff_y0 [dict get $W MNRB]]
    set nbn [dict get $nb nf]
    gate_poly_to $na 0 $row::pdiff_y0
    for {set k 0} {$k < $nbn} {incr k} { gate_poly_to $nb $k $row::pdiff_y0 }
    sd_to_rail $na 0 VGND
    for {set k 0} {$k <= $nbn} {incr k 2} { sd_to_rail $nb $k VGND }
    for {set k 5} {$k <= $nlast} {incr k 2} { sd_to_rail $np $k VPWR }
    for {set k 0} {$k <= $nlast} {incr k 2} { mcon_at [lindex $c $k] $yp }
    strap_met1 [lindex $c 0] [lindex $c [expr {$nlast - ($nlast % 2)}]] $yp
    set ys [li_under_p]
    li1_column [lindex $c 1] [dict get $na y] [dict get $np y1]
    wire_li1 [expr {[lindex $c 1] - 0.085}] [expr {$ys - 0.085}] [expr {[lindex $c 3] + 0.085}] [expr {$ys + 0.085}]
    li1_column [lindex $c 3] $ys [dict get $np y1]
    foreach x [list [fet_sd $na 1] [fet_sd $nb 1]] { mcon_at $x $yn }
    strap_met1 [fet_sd $na 1] [fet_sd $nb 1] $yn
    gate_bar [fet_gate $np 0] [expr {[fet_gate $np 3] + $L}]
    gate_bar [fet_gate $np 4] [expr {[fet_gate $np [expr {$nlast - 1}]] + $L}]
    set xa0 [expr {max([lindex $c 0], $row::ct_edge_x)}]
    set xb0 [lindex $c [expr {$nlast - 1}]]
    poly_contact $xa0 $yc
    poly_contact $xb0 $yc
    # --- AOI21 ---
    # with RISER, B also climbs in li1 between the halves to a met2 landing
    # above the pfet rows (in_B_top): the gap widens to keep 0.17 each side
    # and the riser sits on a pin track so that B can be a pin there
    if {$riser} {
        set xg [expr {$row::pin_x0 + ceil(([lindex $c $nlast] + 0.345 - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]
        set xg [format %.3f $xg]   ;# on the grid exactly: devices placed from it
        set d0 [format %.3f [expr {$xg + 0.345}]]
    } else {
        set d0 [expr {[lindex $c $nlast] + 0.145 + 0.27 + 0.145}]
    }
    set fp [expr {[dict get $W MPB] / 4}]
    set ap [place_strip p [expr {$d0 + 0.145}] $row::pdiff_y0 [lrepeat 8 $fp]]
    set d [dict get $ap sd]
    set e0 [expr {[lindex $d 8] + 0.145 + 0.27 + 0.145}]
    set rp [place_strip p [expr {$e0 + 0.145}] $row::pdiff_y0 [lrepeat 4 [expr {[dict get $W MPR] / 4}]]]
    set e [dict get $rp sd]
    set fn [expr {[dict get $W MNB] / 2}]
    set an [place_strip n [fet_gate $ap 2] $row::ndiff_y0 [lrepeat 4 $fn]]
    set rn [place_nfet [fet_gate $rp 3] $row::ndiff_y0 [dict get $W MNR] 1]
    foreach k {0 1 2 3} { gate_poly_to $an $k $row::pdiff_y0 }
    gate_poly_to $rn 0 $row::pdiff_y0
    sd_to_rail $an 1 VGND
    sd_to_rail $rn 1 VGND
    foreach k {1 3} { sd_to_rail $rp $k VPWR }
    foreach x [list {*}[lmap k {1 3 5 7} {lindex $d $k}] {*}[lmap k {0 2 4} {lindex $e $k}]] { mcon_at $x $yp }
    strap_met1 [lindex $d 1] [lindex $e 4] $yp
    foreach k {0 2 4} { mcon_at [fet_sd $an $k] $yn }
    strap_met1 [fet_sd $an 0] [fet_sd $an 4] $yn
    foreach k {0 2 4 6 8} { li1_column [lindex $d $k] $yp [expr {$yt + 0.085}] }
    wire_li1 [expr {[lindex $d 0] - 0.085}] [expr {$yt - 0.085}] [expr {[lindex $d 8] + 0.085}] [expr {$yt + 0.085}]
    set xx [fet_sd $an 3]
    li1_column $xx [dict get $an y] $yc
    wire_li1 [expr {[lindex $d 4] - 0.085}] [expr {$yc - 0.085}] [expr {$xx + 0.085}] [expr {$yc + 0.085}]
    li1_column [lindex $d 4] $yc $yp
    jumper [lindex $d 8] $yt [fet_sd $rn 0] $yn
    gate_bar [fet_gate $ap 0] [expr {[fet_gate $ap 3] + $L}]
    gate_bar [fet_gate $ap 4] [expr {[fet_gate $ap 7] + $L}]
    gate_bar [fet_gate $rp 0] [expr {[fet_gate $rp 3] + $L}]
    set xb1 [lindex $d 0]
    set xa1 [lindex $d 8]
    set xr1 [lindex $e 0]
    poly_contact $xb1 $yc
    poly_contact $xa1 $yc
    poly_contact $xr1 $yc
    wire_li1 $xb0 [expr {$yc - 0.085}] $xb1 [expr {$yc + 0.085}]
    jumper [fet_sd $nb 1] $yn $xr1 $yc
    set extra {}
    if {$riser} {
        # up to the pin track above the X bar's top (y 2.21) with room for an mcon
        set ypin [expr {$row::pin_y0 + 6 * $row::pin_ypitch}]
        li1_column $xg $yc [expr {$ypin + 0.09}]
        lappend extra in_B_top [list $xg $yt] in_B_pin [list $xg $ypin]
    }
    dict create {*}$extra in_A0 [list $xa0 $yc] in_A1 [list $xa1 $yc] in_B [list [expr {($xb0 + $xb1) / 2}] $yc] \
        out_X [list [lindex $d 0] [lindex $d 8] $yt] x_top [lindex $d 8] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $e 4] + 0.145}]
}

# The widths block_xor2 wants, from CELL's sizing table.
proc xor2_widths {cell} {
    set W [dict create]
    foreach d {MNRA MNRB MPRA MPRB MNA MNB MNR MPA MPB MPR} { dict set W $d [size $cell $d] }
    return $W
}

# NOR2 (Y = !(A + B)), A at the output end of the pull-up stack.  One pfet
# strip: the A fingers (an even number) between Y and x, then the B
# fingers between x and VPWR:
#   columns  x Y x Y ... x | V x V x ...
# The nfets hang under the first Y column (A) and under the first B gates
# (B); they differ in width, so each sits on its own diffusion.
# Y: the first pfet Y column crosses the band in li1 to the A nfet; the
# pfet Y columns join in li1 just under the pfet row; the B nfet's drain
# joins in met1 along the nfet row.  x: met1 along the pfet row.
# Contacts: A at the strip's left end, B on its bar two columns into it.
proc block_nor2 {gx wna wnb wpa wpb} {
    set nfa [row::fingers p $wpa]; set nfb [row::fingers p $wpb]
    if {$nfa % 2} { error "block_nor2: MPA folds into $nfa fingers; the strip wants an even number on the output side" }
    set fa [expr {$wpa / $nfa}]; set fb [expr {$wpb / $nfb}]
    if {abs($fa - $fb) > 1e-6} { error "block_nor2: A and B pfet fingers differ ($fa, $fb): they share a column (poly.4)" }
    set mp [place_strip p $gx $row::pdiff_y0 [lrepeat [expr {$nfa + $nfb}] $fa]]
    set c [dict get $mp sd]
    set last [expr {$nfa + $nfb}]
    # nfets: A under the gate left of the first Y column (column 1), B under
    # the first B gates
    set na [place_nfet [fet_gate $mp 0] $row::ndiff_y0 $wna]
    set nb [place_nfet [fet_gate $mp $nfa] $row::ndiff_y0 $wnb]
    foreach dev [list $na $nb] {
        for {set k 0} {$k < [dict get $dev nf]} {incr k} { gate_poly_to $dev $k $row::pdiff_y0 }
        for {set k 0} {$k <= [dict get $dev nf]} {incr k 2} { sd_to_rail $dev $k VGND }
    }
    for {set k [expr {$nfa + 1}]} {$k <= $last} {incr k 2} { sd_to_rail $mp $k VPWR }
    # Y
    set yb [li_under_p]
    li1_column [lindex $c 1] [dict get $na y] [dict get $mp y1]
    wire_li1 [expr {[lindex $c 1] - 0.085}] [expr {$yb - 0.085}] [expr {[lindex $c [expr {$nfa - 1}]] + 0.085}] [expr {$yb + 0.085}]
    for {set k 3} {$k < $nfa} {incr k 2} { li1_column [lindex $c $k] $yb [dict get $mp y1] }
    set yn 0.58
    set ys [list [fet_sd $na 1]]
    for {set k 1} {$k <= [dict get $nb nf]} {incr k 2} { lappend ys [fet_sd $nb $k] }
    foreach x $ys { mcon_at $x $yn }
    strap_met1 [lindex $ys 0] [lindex $ys end] $yn
    # x
    set yx 1.70
    set xs {}
    for {set k 0} {$k <= $nfa} {incr k 2} { lappend xs [lindex $c $k] }
    for {set k [expr {$nfa + 2}]} {$k <= $last} {incr k 2} { lappend xs [lindex $c $k] }
    foreach x $xs { mcon_at $x $yx }
    strap_met1 [lindex $xs 0] [lindex $xs end] $yx
    # inputs
    set yc $row::gate_ct_y
    gate_bar [fet_gate $mp 0] [expr {[fet_gate $mp [expr {$nfa - 1}]] + $row::L}]
    gate_bar [fet_gate $mp $nfa] [expr {[fet_gate $mp [expr {$last - 1}]] + $row::L}]
    set xa [expr {max([lindex $c 0], $row::ct_edge_x)}]
    set xb [lindex $c [expr {$nfa + 2}]]
    poly_contact $xa $yc
    poly_contact $xb $yc
    dict create in_A [list $xa $yc] in_B [list $xb $yc] out_strap [list [lindex $c 1] [lindex $c [expr {$nfa - 1}]] $yb] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c $last] + 0.145}] mp $mp na $na nb $nb
}

# Transmission-gate mux with its select inverter (M = S ? D1 : D0; Sb =
# !S), the TG pair of the mux2i without the output inverter.  W: dict
# MN0 (nfet on Sb, passes D0), MP0 (pfet on S, passes D0), MN1 (nfet on S,
# passes D1: one or two fingers), MP1 (pfet on Sb, passes D1), MNS, MPS
# (select inverter).  Left to right:
#   TG nfets   D0 [Sb] M [S] D1 ([S] M)        columns c0 c1 c2 (c3)
#   TG pfets             D1 [Sb] M [S] D0      columns c2 c3 c4, two gate
#              pitches right of the nfets, so that Sb reaches its pfet with
#              a poly jog high in the gate band and S with one low in the
#              band, parallel, never crossing
#   select inverter     pfet V [S] Sb [S] V, nfet G [S] Sb
# Inside: D0 goes from nfet column 0 round the top of the block in li1 to
# pfet column 4; D1 is column 2 top to bottom; M is column 3 top to
# bottom, its nfet columns joined in met1 along the nfet row; Sb runs in
# met1 along the gate band from the inverter's output to a contact on the
# TG's nfet gate 0; S's low jog runs on under the select inverter to a
# contact right of it.  Reach it by: D0 in li1 into column 0 from the left
# along the band, or on nfet column 0; D1 on pfet column 2 (met1, p row);
# M on its met1 (extend it left along the nfet row); S at the contact on
# the right (li1 along the band); Sb on its met1 strap.
proc block_tgmux {gx W {s_pin_y ""}} {
    set P [expr {$row::L + 0.29}]; set L $row::L
    set yc $row::gate_ct_y
    set n1 [row::fingers n [dict get $W MN1]]
    set fn0 [dict get $W MN0]; set fn1 [expr {[dict get $W MN1] / $n1}]
    if {abs($fn0 - $fn1) > 1e-6} { error "block_tgmux: MN0 ($fn0) and MN1's fingers ($fn1) share a column: make them equal" }
    set tn [place_strip n $gx $row::ndiff_y0 [lrepeat [expr {1 + $n1}] $fn0]]
    set tp [place_strip p [expr {$gx + 2 * $P}] $row::pdiff_y0 [list [dict get $W MP1] [dict get $W MP0]]]
    set c [lrange [dict get $tn sd] 0 2]
    lappend c [expr {[lindex $c 2] + $P}] [fet_sd $tp 2]
    set g0 [fet_gate $tn 0]; set g1 [fet_gate $tn 1]; set g2 [fet_gate $tp 0]; set g3 [fet_gate $tp 1]
    set nt [dict get $tn y1]
    # Sb: nfet gate 0 up to a high jog, across to the pfet over gate 2
    set ya0 1.225; set ya1 1.375
    wire_poly $g0 $nt [expr {$g0 + $L}] $ya1
    wire_poly $g0 $ya0 [expr {$g2 + $L}] $ya1
    wire_poly $g2 $ya0 [expr {$g2 + $L}] $row::pdiff_y0
    # S: the nfet S gate(s) into a low jog, up to the pfet over gate 3
    set yb0 [expr {$nt + 0.075}]; set yb1 [expr {$yb0 + 0.15}]
    wire_poly $g3 $yb0 [expr {$g3 + $L}] $row::pdiff_y0
    # D1, M
    li1_column [lindex $c 2] [dict get $tn y] [dict get $tp y1]
    set yn 0.58
    li1_column [lindex $c 3] $yn [dict get $tp y1]
    mcon_at [lindex $c 1] $yn
    mcon_at [lindex $c 3] $yn
    strap_met1 [lindex $c 1] [lindex $c 3] $yn
    # D0: round the top
    set ya 2.28
    li1_column [lindex $c 0] [dict get $tn y] [expr {$ya + 0.085}]
    wire_li1 [expr {[lindex $c 0] - 0.085}] [expr {$ya - 0.085}] [expr {[lindex $c 4] + 0.085}] [expr {$ya + 0.085}]
    li1_column [lindex $c 4] [dict get $tp y] [expr {$ya + 0.085}]
    # select inverter
    set e0 [expr {[lindex $c 4] + 0.145 + 0.27 + 0.145}]
    set f0 [expr {$e0 + 0.145}]
    set sp [place_pfet $f0 $row::pdiff_y0 [dict get $W MPS]]
    set sn [place_nfet $f0 $row::ndiff_y0 [dict get $W MNS]]
    set f1 [fet_gate $sp [expr {[dict get $sp nf] - 1}]]
    for {set k 0} {$k < [dict get $sp nf]} {incr k} {
        set g [fet_gate $sp $k]
        wire_poly $g $yb0 [expr {$g + $L}] $row::pdiff_y0
    }
    li1_column [fet_sd $sp 1] [dict get $sn y] [dict get $sp y1]
    for {set k 0} {$k <= [dict get $sn nf]} {incr k 2} { sd_to_rail $sn $k VGND }
    for {set k 0} {$k <= [dict get $sp nf]} {incr k 2} { sd_to_rail $sp $k VPWR }
    # S: the low jog from the TG's S gate under the inverter to a contact
    # past its last column
    set xs [expr {[fet_sd $sp [dict get $sp nf]] + 0.3}]
    set ys [expr {$nt + $draw::licon_diff + $draw::ct / 2.0}]   ;# licon.14 above the nfet
    set extra {}
    if {$s_pin_y ne ""} {
        # S_PIN_Y: the contact moves right onto a pin track and S rises in
        # li1 to a pin at that height (for cells whose met1 fills the band);
        # one li1 column width plus li.3 from the inverter's last column
        set xs [expr {$row::pin_x0 + ceil(([fet_sd $sp [dict get $sp nf]] + $draw::ct + $draw::li_space - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]
        set xs [format %.3f $xs]
        li1_column $xs $ys [expr {$s_pin_y + 0.09}]
        lappend extra pin_S [list $xs $s_pin_y]
    }
    wire_poly $g1 $yb0 [expr {$xs + 0.165}] $yb1
    poly_contact $xs $ys
    # Sb: the inverter's output to a contact on the TG's nfet gate 0
    set xsb [contact_on_gate $g0 right]
    poly_contact $xsb $yc v
    mcon_at $xsb $yc
    mcon_at [fet_sd $sp 1] $yc
    strap_met1 $xsb [fet_sd $sp 1] $yc
    dict create {*}$extra c $c in_S [list $xs $ys] sb_strap [list $xsb [fet_sd $sp 1] $yc] \
        out_Sb [fet_sd $sp 1] m_strap [list [lindex $c 1] [lindex $c 3] $yn] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {$xs + 0.165}] top_y $ya
}

# The widths block_tgmux wants, from CELL's sizing table: DEVS maps the
# block's names (MN0 MP0 MN1 MP1 MNS MPS) to the table's.
proc tgmux_widths {cell devs} {
    set W [dict create]
    dict for {k d} $devs { dict set W $k [size $cell $d] }
    return $W
}

# --- pass-transistor blocks (the Ours1 adder, lab 9) -------------------------
# Each draws single-finger-pitch strips whose gates carry one input per
# slot, n and p fingers of the same input stacked in one poly column, and
# the input's slots joined by a gate_bar in the band.  A net that both
# rows share at one S/D column crosses the band there in li1 ("through"
# column).  The cell joins the blocks; every block returns its columns.

# Height of the li1 joins above the pfet row (as block_tgmux's D0) and of
# a met1/met2 landing on them: its via1 pad keeps m1.2 from a pfet-row
# strap (1.70) and from the VPWR rail.
proc pt_top_y {} { return 2.2 }
proc pt_land_y {} { return 2.14 }

# A poly stub from the top of an n finger (gate K of DEV) up into the
# gate band's bar, for an n gate with no p finger above it.
proc pt_n_gate_up {dev k} {
    set gx [fet_gate $dev $k]
    wire_poly $gx [dict get $dev y1] [expr {$gx + $row::L}] [expr {$row::gate_ct_y - 0.05}]
}

# li1 joining columns XS above the pfet row at pt_top_y, each from its
# pfet contact up.
proc pt_top_join {dev xs} {
    set yt [pt_top_y]
    foreach x $xs { li1_column $x [expr {[dict get $dev y1] - 0.1}] [expr {$yt + 0.085}] }
    wire_li1 [expr {[tcl::mathfunc::min {*}$xs] - 0.085}] [expr {$yt - 0.085}] \
             [expr {[tcl::mathfunc::max {*}$xs] + 0.085}] [expr {$yt + 0.085}]
}

# The modified-inverter XOR of Ours1: X = A xor B.  W: MNX1 MNX2 (the
# footed pull-down, two fingers each), MPX1 (the inverter's pfet, powered
# from B: two fingers), MPX2 (the pass pfet, one finger).  Slots A A B B:
#   nfet  nx [A] X [A] nx [B] G [B] nx        columns c0..c4
#   pfet  B  [A] X [A] B   .   X [B] A         (slot 2 has no pfet)
# X crosses the band at c1 and joins the pass pfet's X (c3) in met1
# along the pfet row; nx joins in met1 along the nfet row; B's columns
# (c0, c2) join above the pfet row and B's contact (slot 2) reaches c2 in
# li1; A's contact sits on slot 0, the A column (c4) rises into the band.
proc block_ptxor {gx W} {
    set L $row::L; set yc $row::gate_ct_y
    set yn 0.58; set yp 1.70
    set fn [expr {[dict get $W MNX1] / 2.0}]
    if {abs([dict get $W MNX2] / 2.0 - $fn) > 1e-6 || [row::fingers n $fn] != 1} {
        error "block_ptxor: MNX1 and MNX2 must fold into two equal fingers each ([dict get $W MNX1], [dict get $W MNX2])"
    }
    if {[row::fingers p [dict get $W MPX1]] != 2 || [row::fingers p [dict get $W MPX2]] != 1} {
        error "block_ptxor: MPX1 must fold into two fingers and MPX2 into one ([dict get $W MPX1], [dict get $W MPX2])"
    }
    set mn [place_strip n $gx $row::ndiff_y0 [lrepeat 4 $fn]]
    set fp [expr {[dict get $W MPX1] / 2.0}]
    set pa [place_strip p $gx $row::pdiff_y0 [list $fp $fp]]
    set pb [place_pfet [fet_gate $mn 3] $row::pdiff_y0 [dict get $W MPX2] 1]
    set c [dict get $mn sd]
    foreach k {0 1 3} { gate_poly_to $mn $k $row::pdiff_y0 }
    pt_n_gate_up $mn 2
    gate_bar [fet_gate $mn 0] [expr {[fet_gate $mn 1] + $L}]
    gate_bar [fet_gate $mn 2] [expr {[fet_gate $mn 3] + $L}]
    # X: through the band at c1; the pass pfet's X (c3) in met1
    li1_column [lindex $c 1] [dict get $mn y] [dict get $pa y1]
    foreach k {1 3} { mcon_at [lindex $c $k] $yp }
    strap_met1 [lindex $c 1] [lindex $c 3] $yp
    # nx in met1 along the nfet row; G to the rail
    foreach k {0 2 4} { mcon_at [lindex $c $k] $yn }
    strap_met1 [lindex $c 0] [lindex $c 4] $yn
    sd_to_rail $mn 3 VGND
    # B: the inverter pfet's sources (c0, c2) above the row; the contact on
    # slot 2 reaches c2 in li1
    pt_top_join $pa [list [lindex $c 0] [lindex $c 2]]
    set xb [contact_on_gate [fet_gate $mn 2] left]
    poly_contact $xb $yc v
    wire_li1 [expr {[lindex $c 2] - 0.085}] [expr {$yc - 0.085}] [expr {$xb + 0.085}] [expr {$row::pdiff_y0 + 0.1}]
    # A: contact on slot 0 (clear of the X column); the pass pfet's A
    # column down into the band
    set xa [contact_on_gate [fet_gate $mn 0] left]
    poly_contact $xa $yc v
    li1_column [lindex $c 4] [expr {$yc - 0.085}] [dict get $pb y1]
    dict create c $c in_A [list $xa $yc] in_B [list $xb $yc] a_col [lindex $c 4] \
        x_strap [list [lindex $c 1] [lindex $c 3] $yp] b_top [list [lindex $c 0] [lindex $c 2] [pt_top_y]] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c 4] + 0.145}] mn $mn pa $pa pb $pb
}

# The XNOR of Ours1, the dual: XN = A xnor B.  W: MPN2 (B) and MPN1 (A),
# the series pull-up, an even number of equal fingers each; MNN2 (the
# pass nfet, gate B, from A) and MNN1 (the inverter's nfet, gate A,
# grounded on B), one finger each.  One pfet strip, B fingers first:
#   pfet  pn [B] V [B] pn ... pn [A] XN [A] pn ...    columns c0..cN
#   nfet  under the last B and the first A slot:  A [B] XN [A] B
# pn joins in met1 along the pfet row, V goes to the rail, the XN pfet
# columns join above the row; the nfets' XN (the pn column's x) reaches
# the first XN pfet column in li1 along the band.  The nfets' A column
# rises into the band (the cell's A strap lands there); their B column
# is the cell's to reach (a landing on the nfet row).  Contacts: B on the
# B bar at column 1, A on the A bar one column into the A fingers.
proc block_ptxnor {gx W} {
    set L $row::L; set yc $row::gate_ct_y
    set yp 1.70
    set nb [row::fingers p [dict get $W MPN2]]; set na [row::fingers p [dict get $W MPN1]]
    if {$nb % 2 || $na % 2} { error "block_ptxnor: MPN2 and MPN1 must fold into even finger counts ($nb, $na)" }
    set fb [expr {[dict get $W MPN2] / $nb}]; set fa [expr {[dict get $W MPN1] / $na}]
    if {abs($fa - $fb) > 1e-6} { error "block_ptxnor: MPN1 and MPN2 fingers differ ($fa, $fb): they share a column (poly.4)" }
    if {abs([dict get $W MNN1] - [dict get $W MNN2]) > 1e-6 || [row::fingers n [dict get $W MNN1]] != 1} {
        error "block_ptxnor: MNN1 and MNN2 must be single equal fingers ([dict get $W MNN1], [dict get $W MNN2])"
    }
    set last [expr {$nb + $na}]
    set mp [place_strip p $gx $row::pdiff_y0 [lrepeat $last $fa]]
    set c [dict get $mp sd]
    set mn [place_strip n [fet_gate $mp [expr {$nb - 1}]] $row::ndiff_y0 [list [dict get $W MNN2] [dict get $W MNN1]]]
    foreach k {0 1} { gate_poly_to $mn $k $row::pdiff_y0 }
    gate_bar [fet_gate $mp 0] [expr {[fet_gate $mp [expr {$nb - 1}]] + $L}]
    gate_bar [fet_gate $mp $nb] [expr {[fet_gate $mp [expr {$last - 1}]] + $L}]
    # pn and V
    set pns {}
    for {set k 0} {$k <= $last} {incr k 2} { mcon_at [lindex $c $k] $yp; lappend pns [lindex $c $k] }
    strap_met1 [lindex $pns 0] [lindex $pns end] $yp
    for {set k 1} {$k < $nb} {incr k 2} { sd_to_rail $mp $k VPWR }
    # XN: the pfet columns above the row, the nfets' column along the band
    set xns {}
    for {set k [expr {$nb + 1}]} {$k < $last} {incr k 2} { lappend xns [lindex $c $k] }
    pt_top_join $mp $xns
    set xn_n [fet_sd $mn 1]; set xn_p [lindex $c [expr {$nb + 1}]]
    li1_column $xn_n [dict get $mn y] [expr {$yc + 0.085}]
    wire_li1 [expr {$xn_n - 0.085}] [expr {$yc - 0.085}] [expr {$xn_p + 0.085}] [expr {$yc + 0.085}]
    li1_column $xn_p $yc $row::pdiff_y0
    # A: the pass nfet's source up into the band
    set xa_n [fet_sd $mn 0]
    li1_column $xa_n [dict get $mn y] [expr {$yc + 0.085}]
    # contacts
    set xb [lindex $c 1]
    poly_contact $xb $yc
    set xa [lindex $c [expr {$nb + 2}]]
    poly_contact $xa $yc
    dict create c $c in_A [list $xa $yc] in_B [list $xb $yc] a_col $xa_n b_col [fet_sd $mn 2] \
        xn_bridge [list $xn_n $xn_p $yc] xn_top [list [tcl::mathfunc::max {*}$xns] [pt_top_y]] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c $last] + 0.145}] mp $mp mn $mn
}

# Ours1's powerless AND and groundless OR on one A bar, n-only and
# p-only slots taking turns (W: MNO MPO MNA MPA, one finger each):
#   slot 0 nfet  V [A] AOB      (MNO: OR's pull-up from VPWR)
#   slot 1 pfet  AOB [A] B      (MPO: OR passes B)
#   slot 2 nfet  B [A] AB       (MNA: AND passes B)
#   slot 3 pfet  AB [A] G       (MPA: AND's pull-down to VGND)
# AOB, B and AB cross the band at c1, c2, c3; V (c0) rises past the
# empty pfet slot to the rail, G (c4) falls past the empty nfet slot.
# Every column crosses the band, so A's contact sits right of c4.
proc block_ptandor {gx W} {
    set L $row::L; set yc $row::gate_ct_y
    set P [expr {$L + 0.29}]
    foreach d {MNO MPO MNA MPA} {
        if {[row::fingers [string index $d 1] [dict get $W $d]] != 1} { error "block_ptandor: $d ([dict get $W $d]) must be one finger" }
    }
    set no [place_nfet $gx $row::ndiff_y0 [dict get $W MNO] 1]
    set po [place_pfet [expr {$gx + $P}] $row::pdiff_y0 [dict get $W MPO] 1]
    set na [place_nfet [expr {$gx + 2 * $P}] $row::ndiff_y0 [dict get $W MNA] 1]
    set pa [place_pfet [expr {$gx + 3 * $P}] $row::pdiff_y0 [dict get $W MPA] 1]
    set c [list [fet_sd $no 0] [fet_sd $no 1] [fet_sd $na 0] [fet_sd $na 1] [fet_sd $pa 1]]
    pt_n_gate_up $no 0
    pt_n_gate_up $na 0
    gate_bar $gx [expr {$gx + 3 * $P + $L}]
    sd_to_rail $no 0 VPWR
    sd_to_rail $pa 1 VGND
    foreach k {1 2 3} { li1_column [lindex $c $k] [dict get $no y] [dict get $po y1] }
    # A's contact right of the G column, li.3 clear of it
    set xa [expr {[lindex $c 4] + 0.085 + $draw::li_space + 0.085}]
    wire_poly [expr {$gx + 3 * $P + $L}] [expr {$yc - 0.135}] [expr {$xa + 0.135}] [expr {$yc + 0.135}]
    poly_contact $xa $yc v
    dict create c $c in_A [list $xa $yc] aob_col [lindex $c 1] b_col [lindex $c 2] ab_col [lindex $c 3] \
        nmo $no pmo $po nma $na pma $pa \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {$xa + 0.135}]
}

# A two-device pass mux (Ours1): M = S ? D1 : D0, an nfet on S passing D1
# and a pfet on S passing D0 (no complement of S).  The pfet (WP) folds
# into an even number of fingers, D0 [S] M [S] D0 ...; the nfet (WN, one
# finger) sits under pfet slot NSLOT, its M column under a pfet M column
# (the M crossing of the band).  D0 columns join in met1 along the pfet
# row; M's pfet columns join above the row.  The S bar spans the block;
# its contact is the cell's (two muxes share one bar).
proc block_ptmux {gx wn wp nslot} {
    set L $row::L; set yp 1.70
    set nf [row::fingers p $wp]
    if {$nf % 2} { error "block_ptmux: the pfet folds into $nf fingers; the strip wants an even number (D0 at both ends)" }
    if {[row::fingers n $wn] != 1} { error "block_ptmux: the nfet ($wn) must be one finger" }
    set mp [place_strip p $gx $row::pdiff_y0 [lrepeat $nf [expr {$wp / $nf}]]]
    set c [dict get $mp sd]
    set mn [place_nfet [fet_gate $mp $nslot] $row::ndiff_y0 $wn 1]
    gate_poly_to $mn 0 $row::pdiff_y0
    gate_bar [fet_gate $mp 0] [expr {[fet_gate $mp [expr {$nf - 1}]] + $L}]
    set km [expr {$nslot % 2 ? $nslot : $nslot + 1}]
    set kd [expr {$nslot % 2 ? $nslot + 1 : $nslot}]
    li1_column [lindex $c $km] [dict get $mn y] [dict get $mp y1]
    set ms {}
    for {set k 1} {$k < $nf} {incr k 2} { lappend ms [lindex $c $k] }
    if {[llength $ms] > 1} { pt_top_join $mp $ms }
    set ds {}
    for {set k 0} {$k <= $nf} {incr k 2} { mcon_at [lindex $c $k] $yp; lappend ds [lindex $c $k] }
    strap_met1 [lindex $ds 0] [lindex $ds end] $yp
    dict create c $c m_col [lindex $c $km] d1_col [lindex $c $kd] d0_strap [list [lindex $ds 0] [lindex $ds end] $yp] \
        m_top $ms bar [list [fet_gate $mp 0] [expr {[fet_gate $mp [expr {$nf - 1}]] + $L}]] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c end] + 0.145}] mp $mp mn $mn
}

# Transmission-gate pair without a select inverter (M = S ? D1 : D0; S
# and Sb both come from outside): block_tgmux's TG pair, for a cell whose
# select and its complement already exist.  W: dict MN0 (nfet on Sb,
# passes D0), MP0 (pfet on S, passes D0), MN1 (nfet on S, passes D1), MP1
# (pfet on Sb, passes D1).  Columns as block_tgmux's (c0 D0, c1 M, c2 D1,
# c3 M, c4 D0; D0 round the top in li1, M's nfet columns joined in met1
# along the nfet row).  MN0 may differ from MN1: it then sits on its own
# diffusion (0.27 from MN1's, whose left column is M as well) and the S
# jog keeps to MN1's height.  Sb: a contact on MN0's gate, right of its
# centre, with an mcon for a met1 strap along the band (in_Sb).  S: the
# low jog from MN1's gate to a contact right of the pfet strip (in_S);
# with S_RISE_Y the contact moves onto a pin track and S rises in li1 to
# that height (pin_S), for a landing or a pin above the band.
proc block_tgpair {gx W {s_rise_y ""}} {
    set P [expr {$row::L + 0.29}]; set L $row::L
    set yc $row::gate_ct_y
    set wn0 [dict get $W MN0]; set wn1 [dict get $W MN1]
    if {abs($wn0 - $wn1) < 1e-6} {
        set tn [place_strip n $gx $row::ndiff_y0 [list $wn0 $wn1]]
        set c [dict get $tn sd]
        set g0 [fet_gate $tn 0]; set g1 [fet_gate $tn 1]
        set mcols [list [lindex $c 1]]
        set n0top [dict get $tn y1]; set n1top $n0top
    } else {
        # MN0 alone, then MN1 one diffusion break (diff/tap.3) further on
        set n0 [place_nfet $gx $row::ndiff_y0 $wn0 1]
        set g1 [expr {$gx + $L + 0.29 + 0.27 + 0.29}]
        set n1 [place_nfet $g1 $row::ndiff_y0 $wn1 1]
        set g0 $gx
        set c [list [fet_sd $n0 0] [fet_sd $n0 1] [fet_sd $n1 1]]
        set mcols [list [fet_sd $n0 1] [fet_sd $n1 0]]
        set n0top [dict get $n0 y1]; set n1top [dict get $n1 y1]
    }
    set tp [place_strip p [expr {$g1 + $P}] $row::pdiff_y0 [list [dict get $W MP1] [dict get $W MP0]]]
    set c [lrange $c 0 2]
    lappend c [expr {[lindex $c 2] + $P}] [fet_sd $tp 2]
    set g2 [fet_gate $tp 0]; set g3 [fet_gate $tp 1]
    # Sb: MN0's gate up to a high jog, across to the pfet over gate 2
    set ya0 1.225; set ya1 1.375
    wire_poly $g0 $n0top [expr {$g0 + $L}] $ya1
    wire_poly $g0 $ya0 [expr {$g2 + $L}] $ya1
    wire_poly $g2 $ya0 [expr {$g2 + $L}] $row::pdiff_y0
    # S: MN1's gate into a low jog, up to the pfet over gate 3, on to the contact
    set yb0 [expr {$n1top + 0.075}]; set yb1 [expr {$yb0 + 0.15}]
    wire_poly $g3 $yb0 [expr {$g3 + $L}] $row::pdiff_y0
    # D1, M
    li1_column [lindex $c 2] $row::ndiff_y0 [dict get $tp y1]
    set yn 0.58
    li1_column [lindex $c 3] $yn [dict get $tp y1]
    foreach x [concat $mcols [list [lindex $c 3]]] { mcon_at $x $yn }
    strap_met1 [expr {[lindex $mcols 0] - 0.145}] [expr {[lindex $c 3] + 0.145}] $yn
    # D0: round the top
    set ya 2.28
    li1_column [lindex $c 0] $row::ndiff_y0 [expr {$ya + 0.085}]
    wire_li1 [expr {[lindex $c 0] - 0.085}] [expr {$ya - 0.085}] [expr {[lindex $c 4] + 0.085}] [expr {$ya + 0.085}]
    li1_column [lindex $c 4] [dict get $tp y] [expr {$ya + 0.085}]
    # S contact: right of the pfet strip, li.3 clear of M's and D0's columns
    set xs [expr {[lindex $c 4] + $draw::ct + $draw::li_space}]
    set ys [expr {$n1top + $draw::licon_diff + $draw::ct / 2.0}]
    set extra {}
    if {$s_rise_y ne ""} {
        set xs [expr {$row::pin_x0 + ceil(($xs - $row::pin_x0) / $row::pin_xpitch - 1e-6) * $row::pin_xpitch}]
        set xs [format %.3f $xs]
        li1_column $xs $ys [expr {$s_rise_y + 0.09}]
        lappend extra pin_S [list $xs $s_rise_y]
    }
    wire_poly $g1 $yb0 [expr {$xs + 0.165}] $yb1
    poly_contact $xs $ys
    # Sb contact on MN0's gate, with its mcon; above a wider MN0 it moves
    # up until its li1 keeps li.3 from the generator's li1 on MN0's columns
    set xsb [contact_on_gate $g0 right]
    set ysb [expr {max($yc, $n0top + $draw::gen_li_ovh + $draw::li_space + $draw::ct / 2.0 + $draw::li_enc)}]
    poly_contact $xsb $ysb v
    mcon_at $xsb $ysb
    dict create {*}$extra c $c mcols $mcols in_S [list $xs $ys] in_Sb [list $xsb $ysb] \
        m_strap [list [lindex $mcols 0] [lindex $c 3] $yn] gates [list $g0 $g1 $g2 $g3] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {$xs + 0.165}] top_y $ya
}

# Two pull devices on one gate G with separate drains: an nfet from DN to
# VGND and a pfet from VPWR to DP (a DPL gate's fixed level: AND = 0 and
# OR = 1 while its pass gates are off).  Left to right:
#   nfet  DN [G] VGND                 one finger at GX
#   pfet       VPWR [G] DP [G] VPWR   one gate pitch further on, so that
#                                     DN's column has no pfet above it
# DN's column is free to rise in li1 past the pfet row (the cell draws
# it); DP columns (odd) join in met1 along the pfet row when there are
# several.  G: a poly bar along the band from the nfet gate over the pfet
# gates (g_bar: x0 x1 y0 y1), for the cell to join in poly or contact.
proc block_pull2 {gx wn wp} {
    set P [expr {$row::L + 0.29}]
    set mn [place_nfet $gx $row::ndiff_y0 $wn 1]
    set mp [place_pfet [expr {$gx + $P}] $row::pdiff_y0 $wp]
    set np [dict get $mp nf]
    set by0 [expr {$row::gate_ct_y - $draw::ct / 2.0 - 0.05}]
    set by1 [expr {$row::pdiff_y0 - $draw::poly_ext}]
    # the nfet gate stops at the bar's top: the pfet diffusion starts
    # beside it
    wire_poly $gx [dict get $mn y1] [expr {$gx + $row::L}] $by1
    set bx1 [expr {[fet_gate $mp [expr {$np - 1}]] + $row::L}]
    gate_bar $gx $bx1
    sd_to_rail $mn 1 VGND
    for {set k 0} {$k <= $np} {incr k 2} { sd_to_rail $mp $k VPWR }
    set yp 1.70
    set dps {}
    for {set k 1} {$k <= $np} {incr k 2} { lappend dps [fet_sd $mp $k] }
    if {[llength $dps] > 1} {
        foreach x $dps { mcon_at $x $yp }
        strap_met1 [expr {[lindex $dps 0] - 0.145}] [expr {[lindex $dps end] + 0.145}] $yp
    }
    dict create dn [fet_sd $mn 0] dp $dps g_bar [list $gx $bx1 $by0 $by1] \
        x0 [expr {[fet_sd $mn 0] - 0.145}] x1 [expr {[fet_sd $mp $np] + 0.145}] mp $mp mn $mn
}

# Transmission-gate pair without a select inverter, mirrored (the adders'
# carry mux, whose selects come from elsewhere): M = S ? D1 : D0, S and
# Sb both arrive from outside.  W: dict MN0 (nfet on Sb, passes D0), MP0
# (pfet on S, passes D0), MN1 (nfet on S, passes D1), MP1 (pfet on Sb,
# passes D1), one finger each.  GX: the first pfet gate.  Left to right:
#   TG pfets   D0 [S] M [Sb] D1                     columns c0 c1 c2
#   TG nfets             D1 [S] M [Sb] D0            columns c2 c3 c4, two
#              gate pitches right of the pfets: block_tgmux's pair seen in
#              a mirror, so its data columns face the block on its right
# Inside: S's low jog runs from the nfet S gate left under the pfets to a
# contact under the D0 pfet column (in_S); Sb's high jog joins the nfet
# and pfet Sb gates, its contact sits on the nfet gate (in_Sb); D0 goes
# from nfet column c4 round the top in li1 to pfet column c0; D1 is
# column c2 top to bottom; M is pfet column c1 and nfet column c3, joined
# in met1 along the nfet row.  Reach it by: D0 on nfet column c4 (met1,
# n row) or on the li1 round the top; D1 on pfet column c2 (met1, p row).
proc block_tgpair_left {gx W} {
    set P [expr {$row::L + 0.29}]; set L $row::L
    set yc $row::gate_ct_y
    set tp [place_strip p $gx $row::pdiff_y0 [list [dict get $W MP0] [dict get $W MP1]]]
    set tn [place_strip n [expr {$gx + 2 * $P}] $row::ndiff_y0 [list [dict get $W MN1] [dict get $W MN0]]]
    set c [list [fet_sd $tp 0] [fet_sd $tp 1] [fet_sd $tp 2] [fet_sd $tn 1] [fet_sd $tn 2]]
    set g0 [fet_gate $tp 0]; set g1 [fet_gate $tp 1]; set g2 [fet_gate $tn 0]; set g3 [fet_gate $tn 1]
    set nt [dict get $tn y1]
    # Sb: nfet gate g3 up to a high jog, across to the pfet gate g1
    set ya0 1.225; set ya1 1.375
    wire_poly $g3 $nt [expr {$g3 + $L}] $ya1
    wire_poly $g1 $ya0 [expr {$g3 + $L}] $ya1
    wire_poly $g1 $ya0 [expr {$g1 + $L}] $row::pdiff_y0
    # S: the nfet gate g2 into a low jog, left to the pfet gate g0 and on
    # to a contact under the D0 pfet column
    set yb0 [expr {$nt + 0.075}]; set yb1 [expr {$yb0 + 0.15}]
    wire_poly $g0 $yb0 [expr {$g0 + $L}] $row::pdiff_y0
    set xs [lindex $c 0]
    set ys [expr {$nt + $draw::licon_diff + $draw::ct / 2.0}]   ;# licon.14 above the nfet row
    wire_poly [expr {$xs - 0.165}] $yb0 [expr {$g2 + $L}] $yb1
    poly_contact $xs $ys
    # D1, M
    li1_column [lindex $c 2] [dict get $tn y] [dict get $tp y1]
    set yn 0.58
    li1_column [lindex $c 1] $yn [dict get $tp y1]
    mcon_at [lindex $c 1] $yn
    mcon_at [lindex $c 3] $yn
    strap_met1 [lindex $c 1] [lindex $c 3] $yn
    # D0: round the top
    set ya 2.28
    li1_column [lindex $c 4] [dict get $tn y] [expr {$ya + 0.085}]
    wire_li1 [expr {[lindex $c 0] - 0.085}] [expr {$ya - 0.085}] [expr {[lindex $c 4] + 0.085}] [expr {$ya + 0.085}]
    li1_column [lindex $c 0] [dict get $tp y] [expr {$ya + 0.085}]
    # Sb: contact on the nfet gate g3, clear of the D0 column
    set xsb [contact_on_gate $g3 left]
    poly_contact $xsb $yc v
    dict create c $c in_S [list $xs $ys] in_Sb [list $xsb $yc] m_strap [list [lindex $c 1] [lindex $c 3] $yn] \
        x0 [expr {$xs - 0.165}] x1 [expr {[lindex $c 4] + 0.145}] top_y $ya
}

# DPL AND and OR of A and B (the AL-2 adder): AB = B ? A : B, AO = B ? B : A,
# each a transmission gate from A on B / BN and one device from B.  W: dict
# MNO1 MNG1 MNG2 MPG1 MPO1 MPO2 (one finger each, all equal: one strip per
# type).  GX: the first gate.  One shared-poly strip, gates BN B BN:
#   nfets  AO [BN] A [B] AB [BN] B        columns c0 c1 c2 c3
#   pfets  AB [BN] A [B] AO [BN] B
# Inside: A (c1) and B (c3) cross the gate band in li1; the B gate's
# contact (right of its gate) joins c3 along the band in li1; the two BN
# gates join in a poly bar above the pfet row (bar_y: the cell extends it
# to BN).  AB and AO are left to the cell: AB on pfet c0 and nfet c2, AO
# on nfet c0 and pfet c2.
proc block_andor_dpl {gx W} {
    set mn [place_strip n $gx $row::ndiff_y0 [lmap d {MNO1 MNG1 MNG2} {dict get $W $d}]]
    set mp [place_strip p $gx $row::pdiff_y0 [lmap d {MPG1 MPO1 MPO2} {dict get $W $d}]]
    foreach k {0 1 2} { gate_poly_to $mn $k $row::pdiff_y0 }
    set c [dict get $mn sd]
    foreach k {1 3} { li1_column [lindex $c $k] [dict get $mn y] [dict get $mp y1] }
    set yc $row::gate_ct_y
    set xb [contact_on_gate [fet_gate $mn 1] right]
    poly_contact $xb $yc v
    wire_li1 $xb [expr {$yc - 0.085}] [lindex $c 3] [expr {$yc + 0.085}]
    top_poly_bar $mp {0 2}
    set by0 [expr {[dict get $mp y1] + $draw::poly_ext + 0.21}]
    dict create c $c in_B [list $xb $yc] bar_y [list $by0 [expr {$by0 + 0.15}]] \
        x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c 3] + 0.145}] mn $mn mp $mp
}

# DPL XOR and XNOR of A and B sharing one BN (the AL-2 adder's merged
# XOR/XNOR): H = A xor B, HB = !H, each a transmission gate from A (on BN /
# B, or B / BN) and a pair gated by A from B and BN.  W: dict MNX2 MPH1
# (the first slot; MPH1 alone on its diffusion, it may be wider) and MNX1
# MNH1 MNH2 MPH2 MPX2 MPX1 (one strip per type).  GX: the first gate;
# GAP: the distance of columns c1 and c2 across the break after the first
# slot.  Gates A | B BN A; columns c0 .. c5:
#   nfets  B [A] HB | HB [B] A [BN] H [A] BN
#   pfets  B [A] H  | H  [B] A [BN] HB [A] BN
# Inside: B (c0), A (c3) and BN (c5) cross the gate band in li1; c1 and c2
# join in li1 across the break (HB on the nfet row, H on the pfet row);
# the B gate's contact joins c0 along the band, the BN gate's joins c5;
# the two A gates join in a poly bar above the pfet rows, its contact
# (in_A) above the break.  H leaves on pfet c1/c2 and nfet c4, HB on nfet
# c1/c2 and pfet c4: the cell joins them.
proc block_xor_xnor_dpl {gx W gap} {
    set L $row::L
    set n0 [place_nfet $gx $row::ndiff_y0 [dict get $W MNX2] 1]
    set p0 [place_pfet $gx $row::pdiff_y0 [dict get $W MPH1] 1]
    gate_poly_to $n0 0 $row::pdiff_y0
    set c1 [fet_sd $n0 1]
    set gx1 [expr {$c1 + $gap + 0.145}]
    set mn [place_strip n $gx1 $row::ndiff_y0 [lmap d {MNX1 MNH1 MNH2} {dict get $W $d}]]
    set mp [place_strip p $gx1 $row::pdiff_y0 [lmap d {MPH2 MPX2 MPX1} {dict get $W $d}]]
    foreach k {0 1 2} { gate_poly_to $mn $k $row::pdiff_y0 }
    set c [concat [list [fet_sd $n0 0] $c1] [dict get $mn sd]]
    # crossings, bridges
    foreach k {0 3 5} { li1_column [lindex $c $k] [dict get $mn y] [dict get $mp y1] }
    set ynb 0.58; set ypb 1.70
    wire_li1 $c1 [expr {$ynb - 0.085}] [lindex $c 2] [expr {$ynb + 0.085}]
    wire_li1 $c1 [expr {$ypb - 0.085}] [lindex $c 2] [expr {$ypb + 0.085}]
    # B and BN contacts along the band
    set yc $row::gate_ct_y
    set xb [contact_on_gate [fet_gate $mn 0] left]
    poly_contact $xb $yc v
    wire_li1 [lindex $c 0] [expr {$yc - 0.085}] $xb [expr {$yc + 0.085}]
    set xn [contact_on_gate [fet_gate $mn 1] right]
    poly_contact $xn $yc v
    wire_li1 $xn [expr {$yc - 0.085}] [lindex $c 5] [expr {$yc + 0.085}]
    # A: a poly bar above the pfet rows, over the taller first pfet
    set top [expr {max([dict get $p0 y1], [dict get $mp y1])}]
    set by0 [expr {$top + $draw::poly_ext + 0.21}]; set by1 [expr {$by0 + 0.15}]
    set ga [fet_gate $mp 2]
    wire_poly $gx [dict get $p0 y1] [expr {$gx + $L}] $by1
    wire_poly $ga [dict get $mp y1] [expr {$ga + $L}] $by1
    wire_poly $gx $by0 [expr {$ga + $L}] $by1
    # its contact above the break, licon.14 from the taller pfet
    set xa [expr {($c1 + [lindex $c 2]) / 2.0}]
    set ya [expr {$top + $draw::licon_diff + $draw::ct / 2.0}]
    poly_contact $xa $ya
    dict create c $c in_A [list $xa $ya] x0 [expr {[lindex $c 0] - 0.145}] x1 [expr {[lindex $c 5] + 0.145}] \
        n0 $n0 p0 $p0 mn $mn mp $mp
}

# --- the swing-restored Ours1 (adx_fa_ptr_1, lab 9) --------------------------
# Blocks of Ours1 with restoring output buffers (labs/lab9/README.md, "The
# restoring stage").  As the pass-transistor blocks above: one input per
# slot, the n and p fingers of a slot in one poly column, a net that both
# rows share at one column crossing the band there in li1.

# Single-finger devices of TYPE (n or p) side by side from the gate X, one
# per slot, widths WIDTHS; "|" in the list breaks the diffusion.
# Neighbours of equal width share their S/D column; where the width
# changes (or at "|") the diffusion breaks: the next one starts 0.27 on
# (diff/tap.3), its gate 0.56 further.  Returns one {gx left right dev}
# per slot: the gate's left edge, the left and right S/D columns (a shared
# column is one slot's right and the next one's left), the device.
proc ptr_row {type x widths} {
    set P [expr {$row::L + 0.29}]
    set y [expr {$type eq "n" ? $row::ndiff_y0 : $row::pdiff_y0}]
    set gx $x; set prev ""; set slots {}; set brk 0
    foreach w $widths {
        if {$w eq "|"} { set brk 1; continue }
        if {$prev ne "" && ($brk || abs($w - $prev) > 1e-6)} { set gx [expr {$gx + 0.27 + 0.145 + 0.145}] }
        set d [if {$type eq "n"} { place_nfet $gx $y $w 1 } else { place_pfet $gx $y $w 1 }]
        lappend slots [list $gx [fet_sd $d 0] [fet_sd $d 1] $d]
        set gx [expr {$gx + $P}]; set prev $w; set brk 0
    }
    return $slots
}
# a slot's gate x, left and right columns, device; the centre of its gate
proc ptr_g {s} { lindex $s 0 }
proc ptr_l {s} { lindex $s 1 }
proc ptr_r {s} { lindex $s 2 }
proc ptr_d {s} { lindex $s 3 }
proc ptr_mid {s} { expr {[lindex $s 0] + $row::L / 2.0} }
# do slots A and B (A left of B) share a column?
proc ptr_shared {a b} { expr {abs([ptr_r $a] - [ptr_l $b]) < 1e-6} }

# The li1 line above the pfet row that reaches contacts there: li.3 above
# the generator's li1 over the tallest pfet finger (0.06 past its
# diffusion), and its contacts licon.9 + psdm.5a (0.235) above a finger
# of the minimum.
proc ptr_top_y {} { expr {$row::pdiff_y1 + 0.06 + $draw::li_space + $draw::ct / 2.0} }
# A poly contact on a pfet-only slot S above its pfet row, on the
# ptr_top_y line (a net that reaches it there in li1); the gate poly
# rises to it.
proc ptr_top_contact {s} {
    set g [ptr_g $s]; set yt [ptr_top_y]
    wire_poly $g [dict get [ptr_d $s] y1] [expr {$g + $row::L}] [expr {$yt + 0.135}]
    poly_contact [ptr_mid $s] $yt h
    return [list [ptr_mid $s] $yt]
}

# Ours1's NAND and NOR at the carry mux, pass gates on one A bar (W: MND
# MPD MNR MPR).  NAND: ND = A ? X : 1, MND (nfet, gate A) passes X, MPD
# (pfet) pulls up from VPWR; NOR: NR = A ? 0 : XN, MPR (pfet) passes XN,
# MNR (nfet) pulls down to VGND.  MND may fold into two fingers:
#   nfet  X [A] ND [A] X  |  VGND [A] NR       (a diffusion break)
#   pfet  VPWR [A] ND        XN [A] NR         (over the first and last slot)
# ND and NR cross the band at their columns; A's contact sits in the band
# at the break, where no column crosses.  The X columns are the cell's to
# join (its X strap along the nfet row).
proc block_ptnandnor {gx W} {
    set L $row::L; set yc $row::gate_ct_y
    foreach d {MPD MNR MPR} {
        if {[row::fingers [string index $d 1] [dict get $W $d]] != 1} { error "block_ptnandnor: $d ([dict get $W $d]) must be one finger" }
    }
    set nf [row::fingers n [dict get $W MND]]
    if {$nf > 2} { error "block_ptnandnor: MND ([dict get $W MND]) folds into $nf fingers, at most 2" }
    set wnd [expr {[dict get $W MND] / $nf}]
    set ns [ptr_row n $gx [concat [lrepeat $nf $wnd] | [dict get $W MNR]]]
    set s0 [lindex $ns 0]; set sl [lindex $ns end]
    set pd [place_pfet [ptr_g $s0] $row::pdiff_y0 [dict get $W MPD] 1]
    set pr [place_pfet [ptr_g $sl] $row::pdiff_y0 [dict get $W MPR] 1]
    # gates: the slots with a pfet above join it, the others rise to the bar
    foreach s $ns {
        if {$s eq $s0 || $s eq $sl} { gate_poly_to [ptr_d $s] 0 $row::pdiff_y0 } else { pt_n_gate_up [ptr_d $s] 0 }
    }
    gate_bar [ptr_g $s0] [expr {[ptr_g $sl] + $L}]
    # ND (first nfet's right column) and NR (last nfet's right) cross
    set xnd [ptr_r $s0]; set xnr [ptr_r $sl]
    foreach x [list $xnd $xnr] { li1_column $x [dict get [ptr_d $s0] y] [dict get $pd y1] }
    # rails: the NAND pfet's left column, the NOR nfet's left
    sd_to_rail $pd 0 VPWR
    sd_to_rail [ptr_d $sl] 0 VGND
    # A: in the band at the break
    set xa [expr {([ptr_r [lindex $ns end-1]] + [ptr_l $sl]) / 2.0}]
    poly_contact $xa $yc h
    set xs [list [ptr_l $s0]]
    if {$nf == 2} { lappend xs [ptr_r [lindex $ns 1]] }
    dict create in_A [list $xa $yc] x_cols $xs nd_col $xnd nr_col $xnr xn_col [fet_sd $pr 0] \
        x0 [expr {[ptr_l $s0] - 0.145}] x1 [expr {$xnr + 0.145}] mpd $pd mpr $pr mnr [ptr_d $sl] slots $ns
}

# The sum's output stage with its mux (Ours1 with buffers), left to
# right, one pfet strip (W: MPSO MNSO MPSF MPSC MPS MNS):
#   pfet  VPWR [SB] SUM [SB] VPWR [SUM] s1 [CB] SB [CIN] XN
#   nfet        VGND [SB] SUM                 SB [CIN] X    (under slots 1, 4)
# the inverter (two fingers), the restorer VPWR - MPSF (gate SUM, the
# feedback) - s1 - MPSC (gate CB) - SB, the mux pfet MPS (XN, CIN = 0).
# SUM crosses the band at its column and runs along the band in li1 to
# MPSF's contact; SB crosses at its column (the mux's) and reaches the
# inverter's contact (its first slot) in met1 along the band; MPSC's contact sits
# above the pfet row (cb_top: the cell brings CB there in li1).  The CIN
# slot is the cell's to join (a bar with the carry's mux).
proc block_ptrsum {gx W} {
    set L $row::L; set yc $row::gate_ct_y
    if {[row::fingers p [dict get $W MPSO]] != 2} { error "block_ptrsum: MPSO ([dict get $W MPSO]) must fold into two fingers" }
    set fo [expr {[dict get $W MPSO] / 2.0}]
    set ps [ptr_row p $gx [list $fo $fo [dict get $W MPSF] [dict get $W MPSC] [dict get $W MPS]]]
    lassign $ps i0 i1 f g m
    set ni [place_nfet [ptr_g $i1] $row::ndiff_y0 [dict get $W MNSO] 1]
    set nm [place_nfet [ptr_g $m] $row::ndiff_y0 [dict get $W MNS] 1]
    if {![ptr_shared $i0 $i1] || ![ptr_shared $i1 $f] || ![ptr_shared $f $g] || ![ptr_shared $g $m]} {
        error "block_ptrsum: the inverter's fingers, MPSF, MPSC and MPS must share their columns (equal widths)"
    }
    foreach n [list $ni $nm] { gate_poly_to $n 0 $row::pdiff_y0 }
    gate_bar [ptr_g $i0] [expr {[ptr_g $i1] + $L}]
    gate_bar [ptr_g $f] [expr {[ptr_g $f] + $L}]
    set cb [ptr_top_contact $g]
    set y1 [dict get [ptr_d $i0] y1]
    # SUM and SB cross the band
    set xs [ptr_r $i0]; set xb [ptr_l $m]
    foreach x [list $xs $xb] { li1_column $x [dict get $ni y] $y1 }
    # rails
    sd_to_rail [ptr_d $i0] 0 VPWR
    sd_to_rail [ptr_d $i1] 1 VPWR
    sd_to_rail $ni 1 VGND
    # SUM along the band to MPSF's contact
    set xf [ptr_mid $f]
    poly_contact $xf $yc h
    wire_li1 [expr {$xs - 0.085}] [expr {$yc - 0.085}] $xf [expr {$yc + 0.085}]
    # SB in met1 along the band to the inverter's contact
    set xi [contact_on_gate [ptr_g $i0] left]
    poly_contact $xi $yc v
    foreach x [list $xi $xb] { mcon_at $x $yc }
    strap_met1 $xi $xb $yc
    dict create sum_col $xs sb_col $xb xn_col [ptr_r $m] x_col [fet_sd $nm 1] cb_top $cb mux $m \
        x0 [expr {[ptr_l $i0] - 0.145}] x1 [expr {[ptr_r $m] + 0.145}] mpf [ptr_d $f] mps [ptr_d $m] mns $nm mni $ni
}

# The carry's output stage with its mux, the sum's mirrored in order
# (W: MPC MNC MPCB MPCF MPCO MNCO):
#   pfet  ND [CIN] CB [B] c1 [COUT] VPWR [CB] COUT [CB] VPWR
#   nfet  NR [CIN] CB                VGND [CB] COUT         (under the mux
#                                                          and the inverter's first slot)
# the mux pfet MPC (ND, CIN = 0), the restorer CB - MPCB (gate B) - c1 -
# MPCF (gate COUT, the feedback) - VPWR, the inverter.  MPC in two fingers
# puts CB at both ends of the mux, CB [CIN] ND [CIN] CB, the nfet under
# the second; MPC on a diffusion of its own where its fingers' width
# differs from MPCB's.  CB crosses the band at the mux nfet's column and
# rises above the pfet row with its other columns: along ptr_top_y in li1
# to the inverter's contact (cb_top), a line the cell extends to the sum's
# MPSC; COUT crosses the band at its column and runs along the band in li1
# to MPCF's contact; MPCB's contact sits in the band (b_band: the cell
# lands B there).  The VPWR column under the CB line reaches the rail in
# met1.
proc block_ptrcarry {gx W} {
    set L $row::L; set yc $row::gate_ct_y; set yp 1.70
    if {[row::fingers p [dict get $W MPCO]] != 2} { error "block_ptrcarry: MPCO ([dict get $W MPCO]) must fold into two fingers" }
    set nfm [row::fingers p [dict get $W MPC]]
    if {$nfm > 2} { error "block_ptrcarry: MPC ([dict get $W MPC]) folds into $nfm fingers, at most 2" }
    set fo [expr {[dict get $W MPCO] / 2.0}]
    set ps [ptr_row p $gx [concat [lrepeat $nfm [expr {[dict get $W MPC] / $nfm}]] [list [dict get $W MPCB] [dict get $W MPCF] $fo $fo]]]
    set ms [lrange $ps 0 [expr {$nfm - 1}]]
    lassign [lrange $ps $nfm end] g f i0 i1
    set m [lindex $ms end]
    if {![ptr_shared $g $f] || ![ptr_shared $f $i0] || ![ptr_shared $i0 $i1]} {
        error "block_ptrcarry: MPCB, MPCF and the inverter's fingers must share their columns (equal widths)"
    }
    set nm [place_nfet [ptr_g $m] $row::ndiff_y0 [dict get $W MNC] 1]
    set ni [place_nfet [ptr_g $i0] $row::ndiff_y0 [dict get $W MNCO] 1]
    foreach n [list $nm $ni] { gate_poly_to $n 0 $row::pdiff_y0 }
    gate_bar [ptr_g $i0] [expr {[ptr_g $i1] + $L}]
    gate_bar [ptr_g $g] [expr {[ptr_g $g] + $L}]
    gate_bar [ptr_g $f] [expr {[ptr_g $f] + $L}]
    if {$nfm == 2} { gate_bar [ptr_g [lindex $ms 0]] [expr {[ptr_g $m] + $L}] }
    set y1 [dict get [ptr_d $m] y1]
    set yt [ptr_top_y]
    # CB crosses at the mux nfet's column, COUT at the inverter's
    set xb [ptr_r $m]; set xo [ptr_r $i0]
    foreach x [list $xb $xo] { li1_column $x [dict get $nm y] $y1 }
    # rails: VGND under the inverter; VPWR at the inverter's right column
    # in li1, at MPCF's (under the CB line) in met1
    sd_to_rail $ni 0 VGND
    sd_to_rail [ptr_d $i1] 1 VPWR
    set xv [ptr_r $f]
    mcon_at $xv $yp v
    wire_met1 [expr {$xv - 0.115}] $yp [expr {$xv + 0.115}] $row::height
    # CB above the pfet row: its columns up to the line, the line to the
    # inverter's contact
    set top [ptr_top_contact $i0]
    set xcb [list $xb]
    if {$nfm == 2} { lappend xcb [ptr_l [lindex $ms 0]] }
    if {![ptr_shared $m $g]} { lappend xcb [ptr_l $g] }
    foreach x $xcb { li1_column $x [expr {$y1 - 0.1}] [expr {$yt + 0.085}] }
    set xl [tcl::mathfunc::min {*}$xcb]
    wire_li1 [expr {$xl - 0.085}] [expr {$yt - 0.085}] [lindex $top 0] [expr {$yt + 0.085}]
    # COUT along the band to MPCF's contact
    set xf [ptr_mid $f]
    poly_contact $xf $yc h
    wire_li1 $xf [expr {$yc - 0.085}] [expr {$xo + 0.085}] [expr {$yc + 0.085}]
    # B: MPCB's contact in the band, clear of the CB column
    set xg [contact_on_gate [ptr_g $g] right]
    poly_contact $xg $yc v
    dict create cb_col $xb cout_col $xo nd_col [ptr_l $m] nr_col [fet_sd $nm 0] cb_top [list $xl $yt] b_band [list $xg $yc] mux [lindex $ms 0] \
        x0 [expr {[ptr_l [lindex $ms 0]] - 0.145}] x1 [expr {[ptr_r $i1] + 0.145}] last_gate [ptr_g $i1] mpf [ptr_d $f] mpc [ptr_d $m] mnc $nm mni $ni
}
