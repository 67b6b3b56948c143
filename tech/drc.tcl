# DRC of an assembled GDS with every deck we trust: Magic full style (the
# only one with the well/tap rules), the kit's sky130A_mr.drc with FEOL,
# BEOL and off-grid on, and a run-time copy of the kit's sky130A.lydrc with
# its FEOL section switched on (lvtn.9, implant rules).  Uses tech/jobs.tcl.
#
#   drc::python                               a python with klayout.db
#   drc::start DIR SPECLINES CELLDIR PYTHON   assemble DIR/drc.gds, start the 3 decks
#   drc::collect DIR                          wait; dict deck -> {ok secs errors}
#                                             errors: {rule cell x y points} (um;
#                                             points: the marker's, x y x y ...)
namespace eval drc {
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
    # placements (every cell over itself at every site offset) 3.6 times
    # faster than the deck's hierarchical mode (AL-3: 13 s against 48 s);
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

proc drc::collect {dir} {
    jobs::wait {drc_magic drc_mr drc_ly}
    set res [dict create]
    # Magic
    set out [jobs::output drc_magic]
    set errs {}
    set ok 0
    foreach line [split $out \n] {
        if {[regexp {^ADX DRC \{(.*)\} (\S+) (\S+) (\S+) (\S+)$} $line - why x y x1 y1]} {
            set rule $why
            regexp {\(([^()]*)\)\s*$} $why - rule
            lappend errs [list "$rule \[$why\]" ALL $x $y [list $x $y $x1 $y $x1 $y1 $x $y1]]
        }
        if {[string match "ADX DRCCOUNT *" $line]} { set ok 1 }
    }
    dict set res magic [list $ok [jobs::secs drc_magic] $errs [lrange [split [string trim $out] \n] end-2 end]]
    foreach k {mr ly} {
        set p [file join $dir $k $k.lyrdb]
        if {[file readable $p]} {
            dict set res $k [list 1 [jobs::secs drc_$k] [lyrdb_items $p] ""]
        } else {
            dict set res $k [list 0 [jobs::secs drc_$k] {} [lrange [split [string trim [jobs::output drc_$k]] \n] end-2 end]]
        }
    }
    return $res
}
