# OpenROAD: rows of the given cells mixed with kit cells, the sky130hd
# platform's own tap insertion (its tapcell.tcl) and detailed placement,
# as a user's block places them.  A test (tests/run place-*) reads what
# it prints: "PLACE ok" or the tool's errors, and "TAPPITCH N" (sites
# between two taps of a row, left edge to left edge).
# Env: ADX_PLACE_LEFS  our LEF files
#      ADX_PLACE_CELLS {master count ...}: ours and kit cells to place
#      TAP_CELL_NAME   the platform's tap cell (its config.mk's)
#      ADX_PLACE_DIR   the platform folder
#      ADX_PLACE_WIDTH, ADX_PLACE_X0, ADX_PLACE_ROWS  the rows' width and
#                      the core's corner (um), the number of rows
set pf $::env(ADX_PLACE_DIR)
read_lef [file join $pf lef sky130_fd_sc_hd.tlef]
read_lef [file join $pf lef sky130_fd_sc_hd_merged.lef]
foreach l $::env(ADX_PLACE_LEFS) { read_lef $l }

# a netlist of unconnected instances: placement needs no nets
set v "module adx_place_row ();\n"
set n 0
foreach {m k} $::env(ADX_PLACE_CELLS) {
    for {set i 0} {$i < $k} {incr i} { append v "  $m u[incr n] ();\n" }
}
append v "endmodule\n"
set vf [file join [pwd] adx_place_row.v]
set fh [open $vf w]; puts $fh $v; close $fh
read_verilog $vf
link_design adx_place_row

# a core wide enough for the rows at about half use
set db [ord::get_db]
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    set area [expr {$area + [$m getWidth] * [$m getHeight] / 1e6}]
}
# the row height: the site's
set rh ""
foreach lib [$db getLibs] { set s [$lib findSite unithd]; if {$s ne "NULL" && $s ne ""} { set rh [expr {[$s getHeight] / double([[ord::get_db_block] getDbUnitsPerMicron])}]; break } }
if {$rh eq ""} { puts "PLACE error: no site unithd in the LEFs"; exit 1 }
# ADX_PLACE_ROWS rows exactly ADX_PLACE_WIDTH wide (um, whole sites),
# the core's corner on the site grid (ADX_PLACE_X0, um)
set w $::env(ADX_PLACE_WIDTH); set x0 $::env(ADX_PLACE_X0); set nrows $::env(ADX_PLACE_ROWS)
initialize_floorplan -die_area [list 0 0 [expr {$w + 2 * $x0}] [expr {$nrows * $rh + 2 * $x0}]] \
    -core_area [list $x0 $x0 [expr {$w + $x0}] [expr {$nrows * $rh + $x0}]] -site unithd
source [file join $pf tapcell.tcl]

# every instance spread over the core, then legalized by the detailed placer
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set rows [$block getRows]
set i 0
foreach inst [$block getInsts] {
    if {[$inst isPlaced]} continue
    set row [lindex $rows [expr {$i % [llength $rows]}]]
    lassign [$row getOrigin] x y
    $inst setLocation [expr {$x + ($i / [llength $rows]) * 5 * $dbu}] $y
    $inst setPlacementStatus PLACED
    incr i
}
if {[catch {detailed_placement} err]} { puts "PLACE error: $err"; exit 1 }
if {[catch {check_placement -verbose} err]} { puts "PLACE error: $err"; exit 1 }

# the tap pitch the platform's script gave: left edge to left edge in a row
set taps [dict create]
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] ne $::env(TAP_CELL_NAME)} continue
    lassign [$inst getLocation] x y
    dict lappend taps $y $x
}
set site [[lindex $rows 0] getSite]
set sw [$site getWidth]
set pitches {}
dict for {y xs} $taps {
    set xs [lsort -integer $xs]
    for {set k 1} {$k < [llength $xs]} {incr k} { lappend pitches [expr {([lindex $xs $k] - [lindex $xs [expr {$k - 1}]]) / $sw}] }
}
puts "TAPPITCH [lsort -unique -integer $pitches]"
puts "PLACE ok"
exit 0
