# PRE_FLOORPLAN_TCL of adx_block.
# Every hand-instantiated adx_ cell is made dont_touch so that the resizer
# (remove_buffers, repair_timing sizeup/swap, ...) neither swaps nor removes
# it.  OpenROAD then skips dont_touch instances in global_connect (ODB-0383),
# so their supply pins are connected here first, with the platform's rules.
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set n 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[string match adx_* [[$inst getMaster] getName]]} {
    set_dont_touch [get_cells [$inst getName]]
    incr n
  }
}
puts "adx_block: $n adx_ instances connected to VDD/VSS and set dont_touch"
