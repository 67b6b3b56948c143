# Deliberate test damage: broken copies of a datasheet (cells/CELL/datasheet.md), for the tests
# that must catch them: tclsh damage.tcl MODE IN.md OUT.md
#   double-delay   every worst delay of ours in "At a glance" x 2
#   double-power   every own-supply power of ours x 2
#   swap-power     own-supply and through-input power exchanged
#   swap-edge      each named worst transition written the other way
#   min-for-max    tt 1.80 V: the worst delay replaced by the smallest
#                  entry of the delay matrix, and the transition named with it
#   vmin-lower     every "worst delay within" minimum supply one step lower
#   transpose      the delay matrix of ours with from and to exchanged
#   drop-minimum   the "Minimum supply" section removed (heading and table)
#   drop-swing     the "Output swing" section removed (a reduced-swing cell's)
#   drop-matrix    the "Delay matrix, ours" section removed
#   drop-liberty   the "Liberty" section removed
#   cap-garble     tt: the Liberty section's first input capacitance of ours
#                  written with a decimal comma ("A 4,29 / 2.3")
#   vmin-none      tt: the functional minimum supply of ours printed "none"
#                  (its holds "-"), as for a cell that fails at 1.80 V
lassign $argv mode src dst
set fh [open $src]; set lines [split [read $fh] \n]; close $fh

# "| a | b |" <-> list
proc cells_of {l} { lmap c [lrange [split $l |] 1 end-1] {string trim $c} }
proc line_of {cs} { return "| [join $cs { | }] |" }
# "248 / 216" with our part changed by SCRIPT (a lambda on the number)
proc ours_map {v f} {
    set parts [split $v /]
    set o [string trim [lindex $parts 0]]
    if {![regexp {^(-?[0-9.]+)(.*)$} $o - n rest]} { return $v }
    join [lreplace $parts 0 0 "[apply $f $n]$rest "] /
}

# the sections each drop-* mode removes
set drops {drop-minimum "## Minimum supply*" drop-swing "## Output swing*" drop-matrix "## Delay matrix, ours*" drop-liberty "## Liberty (our*"}
set changed 0
set sect ""
set out {}
# the matrix of ours, for min-for-max and transpose
set mat {}
foreach l $lines {
    if {[string match "## *" $l]} { set sect $l }
    if {[string match "## Delay matrix, ours*" $sect] && [regexp {^\| [01]+ \|} $l]} { lappend mat [cells_of $l] }
}
set sect ""
foreach l $lines {
    if {[string match "## *" $l]} { set sect $l }
    if {[dict exists $drops $mode] && [string match [dict get $drops $mode] $sect]} { set changed 1; continue }
    set cs [cells_of $l]
    if {$mode eq "cap-garble" && !$changed && [string match "## Liberty (our*" $sect] && [lindex $cs 0] eq "tt" && [regexp {^(\w+ [0-9]+)\.([0-9]+ /.*)$} [lindex $cs 2] - a b]} {
        lset cs 2 "$a,$b"
        set l [line_of $cs]; set changed 1
    }
    if {$mode eq "vmin-none" && [string match "## Minimum supply*" $sect] && [lindex $cs 0] eq "tt"} {
        lset cs 1 "none / [string trim [lindex [split [lindex $cs 1] /] 1]]"
        lset cs 2 "-"
        set l [line_of $cs]; set changed 1
    }
    if {[string match "## At a glance*" $sect] && [regexp {^\w+, [0-9.]+ V$} [lindex $cs 0]] && [lindex $cs 1] ne "- / -"} {
        switch -- $mode {
            double-delay { lset cs 1 [ours_map [lindex $cs 1] {x {format %.0f [expr {2 * $x}]}}] }
            double-power { lset cs 3 [ours_map [lindex $cs 3] {x {format %.2f [expr {2 * $x}]}}] }
            swap-power {
                set a [string trim [lindex [split [lindex $cs 3] /] 0]]; set b [string trim [lindex [split [lindex $cs 4] /] 0]]
                lset cs 3 [ours_map [lindex $cs 3] [list x [list string cat $b]]]
                lset cs 4 [ours_map [lindex $cs 4] [list x [list string cat $a]]]
            }
            swap-edge {
                if {[regexp {^(\S+) -> (\S+) -> (\S+)$} [lindex $cs 2] - a b o]} { lset cs 2 "$b -> $a -> $o" }
            }
            min-for-max {
                if {[lindex $cs 0] eq "tt, 1.80 V"} {
                    set best ""; set at ""
                    foreach row $mat {
                        set from [lindex $row 0]
                        set i 0
                        foreach c [lrange $row 1 end] {
                            set to [lindex [lindex $mat $i] 0]
                            foreach v [split $c /] {
                                set v [string trim $v]
                                if {[string is double -strict $v] && ($best eq "" || $v < $best)} { set best $v; set at "$from -> $to" }
                            }
                            incr i
                        }
                    }
                    lset cs 1 [ours_map [lindex $cs 1] [list x [list string cat $best]]]
                    lset cs 2 "$at -> [lindex [split [lindex $cs 2] " "] end]"
                }
            }
        }
        set l [line_of $cs]
    }
    if {$mode eq "vmin-lower" && [string match "## Minimum supply*" $sect] && [regexp {^(tt|ss)$} [lindex $cs 0]]} {
        lset cs 3 [ours_map [lindex $cs 3] {x {format %.2f [expr {$x - 0.05}]}}]
        set l [line_of $cs]
    }
    if {$mode eq "transpose" && [string match "## Delay matrix, ours*" $sect] && [regexp {^\| [01]+ \|} $l]} {
        set r [lsearch -exact -index 0 $mat [lindex $cs 0]]
        set new [list [lindex $cs 0]]
        for {set j 0} {$j < [llength $mat]} {incr j} { lappend new [lindex $mat $j [expr {$r + 1}]] }
        set l [line_of $new]
    }
    lappend out $l
}
if {$mode ni {double-delay double-power swap-power swap-edge min-for-max vmin-lower transpose drop-minimum drop-swing drop-matrix drop-liberty cap-garble vmin-none}} { puts stderr "damage.tcl: unknown mode $mode"; exit 2 }
# a damage that found nothing to damage is no damaged copy
if {$mode in {drop-minimum drop-swing drop-matrix drop-liberty cap-garble vmin-none} && !$changed} { puts stderr "damage.tcl: $mode: nothing to damage in $src"; exit 2 }
set fh [open $dst w]; puts -nonewline $fh [join $out \n]; close $fh
