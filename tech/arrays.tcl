# DRC test arrangements: the one place where test rows are composed.
# Writes the spec that tech/assemble.py turns into a GDS (cells kept as
# separate GDS cells, as OpenROAD merges them) and that the graders' DRC
# runs read back to name the structure an error falls in.
#
#   arrays::taps_row  CELL            tap | CELL | tap
#   arrays::abutment  CELLS           three rows (R0, MX, R0): every cell of
#                                     CELLS beside every other and beside kit
#                                     cells, flipped copies, taps every
#                                     tap_pitch at most
#   arrays::self      CELL            CELL beside copies of itself (R0 R0 R0 MY
#                                     R0: a carry chain, and mirrored both
#                                     ways), then under and over a flipped
#                                     copy of itself at every site offset
#                                     across its width
#   arrays::tap_pitch CELLS PITCH     one row of CELLS filling PITCH between
#                                     two taps (proves the template's pitch)
# Cell widths: ours from the caller (dict cell -> um), the kit's from its LEF.

namespace eval arrays {
    # Kit neighbours of every abutment test: a plain cell, a stack, a
    # complex cell, and the fill and tap cells.
    variable kit_neighbours {inv_1 nand2_1 fa_1 fill_1}
    variable kit_w [dict create]
}

proc arrays::kitname {short} { return "${row::kit}__$short" }

# Width (um) of a kit cell, from the kit's LEF.
proc arrays::kit_width {cell} {
    variable kit_w
    if {![dict exists $kit_w $cell]} {
        set lef [file join $::env(PDK_ROOT) sky130A libs.ref $row::kit lef $row::kit.lef]
        set fh [open $lef]
        set name ""
        foreach line [split [read $fh] \n] {
            if {[regexp {^MACRO (\S+)} $line - m]} { set name $m }
            if {$name ne "" && [regexp {^\s+SIZE ([0-9.]+) BY} $line - w]} {
                dict set kit_w $name $w
                set name ""
            }
        }
        close $fh
    }
    if {![dict exists $kit_w $cell]} { error "kit LEF has no macro $cell" }
    dict get $kit_w $cell
}

proc arrays::width {cell widths} {
    if {[dict exists $widths $cell]} { return [dict get $widths $cell] }
    kit_width $cell
}

# One row: a list of {cell orient} from left to right, placed from x0 at
# y0; taps are inserted so that no two are more than tap_pitch apart.  A
# cell too wide to sit between two taps carries its own tap columns (the
# template's rule): it abuts its neighbours directly, and a tap follows
# it before the next cell that needs one.  Returns spec lines.
proc arrays::row {top items x0 y0 flip widths} {
    set tap $row::tap_cell
    set H $row::height
    set lines {}
    set x $x0
    set last_tap $x0
    set items [concat [list [list $tap R0]] $items [list [list $tap R0]]]
    foreach it $items {
        lassign $it cell orient
        set w [width $cell $widths]
        set own [expr {$w > $row::tap_pitch - $row::site + 1e-6}]
        if {$cell ne $tap && !$own && $x + $w + [kit_width $tap] - $last_tap > $row::tap_pitch} {
            lappend lines [inst $top $tap $x $y0 R0 $flip]
            set last_tap $x
            set x [expr {$x + [kit_width $tap]}]
        }
        if {$cell eq $tap} { set last_tap $x }
        if {$own} { set last_tap -1e9 }
        lappend lines [inst $top $cell $x $y0 $orient $flip]
        set x [expr {$x + $w}]
    }
    return $lines
}

# A spec line; FLIP mirrors the whole row about its own axis (MX).
proc arrays::inst {top cell x y orient flip} {
    if {$flip} {
        set orient [dict get {R0 MX MX R0 MY R180 R180 MY} $orient]
    }
    set w [kit_or_ours_w $cell]
    format "inst %s %s %.3f %.3f %s %.3f %.3f" $top $cell $x $y $orient $w $row::height
}

proc arrays::kit_or_ours_w {cell} {
    variable cur_widths
    width $cell $cur_widths
}

proc arrays::taps_row {cell widths y0} {
    variable cur_widths $widths
    set top "taps_$cell"
    concat [list "top $top"] [row $top [list [list $cell R0]] 0 $y0 0 $widths]
}

