# Cell data (cells/CELL/CELL.cell, a Tcl dict) and what follows from it:
# the truth table and the vector walk that every simulation uses.
#
#   cells::data CELL                 the dict (pins inputs outputs kit drive devices)
#   cells::dir CELL                  its folder
#   cells::truth CELL                dict: vector (int, first input = MSB) -> {out bit ...}
#   cells::walk K                    vector sequence covering every ordered pair of
#                                    the 2^K vectors exactly once (Eulerian circuit)
#   cells::transitions SEQ           list of {from to} of a sequence
#   cells::lef_size LEF              {width height} (um) of a one-cell LEF's SIZE

source [file join [file dirname [info script]] dictfile.tcl]
namespace eval cells { variable cache [dict create] }

proc cells::root {} { return $::env(ADX_ROOT) }
proc cells::dir {cell} { file join [root] cells $cell }

proc cells::data {cell} {
    variable cache
    if {![dict exists $cache $cell]} {
        set f [file join [dir $cell] $cell.cell]
        if {![file readable $f]} { error "no cell data for $cell ($f)" }
        set txt [dictfile::read $f]
        foreach k {pins inputs outputs devices} {
            if {![dict exists $txt $k]} { error "$f lacks '$k'" }
        }
        dict set cache $cell $txt
    }
    dict get $cache $cell
}

proc cells::inputs {cell} { dict get [data $cell] inputs }
proc cells::outputs {cell} { dict keys [dict get [data $cell] outputs] }

# Evaluate the outputs for every input vector.
proc cells::truth {cell} {
    set d [data $cell]
    set ins [dict get $d inputs]
    set k [llength $ins]
    set t [dict create]
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set env [dict create]
        set i 0
        foreach in $ins {
            dict set env $in [expr {($v >> ($k - 1 - $i)) & 1}]
            incr i
        }
        set row {}
        dict for {out ex} [dict get $d outputs] {
            lappend row $out [expr {[apply [list env "dict with env {expr {$ex}}"] $env] ? 1 : 0}]
        }
        dict set t $v $row
    }
    return $t
}

# Eulerian circuit of the complete digraph on 2^K vertices (Hierholzer):
# starts and ends at 0, uses every ordered pair (a != b) exactly once.
proc cells::walk {k} {
    set n [expr {1 << $k}]
    if {$n == 1} { return {0} }
    # out-edges, next unused per vertex
    for {set a 0} {$a < $n} {incr a} {
        set outs($a) {}
        for {set b 0} {$b < $n} {incr b} { if {$b != $a} { lappend outs($a) $b } }
    }
    set stack {0}
    set path {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $outs($v)]} {
            set w [lindex $outs($v) 0]
            set outs($v) [lrange $outs($v) 1 end]
            lappend stack $w
        } else {
            lappend path $v
            set stack [lrange $stack 0 end-1]
        }
    }
    lreverse $path
}

proc cells::transitions {seq} {
    set tr {}
    for {set i 1} {$i < [llength $seq]} {incr i} {
        lappend tr [list [lindex $seq [expr {$i - 1}]] [lindex $seq $i]]
    }
    return $tr
}

# Vector v as a bit string, first input first ("011").
proc cells::bits {v k} {
    set s ""
    for {set i [expr {$k - 1}]} {$i >= 0} {incr i -1} { append s [expr {($v >> $i) & 1}] }
    return $s
}

proc cells::lef_size {lef} {
    set fh [open $lef]; set t [read $fh]; close $fh
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $t - w h]} { error "no SIZE in $lef" }
    list $w $h
}
