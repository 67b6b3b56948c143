# Deliberate test damages: broken copies of the adders' report
# (reports/adders.md) that the independent check (bin/indep report) must
# fail, each for its own fault.  Never a report to keep or commit.
#   tclsh damage.tcl MODE IN.md OUT.md
#   double    one worst delay x 2 (the first condition section's first row)
#   swap      one row's own-supply and through-input power exchanged (the
#             first condition section's second row)
#   section   one condition section removed (the last), heading and table
# Prints the damaged entry as the check names it: "tt 1.80 V 20 fF CELL"
# (a row) or "ss 1.20 V 150 fF" (a section).
lassign $argv mode src dst
if {$mode ni {double swap section}} { puts stderr "damage.tcl: unknown mode '$mode' (double, swap, section)"; exit 2 }
set fh [open $src]; set lines [split [read $fh] \n]; close $fh

proc cells_of {l} { lmap c [lrange [split $l |] 1 end-1] {string trim $c} }
proc line_of {cs} { return "| [join $cs { | }] |" }

# the condition sections: heading line index, label, its data rows' indices
set secs {}
set cur ""
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {[string match "## *" $l]} {
        set cur ""
        if {[regexp {^## (\w+) models, ([0-9.]+) V, ([0-9]+) fF } $l - c v ld]} {
            set cur [llength $secs]
            lappend secs [dict create head $i label "$c $v V $ld fF" rows {}]
        }
        continue
    }
    if {$cur ne "" && [string match |* $l] && ![regexp {^\|[-| ]+\|$} $l] && [lindex [cells_of $l] 0] ne "cell"} {
        set s [lindex $secs $cur]; dict lappend s rows $i; lset secs $cur $s
    }
}
if {[llength $secs] < 2} { puts stderr "damage.tcl: $src holds [llength $secs] condition sections"; exit 2 }
set first [lindex $secs 0]
switch -- $mode {
    double {
        set i [lindex [dict get $first rows] 0]
        set cs [cells_of [lindex $lines $i]]
        if {![regexp {^([0-9]+)(.*)$} [lindex $cs 1] - d rest]} { puts stderr "damage.tcl: no worst delay in '[lindex $lines $i]'"; exit 2 }
        lset cs 1 "[expr {2 * $d}]$rest"
        lset lines $i [line_of $cs]
        puts "[dict get $first label] [lindex $cs 0]"
    }
    swap {
        set i [lindex [dict get $first rows] 1]
        set cs [cells_of [lindex $lines $i]]
        set lines [lreplace $lines $i $i [line_of [lreplace $cs 3 4 [lindex $cs 4] [lindex $cs 3]]]]
        puts "[dict get $first label] [lindex $cs 0]"
    }
    section {
        # from its heading to the line before the next heading
        set s [lindex $secs end]
        set a [dict get $s head]
        set b [expr {[lindex [dict get $s rows] end] + 1}]
        while {$b < [llength $lines] && ![string match "## *" [lindex $lines $b]]} { incr b }
        set lines [lreplace $lines $a [expr {$b - 1}]]
        puts [dict get $s label]
    }
}
set fh [open $dst w]; puts -nonewline $fh [join $lines \n]; close $fh
