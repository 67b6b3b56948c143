# The frame every cell must carry, as tech/template.tcl states it: the
# shapes the BUILD check compares with a cell's GDS (tech/frame_check.py).
#
#   frame::expect W TAPS    lines "NAME L/D | WINDOWS | RECTS" (um): within
#                           the windows, the GDS layer L/D must be exactly
#                           the rectangles.  W: the cell's width; TAPS: the
#                           left edges of its tap columns (whose own
#                           implants the bands leave out)
#   frame::check GDS W TAPS PYTHON   the differences (tech/frame_check.py), {}
#                           when the GDS carries the frame; errors when the
#                           check cannot run
namespace eval frame {
    # sky130 GDS layers of the frame (the kit's layer map)
    variable layers {
        areaid.sc {81 4}  met1 {68 20}  li1 {67 20}  nwell {64 20}  met2 {69 20}  met3 {70 20}
        nsdm {93 44}  psdm {94 20}  lvtn {125 44}  hvtp {78 44}  poly {66 20}  diff {65 20}
    }
    # A neighbour, kit cell or a copy of the cell itself (mirrored), may
    # put its shapes at half a layer's spacing from the shared edge: ours
    # keep that half too, or the two meet (a short where they touch, a
    # spacing error where they do not).  Layer -> {rule spacing} (sky130).
    variable edge_rules {
        li1 {li.3 0.17}  met1 {m1.2 0.14}  met2 {m2.2 0.14}  met3 {m3.2 0.30}
        poly {poly.2 0.21}  diff {difftap.3 0.27}
    }
    # past every edge of a cell: a window that takes in all of a layer
    variable far 10.0
}

proc frame::line {name layer windows rects} {
    variable layers
    set f {x {format %.3f $x}}
    string cat "$name [join [dict get $layers $layer] /] | " [join [lmap x $windows {apply $f $x}]] " | " [join [lmap x $rects {apply $f $x}]]
}

proc frame::expect {W taps} {
    variable far
    set H $row::height
    set all [list -$far -$far [expr {$W + $far}] [expr {$H + $far}]]
    set r [expr {$row::rail_w / 2.0}]
    set l [expr {$row::li_rail_w / 2.0}]
    set lines {}
    lappend lines [line areaid.standardc areaid.sc $all [list 0 0 $W $H]]
    # rails: all of the layer within the rail's band (straps join them from
    # inside the cell, outside the band)
    lappend lines [line "VGND rail" met1 [list -$far -$far [expr {$W + $far}] $r] [list 0 -$r $W $r]]
    lappend lines [line "VPWR rail" met1 [list -$far [expr {$H - $r}] [expr {$W + $far}] [expr {$H + $far}]] [list 0 [expr {$H - $r}] $W [expr {$H + $r}]]]
    lappend lines [line "VGND li1 rail" li1 [list -$far -$far [expr {$W + $far}] $l] [list 0 -$l $W $l]]
    lappend lines [line "VPWR li1 rail" li1 [list -$far [expr {$H - $l}] [expr {$W + $far}] [expr {$H + $far}]] [list 0 [expr {$H - $l}] $W [expr {$H + $l}]]]
    lappend lines [line nwell nwell $all [list -$row::nwell_ovh $row::nwell_y0 [expr {$W + $row::nwell_ovh}] $row::nwell_y1]]
    # the bands and the lvtn box: the cell less its tap columns
    set spans {}; set x 0.0
    foreach t [lsort -real $taps] { lappend spans $x $t; set x [expr {$t + $row::tap_col_w}] }
    lappend spans $x $W
    set wins {}; set nsdm {}; set psdm {}; set lvtn {}
    set i $row::lvtn_inset; set p $row::hvtp_pad
    foreach {a b} $spans {
        lappend wins [expr {$a == 0 ? -$far : $a}] -$far [expr {$b == $W ? $W + $far : $b}] [expr {$H + $far}]
        lappend nsdm $a $row::nsdm_y0 $b $row::nsdm_y1
        lappend psdm $a $row::psdm_y0 $b $row::psdm_y1
        set a1 [expr {$a == 0 ? $i : $a}]; set b1 [expr {$b == $W ? $W - $i : $b}]
        set a2 [expr {$a == 0 ? $p + $i : $a}]; set b2 [expr {$b == $W ? $W - $p - $i : $b}]
        lappend lvtn $a1 $row::lvtn_y0 $b1 $row::lvtn_y1_edge $a2 $row::lvtn_y0 $b2 $row::lvtn_y1
    }
    lappend lines [line "nsdm band" nsdm $wins $nsdm]
    lappend lines [line "psdm band" psdm $wins $psdm]
    lappend lines [line "lvtn box" lvtn $wins $lvtn]
    # half a spacing from the left and right edges (the rails, which
    # abut by design, excepted)
    variable edge_rules
    foreach {layer r} $edge_rules {
        lassign $r rule space
        set h [expr {$space / 2.0}]
        set rails {met1 rail_w li1 li_rail_w}
        set y0 [expr {[dict exists $rails $layer] ? [set row::[dict get $rails $layer]] / 2.0 : -$far}]
        set y1 [expr {[dict exists $rails $layer] ? $H - $y0 : $H + $far}]
        foreach {side x0 x1} [list left -$far $h right [expr {$W - $h}] [expr {$W + $far}]] {
            lappend lines [line "$layer within [format %.3f $h] of the $side edge (half of $rule)" $layer [list $x0 $y0 $x1 $y1] {}]
        }
    }
    # the power grid's keep-out: a block drops via stacks on the rails
    # wherever a stripe crosses, blind to the cell (template: m2/m3_rail_keep)
    foreach {layer keep} [list met2 $row::m2_rail_keep met3 $row::m3_rail_keep] {
        foreach {rail yc} [list VGND 0 VPWR $H] {
            lappend lines [line "$layer within [format %.3f $keep] of the $rail rail (the power grid's via stacks)" $layer \
                [list -$far [expr {$yc - $keep}] [expr {$W + $far}] [expr {$yc + $keep}]] {}]
        }
    }
    lappend lines [line "hvtp strip and corner pads" hvtp $all [list \
        0 [expr {$H - $row::hvtp_half}] $W [expr {$H + $row::hvtp_half}] \
        0 [expr {$H - $p}] $p $H  [expr {$W - $p}] [expr {$H - $p}] $W $H]]
    return $lines
}

proc frame::check {gds w taps python} {
    set f [file rootname $gds].frame
    set fh [open $f w]; puts $fh [join [expect $w $taps] \n]; close $fh
    set rc [catch {exec {*}$python [file join $::env(ADX_ROOT) tech frame_check.py] $gds $f 2>@1} out opts]
    if {!$rc} { return {} }
    set faults [lsearch -all -inline [split $out \n] "frame: *"]
    if {![llength $faults]} { error "frame_check: $out" }
    return $faults
}
