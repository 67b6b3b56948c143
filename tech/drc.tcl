# DRC of an assembled GDS with every deck we trust: Magic full style (the
# only one with the well/tap rules), the kit's sky130A_mr.drc with FEOL,
# BEOL and off-grid on, and a run-time copy of the kit's sky130A.lydrc with
# its FEOL section switched on (lvtn.9, implant rules).  Uses tech/jobs.tcl.
#
#   drc::python                               a python with klayout.db
#   drc::start DIR SPECLINES CELLDIR PYTHON   assemble DIR/drc.gds, start the 3 decks
#   drc::collect DIR                          wait; dict deck -> {ok secs errors why}
#                                             errors: {rule cell x y points} (um;
#                                             points: the marker's, x y x y ...)
#   drc::magic_result OUT RC                  {ok errors why} of Magic's output
#   drc::klayout_result RC LOG LYRDB          {ok errors why} of a KLayout deck
# A deck that cannot be shown to have run in full is no result (ok 0, and
# why says what is missing), never zero errors.
namespace eval drc {
    # the rule groups every KLayout deck must log as run (its info lines)
    variable sections {FEOL BEOL OFFGRID-ANGLES}
    variable decks {
        magic  "magic full, assembled GDS"
        mr     "klayout sky130A_mr.drc (feol beol offgrid)"
        ly     "klayout sky130A.lydrc (FEOL on)"
    }
}

# A Python that can `import klayout.db` (for tech/assemble.py).
proc drc::python {} {
    foreach py [list [auto_execok python3] /usr/bin/python3 /opt/eda/bin/python] {
        if {$py ne "" && ![catch {exec {*}$py -c "import klayout.db" 2>@1}]} { return $py }
    }
    error "no python with the klayout module (tried python3, /usr/bin/python3, /opt/eda/bin/python)"
}

