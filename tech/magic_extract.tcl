# Batch Magic: extract netlists from each cell's written GDS, not from
# Magic's drawing database: what is checked is what would be manufactured
# (a contact region too small to hold a licon cut still connects in the
# database, and is gone in the GDS).
# Only drawn connections join: `extract unique` gives every piece of metal
# that carries a label already used on another piece a name of its own
# (NAME_uqN), where ext2spice would otherwise merge same-named nodes.
# Such a piece is reported and becomes an internal node of both netlists
# (a port of the cell stays the one piece that holds its pin), so that
# LVS and the function check see the nets as manufactured.
#   ADX_ROOT, ADX_GDSDIR (holds CELL.gds), ADX_CELLS, ADX_PINS (cell ->
#   port order).  Netlists go to the current folder (the job's own).
# Prints "ADX PLAIN cell" once the plain (LVS) netlist is written, then
# "ADX EXTRACTED cell", "ADX SPLIT cell net piece..." or
# "ADX EXTRACTERROR cell text".
source $env(ADX_ROOT)/tech/template.tcl
source $env(ADX_ROOT)/tech/extract.tcl
crashbackups stop
drc off
gds readonly true
foreach cell $env(ADX_CELLS) {
    if {[catch {
        gds read [file join $env(ADX_GDSDIR) $cell.gds]
        load $cell -silent
        set i 1
        foreach p [dict get $env(ADX_PINS) $cell] {
            if {[catch {port $p index $i}]} { error "pin $p is not a port in $cell.gds" }
            incr i
        }
        extract unique
        extract_lvs $cell
        puts "ADX PLAIN $cell"; flush stdout
        extract_pex $cell
        sort_caps $cell.pex.spice
        foreach {net pieces} [split_nets $cell.spice] { puts "ADX SPLIT $cell $net $pieces" }
        foreach f [list $cell.spice $cell.pex.spice] { unport_pieces $f }
    } err]} {
        puts "ADX EXTRACTERROR $cell [string map {\n { }} $err]"
    } else {
        puts "ADX EXTRACTED $cell"
    }
}
quit -noprompt
