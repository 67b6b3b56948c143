# block/check's verdicts on the numbers its tools measured, kept apart so
# that the tests can hand them damaged numbers (tests/run block-damaged-*).
# Each returns the problems it finds, {} when there are none.
#
#   judge::die DEF               the die {x0 y0 x1 y1} (um) of a DEF's DIEAREA
#   judge::drc_area CHECKED DIE  the area a DRC checked covers the die
#   judge::check_types SUMMARY   no slew, capacitance or fanout violator
#                                (sta.tcl's summary dict)
namespace eval judge {}

proc judge::die {def} {
    set h [open $def]; set t [read $h]; close $h
    if {![regexp {UNITS DISTANCE MICRONS (\d+)} $t - dbu]} { error "no UNITS in $def" }
    if {![regexp {DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $t - x0 y0 x1 y1]} { error "no two-point DIEAREA in $def" }
    lmap v [list $x0 $y0 $x1 $y1] { expr {double($v) / $dbu} }
}

proc judge::drc_area {checked die} {
    lassign $checked cx0 cy0 cx1 cy1
    lassign $die x0 y0 x1 y1
    # the manufacturing grid is the finest step either can take
    set eps 1e-4
    if {$cx0 > $x0 + $eps || $cy0 > $y0 + $eps || $cx1 < $x1 - $eps || $cy1 < $y1 - $eps} {
        return [list [format "checked %.3f %.3f %.3f %.3f, the die is %.3f %.3f %.3f %.3f: part of the die was not checked" $cx0 $cy0 $cx1 $cy1 $x0 $y0 $x1 $y1]]
    }
    return {}
}

proc judge::check_types {summary} {
    set bad {}
    foreach {k what} {max_slew_violations "max slew" max_capacitance_violations "max capacitance" max_fanout_violations "max fanout"} {
        if {![dict exists $summary $k]} { lappend bad "no $what count"; continue }
        if {[dict get $summary $k] != 0} { lappend bad "[dict get $summary $k] $what violations" }
    }
    return $bad
}
