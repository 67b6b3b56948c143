# TAPCELL_TCL of adx_block (replaces the platform's tapcell.tcl, which it
# otherwise follows: tapvpwrvgnd_1 in a checkerboard, 14 um apart).
#
# Why it is still needed: the platform puts a tap every 28 um in each row,
# and adx_fa_al3_1 is 33.58 um wide, so the placer cannot fit it between two
# taps (DPL-0036).  The full adder is tap-self-sufficient (its two tap
# columns keep every diffusion of it within 14.03 um of its own taps, and
# the cell build checks it alone, with no kit tap beside it), so it may
# stand where the row's taps would be: the four adders are placed here,
# before tapcell, stacked in four adjacent rows in the middle of the core
# (the carry chain runs vertically), one tap width in from the row's
# start (where tapcell may put a row's first tap), FIRM; tapcell treats them as
# blockages and leaves their sites free.  No extra kit tap is needed
# beside them.
set block [ord::get_db_block]
set rows  [$block getRows]
set tap   [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
set tapw  [$tap getWidth]
set first_row [expr {[llength $rows] / 2 - 2}]
set i 0
foreach name {u_fa0 u_fa1 u_fa2 u_fa3} {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} { error "adx_block tapcell.tcl: instance $name not found" }
  set row [lindex $rows [expr {$first_row + $i}]]
  lassign [$row getOrigin] x y
  $inst setOrient [$row getOrient]
  $inst setLocation [expr {$x + $tapw}] $y
  $inst setPlacementStatus FIRM
  puts [format "adx_block: %s at (%.2f, %.2f) %s, FIRM" $name \
    [expr {($x + $tapw) / 1000.0}] [expr {$y / 1000.0}] [$row getOrient]]
  incr i
}
tapcell -distance 14 -tapcell_master "$::env(TAP_CELL_NAME)"
