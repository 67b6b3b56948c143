# Magic full-style DRC of the merged block GDS, flattened (so that well/tap
# rules LU.2/LU.3 see the taps of the neighbouring cells, as in the chip).
# magic -dnull -noconsole -rcfile sky130A.magicrc magic_drc.tcl
# env: ADX_GDS, ADX_TOP, ADX_DIE (x0 y0 x1 y1 um: the area checked),
#      ADX_OUT (one line per error box: rule|x0 y0 x1 y1 um)
drc off
crashbackups stop
gds read $::env(ADX_GDS)
load $::env(ADX_TOP)
select top cell
puts "adx_block: flattening $::env(ADX_TOP)"
flatten $::env(ADX_TOP)_flat
load $::env(ADX_TOP)_flat
# the whole die, not the bounding box of what is drawn
lassign $::env(ADX_DIE) x0 y0 x1 y1
box values ${x0}um ${y0}um ${x1}um ${y1}um
drc style drc(full)
drc euclidean on
puts "adx_block: Magic drc(full) check of [box values] (internal units)"
drc check
drc catchup
set f [open $::env(ADX_OUT) w]
set n 0
foreach {why boxes} [drc listall why] {
  foreach b $boxes {
    lassign $b x0 y0 x1 y1
    # drc listall gives internal units (magscale 1 2: 0.005 um)
    puts $f [format "%s|%.3f %.3f %.3f %.3f" $why [expr {$x0*0.005}] [expr {$y0*0.005}] [expr {$x1*0.005}] [expr {$y1*0.005}]]
    incr n
  }
}
close $f
puts "adx_block: Magic DRC error boxes: $n"
quit -noprompt
