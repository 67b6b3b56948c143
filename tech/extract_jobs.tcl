# Netlists of built cells from their GDS (tech/magic_extract.tcl), for
# bin/build-cells and bin/grade: one fresh Magic session per cell (Magic's
# resistance extraction of a cell comes out differently after other cells
# were extracted in the same session, and a netlist must follow from its
# cell alone), each in its own folder WORK/CELL.  Uses tech/jobs.tcl.
#
#   extract_jobs::start CELLS GDSDIR WORK PINS   start them (PINS: cell -> port order),
#                                                each in a fixed place (below)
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
namespace eval extract_jobs {
    variable tmp [dict create]   ;# cell -> the folder its Magic runs in
}

# Magic's resistance extraction (extresist) adds up a net's capacitance in
# an order set by where its records lie in memory.  With the address space
# randomized, that order, and so now and then the last digit of a
# capacitor, changes from run to run.  So every extraction runs with the
# randomization off (setarch -R), in a fresh folder whose name has a fixed
# length (/tmp/adx-ext-XXXXXXXX), holding the cell's GDS and the scripts
# Magic reads, under a fixed environment and with relative paths
# only: every run makes the same allocations, the same sums and the same
# netlist, wherever the project lies.
proc extract_jobs::scripts {} { list template.tcl extract.tcl magic_extract.tcl kit_extract.tcl }
# Magic on SCRIPT (tech/SCRIPT) in the current folder, with VARS (NAME
# VALUE ...) the only other environment
proc extract_jobs::command {script vars} {
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set magic [auto_execok magic]
    if {$magic eq ""} { error "magic is not on PATH" }
    if {[auto_execok setarch] eq ""} { error "setarch (util-linux) is not on PATH: extraction needs the address space fixed" }
    set path [join [list [file dirname [lindex $magic 0]] /usr/bin /bin] :]
    concat setarch [exec uname -m] -R env -i HOME=. PATH=$path PDK_ROOT=$::env(PDK_ROOT) ADX_ROOT=. \
        [lmap {k v} $vars {string cat $k = $v}] magic -dnull -noconsole -rcfile $rc tech/$script
}

# A fresh folder of a fixed-length name, holding the scripts
proc extract_jobs::place {} {
    set t [exec mktemp -d /tmp/adx-ext-XXXXXXXX]
    file mkdir [file join $t tech]
    foreach f [scripts] { file copy [file join $::env(ADX_ROOT) tech $f] [file join $t tech $f] }
    return $t
}

proc extract_jobs::start {cells gdsdir work pins} {
    variable tmp
    foreach c $cells {
        set d [file join $work $c]
        file delete -force $d
        file mkdir $d
        set t [place]
        dict set tmp $c $t
        file copy [file join $gdsdir $c.gds] [file join $t $c.gds]
        jobs::start extract.$c $t {*}[command magic_extract.tcl [list ADX_GDSDIR . ADX_CELLS $c ADX_PINS [list $c [dict get $pins $c]]]] < /dev/null
    }
}

# The run's files back into WORK/CELL (the netlists, Magic's intermediate
# files), and its folder under /tmp removed.
proc extract_jobs::fetch {cell work} {
    variable tmp
    if {![dict exists $tmp $cell]} return
    set t [dict get $tmp $cell]
    foreach f [glob -nocomplain -directory $t -types f *] {
        if {[file tail $f] ne "$cell.gds"} { file copy -force $f [file join $work $cell] }
    }
    file delete -force $t
    dict unset tmp $cell
}

proc extract_jobs::collect {cells gdsdir work} {
    jobs::wait [lmap c $cells {string cat extract. $c}]
    foreach c $cells { fetch $c $work }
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

# The kit's cells SHORTS (inv_1 ...) extracted from the kit's layout
# (tech/kit_extract.tcl) in one Magic, in the same fixed place as ours:
# OUT/<kit>__SHORT.pex.spice and OUT/kit_extract.log.  (One session for
# all, in the order given, as the kit's netlists have always been made:
# its resistance extraction of a cell depends on the cells extracted
# before it in the session, and the datasheets, the adders' report and
# the calibration were measured on these.)  Returns the cells that have
# no netlist.
proc extract_jobs::kit {out shorts} {
    set t [place]
    jobs::start kit-extract $t {*}[command kit_extract.tcl [list ADX_OUT . ADX_KITCELLS $shorts]] < /dev/null
    jobs::wait kit-extract
    file mkdir $out
    set fh [open [file join $out kit_extract.log] w]; puts $fh [jobs::output kit-extract]; close $fh
    set missing {}
    foreach sh $shorts {
        set f ${row::kit}__$sh.pex.spice
        if {[file exists [file join $t $f]] && [file size [file join $t $f]] > 0} { file copy -force [file join $t $f] [file join $out $f] } else { lappend missing $sh }
    }
    file delete -force $t
    return $missing
}
