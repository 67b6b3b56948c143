# Batch Magic: full-style DRC of an assembled GDS (cells kept as separate
# GDS cells, as OpenROAD merges them), flattened so that every level is
# seen in context.  Env: ADX_GDS, ADX_TOP.  Prints "ADX DRC {why} x0 y0 x1 y1" (um)
# and "ADX DRCCOUNT n".
crashbackups stop
drc off
gds readonly true
gds read $env(ADX_GDS)
load $env(ADX_TOP) -silent
flatten adx_flat_check
load adx_flat_check -silent
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n 0
foreach {why boxes} [drc listall why] {
    foreach b $boxes {
        lassign $b x0 y0 x1 y1
        puts "ADX DRC {$why} [join [lmap v [list $x0 $y0 $x1 $y1] {format %.3f [expr {$v * 0.005}]}]]"
        incr n
    }
}
puts "ADX DRCCOUNT $n"
quit -noprompt
