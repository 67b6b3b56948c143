# tclsh tests/static/bound.tcl OUTDIR : the swing-restored Ours1's static
# current bound, at tt and ss (labs/lab9/README.md, "The restoring stage").
# Bound: in every input state, the static supply current of adx_fa_ptr_1
# (VPWR and VPB, DC) at most BOUND times the leakage of adx_fa_pt_1 alone
# (its supply current at DC, mean over the eight states: the datasheets'
# leakage), both from the extracted netlists with parasitics (build/cells,
# `make cells` first), the inputs held by ideal sources at the rails.
#   limit-static-ptr-CORNER-inside  the cell within the bound in every
#                                   state, and both outputs within 10 % of
#                                   their rails there (the DC point is the
#                                   cell's state, not a stray solution)
#   limit-static-ptr-CORNER-past    a copy of the extracted netlist with a
#                                   plain inverter output stage (the
#                                   restoring pfets taken out) past the
#                                   bound in at least one state
# One ngspice session per deck (pt_1, the cell, the copy) and corner, one
# thread each.  Decks, copies and a table per corner go to OUTDIR.
# One line per case: "PASS|FAIL limit-static-ptr-CORNER-SIDE: why".
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::env(ADX_ROOT) $root
foreach f {template cells spice} { source [file join $root tech $f.tcl] }
set out [lindex $argv 0]
file mkdir $out
set bound 10.0
set ref adx_fa_pt_1
set cell adx_fa_ptr_1
set corners [dict keys $row::corners]
puts "CASES [expr {2 * [llength $corners]}]"; flush stdout

proc netlist {c} { file join $::root build cells $c.pex.spice }
foreach c [list $ref $cell] {
    if {![file readable [netlist $c]]} {
        foreach k $::corners { foreach s {inside past} { puts "FAIL limit-static-ptr-$k-$s: no [netlist $c] (make cells)" } }
        exit 1
    }
}

# The plain-inverter copy: the extracted netlist less its restoring pfets.
# Found by structure, not by name: SB and CB are the gates of the
# inverters that drive SUM and COUT; a restoring chain is two pfets in
# series from SB or CB whose middle net touches those two pfets and
# nothing else (a mux's pfet from SB or CB reaches a net that nfets
# drive too).  Exactly two chains (four pfets) or an error.
proc base {n} { regsub {\.[tn]\d+$} $n "" }
proc plain_copy {src dst} {
    set fh [open $src]; set txt [read $fh]; close $fh
    set lines [split [string map [list "\n+" " "] $txt] \n]
    set devs [dict create]
    foreach l $lines {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__(n|p)fet\S*)} $l - n d g s b - t]} {
            dict set devs $n [list $t [base $d] [base $g] [base $s]]
        }
    }
    # the inverters' gates
    set mid [dict create]
    foreach o {SUM COUT} {
        set gs {}
        dict for {n v} $devs {
            lassign $v t d g s
            if {$o in [list $d $s] && ([lsearch -exact [list $d $s] VPWR] >= 0 || [lsearch -exact [list $d $s] VGND] >= 0)} { lappend gs $g }
        }
        set gs [lsort -unique $gs]
        if {[llength $gs] != 1} { error "$src: the gate of the inverter driving $o is not one net: $gs" }
        dict set mid $o [lindex $gs 0]
    }
    # devices on each net (S/D only)
    set on [dict create]
    dict for {n v} $devs { lassign $v t d g s; foreach x [lsort -unique [list $d $s]] { dict lappend on $x $n } }
    set drop {}
    dict for {o m} $mid {
        foreach n [dict get $on $m] {
            lassign [dict get $devs $n] t d g s
            if {$t ne "p"} continue
            set other [expr {$d eq $m ? $s : $d}]
            set there [lsort -unique [dict get $on $other]]
            if {[llength $there] != 2} continue
            if {[llength [lmap x $there {expr {[lindex [dict get $devs $x] 0] eq "p" ? $x : [continue]}}]] != 2} continue
            lappend drop {*}$there
        }
    }
    set drop [lsort -unique $drop]
    if {[llength $drop] != 4} { error "$src: found [llength $drop] restoring pfets ([join $drop {, }]), the cell has four" }
    # the chains' middle nets go with them (left with their parasitic
    # capacitors alone they would float at DC)
    set gone {}
    foreach n $drop { lassign [dict get $devs $n] t d g s; foreach x [list $d $s] { if {[llength [dict get $on $x]] == 2} { lappend gone $x } } }
    set kept {}
    foreach l $lines {
        if {[regexp {^(X\S+)\s} $l - n] && $n in $drop} continue
        if {[regexp {^[CR]\S*\s+(\S+)\s+(\S+)\s} $l - a b] && ([base $a] in $gone || [base $b] in $gone)} continue
        lappend kept $l
    }
    set fh [open $dst w]; puts $fh "* $::cell with a plain inverter output stage: restoring pfets [join $drop {, }] taken out (tests/static/bound.tcl)"; puts $fh [join $kept \n]; close $fh
    return $drop
}

