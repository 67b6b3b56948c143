# tclsh tests/indep/report.tcl OUTDIR ?CACHE? : the independent checker (bin/indep
# report) on the adders' report (reports/adders.md), then on its damaged
# copies (tests/cases/report/damage.tcl), each of which must fail for its
# own fault: exit 1, a FAIL line for the damaged entry, and no FAIL line
# beyond the untouched report's but the damaged entry's.
# Prints bin/indep's lines for the report itself (its summary line:
# "indep: adders.report: N entries, M off tolerance"), then one line per
# copy: "PASS|FAIL indep-damaged-report-KIND: why".  The copies ask for
# the report's own decks (one cache), but for the doubled delay's walk.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv out cache
file mkdir $out
set indep [file join $root bin indep]
if {$cache eq ""} { set cache [file join $out cache] }

proc fails {f} {
    if {![file readable $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    lsearch -all -inline [split $t \n] FAIL*
}
proc report {name ok why} { puts "[expr {$ok ? "PASS" : "FAIL"}] indep-damaged-report-$name: $why"; flush stdout }

set rc [catch {exec $indep -j 1 -cache $cache -o $out report 2>@1} o]
puts [regsub {\nchild process exited abnormally$} $o ""]; flush stdout
set base [fails [file join $out adders.report.txt]]

# each damage: the FAIL lines that must appear (globs after "FAIL <entry>")
set want {
    double  {{ worst delay:*}}
    swap    {{ own supply:*} { through inputs:*}}
    section {{: no section*}}
}
dict for {mode pats} $want {
    set f [file join $out adders-$mode.md]
    if {[catch {exec tclsh [file join $root tests cases report damage.tcl] $mode [file join $root reports adders.md] $f 2>@1} at]} { report $mode 0 "damage.tcl: $at"; continue }
    set rc [catch {exec $indep -j 1 -cache $cache -o [file join $out $mode] -report $f report 2>@1} o]
    set code [expr {$rc ? [lindex $::errorCode 2] : 0}]
    set fl [fails [file join $out $mode adders-$mode.report.txt]]
    set missing [lmap p $pats { if {[llength [lsearch -all -glob $fl "FAIL $at$p"]]} continue; set p }]
    # beyond the untouched report's FAIL lines: only the damaged entry's
    set other [lmap l $fl { if {$l in $base || [string match "FAIL $at*" $l]} continue; set l }]
    set ok [expr {$code == 1 && ![llength $missing] && ![llength $other]}]
    report $mode $ok "$at: exit $code, [llength $fl] FAIL lines[expr {[llength $missing] ? "; none for: [join $missing {, }]" : ""}][expr {[llength $other] ? "; others: [join [lrange $other 0 1] {; }]" : ""}]: [join [lrange [lsearch -all -inline -glob $fl "FAIL $at*"] 0 1] {; }]"
}
