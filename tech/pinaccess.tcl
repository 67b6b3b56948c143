# Can the router land on every signal pin?  A pin is reachable when its li1
# holds a pin-track point (x on the 0.46 grid, y on the 0.34 grid) with
# room for an mcon, where the router can put down the met1 pad of the
# platform's li1-met1 via (0.29 x 0.23, either way round: L1M1_PR in
# sky130hd's tech LEF) 0.14 clear of any other met1 of the cell, and a
# via1 pad (0.23 tall) 0.14 clear of the cell's met2.  Reads a LEF written
# by Magic.
#   pinaccess::check LEFFILE  -> dict pin -> {ok point} or {0 reason}
namespace eval pinaccess {}

proc pinaccess::parse {lef} {
    set fh [open $lef]; set txt [read $fh]; close $fh
    set pins [dict create]; set obs [dict create]
    set where ""; set layer ""
    foreach line [split $txt \n] {
        set l [string trim $line]
        if {[regexp {^PIN (\S+)} $l - p]} { set where pin:$p; continue }
        if {[regexp {^USE (\S+)} $l - u] && [string match pin:* $where]} { dict set use [string range $where 4 end] [string trimright $u " ;"] }
        if {$l eq "OBS"} { set where obs; continue }
        if {[regexp {^END (\S+)} $l - p] && $where eq "pin:$p"} { set where ""; continue }
        if {[regexp {^LAYER (\S+)} $l - layer]} continue
        if {[regexp {^RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $l - x0 y0 x1 y1]} {
            set r [list $x0 $y0 $x1 $y1]
            if {[string match pin:* $where]} { dict lappend pins [string range $where 4 end] [list $layer $r] } \
            elseif {$where eq "obs"} { dict lappend obs $layer $r }
        }
    }
    list $pins $obs $use
}

proc pinaccess::near {r x y dx {dy ""}} {
    if {$dy eq ""} { set dy $dx }
    lassign $r x0 y0 x1 y1
    expr {$x > $x0 - $dx && $x < $x1 + $dx && $y > $y0 - $dy && $y < $y1 + $dy}
}

# Does met1 shape R keep 0.14 from the via pad at (x, y) in at least one
# of its two orientations?  (0.145 + 0.14, 0.115 + 0.14)
proc pinaccess::m1_blocks {r x y} {
    expr {[near $r $x $y 0.285 0.255] && [near $r $x $y 0.255 0.285]}
}

# Is the mcon-sized square round (x, y) covered by the union of RECTS?
proc pinaccess::covered {rects x y} {
    foreach dx {-0.085 -0.0425 0 0.0425 0.085} {
        foreach dy {-0.085 -0.0425 0 0.0425 0.085} {
            set px [expr {$x + $dx}]; set py [expr {$y + $dy}]
            set in 0
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                if {$px >= $x0 - 1e-6 && $px <= $x1 + 1e-6 && $py >= $y0 - 1e-6 && $py <= $y1 + 1e-6} { set in 1; break }
            }
            if {!$in} { return 0 }
        }
    }
    return 1
}

proc pinaccess::check {lef} {
    lassign [parse $lef] pins obs use
    set res [dict create]
    dict for {p shapes} $pins {
        if {[dict get $use $p] ne "SIGNAL"} continue
        set li {}
        foreach s $shapes { if {[lindex $s 0] eq "li1"} { lappend li [lindex $s 1] } }
        set found ""; set why "no pin-track point lies inside its li1 with room for an mcon"
        if {![llength $li]} { dict set res $p [list 0 "no li1 shape"]; continue }
        set xs [lmap r $li {lindex $r 0}]; set xe [lmap r $li {lindex $r 2}]
        set ys [lmap r $li {lindex $r 1}]; set ye [lmap r $li {lindex $r 3}]
        set bx0 [tcl::mathfunc::min {*}$xs]; set bx1 [tcl::mathfunc::max {*}$xe]
        set by0 [tcl::mathfunc::min {*}$ys]; set by1 [tcl::mathfunc::max {*}$ye]
        for {set k 0} {$row::pin_x0 + $k * $row::pin_xpitch <= $bx1} {incr k} {
            set x [expr {$row::pin_x0 + $k * $row::pin_xpitch}]
            if {$x < $bx0} continue
            for {set j 0} {$row::pin_y0 + $j * $row::pin_ypitch <= $by1} {incr j} {
                set y [expr {$row::pin_y0 + $j * $row::pin_ypitch}]
                if {$y < $by0 || ![covered $li $x $y]} continue
                # the router's met1 pad and via1 pad: other nets' met1 / met2 nearby?
                set block ""
                foreach o [expr {[dict exists $obs met1] ? [dict get $obs met1] : {}}] { if {[m1_blocks $o $x $y]} { set block "met1 obstruction [join $o { }]" } }
                dict for {q qs} $pins {
                    if {$q eq $p} continue
                    foreach qq $qs { if {[lindex $qq 0] eq "met1" && [m1_blocks [lindex $qq 1] $x $y]} { set block "met1 of pin $q" } }
                }
                foreach o [expr {[dict exists $obs met2] ? [dict get $obs met2] : {}}] { if {[near $o $x $y 0.255]} { set block "met2 obstruction [join $o { }]" } }
                if {$block eq ""} { set found [list $x $y]; break }
                set why "the point ([format %.3f $x], [format %.3f $y]) is blocked by $block"
            }
            if {$found ne ""} break
        }
        dict set res $p [expr {$found ne "" ? [list 1 $found] : [list 0 $why]}]
    }
    return $res
}