# DC supply current (A) and output levels in each of the eight states.
proc states {corner name netfile subckt} {
    lassign [spice::corner $corner] - vdd -
    set d "* $name at $corner: DC in every input state\n[spice::header $corner].include $netfile\n"
    append d "Vdut vdut 0 $vdd\nVa A 0 0\nVb B 0 0\nVc CIN 0 0\n"
    append d "X0 A B CIN 0 0 vdut vdut COUT SUM $subckt\n.end\n"
    set dir [file join $::out $corner $name]
    file mkdir $dir
    set fh [open [file join $dir dc.sp] w]; puts $fh $d; close $fh
    set s [spice::open $dir dc.sp]
    set res {}
    for {set v 0} {$v < 8} {incr v} {
        set c {}
        foreach src {va vb vc} k {2 1 0} { lappend c "alter $src dc=[expr {(($v >> $k) & 1) * $vdd}]" }
        lappend c op "print i(vdut) v(sum) v(cout) i(va) i(vb) i(vc)"
        set m [spice::meas [spice::cmds $s $c]]
        foreach k {i(vdut) v(sum) v(cout) i(va) i(vb) i(vc)} {
            if {![dict exists $m $k]} { spice::close $s; error "$name at $corner, state $v: ngspice printed no $k" }
        }
        lappend res [list [expr {-[dict get $m i(vdut)]}] [dict get $m v(sum)] [dict get $m v(cout)] \
                          [dict get $m i(va)] [dict get $m i(vb)] [dict get $m i(vc)]]
    }
    spice::close $s
    return $res
}

spice::prepare
set truth [cells::truth $cell]
set copy [file join $out ${cell}_plain.pex.spice]
if {[catch {plain_copy [netlist $cell] $copy} dropped]} {
    foreach k $corners { puts "FAIL limit-static-ptr-$k-past: $dropped" }
    set copy ""
}
foreach corner $corners {
    lassign [spice::corner $corner] - vdd -
    if {[catch {
        set r0 [states $corner $ref [netlist $ref] $ref]
        set r1 [states $corner $cell [netlist $cell] $cell]
        set r2 [expr {$copy eq "" ? {} : [states $corner plain $copy $cell]}]
    } err]} {
        foreach s {inside past} { puts "FAIL limit-static-ptr-$corner-$s: $err" }
        continue
    }
    set leak 0.0
    foreach r $r0 { set leak [expr {$leak + [lindex $r 0] / 8.0}] }
    set lim [expr {$bound * $leak}]
    set tab [list "# $corner, VDD $vdd V: static supply current (nA) per state A B CIN; bound $bound x the leakage of $ref ([format %.3f [expr {$leak * 1e9}]] nA) = [format %.2f [expr {$lim * 1e9}]] nA" \
                  "# state  $ref  $cell (SUM COUT V; input currents nA)  plain-inverter copy"]
    set worst 0; set wv 0; set badlev {}
    set pworst 0; set pv 0
    for {set v 0} {$v < 8} {incr v} {
        lassign [lindex $r1 $v] i su co ia ib ic
        set want [dict get $truth $v]
        foreach {o got} [list SUM $su COUT $co] {
            set e [dict get $want $o]
            if {abs($got - $e * $vdd) > $row::func_margin * $vdd} { lappend badlev [format "%s at %s is %.3f V" $o [cells::bits $v 3] $got] }
        }
        if {$i > $worst} { set worst $i; set wv $v }
        set pi ""
        if {[llength $r2]} { set pi [lindex $r2 $v 0]; if {$pi > $pworst} { set pworst $pi; set pv $v } }
        lappend tab [format "%s  %8.3f  %8.3f (%.3f %.3f; %.2f %.2f %.2f)  %s" [cells::bits $v 3] [expr {[lindex $r0 $v 0] * 1e9}] [expr {$i * 1e9}] $su $co \
            [expr {$ia * 1e9}] [expr {$ib * 1e9}] [expr {$ic * 1e9}] [expr {$pi eq "" ? "-" : [format %.3f [expr {$pi * 1e9}]]}]]
    }
    set fh [open [file join $out $corner.txt] w]; puts $fh [join $tab \n]; close $fh
    set lead [format "bound %.2f nA (%g x %s's leakage %.3f nA)" [expr {$lim * 1e9}] $bound $ref [expr {$leak * 1e9}]]
    set ok [expr {$worst <= $lim && ![llength $badlev]}]
    puts [format "%s limit-static-ptr-%s-inside: %s: worst %.3f nA at %s (%.2f x the leakage)%s (%s)" [expr {$ok ? "PASS" : "FAIL"}] $corner $cell \
        [expr {$worst * 1e9}] [cells::bits $wv 3] [expr {$worst / $leak}] [expr {[llength $badlev] ? "; outputs off their rails: [join $badlev {, }]" : ""}] $lead]
    if {[llength $r2]} {
        set ok [expr {$pworst > $lim}]
        puts [format "%s limit-static-ptr-%s-past: the plain-inverter copy (%s taken out): worst %.3f nA at %s (%.1f x the leakage), %s the bound (%s)" [expr {$ok ? "PASS" : "FAIL"}] $corner \
            [join $dropped {, }] [expr {$pworst * 1e9}] [cells::bits $pv 3] [expr {$pworst / $leak}] [expr {$ok ? "past" : "within"}] $lead]
    }
    flush stdout
}
