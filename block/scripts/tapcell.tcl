# TAPCELL_TCL of adx_block (replaces the platform's tapcell.tcl, which it
# otherwise follows: tapvpwrvgnd_1 in a checkerboard, 14 um apart).
#
# Why it is still needed: the platform puts a tap every 28 um in each row,
# and adx_fa_al3_1 (33.58 um) and adx_fa_al1_1 (31.28 um) are wider, so the
# placer cannot fit them between two taps (DPL-0036).  Those adders are
# tap-self-sufficient (their two tap columns keep every diffusion within
# 14.03 um of their own taps, and the cell build checks them alone, with
# no kit tap beside them), so they may stand where the row's taps would
# be: every adx_ instance wider than the tap pitch is placed here, before
# tapcell, stacked in adjacent rows in the middle of the core (the carry
# chain runs vertically), one tap width in from the row's start (where
# tapcell may put a row's first tap), FIRM; tapcell treats them as
# blockages and leaves their sites free.  The narrower adders (AL-2) are
# left to the placer, between the kit's taps.
set block [ord::get_db_block]
set rows  [$block getRows]
set tap   [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set tapw  [$tap getWidth]
set first_row [expr {[llength $rows] / 2 - 2}]
set i 0
set dist 14                  ;# the platform's checkerboard: a row's taps 2 x dist apart
set pitch [expr {round(2 * $dist * [$block getDbUnitsPerMicron])}]
set wide {}
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  if {[string match adx_* [$m getName]] && [$m getWidth] > $pitch - $tapw} { lappend wide [list [$inst getName] $inst] }
}
if {![llength $wide]} { error "adx_block tapcell.tcl: no adx_ instance wider than the tap pitch (expected the full adders)" }
foreach pair [lsort -index 0 $wide] {
  lassign $pair name inst
  set row [lindex $rows [expr {$first_row + $i}]]
  lassign [$row getOrigin] x y
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {$x + $tapw}] $y
  $inst setPlacementStatus FIRM
  puts [format "adx_block: %s at (%.2f, %.2f) %s, FIRM" $name \
    [expr {($x + $tapw) / 1000.0}] [expr {$y / 1000.0}] [$row getOrient]]
  incr i
}
tapcell -distance $dist -tapcell_master "$::env(TAP_CELL_NAME)"
