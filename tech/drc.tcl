# DRC of an assembled GDS with every deck we trust: Magic full style (the
# only one with the well/tap rules), the kit's sky130A_mr.drc with FEOL,
# BEOL and off-grid on, and a run-time copy of the kit's sky130A.lydrc with
# its FEOL section switched on (lvtn.9, implant rules).  Uses tech/jobs.tcl.
#
#   drc::python                               a python with klayout.db
#   drc::start DIR SPECLINES CELLDIR PYTHON ?CACHE?
#                                             assemble DIR/drc.gds, start the 3 decks
#   drc::collect DIR                          wait; dict deck -> {ok secs errors why}
#                                             errors: {rule cell x y points} (um;
#                                             points: the marker's, x y x y ...)
# With CACHE (a folder; the tests give every grader of one run the same),
# an assembly whose spec, cells (their GDS, dates left out) and decks are
# byte for byte those of one checked before (a copy of a reference) takes
# that run's complete result instead of running again; a deck that gave
# no result is never kept.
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
    variable runs [dict create]   ;# DIR -> {key kept cache} of drc::start
}

# A Python that can `import klayout.db` (for tech/assemble.py).
proc drc::python {} {
    foreach py [list [auto_execok python3] /usr/bin/python3 /opt/eda/bin/python] {
        if {$py ne "" && ![catch {exec {*}$py -c "import klayout.db" 2>@1}]} { return $py }
    }
    error "no python with the klayout module (tried python3, /usr/bin/python3, /opt/eda/bin/python)"
}

# A GDS file's bytes with the dates of its library and structures zeroed
# (BGNLIB and BGNSTR records): the same drawing gives the same bytes.
proc drc::gds_undated {file} {
    set fh [open $file rb]; set b [read $fh]; close $fh
    set at 0; set n [string length $b]
    while {$at + 4 <= $n} {
        binary scan $b @${at}Su len
        binary scan $b @[expr {$at + 2}]cu type
        if {$len < 4} { error "$file: a GDS record of length $len at byte $at" }
        if {$type in {1 5} && $len >= 28} { set b [string replace $b [expr {$at + 4}] [expr {$at + 27}] [string repeat \0 24]] }
        incr at $len
    }
    return $b
}

# The cache key of an assembly: its spec, the decks' texts, and every cell
# it places (ours undated, the kit's library by name, size and time).  (The
# whole assembly, not one key per cell: each deck's run is mostly fixed
# work, the hundreds of rules, so checking the cells' arrays in runs of
# their own costs more than such a cache saves.)  TMP: a folder to write in.
proc drc::key {lines celldir deckfiles tmp} {
    set f [file join $tmp drc-key.[pid]]
    file mkdir $tmp
    set fh [open $f wb]
    puts $fh [join $lines \n]
    foreach d $deckfiles { set h [open $d rb]; puts -nonewline $fh [read $h]; close $h }
    foreach c [lsort -unique [lmap l $lines { expr {[lindex $l 0] eq "inst" ? [lindex $l 2] : [continue]} }]] {
        if {[string match "${row::prefix}*" $c]} { puts -nonewline $fh "$c\n[gds_undated [file join $celldir $c.gds]]" } else { puts $fh $c }
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref $row::kit gds $row::kit.gds]
    puts $fh "$kit [file size $kit] [file mtime $kit]"
    close $fh
    set k [lindex [exec sha256sum $f] 0]
    file delete $f
    return $k
}

proc drc::start {dir spec celldir python {cache ""}} {
    variable runs
    set pdk [file join $::env(PDK_ROOT) sky130A]
    set root $::env(ADX_ROOT)
    set fh [open [file join $dir drc.spec] w]; puts $fh [join $spec \n]; close $fh
    set kitgds [file join $pdk libs.ref $row::kit gds $row::kit.gds]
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
    set lydrc [file join $dir sky130A_feol.lydrc]
    set fh [open $lydrc w]; puts $fh $deck; close $fh
    set decks [list [file join $drcdir sky130A_mr.drc] $lydrc [file join $root tech magic_drc.tcl] [file join $root tech assemble.py]]
    set key [expr {$cache ne "" ? [key $spec $celldir $decks $dir] : ""}]
    set kept [expr {$key ne "" && [file readable [file join $cache $key]] ? [kept_result [file join $cache $key]] : ""}]
    dict set runs $dir [list $key $kept $cache]
    if {$kept ne ""} return
    exec {*}$python [file join $root tech assemble.py] [file join $dir drc.spec] [file join $dir drc.gds] $celldir $kitgds 2>@1
    # each deck in its own folder
    foreach k {mr ly magic} { file mkdir [file join $dir $k] }
    set gds [file join $dir drc.gds]
    jobs::start drc_mr [file join $dir mr] klayout -b -r [file join $drcdir sky130A_mr.drc] \
        -rd input=$gds -rd top_cell=ALL -rd report=[file join $dir mr mr.lyrdb] -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1
    jobs::start drc_ly [file join $dir ly] klayout -b -r $lydrc -rd input=$gds -rd report=[file join $dir ly ly.lyrdb]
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

# The decks' result: dict deck -> {ok secs errors why}
proc drc::result {dir} {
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

# A kept result, or "" where the file is not one (then the decks run)
proc drc::kept_result {f} {
    set fh [open $f]; set r [read $fh]; close $fh
    if {[catch {dict size $r} n] || $n != 3} { return "" }
    foreach deck {magic mr ly} {
        if {![dict exists $r $deck] || [llength [dict get $r $deck]] != 4 || [lindex [dict get $r $deck] 0] != 1} { return "" }
        # (this run spent no time on it)
        dict set r $deck [lreplace [dict get $r $deck] 1 1 0]
    }
    return $r
}

# The result, kept in the cache where every deck gave one, or the kept
# result that stood for it
proc drc::collect {dir} {
    variable runs
    lassign [dict get $runs $dir] key kept cache
    if {$kept ne ""} { return $kept }
    set r [result $dir]
    if {$key ne "" && [lindex [dict get $r magic] 0] && [lindex [dict get $r mr] 0] && [lindex [dict get $r ly] 0]} {
        set f [file join $cache $key]
        file mkdir $cache
        set fh [open $f.[pid] w]; puts -nonewline $fh $r; close $fh
        file rename -force $f.[pid] $f
    }
    return $r
}
