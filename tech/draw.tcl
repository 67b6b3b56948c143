# Adtrax drawing procs: used inside batch Magic by every cell's layout proc.
# All coordinates are um in the cell's own frame (origin = lower-left of the
# cell, VGND rail centred on y = 0).  Row numbers come from tech/template.tcl.
#
#   cell_frame SITES                 rails, wells, implants, lvtn, marker, bbox
#   place_nfet X Y W ?NF?            gencell nfet, first gate's left edge at X,
#   place_pfet X Y W ?NF?              diffusion bottom at Y; NF defaults to the
#                                      fewest fingers the band allows; returns a dict
#   place_strip TYPE X Y WIDTHS      equal-height fingers side by side, sharing columns
#   fet_sd DEV K / fet_gate DEV K    centre x of source/drain column K, gate K
#   fet_gate_mid DEV K               centre x of gate K
#   cell_width                       width of the cell being drawn
#   wire_li1 / wire_met1 / wire_poly X0 Y0 X1 Y1
#   li1_column X Y0 Y1               a 0.17 li1 stripe centred on X
#   sd_to_rail DEV K RAIL            li1 from column K of DEV to VPWR / VGND
#   sd_to_y DEV K Y                  li1 from column K of DEV up or down to Y
#   gate_poly_to DEV K Y             poly from gate K of DEV to the level Y
#   gate_bar X0 X1                   a poly bar across the gate band
#   top_poly_bar DEV KS              a poly bar above a pfet strip joining gates KS
#   contact_on_gate GX SIDE          x of a poly contact on the gate at GX, off centre
#   li_under_p                       y of the li1 track just under the pfet row
#   poly_contact X Y ?DIR?           licon on poly with its poly and li1 pads
#   mcon_at X Y                      li1-met1 contact with met1 enclosure
#   strap_met1 X0 X1 Y               a met1 strap between two mcon pads
#   via1_at / wire_met2 / li1_to_met2 / jumper   met2 jumpers (rare: see template)
#   via2_at / wire_met3 / met2_bus / met3_bus    the adders' long nets
#   tap_column X                     well taps inside a cell wider than the tap pitch
#   tap_column_after XD              a tap column after a block; next block's gate x
#   met2_bus_low / met3_bus_over Y   lowest bus tracks clear of the rails' keep-out
#   land X Y                         a bus's landing on li1 (mcon and via1) or on met1
#   pin_on_track NAME X Y            li1 pin at a router access point
#   on_pin_track X Y                 is (X, Y) such a point?
#   pin_near NAME X Y                li1 pin on the track nearest X, bridged to X
#   pin_internal NAME LAYER          NAME's wiring on LAYER: an obstruction in the LEF
# These are the procs an attempt may call, with the gate blocks of earlier
# labs that its lab's data names (tech/blocks.tcl holds the library's own
# answers; bin/grade refuses the others).
#
# Why procs and not raw paint: the generator places devices by bounding
# box and draws its own nwell and guard; these procs hide that, keep every
# shape on the 5 nm grid, and refuse off-track pins early.

namespace eval draw {
    variable fet_cache [dict create]
    variable cell_w 0
    variable taps {}
    variable lef_internal {}
}

# um -> Magic internal units (0.005 um with the sky130A magicrc, magscale 1 2)
proc draw::u {x} {
    set v [expr {$x / $row::grid}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} {
        error "coordinate $x um is off the $row::grid um grid"
    }
    return $r
}

proc draw::box_um {x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box [u $x0] [u $y0] [u $x1] [u $y1]
}

proc draw::paint_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    paint $layer
}

proc draw::erase_rect {layer x0 y0 x1 y1} {
    box_um $x0 $y0 $x1 $y1
    erase $layer
}

# Half-extents of a contact and its enclosures (sky130 licon/mcon rules).
namespace eval draw {
    variable ct       0.17   ;# licon / mcon size
    variable poly_enc 0.08   ;# poly around licon, long side (licon.8a), 0.05 short
    variable li_enc   0.08   ;# li1 around licon/mcon, one direction (li.5)
    variable m1_enc   0.06   ;# met1 around mcon, one direction (ct.4 / m1.5)
    variable poly_ext 0.13   ;# gate end cap past the diffusion (poly.8)
    variable licon_diff 0.19 ;# poly licon to diffusion (licon.14)
    variable li_space 0.17   ;# li.3
    variable gen_li_ovh 0.02 ;# the generator's li1 past the diffusion, top and bottom
}

