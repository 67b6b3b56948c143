# tclsh tests/char/settle.tcl OUTDIR ?NETFILE? : the settling rule reads the current
# the cell draws, not the integrator's.  The project's case c-ptr-settle
# (../shared/cases): adx_fa_ptr_1 at ss, SUM from CIN when A&B, slew
# 0.0281727 ns, load 0.114949 pF, a 200 ns window and a 2.7 ns step limit.
# The characterization's own commands for that point (char::point_cmds)
# must find both edges settled, and read each edge's supply current at the
# window's end and its peak as an independent simulation does
# (indep/sim.tcl: a deck written apart, one copy of the cell per edge, each
# from its own operating point) within `tol` (plus `abs` near zero).  Then
# the rule's limits, on the point's own measures: the supply current at
# the window's end and the output's distance from its rail each put just
# past the settling level (1 % beyond it) on one edge alone must fail that
# edge, just inside (1 % short of it) must pass.  One line per case:
# "PASS|FAIL char-settle-NAME: why"; the count first.  NETFILE (default
# the build's extracted netlist) is for the test that takes it away.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::env(ADX_ROOT) $root
foreach f {template kit cells spice bench jobs char} { source [file join $root tech $f.tcl] }
source [file join $root indep sim.tcl]
lassign $argv out net
set tol 0.10
set abs 1e-9
set cell adx_fa_ptr_1; set corner ss; set in CIN; set o SUM; set when A&B
set slew 0.0281727; set load 0.114949; set W 200e-9; set tmax 2.7e-9
set edges {1 2}
set limits {ie past 1.01 ie inside 0.99 v past 1.01 v inside 0.99}
puts "CASES [expr {1 + [llength $edges] + [llength $edges] * [llength $limits] / 3}]"; flush stdout

proc say {name ok why} { puts "[expr {$ok ? "PASS" : "FAIL"}] char-settle-$name: $why"; flush stdout }

# The independent deck: per edge a copy of the cell with its own supply,
# CIN a ramp from the state before the edge (A, B high), the load on SUM;
# the supply current at the window's end and its largest magnitude.
proc indep_deck {net vdd lib temp r cl T} {
    global cell
    set ta 1e-9
    set d "* settle: $cell CIN ramp [format %g $r] s, [format %g $cl] F on SUM\n[sim::header $lib $temp].include $net\n"
    append d "Vhi hi 0 $vdd\n"
    set ports [sim::ports $net $cell]
    foreach k {1 2} {
        lassign [expr {$k == 1 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        append d "Vs$k s$k 0 $vdd\nVc$k c$k 0 PWL(0 $v0 [format %.9g $ta] $v0 [format %.9g [expr {$ta + $r}]] $v1)\n"
        set nodes [lmap p $ports {
            switch -- $p { A - B { string cat hi } CIN { string cat c$k } VPWR - VPB { string cat s$k } VGND - VNB { string cat 0 } default { string cat x${k}_$p } }
        }]
        append d "X$k [join $nodes] $cell\nCl$k x${k}_SUM 0 [format %.6g $cl]\n"
    }
    append d [format ".tran %g %g\n" [expr {$T / 1000}] [expr {$ta + $T * 1.001}]]
    foreach k {1 2} {
        append d [format ".meas tran iend%d FIND i(Vs%d) AT=%.9g\n" $k $k [expr {$ta + $T}]]
        append d [format ".meas tran imin%d MIN i(Vs%d) FROM=%.9g TO=%.9g\n" $k $k $ta [expr {$ta + $T}]]
        append d [format ".meas tran imax%d MAX i(Vs%d) FROM=%.9g TO=%.9g\n" $k $k $ta [expr {$ta + $T}]]
    }
    append d ".end\n"
}

set rc [catch {
    lassign [spice::corner $corner] lib vdd temp
    if {$net eq ""} { set net [file join $root build cells $cell.pex.spice] }
    if {![file readable $net]} { error "no extracted netlist $net (make)" }
    set a [char::arc $cell $in $o $when]; dict set a corner $corner
    set r [expr {$slew * 1e-9 / ($char::hi - $char::lo)}]; set cl [expr {$load * 1e-12}]
    # the characterization's reading, as char::run makes it
    set dir [file join $out char]; file mkdir $dir
    spice::prepare
    set deck [char::write_deck $dir $cell $net $corner]
    set s [spice::open [file join $dir leak] $deck]; set dc [char::dc $s $cell $vdd]; set leak [char::leakage $dc]; spice::close $s
    set s [spice::open [file join $dir arc] $deck]
    set m [spice::meas [spice::cmds $s [char::point_cmds $cell $a $r $cl $W $tmax [char::i_floor $leak $vdd]]]]
    spice::close $s
    set eleak [char::edge_leak $cell $a $leak]
    lassign [char::point_values $a $m $r $cl $W $vdd $eleak] ok v
    say settled $ok [expr {$ok ? "both edges settled within [format %g [expr {$W * 1e9}]] ns" : $v}]
    # the independent simulation
    set ind [sim::run [file join $out indep] [indep_deck $net $vdd $lib $temp $r $cl $W]]
    foreach e $edges {
        foreach q [list iend$e imin$e imax$e] { if {![dict exists $ind $q]} { error "the independent simulation gave no $q" } }
        foreach q [list ie$e ip$e th$e] { if {![dict exists $m $q]} { error "the characterization gave no $q" } }
        # (the source's current flows into its + node: the cell draws -i)
        set iend [expr {abs([dict get $ind iend$e])}]
        set ipk [expr {max(abs([dict get $ind imin$e]), abs([dict get $ind imax$e]))}]
        set bad {}
        foreach {what c x} [list "current at the window's end" [dict get $m ie$e] $iend "peak current" [dict get $m ip$e] $ipk] {
            if {abs($c - $x) > $tol * $x + $abs} { lappend bad "$what: characterization [format %.4g $c] A, independent [format %.4g $x] A" }
        }
        say edge$e-current [expr {![llength $bad]}] [expr {[llength $bad] ? [join $bad {; }] : "end [format %.4g [dict get $m ie$e]] A (independent [format %.4g $iend]), peak [format %.4g [dict get $m ip$e]] A (independent [format %.4g $ipk])"}]
    }
    # the rule's limits, one edge at a time
    set pos [expr {[dict get $a sense] eq "positive_unate"}]
    foreach e $edges {
        set up [expr {($e == 1) == $pos}]
        set rail [expr {$up ? $vdd : 0.0}]
        foreach {q side k} $limits {
            set mm $m
            if {$q eq "ie"} {
                dict set mm ie$e [expr {$k * [dict get $m th$e]}]
            } else {
                set band [expr {$char::settle_v * $vdd}]
                dict set mm v$e [expr {$rail + ($up ? -1 : 1) * $k * $band}]
            }
            lassign [char::point_values $a $mm $r $cl $W $vdd $eleak] ok2 v2
            # past: not settled, for this edge and this term
            set want [expr {$side eq "inside"}]
            set why [expr {$q eq "ie" ? "edge $e: supply current *" : "edge $e: * V at the window's end"}]
            set good [expr {$want ? $ok2 : !$ok2 && [string match $why $v2]}]
            say limit-$q-edge$e-$side $good "[expr {$ok2 ? "settled" : "not settled ($v2)"}], want [expr {$want ? "settled" : "not settled: '$why'"}]"
        }
    }
} err]
if {$rc} { puts "FAIL char-settle-run: [lindex [split $err \n] 0]" }