proc arrays::abutment {cells widths y0} {
    variable cur_widths $widths
    variable kit_neighbours
    set kits [lmap k $kit_neighbours {kitname $k}]
    # row 0: every kit neighbour left of every cell, every ordered pair of
    # our cells
    set r0 {}
    foreach a $cells {
        foreach k $kits { lappend r0 [list $k R0] [list $a R0] }
        foreach b $cells { if {$b ne $a} { lappend r0 [list $b R0] [list $a R0] } }
    }
    lappend r0 [list [lindex $kits 0] R0]
    # row 1 (flipped, shares VPWR with row 0): the reverse order, offset by
    # a kit cell so that cells sit over different neighbours
    set r1 [concat [list [list [kitname nand2_1] R0]] [lreverse $r0]]
    # row 2 (shares VGND with row 1): our cells mirrored left-right
    set r2 {}
    foreach it $r0 {
        lassign $it c o
        lappend r2 [list $c [expr {[string match "${row::prefix}*" $c] ? "MY" : "R0"}]]
    }
    set r2 [concat [list [list [kitname fa_1] R0]] $r2]
    set H $row::height
    set top abut
    concat [list "top $top"] \
        [row $top $r0 0 $y0 0 $widths] \
        [row $top $r1 0 [expr {$y0 + $H}] 1 $widths] \
        [row $top $r2 0 [expr {$y0 + 2*$H}] 0 $widths]
}

proc arrays::self {cell widths y0} {
    variable cur_widths $widths
    set H $row::height
    set top "self_$cell"
    set tap [list $row::tap_cell R0]
    set fill [list [kitname fill_1] R0]
    # beside itself: a carry chain, and mirrored copies edge to edge
    set lines [concat [list "top $top"] [row $top [lrepeat 3 [list $cell R0]] 0 $y0 0 $widths] \
        [row $top [list [list $cell R0] [list $cell MY] [list $cell R0]] 0 [expr {$y0 + $H}] 1 $widths]]
    # over and under a flipped copy at every site offset k: rows R0, MX
    # (shifted k sites), R0, ... share their rails; a tap right before
    # each copy keeps both rows' prefixes alike, so the shift is exactly k
    set n [expr {int(round([width $cell $widths] / $row::site))}]
    set y [expr {$y0 + 2 * $H}]
    set gap [expr {int(floor($row::tap_pitch / $row::site)) - 2}]
    for {set k 0} {$k < $n} {incr k} {
        set pre {}
        for {set j 1} {$j <= $k} {incr j} { lappend pre [expr {$j % $gap ? $fill : $tap}] }
        lappend lines {*}[row $top [list $tap [list $cell R0]] 0 $y 0 $widths]
        lappend lines {*}[row $top [concat $pre [list $tap [list $cell R0]]] 0 [expr {$y + $H}] 1 $widths]
        set y [expr {$y + 2 * $H}]
    }
    lappend lines {*}[row $top [list $tap [list $cell R0]] 0 $y 0 $widths]
    return $lines
}

# Rows that arrays::self takes for CELL (to stack structures apart).
proc arrays::self_rows {cell widths} {
    expr {2 + 2 * int(round([width $cell $widths] / $row::site)) + 1}
}

# One row filling exactly PITCH (um, tap left edge to tap left edge) with
# CELLS repeated, topped up with fill_1; returns spec lines.
proc arrays::tap_pitch {name cells widths pitch y0} {
    variable cur_widths $widths
    set tap $row::tap_cell
    set tw [kit_width $tap]
    set fill [kitname fill_1]
    set room [expr {$pitch - $tw}]
    set items {}
    set used 0
    set k 0
    while 1 {
        set c [lindex $cells [expr {$k % [llength $cells]}]]
        set w [width $c $widths]
        if {$used + $w > $room + 1e-6} break
        lappend items [list $c R0]
        set used [expr {$used + $w}]
        incr k
    }
    while {$used + [kit_width $fill] <= $room + 1e-6} {
        lappend items [list $fill R0]
        set used [expr {$used + [kit_width $fill]}]
    }
    if {abs($used - $room) > 1e-6} { error "tap_pitch: $pitch is not a whole number of sites" }
    # no automatic taps in between: the row is exactly tap, items, tap
    set lines [list "top $name" [inst $name $tap 0 $y0 R0 0]]
    set x $tw
    foreach it $items {
        lassign $it c o
        lappend lines [inst $name $c $x $y0 R0 0]
        set x [expr {$x + [width $c $widths]}]
    }
    lappend lines [inst $name $tap $x $y0 R0 0]
    return $lines
}

# Structures are stacked 4 row-pairs apart so they cannot interact.
proc arrays::pitch_y {} { expr {4 * 2 * $row::height} }
