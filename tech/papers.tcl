# The two reference papers, found in the seeds folder (../shared/seeds
# beside the project, or ADX_SEEDS) by their title lines, never by a file
# name: the folder's names may change, the titles do not.
#
#   papers::find KEY ?DIR?   the file that carries paper KEY's title, or an
#                            error that names the title and the folder
#   tclsh tech/papers.tcl [DIR]   every paper, one "KEY FILE" line each;
#                            exit 1 and one line when one is missing
namespace eval papers {
    # KEY -> the title as printed at the head of the paper
    variable titles {
        mixed-logic      "Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length"
        pass-transistor  "Implementation of energy efficient adder for ALU using modified pass transistor logic"
    }
    # a title stands in a paper's head: its first lines (the pass-transistor
    # paper's starts on line 9, broken over two lines)
    variable head_lines 40
}

proc papers::dir {} {
    if {[info exists ::env(ADX_SEEDS)] && $::env(ADX_SEEDS) ne ""} { return $::env(ADX_SEEDS) }
    set root [expr {[info exists ::env(ADX_ROOT)] ? $::env(ADX_ROOT) : [file dirname [file dirname [file normalize [info script]]]]}]
    file join [file dirname $root] shared seeds
}

# a paper's head as one line of words: markup (#, *) and line breaks are
# not part of a title
proc papers::head {f} {
    variable head_lines
    set fh [open $f]
    set lines {}
    while {[llength $lines] < $head_lines && [gets $fh l] >= 0} { lappend lines $l }
    close $fh
    string trim [regsub -all {\s+} [string map {# " " * " "} [join $lines " "]] " "]
}

proc papers::find {key {dir ""}} {
    variable titles
    if {![dict exists $titles $key]} { error "no paper '$key' (papers: [join [dict keys $titles] {, }])" }
    set title [dict get $titles $key]
    if {$dir eq ""} { set dir [dir] }
    set hits {}
    foreach f [lsort [glob -nocomplain -type f -directory $dir *.txt]] {
        if {[string first $title [head $f]] >= 0} { lappend hits $f }
    }
    if {![llength $hits]} { error "no file in $dir carries the title \"$title\"" }
    if {[llength $hits] > 1} { error "[llength $hits] files in $dir carry the title \"$title\": [join [lmap f $hits {file tail $f}] {, }]" }
    lindex $hits 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set d [lindex $argv 0]
    foreach key [dict keys $papers::titles] {
        if {[catch {papers::find $key $d} f]} { puts stderr "papers: $f"; exit 1 }
        puts "$key $f"
    }
}
