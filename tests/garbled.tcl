# Sourced by tests/run: every gate's judge given a missing or garbled
# input must fail with a reason, never pass (a check that cannot run
# fails).  Each case also has its sound twin, which must pass, so that a
# judge that fails everything is caught too.  Needs build/cells (make).
#
#   garbled-drc-*    tech/drc.tcl's judges of the Magic and KLayout decks
#   garbled-pins-*   tech/pinaccess.tcl on a LEF without pins, or lacking one

set gdir [file join $tmp garbled]
proc garbled_file {name text} {
    set f [file join $::gdir $name]
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
    return $f
}
# ok: the judge's verdict; want: 1 (must pass) or 0 (must fail, with a
# reason that matches PATTERN)
proc garbled_result {name verdict want {pattern *}} {
    lassign $verdict ok - why
    if {$want} {
        result $name [expr {$ok == 1}] "the sound input was judged no result: $why"
    } else {
        result $name [expr {$ok == 0 && [string match $pattern $why]}] "judged [expr {$ok ? "sound" : "no result for another reason"}]: '$why' (want '$pattern')"
    }
}

# (in a proc: its names stay out of tests/run's globals)
proc garbled_tests {} {
global root gdir
file mkdir $gdir
# --- Magic's DRC output -------------------------------------------------------------
set good "ADX DRC {Metal1 spacing < 0.14um (met1.2)} 1.000 2.000 1.100 2.100\nADX DRCCOUNT 1\n"
foreach {name out rc want pat} [list \
    garbled-drc-magic-sound     $good 0 1 * \
    garbled-drc-magic-unparsed  "ADX DRC {Metal1 spacing (met1.2)} 1.000 two 1.100 2.100\nADX DRCCOUNT 1\n" 0 0 "*does not parse*" \
    garbled-drc-magic-count     "ADX DRC {Metal1 spacing < 0.14um (met1.2)} 1.000 2.000 1.100 2.100\nADX DRCCOUNT 2\n" 0 0 "*counted 2 errors, 1 error lines*" \
    garbled-drc-magic-nocount   "ADX DRC {Metal1 spacing < 0.14um (met1.2)} 1.000 2.000 1.100 2.100\n" 0 0 "*no DRCCOUNT*" \
    garbled-drc-magic-crash     $good 139 0 "*exited 139*" \
    garbled-drc-magic-empty     "" 0 0 "*no DRCCOUNT*"] {
    if {[want $name]} { garbled_result $name [drc::magic_result $out $rc] $want $pat }
}

# --- KLayout's decks: a real run of sky130A_mr.drc on a built cell, then
# its report and log garbled; and the same deck run with its FEOL group off
if {[want garbled-drc-klayout-*]} {
    set gds [file join $root build cells adx_inv_1.gds]
    set deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A_mr.drc]
    set runs {}
    foreach {k feol} {on 1 off 0} {
        set d [file join $gdir mr_$k]; file mkdir $d
        set rc [catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=adx_inv_1 -rd report=[file join $d mr.lyrdb] \
            -rd feol=$feol -rd beol=1 -rd offgrid=1 -rd thr=1 2>@1} log]
        dict set runs $k [list $rc $log [file join $d mr.lyrdb]]
    }
    lassign [dict get $runs on] rc log rdb
    set fh [open $rdb]; set x [read $fh]; close $fh
    foreach {name argv want pat} [list \
        garbled-drc-klayout-sound    [list $rc $log $rdb] 1 * \
        garbled-drc-klayout-missing  [list $rc $log [file join $gdir no.lyrdb]] 0 "*no report no.lyrdb*" \
        garbled-drc-klayout-empty    [list $rc $log [garbled_file empty.lyrdb ""]] 0 "*not a whole report database (0 bytes)*" \
        garbled-drc-klayout-cut      [list $rc $log [garbled_file cut.lyrdb [string range $x 0 [expr {[string length $x] / 2}]]]] 0 "*not a whole report database*" \
        garbled-drc-klayout-exit     [list 1 $log $rdb] 0 "*KLayout exited 1*" \
        garbled-drc-klayout-feol-off [lrange [dict get $runs off] 0 2] 0 "*the FEOL rules did not run*"] {
        if {[want $name]} { garbled_result $name [drc::klayout_result {*}$argv] $want $pat }
    }
}

# --- pin access: a LEF without its pins, and one lacking a pin -------------------
if {[want garbled-pins-*]} {
    set c adx_nand2_1
    set gds [file join $root build cells $c.gds]
    set lef [file join $root build cells $c.lef]
    set fh [open $lef]; set t [read $fh]; close $fh
    set pins [concat [cells::inputs $c] [cells::outputs $c]]
    # every PIN section of a signal pin removed; pin B's alone removed
    set nopins [regsub -all {\n\s*PIN (A|B|Y)\n.*?\n\s*END \1} $t ""]
    set noB [regsub {\n\s*PIN B\n.*?\n\s*END B} $t ""]
    foreach {name f want pat} [list \
        garbled-pins-sound     $lef 1 * \
        garbled-pins-no-pins   [garbled_file nopins.lef $nopins] 0 "the LEF has no signal pin*" \
        garbled-pins-lacking   [garbled_file noB.lef $noB] 0 "B: a pin of the cell, not a signal pin of the LEF"] {
        if {![want $name]} continue
        if {[catch {pinaccess::check $gds $f [drc::python] $pins} faults]} { set faults [list "ERROR $faults"] }
        if {$want} {
            result $name [expr {![llength $faults]}] "faults on the sound LEF: [join $faults {; }]"
        } else {
            result $name [expr {[llength [lsearch -all $faults $pat]] == 1}] "faults: [join $faults {; }] (want one '$pat')"
        }
    }
}
}
garbled_tests