# --- devices ---------------------------------------------------------------

# Geometry of one generated device, measured once per parameter set in the
# generator's own cell: gate bbox and diffusion bbox relative to the
# instance's lower-left corner.
proc draw::fet_params {w nf} {
    list w $w l $row::L nf $nf m 1 guard 0 topc 0 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 0
}

proc draw::fet_measure {type w nf} {
    variable fet_cache
    set key [list $type $w $nf]
    if {[dict exists $fet_cache $key]} { return [dict get $fet_cache $key] }
    set here [cellname list self]
    box 0 0 0 0
    set inst [magic::gencell_create $type sky130 [fet_params $w $nf]]
    set def [instance list celldef $inst]
    load $def
    select top cell
    lassign [box values] dx0 dy0
    set gl [expr {[string match *pfet* $type] ? "pfetlvt" : "nfetlvt"}]
    select clear; select area $gl;  lassign [select bbox] gx0 gy0 gx1 gy1
    select clear
    load $here
    select cell $inst
    delete
    set g [dict create off_x [expr {$gx0 - $dx0}] off_y [expr {$gy0 - $dy0}] \
               gates_w [expr {$gx1 - $gx0}]]
    dict set fet_cache $key $g
    return $g
}

# Place a device so that its first gate's left edge is at X and its
# diffusion bottom is at Y (um); flatten it into the cell, drop the
# generator's own nwell (the row nwell of cell_frame replaces it).
proc draw::place_fet {type x y w nf} {
    if {$nf < 1} { error "place_fet: nf must be >= 1, got $nf" }
    set wf [expr {double($w) / $nf}]
    if {$wf < $row::wmin - 1e-9} {
        error "place_fet: finger width [format %.3f $wf] um is below the template minimum $row::wmin um"
    }
    if {abs($wf * 100 - round($wf * 100)) > 1e-6} {
        error "place_fet: W $w um in $nf fingers gives [format %.4f $wf] um per finger: a finger must be a multiple of 0.01 um"
    }
    set wf [format %.2f $wf]
    # gates must sit inside the cell's lvtn box (template: lvtn vs hvtp)
    set gmin [expr {[string match *pfet* $type] ? $row::pfet_gate_x : $row::nfet_gate_x}]
    variable cell_w
    set span [expr {$nf * $row::L + ($nf - 1) * 0.29}]
    if {$x < $gmin - 1e-9 || $x + $span > $cell_w - $gmin + 1e-9} {
        error "place_fet: gates [format %.3f $x]..[format %.3f [expr {$x + $span}]] must stay $gmin um inside the cell edges (0..$cell_w): the lvtn box"
    }
    set g [fet_measure $type $wf $nf]
    set ox [expr {[u $x] - [dict get $g off_x]}]
    set oy [expr {[u $y] - [dict get $g off_y]}]
    box $ox $oy $ox $oy
    set inst [magic::gencell_create $type sky130 [fet_params $wf $nf]]
    select cell $inst
    set bb [box values]
    flatten -doinplace $inst
    # the pfet generator draws its own nwell, not aligned to the row: drop it
    # and restore the row nwell (cell_frame) where it was
    box {*}$bb
    erase nwell
    draw::row_nwell
    set L $row::L
    # inner S/D region between fingers (contact + 2 x poly-to-contact)
    set inner [expr {$nf > 1 ? ([dict get $g gates_w] * $row::grid - $nf * $L) / ($nf - 1) : 0.29}]
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + $k * ($L + $inner)}]
    }
    # S/D column centres: left of gate 0, then right of every gate
    set sd [list [expr {$x - $inner / 2.0}]]
    foreach gx $gates { lappend sd [expr {$gx + $L + $inner / 2.0}] }
    return [dict create type $type x $x y $y w $w nf $nf wf $wf \
                y1 [expr {$y + $wf}] gates $gates sd $sd]
}

