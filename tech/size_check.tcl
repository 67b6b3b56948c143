# The grader's SIZE verdict on one cell's extracted netlist: every device
# lvt, L the row's, W >= the row's minimum, and, with parallel fingers
# summed, the widths the sizing table's in whole grid steps (a device one
# step off is another W, although netgen's 1 % lets it through LVS).
# A device line it cannot read, or no sizing table, is a fault, never a
# pass.
#
#   sizecheck::verdict SPICE SIZING   {ok text}: text the faults, or what matched
namespace eval sizecheck {}

# Extracted devices: {name model d g s b w l}; lines it cannot read: {line}
proc sizecheck::devices {f} {
    set fh [open $f]; set txt [read $fh]; close $fh
    set txt [string map [list "\n+" " "] $txt]
    set devs {}; set bad {}
    foreach line [split $txt \n] {
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line - n d g s b model rest]} continue
        if {![regexp -nocase {\mw=([0-9.e+-]+)} $rest - w] || ![regexp -nocase {\ml=([0-9.e+-]+)} $rest - l] ||
            ![string is double -strict $w] || ![string is double -strict $l]} { lappend bad "device X$n: no W or L it can read" ; continue }
        lappend devs [list $n $model $d $g $s $b $w $l]
    }
    list $devs $bad
}

# a width in whole grid steps, and back in um
proc sizecheck::steps {w} { expr {round($w / $row::grid)} }
proc sizecheck::um {n} { format %.3f [expr {$n * $row::grid}] }

proc sizecheck::verdict {spice sizing} {
    if {![file readable $sizing]} { return [list 0 "no sizing table $sizing"] }
    if {![file readable $spice]} { return [list 0 "no extracted netlist $spice"] }
    set table [dict create]
    set fh [open $sizing]
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "final"} { lassign $line - dev type w l; dict set table $dev [list $type $w $l] }
    }
    close $fh
    if {![dict size $table]} { return [list 0 "the sizing table $sizing has no final line"] }
    lassign [devices $spice] devs bad
    if {![llength $devs] && ![llength $bad]} { lappend bad "no device in $spice" }
    set merged [dict create]
    foreach dv $devs {
        lassign $dv n model d g s b w l
        set type [expr {[string match *nfet_01v8_lvt $model] ? "nfet" : [string match *pfet_01v8_lvt $model] ? "pfet" : ""}]
        if {$type eq ""} { lappend bad "device X$n is $model, not ${row::nfet} or ${row::pfet}"; continue }
        if {abs($l - $row::L) > 1e-6} { lappend bad "device X$n ($type, gate $g) has L = $l, the row's L is $row::L" }
        if {$w < $row::wmin - 1e-6} { lappend bad "device X$n ($type, gate $g) has W = $w < $row::wmin (template minimum)" }
        set key [list $type $g [lsort [list $d $s]]]
        dict set merged $key [expr {([dict exists $merged $key] ? [dict get $merged $key] : 0) + $w}]
    }
    # table devices vs merged extracted devices, matched by type and width
    set want {}
    dict for {dev v} $table { lassign $v type w; lappend want [list $type [steps $w] $dev] }
    set have {}
    dict for {key w} $merged { lappend have [list [lindex $key 0] [steps $w] "gate [lindex $key 1]"] }
    foreach h $have {
        set hit -1
        foreach j [lsearch -index 0 -all $want [lindex $h 0]] { if {[lindex $want $j 1] == [lindex $h 1]} { set hit $j; break } }
        if {$hit >= 0} { set want [lreplace $want $hit $hit] } else { lappend bad "extracted [lindex $h 0] W = [um [lindex $h 1]] ([lindex $h 2]) is not in the sizing table" }
    }
    foreach wv $want { lappend bad "table device [lindex $wv 2] ([lindex $wv 0] W = [um [lindex $wv 1]]) not found in the layout" }
    if {[llength $bad]} { return [list 0 [join [lrange $bad 0 3] {; }]] }
    list 1 "[dict size $table] devices match cells/[file tail [file dirname $sizing]]/[file tail $sizing] (lvt, L $row::L, W >= $row::wmin)"
}
