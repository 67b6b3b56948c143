# Batch Magic: extract netlists from each cell's written GDS, not from
# Magic's drawing database: what is checked is what would be manufactured
# (a contact region too small to hold a licon cut still connects in the
# database, and is gone in the GDS).
#   ADX_ROOT, ADX_GDSDIR (holds CELL.gds), ADX_CELLS, ADX_PINS (cell ->
#   port order).  Netlists go to the current folder (the job's own).
# Prints "ADX EXTRACTED cell" or "ADX EXTRACTERROR cell text".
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
        extract_lvs $cell
        extract_pex $cell
        sort_caps $cell.pex.spice
    } err]} {
        puts "ADX EXTRACTERROR $cell [string map {\n { }} $err]"
    } else {
        puts "ADX EXTRACTED $cell"
    }
}
quit -noprompt
