# PRE_FLOORPLAN_TCL of adx_block.
# The supply pins of every cell are connected here first, with the
# platform's rules (global_connect).
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

# No set_dont_touch on them: the resizer cannot swap them (DONT_USE_CELLS,
# and none has a footprint twin) nor remove them (not buffers), and a
# dont_touch load pin stops it buffering a weak net (RSZ-3006 on AL-2's
# transmission-gate SUM, which drives three loads).
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match adx_* [[$inst getMaster] getName]]} { incr n }
}
puts "adx_block: $n adx_ instances connected to VDD/VSS"
