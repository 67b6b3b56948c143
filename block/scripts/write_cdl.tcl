# openroad -exit -no_init write_cdl.tcl : the block's schematic netlist.
# env: ADX_ODB (6_final.odb), ADX_MASTERS (spice/cdl files of the cells),
#      ADX_OUT (output CDL)
read_db $::env(ADX_ODB)
write_cdl -masters $::env(ADX_MASTERS) $::env(ADX_OUT)
puts "adx_block: wrote $::env(ADX_OUT)"
