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

# Nets that `extract unique` found in several pieces: dict net -> the
# names of its pieces (NAME, NAME_uq0, ...), from an LVS netlist.
proc split_nets {file} {
    set fh [open $file]; set words [regexp -all -inline {\S+} [read $fh]]; close $fh
    set pieces [dict create]
    foreach w $words {
        if {[regexp {^(.+)_uq\d+$} $w - base]} { dict set pieces $base $w 1; dict set pieces $base $base 1 }
    }
    set res {}
    dict for {base ps} $pieces { lappend res $base [lsort [dict keys $ps]] }
    return $res
}

# A piece of a split net (NAME_uqN) is no port of the cell: it leaves the
# .subckt line and stays an internal node.
proc unport_pieces {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set out [lmap l $lines {
        if {[regexp -nocase {^\.subckt\s} $l]} { set l [join [lmap w $l { if {[regexp {_uq\d+$} $w]} continue; set w }] " "] }
        set l
    }]
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
}

# ext2spice writes the capacitors in hash order, which differs from run to
# run (our cells' netlists: magic_extract.tcl); the simulators see element order (the last digits of a Liberty
# moved with it): the C lines sorted by their nodes and value, renumbered,
# in the place of the first, each with its nodes in name order.
proc sort_caps {file} {
    set fh [open $file]; set lines [split [read $fh] \n]; close $fh
    set caps {}; set out {}; set at -1
    foreach l $lines {
        if {[regexp {^C\d+ (\S+) (\S+) (.*)$} $l - n1 n2 rest]} {
            if {$at < 0} { set at [llength $out] }
            # a capacitor's two nodes come in either order, too
            lappend caps "[join [lsort [list $n1 $n2]]] $rest"
        } else {
            lappend out $l
        }
    }
    if {$at < 0} return
    set i 0
    set sorted [lmap c [lsort $caps] { set l "C$i $c"; incr i; set l }]
    set out [linsert $out $at {*}$sorted]
    set fh [open $file w]; puts -nonewline $fh [join $out \n]; close $fh
}
