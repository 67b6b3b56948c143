# openroad -exit -no_init insts.tcl : list every placed instance of the final
# database as "name master x0 y0 x1 y1" (um), for locating DRC errors.
# env: ADX_ODB (6_final.odb), ADX_OUT (output file)
read_db $::env(ADX_ODB)
set f [open $::env(ADX_OUT) w]
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set b [$inst getBBox]
  puts $f [format "%s %s %.3f %.3f %.3f %.3f" [$inst getName] [[$inst getMaster] getName] \
    [expr {[$b xMin] / 1000.0}] [expr {[$b yMin] / 1000.0}] [expr {[$b xMax] / 1000.0}] [expr {[$b yMax] / 1000.0}]]
  incr n
}
close $f
puts "adx_block: $n instances listed in $::env(ADX_OUT)"
