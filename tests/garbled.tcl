# Sourced by tests/run: every gate's judge given a missing or garbled
# input must fail with a reason, never pass (a check that cannot run
# fails).  Each case also has its sound twin, which must pass, so that a
# judge that fails everything is caught too.  Needs build/cells (make).
#
#   garbled-drc-*    tech/drc.tcl's judges of the Magic and KLayout decks
#   garbled-pins-*   tech/pinaccess.tcl on a LEF without pins, or lacking one
#   garbled-size-*   tech/size_check.tcl without a sizing table, on a device
#                    line without W
#   garbled-lvs-*    tech/lvs_check.tcl on netgen that crashed, or whose
#                    output stops before its final result
#   garbled-func-*   tech/function.tcl's verdict with no measures
#   garbled-sta-*    block/scripts/judge.tcl on an STA summary without a key
#   garbled-results, garbled-figure-*   bin/unmet on a garbled results
#                    file, and on a figure report without its value
#   garbled-lef-*    tech/lef_check.py on a met2 pin rect off its shape, and
#                    a rect on a layer it cannot follow
#   garbled-frame-*  tech/frame.tcl / frame_check.py without the cell's GDS,
#                    on a frame line that does not parse, on an empty frame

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
# --- SIZE: no sizing table; a device line without its W ---------------------------
set c adx_inv_1
set spice [file join $root build cells $c.spice]
set sizing [file join $root cells $c sizing.txt]
if {[want garbled-size-*]} {
    set fh [open $spice]; set net [read $fh]; close $fh
    set now [regsub -nocase {(\nX\S+\s[^\n]*?)\s+w=[0-9.e+-]+} $net {\1}]
    foreach {name sp sz want pat} [list \
        garbled-size-sound     $spice $sizing 1 * \
        garbled-size-no-table  $spice [file join $gdir no_sizing.txt] 0 "no sizing table *" \
        garbled-size-no-w      [garbled_file now.spice $now] $sizing 0 "device X*: no W or L it can read*"] {
        if {[want $name]} { lassign [sizecheck::verdict $sp $sz] ok why; garbled_result $name [list $ok {} $why] $want $pat }
    }
}
# --- LVS: a real netgen run, then its output cut and its end a crash ---------------
if {[want garbled-lvs-*]} {
    set d [file join $gdir lvs]; file mkdir $d
    set setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
    jobs::start garbled-lvs $d netgen -batch lvs "$spice $c" "[file join $root cells $c $c.cdl] $c" $setup $c.lvs.out -json
    jobs::wait garbled-lvs
    set out [jobs::output garbled-lvs]; set how [jobs::how garbled-lvs]
    set fh [open [file join $d $c.lvs.out]]; set detail [read $fh]; close $fh
    set cut [string range $out 0 [expr {[string first "Final result" $out] - 1}]]
    foreach {name o h want pat} [list \
        garbled-lvs-sound  $out $how 1 * \
        garbled-lvs-cut    $cut $how 0 "netgen gave no final result (exit 0)*" \
        garbled-lvs-crash  $cut "killed by SIGSEGV" 0 "netgen gave no final result (killed by SIGSEGV)*"] {
        if {[want $name]} { lassign [lvscheck::verdict $o $detail $h] ok why; garbled_result $name [list $ok {} [join $why {; }]] $want $pat }
    }
}
# --- FUNC: a real ngspice run of the function deck, then no measures ---------------
if {[want garbled-func-*]} {
    set d [file join $gdir func]
    spice::init_dir $d
    lassign [function::deck [list $c] tt [file join $root build cells]] deck samples
    set fh [open [file join $d function.sp] w]; puts $fh $deck; close $fh
    jobs::start garbled-func $d ngspice -b function.sp
    jobs::wait garbled-func
    set m [spice::meas [split [jobs::output garbled-func] \n]]
    foreach {name meas want} [list garbled-func-sound $m 1 garbled-func-no-measures {} 0] {
        if {![want $name]} continue
        lassign [function::evaluate $c tt $samples $meas] n bad
        set ok [expr {$n > 0 && ![llength $bad]}]
        result $name [expr {$ok == $want}] "[expr {$want ? "the sound run" : "no measures"}]: $n samples, [llength $bad] off: [join [lrange $bad 0 1] {; }]"
    }
}
# --- LEF pins: a met2 rect moved off its shape, a rect on a layer the
# check cannot follow (both were skipped once) ------------------------------------
if {[want garbled-lef-*]} {
    set c adx_fa_pt_1
    set gds [file join $root build cells $c.gds]
    set lef [file join $root build cells $c.lef]
    set fh [open $lef]; set t [read $fh]; close $fh
    # B's first met2 rect moved 40 um right, off the cell; that rect put on poly
    set at [string first "PIN B\n" $t]
    regexp -start $at -indices {LAYER met2 ;\s*RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ;} $t all
    set rect [string range $t {*}$all]
    regexp {RECT ([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)} $rect - x0 y0 x1 y1
    set moved [string replace $t {*}$all [format "LAYER met2 ;\n        RECT %.3f %s %.3f %s ;" [expr {$x0 + 40}] $y0 [expr {$x1 + 40}] $y1]]
    # (the rects after it stay on met2)
    set poly [string replace $t {*}$all [format "LAYER poly ;\n        RECT %s %s %s %s ;\n      LAYER met2 ;" $x0 $y0 $x1 $y1]]
    foreach {name f want pat} [list \
        garbled-lef-sound  $lef 1 * \
        garbled-lef-met2   [garbled_file moved.lef $moved] 0 "B: met2 rect * is not on the cell's met2" \
        garbled-lef-layer  [garbled_file poly.lef $poly] 0 "B: a rect on poly, which is neither a conductor*"] {
        if {![want $name]} continue
        set rc [catch {exec [drc::python] [file join $root tech lef_check.py] $gds $f 2>@1} out]
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
        if {$want} {
            result $name [expr {$rc == 0}] "the sound LEF: $out"
        } else {
            result $name [expr {$rc != 0 && [llength [lsearch -all $lines $pat]] == 1}] "exit $rc: $out (want one '$pat')"
        }
    }
}
# --- the BUILD frame check: no GDS; a frame line that does not parse; no line
if {[want garbled-frame-*]} {
    set c adx_inv_1
    set gds [file join $gdir $c.gds]
    file copy -force [file join $root build cells $c.gds] $gds
    set w [lindex [cells::lef_size [file join $root build cells $c.lef]] 0]
    set frame [garbled_file $c.sound.frame [join [frame::expect $w {}] \n]]
    foreach {name g f want pat} [list \
        garbled-frame-sound   $gds $frame 1 * \
        garbled-frame-nogds   [file join $gdir none.gds] $frame 0 "frame_check: Unable to open*" \
        garbled-frame-line    $gds [garbled_file $c.line.frame "nsdm band 93/44 | -10 -10 20 10 | 0 -0.19 3.22\n"] 0 "frame_check: a line that does not parse: *" \
        garbled-frame-empty   $gds [garbled_file $c.empty.frame ""] 0 "frame_check: * states no shape"] {
        if {![want $name]} continue
        set rc [catch {exec [drc::python] [file join $root tech frame_check.py] $g $f} out]
        set code [expr {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $rc}]
        set lines [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
        if {$want} {
            result $name [expr {$code == 0 && $out eq ""}] "exit $code: $out"
        } else {
            # exit 2, bad input: not 1, which says the GDS differs
            result $name [expr {$code == 2 && [llength $lines] == 1 && [string match $pat [lindex $lines 0]]}] "exit $code: $out (want exit 2 and one '$pat')"
        }
    }
}
# --- the block's STA summary: a key missing ---------------------------------------
source [file join $root block scripts judge.tcl]
foreach {name s want} {
    garbled-sta-sound       {max_slew_violations 0 max_capacitance_violations 0 max_fanout_violations 0} 1
    garbled-sta-missing-key {max_slew_violations 0 max_capacitance_violations 0} 0
} {
    if {![want $name]} continue
    set bad [judge::check_types $s]
    result $name [expr {$want ? ![llength $bad] : [lsearch $bad "no max fanout count"] >= 0}] "faults: [join $bad {; }]"
}
# --- the unmet list's inputs: a garbled test-results file; a figure report
# without its value ----------------------------------------------------------------
if {[want garbled-results] || [want garbled-figure-*]} {
    set tree [file join $gdir unmet]
    file delete -force $tree
    file mkdir [file join $tree spec] [file join $tree reports figures]
    file copy [file join $root tech] [file join $tree tech]
    set spec [dictfile::read [file join $root spec library.tcl]]
    set fig [dict get $spec figures lab_grade]
    set fh [open [file join $tree spec library.tcl] w]
    puts $fh "labs {} corners {} views {} blocks {} signoff {} damage {} items {} gates {}"
    puts $fh [list figures [dict create lab_grade $fig]]
    close $fh
    set rep [dictfile::read [file join $root [dict get $fig report]]]
    set results [garbled_file results.tcl "run {whole 1} tests {} misses {} figures {}\n"]
    proc unmet_out {tree results} {
        set rc [catch {exec [file join $::root bin unmet] -root $tree -build [file join $tree build] -results $results 2>@1} out]
        # the exit status itself, not catch's 1
        if {$rc} { set rc [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : -1}] }
        list $rc [lsearch -all -inline -not -exact [split [string trim $out] \n] "child process exited abnormally"]
    }
    if {[want garbled-results]} {
        lassign [unmet_out $tree [garbled_file garbled_results.tcl "tests \{case-lab1-x PASS"]] rc lines
        result garbled-results [expr {$rc == 2 && [llength $lines] == 1 && [string match "unmet: *" [lindex $lines 0]]}] "exit $rc: [join $lines { / }]"
    }
    foreach {name drop want pat} {
        garbled-figure-sound  {}    0 {}
        garbled-figure-value  value 1 "  UNMET figure lab_grade: * | measured: not measured (the report holds no value or cores) | *"
    } {
        if {![want $name]} continue
        set fh [open [file join $tree [dict get $fig report]] w]; puts $fh [dict remove $rep {*}$drop]; close $fh
        lassign [unmet_out $tree $results] rc lines
        set rows [lsearch -all -inline $lines "  UNMET *"]
        # the sound report: the figure meets its target today, so no row
        set meets [expr {[dict get $rep value] <= [dict get $fig max]}]
        set ok [expr {$rc == 0 && ($want ? [llength $rows] == 1 && [string match $pat [lindex $rows 0]] : [llength $rows] == !$meets)}]
        result $name $ok "exit $rc, rows: [join $rows { / }]"
    }
}
}
garbled_tests
