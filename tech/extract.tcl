# Magic extraction recipes (../shared/FLOW-FACTS.md), one place for all
# callers: our cells (magic_build.tcl) and kit cells (kit_extract.tcl).
# Both write into the current directory; the cell must be loaded.

# LVS netlist: devices and ports, no parasitics.
proc extract_lvs {cell} {
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}

# Parasitic netlist: R and C, every coupling kept (cthresh/rthresh 0).
proc extract_pex {cell} {
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o $cell.pex.spice
    ext2spice extresist off
    extract no resistance
}