proc place_nfet {x y w {nf 0}} {
    if {$nf == 0} { set nf [row::fingers n $w] }
    if {$y < $row::ndiff_y0 - 1e-9 || $y + double($w)/$nf > $row::ndiff_y1 + 1e-9} {
        error "place_nfet: diffusion [format %.3f $y]..[format %.3f [expr {$y + double($w)/$nf}]] leaves the nfet band $row::ndiff_y0..$row::ndiff_y1"
    }
    draw::place_fet $row::nfet $x $y $w $nf
}
proc place_pfet {x y w {nf 0}} {
    if {$nf == 0} { set nf [row::fingers p $w] }
    if {$y < $row::pdiff_y0 - 1e-9 || $y + double($w)/$nf > $row::pdiff_y1 + 1e-9} {
        error "place_pfet: diffusion [format %.3f $y]..[format %.3f [expr {$y + double($w)/$nf}]] leaves the pfet band $row::pdiff_y0..$row::pdiff_y1 (fold it: more fingers)"
    }
    draw::place_fet $row::pfet $x $y $w $nf
}

# A diffusion strip of single-finger devices at the gate pitch, each
# sharing its S/D columns with its neighbours: finger K's gate at
# X + K * pitch, width lindex WIDTHS K.  Neighbours must be equally wide: a
# shorter finger's poly end cap would sit 0 um from the taller one's
# column (poly.4).  Returns the same dict as place_fet: gates, sd columns (K+1 of
# them), y and y1 (the tallest finger's top).
proc place_strip {type x y widths} {
    set pitch [expr {$row::L + 0.29}]
    set gates {}; set sd {}; set top $y
    set k 0
    foreach w $widths {
        if {$k > 0 && abs($w - [lindex $widths [expr {$k - 1}]]) > 1e-6} {
            error "place_strip: fingers $k and [expr {$k+1}] differ in width ([lindex $widths [expr {$k-1}]], $w): unequal fingers cannot share a column (poly.4): break the diffusion"
        }
        set gx [expr {$x + $k * $pitch}]
        set d [if {$type eq "n"} { place_nfet $gx $y $w 1 } else { place_pfet $gx $y $w 1 }]
        lappend gates $gx
        if {$k == 0} { lappend sd [fet_sd $d 0] }
        lappend sd [fet_sd $d 1]
        set top [expr {max($top, [dict get $d y1])}]
        incr k
    }
    dict create type $type x $x y $y y1 $top gates $gates sd $sd
}

# Centre x of S/D column K (0 = left of first gate) and left x of gate K.
proc fet_sd {dev k} { lindex [dict get $dev sd] $k }
proc fet_gate {dev k} { lindex [dict get $dev gates] $k }
proc fet_gate_mid {dev k} { expr {[fet_gate $dev $k] + $row::L / 2.0} }

# --- wiring ---------------------------------------------------------------

proc wire_li1  {x0 y0 x1 y1} { draw::paint_rect locali $x0 $y0 $x1 $y1 }
proc wire_met1 {x0 y0 x1 y1} { draw::paint_rect metal1 $x0 $y0 $x1 $y1 }
proc wire_poly {x0 y0 x1 y1} { draw::paint_rect poly   $x0 $y0 $x1 $y1 }

