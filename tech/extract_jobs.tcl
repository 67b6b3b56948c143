# Netlists of built cells from their GDS (tech/magic_extract.tcl), for
# bin/build-cells and bin/grade: one fresh Magic session per cell (Magic's
# resistance extraction of a cell comes out differently after other cells
# were extracted in the same session, and a netlist must follow from its
# cell alone), each in its own folder WORK/CELL.  Uses tech/jobs.tcl.
#
#   extract_jobs::start CELLS GDSDIR WORK PINS   start them (PINS: cell -> port order)
#   extract_jobs::collect CELLS GDSDIR WORK      wait; copy each CELL.spice and
#                                                CELL.pex.spice into GDSDIR; returns
#                                                {log errors splits}: errors a dict
#                                                cell -> why, splits cell -> {net pieces ...}
#                                                (a Magic that died names how, and the
#                                                pins its plain netlist shows shorted)
#   extract_jobs::shorted SPICE CELL PINS        the pins missing from the plain
#                                                netlist's .subckt line: merged into
#                                                another pin's net
#   extract_jobs::split_text PIECES              "net Y is in 2 pieces ..." for a message
namespace eval extract_jobs {}

proc extract_jobs::start {cells gdsdir work pins} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(ADX_GDSDIR) $gdsdir
    set ::env(ADX_PINS) $pins
    foreach c $cells {
        set d [file join $work $c]
        file delete -force $d
        file mkdir $d
        set ::env(ADX_CELLS) [list $c]
        jobs::start extract.$c $d magic -dnull -noconsole -rcfile $rc [file join $::env(ADX_ROOT) tech magic_extract.tcl] < /dev/null
    }
}

proc extract_jobs::collect {cells gdsdir work} {
    jobs::wait [lmap c $cells {string cat extract. $c}]
    set log {}
    set errors [dict create]
    set splits [dict create]
    foreach c $cells {
        set out [jobs::output extract.$c]
        lappend log $out
        set done 0; set plain 0
        foreach line [split $out \n] {
            if {[regexp {^ADX EXTRACTERROR (\S+) (.*)$} $line - - why]} { dict set errors $c $why }
            if {[regexp {^ADX EXTRACTED } $line]} { set done 1 }
            if {[regexp {^ADX PLAIN } $line]} { set plain 1 }
            if {[regexp {^ADX SPLIT (\S+) (\S+) (.*)$} $line - - net pieces]} { dict set splits $c $net $pieces }
        }
        if {!$done && ![dict exists $errors $c]} {
            if {$plain} {
                set why "Magic was [jobs::how extract.$c] in the resistance extraction, after the plain netlist"
                set lost [shorted [file join $work $c $c.spice] $c [dict get $::env(ADX_PINS) $c]]
                if {[llength $lost]} { append why "; the plain netlist shows [join $lost {, }] shorted into another pin's net (not a port of its own)" }
            } else {
                set why "Magic ended without a netlist ([jobs::how extract.$c])"
            }
            dict set errors $c $why
        }
        if {[dict exists $errors $c]} continue
        foreach ext {spice pex.spice} {
            file copy -force [file join $work $c $c.$ext] [file join $gdsdir $c.$ext]
        }
    }
    list [join $log \n] $errors $splits
}

proc extract_jobs::shorted {spice cell pins} {
    if {[catch {open $spice} fh]} { return {} }
    set txt [string map [list "\n+" " "] [read $fh]]; close $fh
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $txt - ports]} { return {} }
    lmap p $pins { expr {$p in $ports ? [continue] : $p} }
}

proc extract_jobs::split_text {nets} {
    join [lmap {net pieces} $nets {
        string cat "net $net is in [llength $pieces] pieces ([join $pieces {, }]) that only its labels join"
    }] "; "
}
