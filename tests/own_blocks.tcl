# An attempt as a student's file would hold it: every gate block of the
# library (tech/blocks.tcl) that the attempt calls and its lab does not
# allow, written into a copy of the attempt as the attempt's own procs.
# The grader treats every attempt alike; a project case that draws with a
# later lab's block is graded through such a copy.
#
#   own_blocks::write LAB ATTEMPT OUT ?KEEP?   writes OUT; returns the
#       blocks written out.  Blocks in KEEP are left calling the library's
#       (the lab refuses them).
#
# What an attempt calls is read from its text and the project files it
# draws through: a lab's reference (sourced, or broken by
# break_reference) and the lab's cells that a file names.
namespace eval own_blocks {}

# the library's blocks, read once in a child interpreter: name -> {args body}
proc own_blocks::library {} {
    variable lib
    if {[info exists lib]} { return $lib }
    set i [interp create]
    $i eval [list set ::env(ADX_ROOT) $::root]
    $i eval { namespace eval magic {} }
    foreach f {template draw sizes} { $i eval [list source [file join $::root tech $f.tcl]] }
    set before [$i eval { info procs ::* }]
    $i eval [list source [file join $::root tech blocks.tcl]]
    set lib [dict create]
    foreach q [$i eval { info procs ::* }] {
        if {$q in $before} continue
        set p [string trimleft $q :]
        set args {}
        foreach a [$i eval [list info args $q]] {
            if {[$i eval [list info default $q $a dv]]} { lappend args [list $a [$i eval { set dv }]] } else { lappend args $a }
        }
        dict set lib $p [list $args [$i eval [list info body $q]]]
    }
    interp delete $i
    return $lib
}

proc own_blocks::text {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the files an attempt draws through: itself, its lab's reference where it
# uses it, and the lab's cells any of them names
proc own_blocks::files {lab attempt} {
    set ref [file join $::root labs $lab reference.tcl]
    set files [list $attempt]
    if {[regexp {reference\.tcl|break_reference} [text $attempt]]} { lappend files $ref }
    set cells [dict get [dictfile::read [file join $::root labs $lab lab.tcl]] cells]
    foreach f $files {
        foreach c $cells {
            set cf [file join $::root cells $c $c.tcl]
            if {$cf ni $files && [string first $c [text $f]] >= 0} { lappend files $cf }
        }
    }
    return $files
}

proc own_blocks::write {lab attempt out {keep {}}} {
    set lib [library]
    set allowed [dict get [dictfile::read [file join $::root labs $lab lab.tcl]] blocks]
    set words ""
    foreach f [files $lab $attempt] { append words [text $f] \n }
    # the blocks named, then those they call, until none is added
    set called {}
    set todo [lmap p [dict keys $lib] { expr {[regexp "\\m$p\\M" $words] ? $p : [continue]} }]
    while {[llength $todo]} {
        set p [lindex $todo 0]; set todo [lrange $todo 1 end]
        if {$p in $called} continue
        lappend called $p
        foreach q [dict keys $lib] { if {$q ni $called && [regexp "\\m$q\\M" [lindex [dict get $lib $p] 1]]} { lappend todo $q } }
    }
    # an attempt's own proc of that name stays its own
    set own [regexp -all -inline -line {^\s*proc\s+:*(\S+)} [text $attempt]]
    set out_procs {}
    foreach p [lsort $called] {
        if {$p in $allowed || $p in $keep || [lsearch -exact $own $p] >= 0} continue
        lappend out_procs $p
    }
    set t [text $attempt]
    if {[llength $out_procs]} {
        append t "\n# The library's gate blocks that this attempt calls and $lab does not\n# allow, written out as the attempt's own procs (tests/own_blocks.tcl).\n"
        foreach p $out_procs { lassign [dict get $lib $p] args body; append t [list proc $p $args $body] \n }
    }
    file mkdir [file dirname $out]
    set fh [open $out w]; puts -nonewline $fh $t; close $fh
    return $out_procs
}