# A vertical li1 stripe of contact width centred on x.
proc li1_column {x y0 y1} {
    set h [expr {$draw::ct / 2.0}]
    wire_li1 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

# Join gate K of a device to a y level with poly (gate width).
proc gate_poly_to {dev k y} {
    set gx [fet_gate $dev $k]
    set yd [expr {$y < [dict get $dev y] ? [dict get $dev y] : [dict get $dev y1]}]
    wire_poly $gx $yd [expr {$gx + $row::L}] $y
}

# A horizontal poly bar from x0 to x1 in the gate band: from under the
# input contacts (gate_ct_y) up to where the pfet gates' end caps begin,
# so it joins every pfet gate it crosses and stays clear of the diffusion.
proc gate_bar {x0 x1} {
    set y0 [expr {$row::gate_ct_y - $draw::ct / 2.0 - 0.05}]
    wire_poly $x0 $y0 $x1 [expr {$row::pdiff_y0 - $draw::poly_ext}]
}

# Centre y of the li1 track just under the pfet row: li.3 clear of the
# generator's li1 over the pfet contacts.
proc li_under_p {} {
    expr {$row::pdiff_y0 - $draw::gen_li_ovh - $draw::li_space - $draw::ct / 2.0}
}

# x of a poly contact on the gate whose left edge is GX, shifted off the
# gate's centre far enough (0.02) that its li1 pad keeps li.3 from an li1
# column on the other side (SIDE: the side the contact moves to).
proc contact_on_gate {gx side} {
    set mid [expr {$gx + $row::L / 2.0}]
    expr {$side eq "right" ? $mid + 0.02 : $mid - 0.02}
}

# A poly bar above a pfet strip joining gates KS of DEV (the others stop
# at their end caps, 0.21 below the bar): a second input join where the
# gate band and its met1 are taken.
proc top_poly_bar {dev ks} {
    set y0 [expr {[dict get $dev y1] + $draw::poly_ext + 0.21}]
    set y1 [expr {$y0 + 0.15}]
    set xs [lmap k $ks {fet_gate $dev $k}]
    wire_poly [tcl::mathfunc::min {*}$xs] $y0 [expr {[tcl::mathfunc::max {*}$xs] + $row::L}] $y1
    foreach x $xs { wire_poly $x [dict get $dev y1] [expr {$x + $row::L}] $y1 }
}

# li1 from S/D column K of DEV to the rail (VPWR or VGND) it belongs to.
proc sd_to_rail {dev k rail} {
    set x [fet_sd $dev $k]
    switch -- $rail {
        VGND { li1_column $x 0 [expr {[dict get $dev y] + 0.1}] }
        VPWR { li1_column $x [expr {[dict get $dev y1] - 0.1}] $row::height }
        default { error "sd_to_rail: rail must be VPWR or VGND, got '$rail'" }
    }
}

# li1 joining S/D column K of DEV vertically to y.
proc sd_to_y {dev k y} {
    set x [fet_sd $dev $k]
    set ym [expr {([dict get $dev y] + [dict get $dev y1]) / 2.0}]
    li1_column $x $ym $y
}

# licon on poly centred at (x, y), with poly enclosure (0.08 along DIR,
# 0.05 across) and li1 enclosure (0.08 along DIR).  DIR: h or v.
proc poly_contact {x y {dir h}} {
    if {$draw::cell_w > 0 && ($x < $row::ct_edge_x - 1e-9 || $x > $draw::cell_w - $row::ct_edge_x + 1e-9)} {
        error "poly_contact at x = [format %.3f $x]: keep $row::ct_edge_x from the cell edges (npc.2 against the kit's npc band)"
    }
    set h [expr {$draw::ct / 2.0}]
    set el [expr {$h + $draw::poly_enc}]
    set es [expr {$h + 0.05}]
    set ll [expr {$h + $draw::li_enc}]
    if {$dir eq "h"} {
        wire_poly [expr {$x - $el}] [expr {$y - $es}] [expr {$x + $el}] [expr {$y + $es}]
        wire_li1  [expr {$x - $ll}] [expr {$y - $h}]  [expr {$x + $ll}] [expr {$y + $h}]
    } else {
        wire_poly [expr {$x - $es}] [expr {$y - $el}] [expr {$x + $es}] [expr {$y + $el}]
        wire_li1  [expr {$x - $h}]  [expr {$y - $ll}] [expr {$x + $h}]  [expr {$y + $ll}]
    }
    draw::paint_rect polycont [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# mcon (li1 to met1) centred at (x, y) with met1 enclosure.
proc mcon_at {x y {dir h}} {
    set h [expr {$draw::ct / 2.0}]
    set e [expr {$h + $draw::m1_enc}]
    set s [expr {$h + 0.03}]
    if {$dir eq "h"} {
        wire_met1 [expr {$x - $e}] [expr {$y - $s}] [expr {$x + $e}] [expr {$y + $s}]
    } else {
        wire_met1 [expr {$x - $s}] [expr {$y - $e}] [expr {$x + $s}] [expr {$y + $e}]
    }
    wire_li1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    draw::paint_rect mcon [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A met1 strap along y from x0 to x1, as tall as an mcon's met1 pad (the
# pads at its ends are mcon_at's).
proc strap_met1 {x0 x1 y} {
    set s [expr {$draw::ct / 2.0 + 0.03}]
    wire_met1 $x0 [expr {$y - $s}] $x1 [expr {$y + $s}]
}

# via1 (met1 to met2) centred at (x, y).  Magic draws a via as its landing
# area: 0.26 square (the 0.15 cut plus 0.055 all round, via.1a + via.4a);
# met1 and met2 reach 0.03 further along DIR (via.5a, m2.5).
proc via1_at {x y {dir h}} {
    set h 0.13
    set l [expr {$h + 0.03}]
    if {$dir eq "h"} { set ax $l; set ay $h } else { set ax $h; set ay $l }
    wire_met1 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    wire_met2 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    draw::paint_rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc wire_met2 {x0 y0 x1 y1} {
    draw::rail_clear met2 $row::m2_rail_keep $y0 $y1
    draw::paint_rect metal2 $x0 $y0 $x1 $y1
}

# via2 (met2 to met3) centred at (x, y): drawn as its 0.28 landing (the
# 0.2 cut plus 0.04, via2.1a + via2.4); met2 0.045 further along DIR
# (via2.4a), met3 0.065 all round (met3.4).
proc via2_at {x y {dir h}} {
    set h 0.14
    set l [expr {$h + 0.045}]
    if {$dir eq "h"} { set ax $l; set ay $h } else { set ax $h; set ay $l }
    wire_met2 [expr {$x - $ax}] [expr {$y - $ay}] [expr {$x + $ax}] [expr {$y + $ay}]
    set m 0.165
    wire_met3 [expr {$x - $m}] [expr {$y - $m}] [expr {$x + $m}] [expr {$y + $m}]
    draw::paint_rect via2 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
proc wire_met3 {x0 y0 x1 y1} {
    draw::rail_clear met3 $row::m3_rail_keep $y0 $y1
    draw::paint_rect metal3 $x0 $y0 $x1 $y1
}

# met2 / met3 must keep out of the band round each rail where a block's
# power grid puts its via pads (template: rail keep-out).  Names the
# drawing proc that asked for the shape.
proc draw::rail_clear {layer keep y0 y1} {
    set lo [expr {min($y0, $y1)}]; set hi [expr {max($y0, $y1)}]
    set top [expr {$row::height - $keep}]
    if {$lo < $keep - 1e-9 || $hi > $top + 1e-9} {
        set who {}
        for {set l [expr {[info level] - 1}]} {$l >= 1} {incr l -1} {
            set p [lindex [info level $l] 0]
            if {[string match draw::* $p]} continue
            lappend who $p
        }
        error "$layer at y [format %.3f $lo]..[format %.3f $hi] ([join $who { < }]) enters the rails' keep-out: $layer must stay within [format %.3f $keep]..[format %.3f $top], clear of the power grid's via pads on the rails (template: m2_rail_keep / m3_rail_keep)"
    }
}

# A net along a horizontal met2 track at Y with drops to li1 at the points
# PTS {x y ...}: the track and each drop are met2; each drop lands on li1
# through mcon and via1.  Drops must not cross another net's met2.
proc met2_bus {y pts} {
    set w 0.07
    set xs {}
    foreach {x yl} $pts {
        land $x $yl
        set yl [lindex $yl end]
        wire_met2 [expr {$x - $w}] [expr {min($y, $yl) - $w}] [expr {$x + $w}] [expr {max($y, $yl) + $w}]
        lappend xs $x
    }
    wire_met2 [expr {[tcl::mathfunc::min {*}$xs] - $w}] [expr {$y - $w}] [expr {[tcl::mathfunc::max {*}$xs] + $w}] [expr {$y + $w}]
}

# The same along a met3 track at Y (0.30 wide): each drop is a met2 stub
# from its li1 landing to a via2 on the track.
proc met3_bus {y pts} {
    set w 0.15
    set xs {}
    foreach {x yl} $pts {
        land $x $yl
        set yl [lindex $yl end]
        # a drop so short that the via1 landing's pad (0.16 round its centre)
        # and the via2's (0.14) would leave a notch under m2.2 (0.14) beside
        # a 0.14 stub: the stub as wide as the landing instead
        set d [expr {abs($y - $yl) < 0.16 + 0.14 + 0.14 ? 0.13 : 0.07}]
        wire_met2 [expr {$x - $d}] [expr {min($y, $yl) - 0.07}] [expr {$x + $d}] [expr {max($y, $yl) + 0.07}]
        via2_at $x $y
        lappend xs $x
    }
    wire_met3 [expr {[tcl::mathfunc::min {*}$xs] - 0.165}] [expr {$y - $w}] [expr {[tcl::mathfunc::max {*}$xs] + 0.165}] [expr {$y + $w}]
}

# A bus's landing at (x, y): on li1 (mcon and via1), or, with y given as
# "m1 Y", straight onto met1 already there (via1 only).
proc land {x y} {
    if {[lindex $y 0] eq "m1"} { via1_at $x [lindex $y 1] v } else { li1_to_met2 $x $y v }
}

# li1 up to met2 at one point (mcon and via1 stacked): a jumper's end.
proc li1_to_met2 {x y {dir h}} {
    mcon_at $x $y $dir
    via1_at $x $y $dir
}

# A met2 jumper: from (x0, y0) to (x1, y1), first horizontally at y0, then
# vertically at x1; both ends land on li1.  For a net that must cross
# others that already fill li1 and met1 (template: met2 jumpers).
proc jumper {x0 y0 x1 y1} {
    li1_to_met2 $x0 $y0
    li1_to_met2 $x1 $y1 [expr {$y0 == $y1 ? "h" : "v"}]
    set w 0.07
    wire_met2 [expr {min($x0, $x1) - $w}] [expr {$y0 - $w}] [expr {max($x0, $x1) + $w}] [expr {$y0 + $w}]
    wire_met2 [expr {$x1 - $w}] [expr {min($y0, $y1) - $w}] [expr {$x1 + $w}] [expr {max($y0, $y1) + $w}]
}

# --- pins --------------------------------------------------------------------

# Is (x, y) a router access point of the row's pin grid?
proc on_pin_track {x y} {
    expr {[row::on_grid $x $row::pin_xpitch $row::pin_x0] &&
          [row::on_grid $y $row::pin_ypitch $row::pin_y0]}
}

# A signal pin: a pin_w square of li1 at an access point, labelled and
# made a port.  The pin must sit on li1 the cell already draws there (the
# label names that net); off-track points are refused.
proc pin_on_track {name x y} {
    if {![on_pin_track $x $y]} {
        error "pin_on_track $name: ([format %.3f $x], [format %.3f $y]) is not a pin track point (x = $row::pin_x0 + k*$row::pin_xpitch, y = $row::pin_y0 + j*$row::pin_ypitch)"
    }
    set h [expr {$row::pin_w / 2.0}]
    draw::label_port $name locali [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] signal
}

# A pin on the track nearest to x, at pin height y: li1 bridges from x
# (the net's li1 is there, e.g. a contact pad) to the track point.
proc pin_near {name x y} {
    set xt [expr {$row::pin_x0 + round(($x - $row::pin_x0) / $row::pin_xpitch) * $row::pin_xpitch}]
    set xt [format %.3f $xt]
    set h [expr {$row::pin_w / 2.0}]
    wire_li1 [expr {min($x, $xt) - $h}] [expr {$y - $h}] [expr {max($x, $xt) + $h}] [expr {$y + $h}]
    pin_on_track $name $xt $y
    return $xt
}

# The pin NAME's wiring on LAYER (met1, met2) is internal: the cell's LEF
# lists it as an obstruction, not as a place where the router may connect.
# For a strap walled in by the cell's own obstructions: the detailed router
# prefers a pin's metal to its li1, takes the strap and cannot leave it.
proc pin_internal {name layer} {
    lappend draw::lef_internal $name $layer
}

proc draw::label_port {name layer x0 y0 x1 y1 use} {
    paint_rect $layer $x0 $y0 $x1 $y1
    box_um $x0 $y0 $x1 $y1
    label $name c $layer
    select clear
    select area label
    port make
    port use $use
    # direction from the cell data when the caller knows it (magic_build)
    set dir inout
    if {[info exists ::adx_pin_dir] && [dict exists $::adx_pin_dir $name]} { set dir [dict get $::adx_pin_dir $name] }
    if {$use eq "signal"} { port class $dir } else { port class bidirectional }
    select clear
}

# --- the row frame -----------------------------------------------------------

# Rails, wells, implants, lvtn, areaid.standardc and the abutment box of a
# cell SITES wide.  Call it first in every cell proc.
proc cell_frame {sites} {
    if {![string is integer -strict $sites] || $sites < 1} {
        error "cell_frame: width must be a whole number of sites, got '$sites'"
    }
    set W [row::width $sites]
    set H $row::height
    set draw::cell_w $W
    set r [expr {$row::rail_w / 2.0}]
    set l [expr {$row::li_rail_w / 2.0}]
    foreach {net yc} [list VGND 0 VPWR $H] {
        wire_met1 0 [expr {$yc - $r}] $W [expr {$yc + $r}]
        wire_li1  0 [expr {$yc - $l}] $W [expr {$yc + $l}]
        for {set k 0} {$row::mcon_x0 + $k * $row::mcon_pitch < $W} {incr k} {
            set x [expr {$row::mcon_x0 + $k * $row::mcon_pitch}]
            set h [expr {$row::mcon / 2.0}]
            draw::paint_rect mcon [expr {$x - $h}] [expr {$yc - $h}] [expr {$x + $h}] [expr {$yc + $h}]
        }
    }
    # rail pins: the whole met1 rail
    draw::label_port VGND metal1 0 -$r $W $r ground
    draw::label_port VPWR metal1 0 [expr {$H - $r}] $W [expr {$H + $r}] power
    # wells: row nwell edge to edge plus overhang; pwell below it (Magic
    # extraction only: pwell is not written to GDS)
    draw::paint_rect pwell 0 0 $W $row::nwell_y0
    draw::row_nwell
    set b 0.17
    draw::label_port VPB nwell [expr {$W/2 - $b/2}] [expr {$H - 0.3}] [expr {$W/2 + $b/2}] [expr {$H - 0.3 + $b}] power
    draw::label_port VNB pwell [expr {$W/2 - $b/2}] 0.3 [expr {$W/2 + $b/2}] [expr {0.3 + $b}] ground
    # implants and identification layers, written through mask hints
    set u draw::u
    set draw::taps {}
    draw::frame_hints
    property MASKHINTS_STDCELL [$u 0] [$u 0] [$u $W] [$u $H]
    property FIXED_BBOX "[$u 0] [$u 0] [$u $W] [$u $H]"
}

# Implant and threshold mask hints of the frame: bands edge to edge, cut
# where the cell carries tap columns (tap_column).
proc draw::frame_hints {} {
    variable cell_w; variable taps
    set W $cell_w; set H $row::height
    set u draw::u
    # x spans of the bands: the cell minus its tap columns
    set spans {}
    set x 0.0
    foreach t [lsort -real $taps] {
        lappend spans $x $t
        set x [expr {$t + $row::tap_col_w}]
    }
    lappend spans $x $W
    set nsdm {}; set psdm {}; set lvtn {}
    set i $row::lvtn_inset; set p $row::hvtp_pad
    foreach {a b} $spans {
        lappend nsdm [$u $a] [$u $row::nsdm_y0] [$u $b] [$u $row::nsdm_y1]
        lappend psdm [$u $a] [$u $row::psdm_y0] [$u $b] [$u $row::psdm_y1]
        # lvtn: inset at the cell's edges (kit hvtp), flush with a tap column
        set a1 [expr {$a == 0 ? $i : $a}]; set b1 [expr {$b == $W ? $W - $i : $b}]
        set a2 [expr {$a == 0 ? $p + $i : $a}]; set b2 [expr {$b == $W ? $W - $p - $i : $b}]
        lappend lvtn [$u $a1] [$u $row::lvtn_y0] [$u $b1] [$u $row::lvtn_y1_edge] \
                     [$u $a2] [$u $row::lvtn_y0] [$u $b2] [$u $row::lvtn_y1]
    }
    property MASKHINTS_NSDM {*}$nsdm
    property MASKHINTS_PSDM {*}$psdm
    property MASKHINTS_LVTN {*}$lvtn
    property MASKHINTS_HVTP \
        0 [$u [expr {$H - $row::hvtp_half}]] [$u $W] [$u [expr {$H + $row::hvtp_half}]] \
        0 [$u [expr {$H - $p}]] [$u $p] [$u $H] \
        [$u [expr {$W - $p}]] [$u [expr {$H - $p}]] [$u $W] [$u $H]
}

# A well tap column inside a cell wider than the tap pitch allows
# (template: tap_col_w): a p+ tap to VGND low, an n+ tap to VPWR high, in
# a gap of the implant bands and the lvtn box.  X: its left edge, on the
# site grid.  Returns the column's right edge.
proc tap_column {x} {
    if {![row::on_grid $x $row::site 0]} { error "tap_column: x = $x is not on the site grid" }
    set x1 [expr {$x + $row::tap_col_w}]
    if {$x < $row::site || $x1 > $draw::cell_w - $row::site} { error "tap_column: $x..$x1 leaves the cell" }
    lappend draw::taps $x
    draw::frame_hints
    # with taps inside, the wells are VPWR and VGND themselves: the cell
    # has no separate VPB / VNB pins (their labels would short them)
    if {[llength $draw::taps] == 1} {
        set W $draw::cell_w; set H $row::height; set b 0.17
        draw::box_um [expr {$W/2 - $b/2}] [expr {$H - 0.3}] [expr {$W/2 + $b/2}] [expr {$H - 0.3 + $b}]
        erase labels
        draw::box_um [expr {$W/2 - $b/2}] 0.3 [expr {$W/2 + $b/2}] [expr {0.3 + $b}]
        erase labels
    }
    set xm [expr {($x + $x1) / 2.0}]
    set h [expr {$draw::ct / 2.0}]
    # p+ tap in the pwell, li1 down to the VGND rail
    set ty0 $row::ndiff_y0; set ty1 [expr {$row::ndiff_y0 + $row::wmin}]
    draw::paint_rect psubstratepdiff [expr {$xm - 0.145}] $ty0 [expr {$xm + 0.145}] $ty1
    set yc [expr {($ty0 + $ty1) / 2.0}]
    draw::paint_rect psubstratepcontact [expr {$xm - $h}] [expr {$yc - $h}] [expr {$xm + $h}] [expr {$yc + $h}]
    li1_column $xm 0 [expr {$yc + $h + $draw::li_enc}]
    # n+ tap in the nwell, li1 up to the VPWR rail
    set ty0 $row::pdiff_y0; set ty1 [expr {$row::pdiff_y0 + $row::wmin}]
    draw::paint_rect nsubstratendiff [expr {$xm - 0.145}] $ty0 [expr {$xm + 0.145}] $ty1
    set yc [expr {($ty0 + $ty1) / 2.0}]
    draw::paint_rect nsubstratencontact [expr {$xm - $h}] [expr {$yc - $h}] [expr {$xm + $h}] [expr {$yc + $h}]
    li1_column $xm [expr {$yc - $h - $draw::li_enc}] $row::height
    return $x1
}

# A tap column right of a block whose diffusion (or poly) ends at XD: its
# left edge on the first site edge past XD plus the implant enclosure of
# the block's diffusion (0.125, nsdm.4 / psdm.4: the bands stop at the
# column).  Returns the first gate x of the next block, its diffusion the
# same enclosure past the column (and 0.29, the half S/D region, before
# the gate).
proc tap_column_after {xd} {
    set x [expr {ceil(($xd + 0.125) / $row::site - 1e-6) * $row::site}]
    set x1 [tap_column [format %.3f $x]]
    expr {$x1 + 0.125 + 0.29}
}

# The lowest track of a met2 bus (met2_bus: 0.14 wide) clear of the
# rails' keep-out (template).
proc met2_bus_low {} { expr {$row::m2_rail_keep + 0.07} }

# The lowest met3 bus track (met3_bus) over a met2 bus at Y2: its via2
# drops' met2 pads (0.14 above and below the track, via2_at) keep m2.2
# (0.14) from that bus; and it stays clear of the rails' keep-out.
proc met3_bus_over {y2} {
    expr {max($y2 + 0.07 + 0.14 + 0.14, $row::m3_rail_keep + 0.165)}
}

# The row nwell: edge to edge plus the overhang the kit's cells share.
proc draw::row_nwell {} {
    variable cell_w
    if {$cell_w <= 0} { error "draw a cell_frame before placing devices" }
    set o $row::nwell_ovh
    paint_rect nwell -$o $row::nwell_y0 [expr {$cell_w + $o}] $row::nwell_y1
}

# Width of the cell being drawn (um), for procs that mirror about it.
proc cell_width {} { return $draw::cell_w }
