# The stepwise sizing method of "Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 4.2,
# re-derived for SKY130.  The method's conditions, stated once for every cell:
namespace eval sizing {
    variable corner   tt         ;# tt, 1.80 V, 25 C (template corners)
    variable load_ff  20         ;# fF on every output, x drive (the paper's 20 fF)
    variable driver   buf        ;# kit sky130_fd_sc_hd__buf_<drive> on every input
    variable T        2e-9       ;# each vector held 2 ns: every output settles
    variable tr       10e-12     ;# edge of the ideal source feeding the driver
    variable step     1.25       ;# one resize: the chosen device's W x 1.25
    variable grid     0.01       ;# W rounded up to 0.01 um
    variable stop     0.01       ;# stop when the worst delay improves < 1 %
    variable maxsteps 40
    variable tstep    5e-12      ;# maximum time step (FLOW-FACTS compares it with 1 ps).
                                 ;# A 20 ps step moved near-ties of the greedy choice
                                 ;# and flipped cells' results: kept at 5.
    # Delay of a transition: from the ideal source edge, through the kit
    # driver, to the 50 % crossing of the output.  Counting the driver is our
    # derivation: measured from the cell's own input (the paper's figure) a
    # wider device never costs delay against a fixed load, so "until no
    # longer improvement" would not stop; through a fixed driver the input
    # capacitance it adds is paid for, and the method finds a real optimum.
}

# Start sizes (steps a and b): NMOS at the template minimum x stack depth,
# PMOS at pn_ratio x minimum x stack depth, all x drive.
proc sizing::start {cell} {
    set d [cells::data $cell]
    set drive [expr {[dict exists $d drive] ? [dict get $d drive] : 1}]
    set w [dict create]
    dict for {dev p} [dict get $d devices] {
        set stack [dict get $p stack]
        set base [expr {[dict get $p type] eq "p" ? $row::wmin * $row::pn_ratio : $row::wmin}]
        if {[dict exists $p rule]} {
            # devices outside the paper's two rules state their own (e.g. TG)
            set base [expr {[dict get $p rule] * $row::wmin}]
        }
        dict set w $dev [round_w [expr {$base * $stack * $drive}]]
    }
    return $w
}

proc sizing::round_w {w} {
    variable grid
    format %.2f [expr {ceil($w / $grid - 1e-6) * $grid}]
}

# One resize step of a device of TYPE from W: W x step on the grid; a width
# that the row cannot draw (between one finger's band and two minimum
# fingers) becomes the nearest drawable width above W: the full band if
# that is still a gain, else the next finger count at minimum width.
proc sizing::grow {type w} {
    variable step
    set n [on_fingers $type [expr {$w * $step}]]
    if {[row::realizable $type $n]} { return $n }
    set f [row::fingers $type $n]
    set below [on_fingers $type [expr {floor(($f - 1) * [row::max_finger $type] / $sizing::grid + 1e-6) * $sizing::grid}]]
    if {$below > $w + 1e-9 && [row::realizable $type $below]} { return $below }
    on_fingers $type [expr {$f * $row::wmin}]
}

# W rounded up so that each of its fingers is on the grid (the generator
# snaps a finger to 0.01 um; a total that does not split evenly would be
# drawn wider than the table says).
proc sizing::on_fingers {type w} {
    variable grid
    set f [row::fingers $type [round_w $w]]
    set wf [expr {ceil($w / $f / $grid - 1e-6) * $grid}]
    format %.2f [expr {$wf * $f}]
}

# The cell's schematic (.cdl) with every W replaced by a parameter w_DEV.
proc sizing::param_subckt {cell} {
    set f [file join [cells::dir $cell] $cell.cdl]
    set fh [open $f]; set txt [read $fh]; close $fh
    set out {}
    foreach line [split $txt \n] {
        if {[regexp -nocase {^X(\S+)\s} $line - dev]} {
            if {![regsub -nocase {\mW=[0-9.]+} $line "W=\{w_$dev\}" line]} {
                error "$f: device X$dev has no W="
            }
        }
        lappend out $line
    }
    join $out \n
}

# Deck: the cell (parametric), kit drivers on every input, loads, and a
# .meas per (transition, changed output).  Returns {deck measures} where
# measures is a list of {name from to output}.
proc sizing::deck {cell wdict} {
    variable corner; variable load_ff; variable driver; variable T; variable tr
    set d [cells::data $cell]
    set drive [expr {[dict exists $d drive] ? [dict get $d drive] : 1}]
    lassign [spice::corner $corner] - vdd -
    set ins [dict get $d inputs]
    set k [llength $ins]
    set seq [cells::walk $k]
    set truth [cells::truth $cell]
    set drv "${row::kit}__${driver}_$drive"
    set drvnet [file join $::env(ADX_KITDIR) $drv.pex.spice]
    if {![file readable $drvnet]} { error "no extracted netlist of the driver $drv ($drvnet): run 'make kit-netlists'" }
    set deck "* sizing of $cell\n[spice::header $corner]"
    append deck ".include $drvnet\n"
    dict for {dev w} $wdict { append deck ".param w_$dev=$w\n" }
    append deck [param_subckt $cell] \n
    append deck "Vdd vdd 0 $vdd\n"
    append deck [spice::stimulus $seq $ins $vdd $T $tr] \n
    foreach in $ins { append deck "Xdrv_$in src_$in 0 0 vdd vdd $in $drv\n" }
    set conn {}
    foreach p [dict get $d pins] {
        switch -- $p { VGND - VNB { lappend conn 0 } VPWR - VPB { lappend conn vdd } default { lappend conn $p } }
    }
    append deck "Xdut [join $conn { }] $cell\n"
    foreach out [cells::outputs $cell] { append deck "Cload_$out $out 0 [expr {$load_ff * $drive}]f\n" }
    set measures {}
    set i 0
    foreach t [cells::transitions $seq] {
        incr i
        lassign $t a b
        set t0 [expr {$i * $T}]
        foreach {out va} [dict get $truth $a] {
            set vb [dict get [dict get $truth $b] $out]
            if {$va == $vb} continue
            set name "d${i}_[string tolower $out]"
            set dir [expr {$vb ? "RISE" : "FALL"}]
            append deck ".meas tran $name TRIG AT=[format %.6g $t0] TARG v($out) VAL=[expr {$vdd/2.0}] $dir=1 TD=[format %.6g $t0]\n"
            lappend measures [list $name $a $b $out]
        }
    }
    set tend [expr {([llength $seq]) * $T}]
    append deck ".end\n"
    list $deck $measures $tend
}
