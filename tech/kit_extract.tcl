# Batch Magic: parasitic netlists of kit cells, extracted from the kit's own
# layout exactly as ours are (tech/extract.tcl), so that both sides of every
# comparison use the same kind of netlist.  The kit's libs.ref spice files
# carry no layout parasitics (../shared/FLOW-FACTS.md).
#   ADX_ROOT, ADX_OUT, ADX_KITCELLS (short names: inv_1 buf_1 ...)
source $env(ADX_ROOT)/tech/template.tcl
source $env(ADX_ROOT)/tech/extract.tcl
cd $env(ADX_OUT)
crashbackups stop
drc off
addpath $env(PDK_ROOT)/sky130A/libs.ref/$row::kit/mag
foreach short $env(ADX_KITCELLS) {
    set cell ${row::kit}__$short
    load $cell -silent
    if {[cellname list self] ne $cell} { puts "ADX ERROR $cell not found"; continue }
    extract_pex $cell
    sort_caps $cell.pex.spice
    puts "ADX KIT $cell"
}
quit -noprompt
