# Sizing tables: cells/CELL/sizing.txt, written by bin/size (the stepwise
# method of "Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 4.2).  Lines:
#   final DEV TYPE W L   -- the sizes the layout and the grader use
namespace eval sizes { variable tables [dict create] }

proc sizes::table {cell} {
    variable tables
    if {![dict exists $tables $cell]} {
        set f [file join $::env(ADX_ROOT) cells $cell sizing.txt]
        if {![file readable $f]} { error "no sizing table for $cell ($f): run 'make sizing'" }
        set t [dict create]
        set fh [open $f]
        foreach line [split [read $fh] \n] {
            if {[lindex $line 0] eq "final"} {
                lassign $line - dev type w l
                dict set t $dev [dict create type $type w $w l $l]
            }
        }
        close $fh
        if {[dict size $t] == 0} { error "sizing table $f has no 'final' lines" }
        dict set tables $cell $t
    }
    dict get $tables $cell
}

# W (um) of device DEV of CELL from its sizing table.
proc size {cell dev} {
    set t [sizes::table $cell]
    if {![dict exists $t $dev]} { error "sizing table of $cell has no device $dev" }
    dict get $t $dev w
}