proc drc::start {dir spec celldir python} {
    set pdk [file join $::env(PDK_ROOT) sky130A]
    set root $::env(ADX_ROOT)
    set fh [open [file join $dir drc.spec] w]; puts $fh [join $spec \n]; close $fh
    set kitgds [file join $pdk libs.ref $row::kit gds $row::kit.gds]
    exec {*}$python [file join $root tech assemble.py] [file join $dir drc.spec] [file join $dir drc.gds] $celldir $kitgds 2>@1
    set drcdir [file join $pdk libs.tech klayout drc]
    set fh [open [file join $drcdir sky130A.lydrc]]; set deck [read $fh]; close $fh
    if {![regsub -line {^FEOL\s*=\s*false} $deck "FEOL    = true" deck]} {
        error "sky130A.lydrc no longer has 'FEOL = false': find its FEOL switch again"
    }
    # flat and untiled: the same rules, and on the arrays' many unique
    # placements (every cell over itself at every site offset) faster
    # than the deck's hierarchical mode;
    # an error then shows at each placement, in the top's coordinates
    if {![regsub -line {^deep\s*$} $deck "flat" deck] || ![regsub -line {^tiles\(.*$} $deck "" deck] || ![regsub -line {^tile_borders\(.*$} $deck "" deck]} {
        error "sky130A.lydrc no longer has its 'deep', 'tiles' and 'tile_borders' lines: find its mode switches again"
    }
    # each deck in its own folder
    foreach k {mr ly magic} { file mkdir [file join $dir $k] }
    set fh [open [file join $dir ly sky130A_feol.lydrc] w]; puts $fh $deck; close $fh
    set gds [file join $dir drc.gds]
    jobs::start drc_mr [file join $dir mr] klayout -b -r [file join $drcdir sky130A_mr.drc] \
        -rd input=$gds -rd top_cell=ALL -rd report=[file join $dir mr mr.lyrdb] -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    jobs::start drc_ly [file join $dir ly] klayout -b -r sky130A_feol.lydrc -rd input=$gds -rd report=[file join $dir ly ly.lyrdb]
    set ::env(ADX_GDS) $gds
    set ::env(ADX_TOP) ALL
    jobs::start drc_magic [file join $dir magic] magic -dnull -noconsole \
        -rcfile [file join $pdk libs.tech magic sky130A.magicrc] [file join $root tech magic_drc.tcl] < /dev/null
}

proc drc::lyrdb_items {f} {
    set fh [open $f]; set x [read $fh]; close $fh
    set items {}
    foreach {- body} [regexp -all -inline {<item>(.*?)</item>} $x] {
        regexp {<category>'?([^<']*)'?</category>} $body - cat
        regexp {<cell>([^<]*)</cell>} $body - cell
        set xy {0 0}
        if {[regexp {\((-?[0-9.]+),(-?[0-9.]+)} $body - px py]} { set xy [list $px $py] }
        set pts [lrange [regexp -all -inline {(-?[0-9.]+),(-?[0-9.]+)} [lindex [regexp -inline {<values>(.*?)</values>} $body] 1]] 0 end]
        set pts [concat {*}[lmap {- a b} $pts {list $a $b}]]
        lappend items [list $cat $cell {*}$xy $pts]
    }
    return $items
}

# Magic's output: every "ADX DRC" line parsed, and as many as its
# DRCCOUNT says; an exit code other than 0, a line that does not parse or
# a count that differs is no result.
proc drc::magic_result {out rc} {
    set errs {}; set count ""; set bad {}
    foreach line [split $out \n] {
        if {[regexp {^ADX DRC \{(.*)\} (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+) (-?[0-9.]+)$} $line - why x y x1 y1]} {
            set rule $why
            regexp {\(([^()]*)\)\s*$} $why - rule
            lappend errs [list "$rule \[$why\]" ALL $x $y [list $x $y $x1 $y $x1 $y1 $x $y1]]
        } elseif {[string match "ADX DRC *" $line]} {
            lappend bad "an error line that does not parse: $line"
        } elseif {[regexp {^ADX DRCCOUNT (\d+)$} $line - count]} {
        } elseif {[string match "ADX DRCCOUNT*" $line]} {
            lappend bad "a count line that does not parse: $line"
        }
    }
    if {$rc != 0} { lappend bad "Magic exited $rc" }
    if {$count eq ""} { lappend bad "Magic printed no DRCCOUNT: it did not run to the end" } \
    elseif {$count != [llength $errs]} { lappend bad "Magic counted $count errors, [llength $errs] error lines were read" }
    list [expr {![llength $bad]}] $errs [join $bad "; "]
}

# A KLayout deck: exit 0, every rule group logged as run, and a whole
# report database (a missing, empty or cut report is no result).
proc drc::klayout_result {rc log lyrdb} {
    variable sections
    set bad {}
    if {$rc != 0} { lappend bad "KLayout exited $rc" }
    foreach s $sections { if {![regexp -line "^$s section\$" $log]} { lappend bad "the $s rules did not run (no '$s section' in its log)" } }
    set items {}
    if {![file readable $lyrdb]} {
        lappend bad "no report [file tail $lyrdb]"
    } else {
        set fh [open $lyrdb]; set x [read $fh]; close $fh
        if {![regexp {<report-database>.*<categories>.*</categories>.*<items>.*</report-database>\s*$} $x]} {
            lappend bad "the report [file tail $lyrdb] is not a whole report database ([string length $x] bytes)"
        } else {
            set items [lyrdb_items $lyrdb]
        }
    }
    list [expr {![llength $bad]}] $items [join $bad "; "]
}

proc drc::collect {dir} {
    jobs::wait {drc_magic drc_mr drc_ly}
    set res [dict create]
    lassign [magic_result [jobs::output drc_magic] [jobs::rc drc_magic]] ok errs why
    dict set res magic [list $ok [jobs::secs drc_magic] $errs $why]
    foreach k {mr ly} {
        lassign [klayout_result [jobs::rc drc_$k] [jobs::output drc_$k] [file join $dir $k $k.lyrdb]] ok errs why
        dict set res $k [list $ok [jobs::secs drc_$k] $errs $why]
    }
    return $res
}
