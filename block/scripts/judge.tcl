# block/check's verdicts on the numbers its tools measured, kept apart so
# that the tests can hand them damaged numbers (tests/run block-damaged-*).
# Each returns the problems it finds, {} when there are none.
#
#   judge::die DEF               the die {x0 y0 x1 y1} (um) of a DEF's DIEAREA
#   judge::drc_area CHECKED DIE  the area a DRC checked covers the die
#   judge::check_types SUMMARY   no slew, capacitance or fanout violator
#                                (sta.tcl's summary dict)
#   judge::supplies REPORT CELLS ROOT   the report's minimum-supply table
#                                has a row per cell, read from its datasheet
#                                where one exists, and the block's row is
#                                the highest of the cells' at each corner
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

proc judge::supplies {report cells root} {
    set bad {}
    set rows [dict create]
    foreach l [split $report \n] {
        if {[regexp {^\| (\S+|the block[^|]*) \| ([^|]*) \| ([^|]*) \|$} $l - who tt ss]} { dict set rows [string trim $who] [list [string trim $tt] [string trim $ss]] }
    }
    set top [dict create]
    foreach c $cells {
        if {![dict exists $rows $c]} { lappend bad "no minimum-supply row for $c"; continue }
        foreach corner {tt ss} v [dict get $rows $c] {
            if {![regexp {^([0-9.]+) V[^/]*/ ([0-9.]+) V} $v - fn wd]} {
                if {[file exists [file join $root cells $c datasheet.md]]} { lappend bad "$c $corner: '$v', although its datasheet exists" }
                continue
            }
            foreach k {fn wd} { if {![dict exists $top $corner $k] || [set $k] > [dict get $top $corner $k]} { dict set top $corner $k [set $k] } }
        }
    }
    set b [lsearch -inline -glob [dict keys $rows] "the block*"]
    if {$b eq ""} { lappend bad "no row for the block's own minimum supply"; return $bad }
    foreach corner {tt ss} v [dict get $rows $b] {
        if {![dict exists $top $corner fn]} continue
        if {![regexp {^([0-9.]+) V[^/]*/ ([0-9.]+) V} $v - fn wd] || abs($fn - [dict get $top $corner fn]) > 1e-6 || abs($wd - [dict get $top $corner wd]) > 1e-6} {
            lappend bad "the block's $corner row '$v' is not the highest of its cells' ([dict get $top $corner fn] V / [dict get $top $corner wd] V)"
        }
    }
    return $bad
}
