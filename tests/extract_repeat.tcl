# tclsh tests/extract_repeat.tcl OUTDIR CELL : the same netlists from every
# extraction of one cell.  bin/build-cells twice, into folders whose paths
# differ in length, the second with a larger environment, must give the
# plain and the parasitic netlist byte for byte as the build did
# (build/cells).  The comparison's own damaged input: the parasitic netlist
# with one capacitor's value moved in its last digit must differ.
# One line per case: "PASS|FAIL extract-repeat[-damaged]: why"; the count
# first.
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv out cell
puts "CASES 2"; flush stdout
proc slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# the files of the netlists that differ from the build's
proc differ {dir cell} {
    set bad {}
    foreach ext {spice pex.spice} {
        set a [file join $::root build cells $cell.$ext]; set b [file join $dir $cell.$ext]
        if {![file readable $a] || ![file readable $b]} { lappend bad "$cell.$ext missing"; continue }
        if {[slurp $a] ne [slurp $b]} { lappend bad "$cell.$ext differs from build/cells" }
    }
    return $bad
}
file delete -force $out
set bad {}
foreach d [list [file join $out a] [file join $out a-folder-whose-path-is-longer]] extra {0 4000} {
    set pre [expr {$extra ? [list env ADX_FILLER=[string repeat x $extra]] : {}}]
    if {[catch {exec {*}$pre [file join $root bin build-cells] $d $cell 2>@1} e]} { lappend bad "build-cells in $d: [string range $e end-300 end]"; continue }
    lappend bad {*}[lmap x [differ $d $cell] {string cat "$x ($d)"}]
}
puts "[expr {[llength $bad] ? "FAIL" : "PASS"}] extract-repeat: [expr {[llength $bad] ? [join $bad {; }] : "two more extractions of $cell, identical to the build's"}]"
# the damaged copy: the first capacitor's value one unit of its last digit up
set t [slurp [file join $root build cells $cell.pex.spice]]
set ok [regexp -indices -line {^C\d+ \S+ \S+ ([0-9.]+)} $t - span]
set d [file join $out damaged]; file mkdir $d
if {$ok} {
    set v [string range $t {*}$span]
    set digits [string length [lindex [split $v .] 1]]
    set moved [format %.${digits}f [expr {$v + pow(10, -$digits)}]]
    set t [string replace $t {*}$span $moved]
    foreach ext {spice pex.spice} { file copy -force [file join $root build cells $cell.$ext] [file join $d $cell.$ext] }
    set fh [open [file join $d $cell.pex.spice] w]; puts -nonewline $fh $t; close $fh
    set why [differ $d $cell]
    set ok [expr {$why eq [list "$cell.pex.spice differs from build/cells"]}]
} else { set why "no capacitor in the netlist" }
puts "[expr {$ok ? "PASS" : "FAIL"}] extract-repeat-damaged: a capacitor moved by one unit of its last digit: [join $why {; }]"
