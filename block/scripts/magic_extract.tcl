# Magic: LVS netlist of the merged block GDS (hierarchical: one subcircuit
# per cell, as the cells' own GDS give them).
# env: ADX_GDS, ADX_TOP, ADX_OUT (spice file)
drc off
crashbackups stop
gds readonly true
gds read $::env(ADX_GDS)
load $::env(ADX_TOP)
select top cell
puts "adx_block: extracting $::env(ADX_TOP)"
extract unique
extract all
ext2spice lvs
ext2spice -o $::env(ADX_OUT)
puts "adx_block: wrote $::env(ADX_OUT)"
quit -noprompt
