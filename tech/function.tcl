# Function check: the extracted netlists (with parasitics) of a lab's cells
# in one ngspice run per corner.  Every cell walks all ordered input
# transitions (cells::walk); at the end of each vector every output must be
# within func_margin x VDD of its truth-table rail.  A reduced-swing cell
# states its levels in its data (swing {LO HI}, fractions of VDD): its
# outputs must be within func_margin x (HI - LO) of those levels, a margin
# of its own swing, so that the two limits stay apart however narrow the
# swing (with a margin of VDD, a swing under 2 x func_margin would let an
# output stuck between the levels pass for both).
namespace eval function {
    # Each vector is held 5 ns, the paper's shortest pulse (its 200 MHz): a
    # function check at the paper's speed, not a speed test (the bench
    # measures speed).  It was 2 ns, an arbitrary window, until the AL-3
    # adder's SUM, three gates and two transmission gates deep, took longer
    # than that at ss to reach 90 % of the rail.
    variable T      5e-9
    variable tr     50e-12   ;# input edges
    variable load   20       ;# fF on every output
}

# Deck for CELLS at CORNER; netlists NETDIR/CELL.pex.spice.  Returns
# {deck samples}: samples = list of {measure cell vector output expected}.
proc function::deck {cells corner netdir} {
    variable T; variable tr; variable load
    lassign [spice::corner $corner] - vdd -
    set deck "* function check, corner $corner\n[spice::header $corner]Vdd vdd 0 $vdd\n"
    set samples {}
    set tend 0
    foreach cell $cells {
        append deck ".include [file join $netdir $cell.pex.spice]\n"
        set ins [cells::inputs $cell]
        set seq [cells::walk [llength $ins]]
        set truth [cells::truth $cell]
        set stim [spice::stimulus $seq $ins $vdd $T $tr]
        # per-cell node names: src_A -> c<cell>_A
        foreach in $ins { set stim [string map [list "src_$in " "${cell}_$in "] $stim] }
        set stim [string map [list Vsrc_ V${cell}_] $stim]
        append deck $stim \n
        set conn {}
        foreach p [dict get [cells::data $cell] pins] {
            switch -- $p { VGND - VNB { lappend conn 0 } VPWR - VPB { lappend conn vdd } default { lappend conn ${cell}_$p } }
        }
        append deck "X$cell [join $conn { }] $cell\n"
        foreach out [cells::outputs $cell] { append deck "C${cell}_$out ${cell}_$out 0 ${load}f\n" }
        set i 0
        foreach v $seq {
            set t [expr {($i + 1) * $T - $tr}]
            foreach {out bit} [dict get $truth $v] {
                set m "f_[string tolower ${cell}_${i}_$out]"
                append deck ".meas tran $m FIND v(${cell}_$out) AT=[format %.6g $t]\n"
                lappend samples [list $m $cell $v $out $bit]
            }
            incr i
        }
        set tend [expr {max($tend, [llength $seq] * $T)}]
    }
    # First step 5 ps, maximum step one input edge (tr).  The check samples
    # settled levels, so it needs no finer step: with the maximum step at
    # 5 ps (ngspice takes the first argument as the maximum when none is
    # given) the AL-3 run took many times as long for the same levels.
    append deck ".control\ntran 5p [format %.6g $tend] 0 [format %g $tr]\nquit\n.endc\n.end\n"
    list $deck $samples
}

# Judge CELL's samples from measures M: returns {n failures}, each
# failure a short text naming the vector, output, value and limit.
proc function::evaluate {cell corner samples m} {
    lassign [spice::corner $corner] - vdd -
    set d [cells::data $cell]
    # reduced-swing cells state their levels as fractions of VDD
    set lo 0.0; set hi $vdd
    if {[dict exists $d swing]} {
        lassign [dict get $d swing] lo hi
        if {!($lo >= 0 && $lo < $hi && $hi <= 1)} { error "$cell: swing {[dict get $d swing]} is not {LO HI} with 0 <= LO < HI <= 1" }
        set lo [expr {$lo * $vdd}]; set hi [expr {$hi * $vdd}]
    }
    set margin [expr {$row::func_margin * ($hi - $lo)}]
    set k [llength [cells::inputs $cell]]
    set n 0
    set bad {}
    foreach s $samples {
        lassign $s name c v out bit
        if {$c ne $cell} continue
        incr n
        if {![dict exists $m $name]} { lappend bad "[cells::bits $v $k]: $out no value"; continue }
        set val [dict get $m $name]
        if {$bit ? $val < $hi - $margin : $val > $lo + $margin} {
            lappend bad [format "%s: %s=%.3fV (want %s)" [cells::bits $v $k] $out $val \
                [expr {$bit ? [format ">=%.3f" [expr {$hi - $margin}]] : [format "<=%.3f" [expr {$lo + $margin}]]}]]
        }
    }
    list $n $bad
}

# ngspice's own complaint, for a report line.
proc function::errors {out} {
    set e [lsearch -all -inline -regexp [split $out \n] {(?i)error|could not find|singular|too small}]
    string trim [join [lsort -unique [lrange $e 0 2]] "; "]
}
