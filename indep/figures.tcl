# The independent check of one cell's datasheet (cells/CELL/datasheet.md):
# every figure of ours it prints, simulated again by decks of its own
# (none of tech/bench.tcl, char.tcl or spice.tcl).  It shares the
# extracted netlists, the kit's models, the Liberty reader, and the
# conditions the datasheet states (driver, its input edge, load, the fH
# rule); the power patterns are read from the paper's Table 2 itself.
#
#   at a glance       each row (corner, supply): the worst delay of every
#                     transition and the one it names, own and through-input
#                     power over the nine sub-patterns, energy, leakage,
#                     "(fails)" where the cell does not work there
#   minimum supply    works at the stated supply and not one step below
#                     (for both of its minima); a minimum at the sweep's
#                     last step is checked to work there only; "none"
#                     (figcheck::check_none) not working at the sweep's
#                     first step
#   output swing      a reduced-swing cell's levels, at every step of the
#                     sweep down to its last, and what its outputs do there
#   delay matrix      ours at tt 1.80 V: every entry
#   Liberty section   each figure against the committed Liberty (which
#                     indep/liberty.tcl checks against simulation)
#
# Each section must be there, with a row for the corner checked (a
# datasheet prints all of them: a reduced-swing cell a swing section and a
# "(no Liberty" row, a timed cell its Liberty's figures), and every figure
# must read: a missing section or row, or a figure that cannot be read,
# is a FAIL line, never a pass.
namespace eval figcheck {
    # tolerances {relative absolute}: the printed figures carry 3-4 digits
    variable tol {
        delay   {0.02 1e-12}
        power   {0.03 0.01e-6}
        energy  {0.03 0.1e-15}
        leakage {0.03 0.01e-9}
        level   {0.01 0.002}
        cap     {0.005 0.01e-15}
        lib     {0.005 1e-12}
    }
    variable level_frac 0.10     ;# "within 10 % of its rail" (the datasheet's words)
    variable hold_k 10           ;# "a window of 10 x the delay"
    variable hold_min 2e-9
    variable hold_cap 100e-9     ;# "at most 100 ns"
    variable bound 5e-9          ;# "worst delay within 5 ns"
    variable vstep 0.05          ;# "0.05 V steps"
    variable vhigh 1.80          ;# the sweep's first step ("1.80 V down")
    variable vlow 0.50           ;# the sweep's last step
    # walks and power patterns: the tight defaults (sim::options) with KLU.
    # Looser settings are a third of the time on adx_fa_al3_1, within 0.3 %
    # (delays) and 0.5 % (powers), but not on adx_fa_ptr_1: trapezoidal at
    # reltol 1e-3, trtol 1 reads its tt 1.20 V worst delay 5 % short and
    # its matrix up to 4 % off, gear at reltol 1e-4, trtol 1 its matrix
    # 4 % off, each past the datasheet's 2 %
    variable opts "klu"
}

# ---------------------------------------------------------------- reading
proc figcheck::read_text {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# The table under heading HEAD: its data rows as lists of trimmed cells.
proc figcheck::table {text head} {
    set at [string first $head $text]
    if {$at < 0} { return {} }
    set rows {}; set seen 0
    foreach l [lrange [split [string range $text $at end] \n] 1 end] {
        if {![string match |* $l]} { if {$seen} break; continue }
        set seen 1
        if {[regexp {^\|[-| ]+\|$} $l]} continue
        lappend rows [lmap c [lrange [split $l |] 1 end-1] {string trim $c}]
    }
    lrange $rows 1 end
}

# The conditions the datasheet states.
proc figcheck::conditions {text} {
    foreach {k re} {
        driver {every input through one `(\w+)`}
        ramp   {an ideal ramp of ([0-9.]+) ps}
        load   {([0-9.]+) fF on every output}
        pwmin  {fH pulse = max\(([0-9.]+) ns}
        pwk    {fH pulse = max\([0-9.]+ ns, ([0-9.]+) x worst delay\)}
        sub    {sub-patterns \(Table 2\) of ([0-9]+) fH periods each}
        settle {after ([0-9]+) settling period}
    } {
        if {![regexp $re $text - v]} { error "the datasheet does not state its $k ($re)" }
        dict set c $k $v
    }
    return $c
}

# Table 2 of the paper: per sub-pattern the frequency of each input
# (H, M, L, MD), read from the paper's own text.
proc figcheck::patterns {} {
    set f [papers::find mixed-logic]
    set t [read_text $f]
    set at [string first "Table 2. Power Measurement Input Sub-Patterns" $t]
    if {$at < 0} { error "no Table 2 of sub-patterns in the mixed-logic adder paper ($f)" }
    set pats {}
    foreach l [split [string range $t $at [expr {$at + 2000}]] \n] {
        if {![regexp {^([1-9])\t(.*)$} $l - n rest]} continue
        # "$\mathbf{f}_{\mathrm{H}}$", "$f_{\rm H}$", "$f_M$" -> H
        set fs {}
        foreach c [split $rest \t] {
            set c [regsub -all {\\(mathbf|mathrm|rm)} $c ""]
            set c [string map {\{ "" \} "" $ "" " " ""} $c]
            if {[regexp {^f_(MD|H|M|L)$} $c - f]} { lappend fs $f }
        }
        if {[llength $fs] != 3} { error "Table 2 row $n: cannot read its three frequencies" }
        lappend pats $fs
    }
    if {[llength $pats] != 9} { error "Table 2: [llength $pats] rows read, 9 expected" }
    return $pats
}

# ---------------------------------------------------------------- decks
# {lib temp} of the datasheet's corner NAME: the template's corners
proc figcheck::corner_of {name} {
    if {![dict exists $row::corners $name]} { error "unknown corner '$name'" }
    lassign [dict get $row::corners $name] lib - temp
    list $lib $temp
}

# The bench deck: DUT NET (ports from its .subckt), each input through
# one DRIVER whose input is an ideal source; supplies Vc (cell) and Vd
# (drivers); load on every output.  SRC: dict input -> source text
# (levels 0/1 of the DUT pin, as a function of time).
proc figcheck::deck {dut net drvnet drv ins outs lib temp vdd load srcs extra {opts ""}} {
    set d "* indep datasheet: $dut\n[sim::header $lib $temp $opts].include $drvnet\n"
    if {[file normalize $net] ne [file normalize $drvnet]} { append d ".include $net\n" }
    append d "Vc vc 0 $vdd\nVd vd 0 $vdd\n"
    set dports [sim::ports $drvnet $drv]
    foreach p $ins {
        # the driver inverts: its input is the complement of the pin
        append d "Vs_$p s_$p 0 [dict get $srcs $p]\n"
        set conn [lmap q $dports {
            switch -- $q { A { string cat s_$p } Y { string cat $p } VPWR - VPB { string cat vd } default { string cat 0 } }
        }]
        append d "Xd_$p [join $conn] $drv\n"
    }
    set conn [lmap q [sim::ports $net $dut] {
        if {$q in {VPWR VPB}} { string cat vc } elseif {$q in {VGND VNB}} { string cat 0 } else { set q }
    }]
    append d "Xc [join $conn] $dut\n"
    foreach o $outs { append d "Cl_$o $o 0 ${load}f\n" }
    append d $extra ".end\n"
}

# The source of input bit I of a vector sequence held T each, edges R:
# the driver's input, so the complement of the bit.
proc figcheck::seq_source {seq k i vdd T r} {
    set bit [expr {$k - 1 - $i}]
    set prev [expr {([lindex $seq 0] >> $bit) & 1}]
    set pts [list 0 [expr {(1 - $prev) * $vdd}]]
    for {set n 1} {$n < [llength $seq]} {incr n} {
        set b [expr {([lindex $seq $n] >> $bit) & 1}]
        if {$b == $prev} continue
        lappend pts [format %.9g [expr {$n * $T}]] [expr {(1 - $prev) * $vdd}] [format %.9g [expr {$n * $T + $r}]] [expr {(1 - $b) * $vdd}]
        set prev $b
    }
    return "PWL([join $pts])"
}

# A sequence of vectors in which every ordered pair of distinct vectors
# follows once (an Euler circuit of the complete digraph, by depth-first
# splicing): each vector is entered from every other.
proc figcheck::pairs_sequence {k} {
    variable next
    set n [expr {1 << $k}]
    for {set v 0} {$v < $n} {incr v} {
        set next($v) {}
        for {set w [expr {$n - 1}]} {$w >= 0} {incr w -1} { if {$w != $v} { lappend next($v) $w } }
    }
    set circuit {}
    euler_visit 0 circuit
    lreverse $circuit
}
proc figcheck::euler_visit {v var} {
    variable next
    upvar $var circuit
    while {[llength $next($v)]} {
        set w [lindex $next($v) end]
        set next($v) [lrange $next($v) 0 end-1]
        euler_visit $w circuit
    }
    lappend circuit $v
}

# One walk at (corner, vdd) with hold T: the delay of every transition
# {from to out} -> s or NR, and every vector's output levels at its end.
proc figcheck::walk {dut net cond ins outs truth lib temp vdd T dir} {
    variable opts
    set k [llength $ins]
    set seq [pairs_sequence $k]
    set r [expr {[dict get $cond ramp] * 1e-12}]
    set srcs [dict create]
    set i 0
    foreach p $ins { dict set srcs $p [seq_source $seq $k $i $vdd $T $r]; incr i }
    set meas ""
    set half [expr {$vdd / 2.0}]
    set first [dict create]
    for {set n 1} {$n < [llength $seq]} {incr n} {
        set a [lindex $seq [expr {$n - 1}]]; set b [lindex $seq $n]
        set t0 [expr {$n * $T}]
        set j 0
        foreach p $ins {
            set bit [expr {$k - 1 - $j}]
            if {(($a >> $bit) & 1) != (($b >> $bit) & 1)} {
                append meas [format ".meas tran i_%d_%d WHEN v(%s)=%g CROSS=1 TD=%.6g\n" $n $j $p $half $t0]
            }
            incr j
        }
        foreach o $outs {
            if {[dict get $truth $a $o] != [dict get $truth $b $o]} {
                append meas [format ".meas tran o_%d_%s WHEN v(%s)=%g CROSS=1 TD=%.6g\n" $n $o $o $half $t0]
            }
            append meas [format ".meas tran l_%d_%s FIND v(%s) AT=%.6g\n" $n $o $o [expr {($n + 1) * $T - $T / 100}]]
        }
        if {![dict exists $first "$a $b"]} { dict set first "$a $b" $n }
    }
    set tend [expr {[llength $seq] * $T}]
    set d [deck $dut $net [file join $::env(ADX_ROOT) build cells [dict get $cond driver].pex.spice] [dict get $cond driver] \
        $ins $outs $lib $temp $vdd [dict get $cond load] $srcs "[format ".tran %g %g\n" [expr {$T / 20}] [expr {$tend + $T / 10}]]$meas" $opts]
    set m [sim::run $dir $d]
    set delays [dict create]; set levels [dict create]
    dict for {ab n} $first {
        lassign $ab a b
        set tin ""
        for {set j 0} {$j < $k} {incr j} {
            if {[dict exists $m i_${n}_$j]} { set x [dict get $m i_${n}_$j]; set tin [expr {$tin eq "" ? $x : max($tin, $x)}] }
        }
        foreach o $outs {
            if {[dict get $truth $a $o] == [dict get $truth $b $o]} continue
            set key [string tolower o_${n}_$o]
            dict set delays [list [bits $a $k] [bits $b $k] $o] [expr {$tin ne "" && [dict exists $m $key] ? [dict get $m $key] - $tin : "NR"}]
        }
    }
    for {set n 1} {$n < [llength $seq]} {incr n} {
        set b [lindex $seq $n]
        foreach o $outs {
            set key [string tolower l_${n}_$o]
            dict lappend levels [list [bits $b $k] $o] [expr {[dict exists $m $key] ? [dict get $m $key] : "NaN"}]
        }
    }
    dict create delays $delays levels $levels
}

proc figcheck::bits {v k} { string range [format %016b $v] end-[expr {$k - 1}] end }

# Functional at this walk: no unresolved transition, every level within
# level_frac of its rail (or of the cell's stated levels).  -> {ok why}
proc figcheck::functional {w truth k vdd swing} {
    variable level_frac
    lassign $swing lo_f hi_f
    set lo [expr {$lo_f * $vdd}]; set hi [expr {$hi_f * $vdd}]
    set marg [expr {$level_frac * ($hi - $lo)}]
    set bad {}
    dict for {key d} [dict get $w delays] { if {$d eq "NR"} { lappend bad "$key unresolved" } }
    dict for {key vals} [dict get $w levels] {
        lassign $key vec o
        set want [dict get $truth [scan $vec %b] $o]
        foreach v $vals {
            if {$v eq "NaN" || ($want && $v < $hi - $marg) || (!$want && $v > $lo + $marg)} { lappend bad "$vec $o=[expr {$v eq "NaN" ? $v : [format %.3f $v]}]"; break }
        }
    }
    list [expr {![llength $bad]}] [lrange $bad 0 2]
}

proc figcheck::worst {w} {
    set wv 0; set wk ""
    dict for {key d} [dict get $w delays] { if {$d ne "NR" && $d > $wv} { set wv $d; set wk $key } }
    list $wv $wk
}

# Swing: the lowest high level and the highest low level of the walk.
proc figcheck::swing_of {w truth} {
    set lo ""; set hi ""
    dict for {key vals} [dict get $w levels] {
        lassign $key vec o
        foreach v $vals {
            if {$v eq "NaN"} continue
            if {[dict get $truth [scan $vec %b] $o]} { set hi [expr {$hi eq "" ? $v : min($hi, $v)}] } else { set lo [expr {$lo eq "" ? $v : max($lo, $v)}] }
        }
    }
    list $lo $hi
}

# The hold of a walk: hold_k x the worst delay, within [hold_min, hold_cap].
proc figcheck::hold_of {worst} {
    variable hold_k; variable hold_min; variable hold_cap
    expr {min($hold_cap, max($hold_min, $hold_k * $worst))}
}

# Nine sub-patterns at fH pulse PW: {own-supply power, drivers' power} (W).
proc figcheck::power {dut net cond ins outs lib temp vdd pw pats dir} {
    variable opts
    set settle_periods [dict get $cond settle]; set sub_periods [dict get $cond sub]
    set r [expr {[dict get $cond ramp] * 1e-12}]
    set th [expr {2 * $pw}]
    set half {H 1 M 2 L 4 MD 2}
    set srcs [dict create]
    set col 0
    foreach p $ins {
        set lvl 0; set pts [list 0 $vdd]
        set t0 [expr {$settle_periods * $th}]
        foreach pat $pats {
            set f [lindex $pat $col]
            set step [expr {[dict get $half $f] * $pw}]
            set t [expr {$t0 + ($f eq "MD" ? $pw : 0)}]
            set end [expr {$t0 + $sub_periods * $th}]
            while {$t < $end - 1e-15} {
                lappend pts [format %.9g $t] [expr {(1 - $lvl) * $vdd}] [format %.9g [expr {$t + $r}]] [expr {$lvl * $vdd}]
                set lvl [expr {1 - $lvl}]
                set t [expr {$t + $step}]
            }
            set t0 $end
        }
        dict set srcs $p "PWL([join $pts])"
        incr col
    }
    set from [expr {$settle_periods * $th}]
    set to [expr {$from + [llength $pats] * $sub_periods * $th}]
    set extra [format ".tran %g %g\n.meas tran pc AVG par('-v(vc)*i(Vc)') FROM=%.6g TO=%.6g\n.meas tran pd AVG par('-v(vd)*i(Vd)') FROM=%.6g TO=%.6g\n" [expr {$th / 10}] [expr {$to + $th / 10}] $from $to $from $to]
    set m [sim::run $dir [deck $dut $net [file join $::env(ADX_ROOT) build cells [dict get $cond driver].pex.spice] [dict get $cond driver] \
        $ins $outs $lib $temp $vdd [dict get $cond load] $srcs $extra $opts]]
    foreach k {pc pd} { if {![dict exists $m $k]} { error "power run at $vdd V: no $k" } }
    list [dict get $m pc] [dict get $m pd]
}

# Leakage: the cell's supply power at DC, mean over the input vectors.
proc figcheck::leakage {dut net cond ins outs lib temp vdd dir} {
    set k [llength $ins]
    set srcs [dict create]
    foreach p $ins { dict set srcs $p "DC 0" }
    set c ".control\n"
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set i 0
        foreach p $ins { append c "alter Vs_$p dc=[expr {(1 - (($v >> ($k - 1 - $i)) & 1)) * $vdd}]\n"; incr i }
        append c "op\nlet pl_$v = -i(Vc)*$vdd\nprint pl_$v\n"
    }
    append c "quit\n.endc\n"
    set m [sim::run $dir [deck $dut $net [file join $::env(ADX_ROOT) build cells [dict get $cond driver].pex.spice] [dict get $cond driver] \
        $ins $outs $lib $temp $vdd [dict get $cond load] $srcs $c]]
    set sum 0.0
    for {set v 0} {$v < (1 << $k)} {incr v} {
        if {![dict exists $m pl_$v]} { error "leakage at $vdd V: no state $v" }
        set sum [expr {$sum + [dict get $m pl_$v]}]
    }
    expr {$sum / (1 << $k)}
}

# ---------------------------------------------------------------- judging
proc figcheck::judge {kind what printed sim {source simulated}} {
    variable tol
    lassign [dict get $tol $kind] rel abs
    set ok [expr {abs($printed - $sim) <= $rel * abs($sim) + $abs}]
    list $ok [format "%s %s: printed %.5g, %s %.5g (tolerance %g %% + %g)" [expr {$ok ? "PASS" : "FAIL"}] $what $printed $source $sim [expr {$rel * 100}] $abs]
}

# "248 / 216" -> 248 (ours); "-" -> ""; a "(fails)" mark -> its flag
proc figcheck::ours {cellv} { string trim [lindex [split $cellv /] 0] }
proc figcheck::num {s} { if {[regexp {^\s*(-?[0-9.]+)} $s - v]} { return $v }; return "" }

# ---------------------------------------------------------------- the check
# The cell under check (figcheck::run sets it): cell net cond ins outs k
# truth swing pats dir, and the walks done so far ("corner vdd" -> walk).
namespace eval figcheck { variable ctx; variable walked }

# A walk at (corner, vdd) with vectors held T, once.
proc figcheck::walk_at {cname vdd T} {
    variable ctx; variable walked
    set key "$cname $vdd [format %.4g $T]"
    if {[dict exists $walked $key]} { return [dict get $walked $key] }
    dict with ctx {
        lassign [corner_of $cname] lib temp
        set w [walk $cell $net $cond $ins $outs $truth $lib $temp $vdd $T [file join $dir walk_${cname}_${vdd}_[format %.4g [expr {$T * 1e9}]]]]
    }
    dict set walked $key $w
    return $w
}

# The worst delay PRINTED (s) and the transition AT it names (NAMED:
# {from to output}) against walk W, its vectors held T: the worst of every
# transition, the hold the rule asks for, the named transition's own
# delay.  Lines start with LABEL.  -> the named transition's delay (s), or
# "" when it changes no output.  (The datasheets' "At a glance" and the
# adders' report, indep/report.tcl.)
proc figcheck::check_worst {label printed at named w T} {
    variable tol
    lassign [worst $w] wv
    libcheck::say {*}[judge delay "$label worst delay" $printed $wv]
    if {$T < [hold_of $wv] * (1 - [lindex [dict get $tol delay] 0])} { libcheck::say 0 "FAIL $label: vectors held [format %.4g [expr {$T * 1e9}]] ns, less than the rule asks for a worst delay of [format %.0f [expr {$wv * 1e12}]] ps" }
    if {![dict exists $w delays $named] || [dict get $w delays $named] eq "NR"} { libcheck::say 0 "FAIL $label: the named transition '$at' changes no output"; return "" }
    set wv [dict get $w delays $named]
    libcheck::say {*}[judge delay "$label named transition $at" $printed $wv]
    return $wv
}

# One row of "At a glance": the worst delay and the transition it names,
# "(fails)" as the minimum supply says, own and through-input power,
# energy, leakage.  The worst delay is the worst of a walk of every
# transition, vectors held as printed (a transition's delay depends on
# the vector before its first: a node between series devices floats
# there and keeps what that vector left; adx_nand2_1's 00 -> 11 is 3.5 %
# shorter from 00 at DC than in the walk).
proc figcheck::check_glance {row} {
    variable ctx; variable hold_cap; variable tol
    lassign $row cs dl at pw pi en lk held
    if {![regexp {^(\w+), ([0-9.]+) V$} $cs - cname vdd]} { error "at a glance: cannot read '$cs'" }
    dict with ctx {}
    lassign [corner_of $cname] lib temp
    set d [ours $dl]
    if {$d eq "-"} {
        # a supply the sweep did not reach: the cell must not work there
        set w [walk_at $cname $vdd $hold_cap]
        lassign [functional $w $truth $k $vdd $swing] fok why
        libcheck::say [expr {!$fok}] "[expr {$fok ? "FAIL" : "PASS"}] $cs: no figures printed, [expr {$fok ? "but the cell works there" : "the cell does not work there ([join $why {, }])"}]"
        return
    }
    if {[num $held] eq ""} { error "$cs: no hold printed" }
    set T [expr {[num $held] * 1e-9}]
    dict set ctx holds "$cname $vdd" $T
    set fails [string match "*(fails)*" $d]
    set below [expr {[dict exists $fmins $cname] && $vdd < [dict get $fmins $cname] - 1e-9}]
    libcheck::say [expr {$fails == $below}] "[expr {$fails == $below ? "PASS" : "FAIL"}] $cs: [expr {$fails ? "marked as failing" : "shown as working"}], [expr {$below ? "below" : "at or above"}] the functional minimum supply"
    set named [string map {" -> " " "} $at]
    lassign $named a b
    if {$a eq "" || $b eq ""} { libcheck::say 0 "FAIL $cs: the transition '$at' is not 'from -> to -> output'"; return }
    set w [walk_at $cname $vdd $T]
    set wv [check_worst $cs [expr {[num $d] * 1e-12}] $at $named $w $T]
    if {$wv eq ""} return
    set pwid [expr {max([dict get $cond pwmin] * 1e-9, [dict get $cond pwk] * $wv)}]
    lassign [power $cell $net $cond $ins $outs $lib $temp $vdd $pwid $pats [file join $dir power_${cname}_$vdd]] pc pd
    libcheck::say {*}[judge power "$cs own power (uW)" [expr {[num [ours $pw]] * 1e-6}] $pc]
    libcheck::say {*}[judge power "$cs through inputs (uW)" [expr {[num [ours $pi]] * 1e-6}] $pd]
    libcheck::say {*}[judge energy "$cs energy (fJ, own power x the fH period)" [expr {[num [ours $en]] * 1e-15}] [expr {$pc * 2 * $pwid}]]
    set lv [leakage $cell $net $cond $ins $outs $lib $temp $vdd [file join $dir leak_${cname}_$vdd]]
    libcheck::say {*}[judge leakage "$cs leakage (nW)" [expr {[num [ours $lk]] * 1e-9}] $lv]
}

# One row of "Minimum supply": each minimum works where stated and not
# one step below (a minimum at the sweep's last step: where stated only).
proc figcheck::check_minimum {row} {
    variable ctx; variable bound; variable vstep; variable vlow; variable hold_cap; variable tol
    lassign $row cname fmin fheld bmin bheld
    dict with ctx {}
    foreach kind {functional bound} s [list [ours $fmin] [ours $bmin]] held [list $fheld $bheld] {
        if {$s eq "none"} { check_none $cname $kind; continue }
        set v [num $s]
        if {$v eq ""} { libcheck::say 0 "FAIL $cname $kind minimum supply: cannot read '$s'"; continue }
        if {$v < $vlow - 1e-9} { libcheck::say 0 "FAIL $cname $kind minimum supply $s: below the sweep's last step ([format %.2f $vlow] V)"; continue }
        foreach vv [list $v [format %.2f [expr {$v - $vstep}]]] h [lmap x [split $held /] {num $x}] {
            if {$vv < $vlow - 1e-9} { lappend ::libcheck::lines "NOTE $cname $kind minimum supply $s is the sweep's last step: below it is not claimed"; continue }
            # vectors held as printed (a step the sweep did not run: the
            # longest hold)
            set w [walk_at $cname $vv [expr {$h eq "" ? $hold_cap : $h * 1e-9}]]
            lassign [functional $w $truth $k $vv $swing] fok why
            lassign [worst $w] wd
            set nr [llength [lsearch -all [dict values [dict get $w delays]] NR]]
            set ok [expr {$kind eq "functional" ? $fok : $nr == 0 && $wd <= $bound}]
            set want [expr {$vv == $v}]
            if {$want && $kind eq "functional" && $h ne "" && $h * 1e-9 < [hold_of $wd] * (1 - [lindex [dict get $tol delay] 0])} {
                libcheck::say 0 "FAIL $cname minimum supply $s: vectors held $h ns, less than the rule asks for a worst delay of [format %.0f [expr {$wd * 1e12}]] ps"
            }
            libcheck::say [expr {$ok == $want}] [format "%s %s minimum supply %s: at %.2f V it %s (%s)" [expr {$ok == $want ? "PASS" : "FAIL"}] \
                $cname $s $vv [expr {$ok ? "works" : "does not work"}] \
                [expr {$kind eq "bound" ? "worst delay [format %.0f [expr {$wd * 1e12}]] ps[expr {$nr ? ", $nr unresolved" : ""}]" : ($fok ? "every vector resolved" : [join $why {, }])}]]
        }
    }
}

# A minimum printed "none".  The bench (tech/bench.tcl) sweeps from the
# first step (1.80 V) down and stops at the first step where the cell does
# not work; the functional minimum is the lowest step of that unbroken run
# from the top, the bound minimum the lowest step of it whose worst delay
# is within 5 ns.  So a functional "none" says the cell does not work at
# 1.80 V (the sweep walked nothing below it, and claims nothing there); a
# bound "none" says no step of the functional run has its worst delay
# within 5 ns, which, delays growing as the supply falls, is decided at
# 1.80 V: there the cell does not work or its worst delay is over 5 ns.
# Walked with the hold "At a glance" prints at 1.80 V (the longest, 100 ns,
# where it prints none).
proc figcheck::check_none {cname kind} {
    variable ctx; variable bound; variable vhigh; variable hold_cap
    dict with ctx {}
    set vv [format %.2f $vhigh]
    set T [expr {[dict exists $holds "$cname $vv"] ? [dict get $holds "$cname $vv"] : $hold_cap}]
    set w [walk_at $cname $vv $T]
    lassign [functional $w $truth $k $vv $swing] fok why
    lassign [worst $w] wd
    set nr [llength [lsearch -all [dict values [dict get $w delays]] NR]]
    set works [expr {$kind eq "functional" ? $fok : $fok && $wd <= $bound}]
    libcheck::say [expr {!$works}] [format "%s %s %s minimum supply none: at %s V, the sweep's first step, it %s (%s)" [expr {$works ? "FAIL" : "PASS"}] $cname $kind $vv \
        [expr {$works ? "works" : "does not work"}] [expr {$fok ? "every vector resolved, worst delay [format %.0f [expr {$wd * 1e12}]] ps" : [join $why {, }]}]]
}

# How a walk's outputs resolve: {levels off (of the cell's levels by more
# than level_frac of the swing, or not measured), vector-output pairs,
# output changes without a crossing of half the supply, output changes}.
proc figcheck::resolution {w truth vdd swing} {
    variable level_frac
    lassign $swing lo_f hi_f
    set lo [expr {$lo_f * $vdd}]; set hi [expr {$hi_f * $vdd}]
    set marg [expr {$level_frac * ($hi - $lo)}]
    set off 0
    dict for {key vals} [dict get $w levels] {
        lassign $key vec o
        set want [dict get $truth [scan $vec %b] $o]
        foreach v $vals {
            if {$v eq "NaN" || ($want && $v < $hi - $marg) || (!$want && $v > $lo + $marg)} { incr off; break }
        }
    }
    set d [dict get $w delays]
    list $off [dict size [dict get $w levels]] [llength [lsearch -all [dict values $d] NR]] [dict size $d]
}

# One row of "Output swing", walked with its printed hold: both levels,
# and what the row says the outputs do ("resolve", or how many levels and
# output changes do not; the counts depend on the order of the walk and
# are judged as some or none, their totals exactly; "the high level is
# below the low one" against the levels printed, which are judged above).
proc figcheck::check_swing {row} {
    variable ctx; variable level_frac
    lassign $row cs lo hi held outs
    if {![regexp {^(\w+), ([0-9.]+) V$} $cs - cname vdd]} { libcheck::say 0 "FAIL output swing: cannot read the row '$cs'"; return }
    if {[num $held] eq ""} { libcheck::say 0 "FAIL $cs output swing: no hold printed ('$held')"; return }
    set w [walk_at $cname $vdd [expr {[num $held] * 1e-9}]]
    lassign [swing_of $w [dict get $ctx truth]] slo shi
    foreach what {low high} p [list $lo $hi] v [list $slo $shi] {
        if {[num $p] eq ""} { libcheck::say 0 "FAIL $cs $what level: cannot read '$p'"; continue }
        if {$v eq ""} { libcheck::say 0 "FAIL $cs $what level: printed $p, the walk measured none"; continue }
        libcheck::say {*}[judge level "$cs $what level (V)" [num $p] $v]
    }
    lassign [resolution $w [dict get $ctx truth] $vdd [dict get $ctx swing]] off nlev nr nchg
    set sim [format "simulated %d of %d levels off, %d of %d output changes unresolved" $off $nlev $nr $nchg]
    if {$outs eq "resolve"} {
        set ok [expr {$off == 0 && $nr == 0}]
        libcheck::say $ok "[expr {$ok ? "PASS" : "FAIL"}] $cs outputs: printed 'resolve', $sim"
    } elseif {[regexp {^do not resolve: ([0-9]+) of ([0-9]+) levels more than ([0-9.]+) % of the swing off their level, ([0-9]+) of ([0-9]+) output changes never cross half the supply(; the high level is below the low one: no two levels apart)?$} $outs - a b pct c d apart]} {
        set bad {}
        if {$a + $c == 0} { lappend bad "nothing counted as unresolved" }
        if {abs($pct - 100 * $level_frac) > 1e-9} { lappend bad "a margin of $pct %, the datasheet's is [expr {100 * $level_frac}] %" }
        if {($a > 0) != ($off > 0)} { lappend bad "levels off: printed $a, simulated $off" }
        if {$b != $nlev} { lappend bad "of $b levels, the cell has $nlev" }
        if {($c > 0) != ($nr > 0)} { lappend bad "unresolved changes: printed $c, simulated $nr" }
        if {$d != $nchg} { lappend bad "of $d output changes, the walk has $nchg" }
        if {[num $lo] ne "" && [num $hi] ne "" && ($apart ne "") != ([num $hi] <= [num $lo])} { lappend bad "the high level [expr {$apart ne "" ? "said" : "not said"}] to be below the low one, printed $hi and $lo" }
        libcheck::say [expr {![llength $bad]}] "[expr {[llength $bad] ? "FAIL" : "PASS"}] $cs outputs: printed '$outs', $sim (counts judged as some or none)[expr {[llength $bad] ? ": [join $bad {; }]" : ""}]"
    } else {
        libcheck::say 0 "FAIL $cs outputs: cannot read '$outs'"
    }
}

# The rows of a reduced-swing cell's swing table at corner CNAME: one for
# every step of the sweep, the first to the last, each once.
proc figcheck::check_swing_rows {rows cname} {
    variable vhigh; variable vlow; variable vstep
    set got [lmap r $rows { if {[regexp {^\w+, ([0-9.]+) V$} [lindex $r 0] - v]} { format %.2f $v } else { string cat ? } }]
    set missing {}; set twice {}
    for {set v $vhigh} {$v > $vlow - 1e-9} {set v [expr {$v - $vstep}]} {
        set n [llength [lsearch -all -exact $got [format %.2f $v]]]
        if {$n == 0} { lappend missing [format %.2f $v] } elseif {$n > 1} { lappend twice [format %.2f $v] }
    }
    set ok [expr {![llength $missing] && ![llength $twice]}]
    libcheck::say $ok "[expr {$ok ? "PASS" : "FAIL"}] output swing $cname: [llength $rows] rows[expr {[llength $missing] ? ", none at [join $missing {, }] V" : ""}][expr {[llength $twice] ? ", more than one at [join $twice {, }] V" : ""}] (every step from [format %.2f $vhigh] V to the sweep's last, [format %.2f $vlow] V)"
}

# The delay matrix of ours (tt 1.80 V): every entry, NA where no output
# changes.
proc figcheck::check_matrix {rows} {
    variable ctx
    dict with ctx {}
    if {![dict exists $holds "tt 1.80"]} { libcheck::say 0 "FAIL delay matrix: no 'tt, 1.80 V' row at a glance gives its hold"; return }
    set w [walk_at tt 1.80 [dict get $holds "tt 1.80"]]
    set n 0
    foreach row $rows {
        set a [lindex $row 0]
        for {set b 0} {$b < (1 << $k)} {incr b} {
            set bb [bits $b $k]
            if {$bb eq $a} continue
            foreach o $outs v [lmap x [split [lindex $row [expr {$b + 1}]] /] {string trim $x}] {
                set key [list $a $bb $o]
                if {$v eq "NA"} {
                    if {[dict exists $w delays $key]} { libcheck::say 0 "FAIL matrix $a -> $bb $o: printed NA, but the output changes" }
                    continue
                }
                if {![dict exists $w delays $key] || [dict get $w delays $key] eq "NR"} { libcheck::say 0 "FAIL matrix $a -> $bb $o: printed $v, simulated no change"; continue }
                lassign [judge delay "matrix $a -> $bb $o" [expr {$v * 1e-12}] [dict get $w delays $key]] ok line
                if {!$ok} { libcheck::say 0 $line }
                incr n
            }
        }
    }
    libcheck::say 1 "PASS delay matrix, ours, tt 1.80 V: $n entries within tolerance, none else failed"
}

# One row of the Liberty section against the committed Liberty (which
# indep/liberty.tcl checks against simulation).
proc figcheck::check_liberty_section {row} {
    variable ctx
    lassign $row cname narcs caps leak worst
    set cell [dict get $ctx cell]
    set f [glob -nocomplain [file join $::env(ADX_ROOT) cells $cell ${cell}__${cname}_*.lib]]
    if {[dict get $ctx timed] && ![string is integer -strict $narcs]} {
        # a timed cell (bin/list-cells -timed) has Liberty
        libcheck::say 0 "FAIL Liberty section $cname: '$narcs', where a timed cell prints its Liberty's figures"
        return
    }
    if {[string match "(no Liberty*" $narcs]} {
        libcheck::say [expr {![llength $f]}] "[expr {[llength $f] ? "FAIL" : "PASS"}] Liberty section $cname: '$narcs', [expr {[llength $f] ? "but one is committed" : "and none is committed"}]"
        return
    }
    if {[llength $f] != 1} { libcheck::say 0 "FAIL Liberty section $cname: no committed Liberty"; return }
    set c [dict get [libcheck::read_lib [lindex $f 0]] cells $cell]
    set arcs 0; set wr 0; set wf 0
    dict for {p pd} [dict get $c pins] {
        foreach t [dict get $pd timing] {
            incr arcs
            set wr [expr {max($wr, [lindex [dict get $t tables cell_rise values] 2 2])}]
            set wf [expr {max($wf, [lindex [dict get $t tables cell_fall values] 2 2])}]
        }
    }
    libcheck::say [expr {$narcs == $arcs}] "[expr {$narcs == $arcs ? "PASS" : "FAIL"}] Liberty section $cname: $narcs arcs printed, $arcs in the Liberty"
    # one "PIN ours / kit" per input, each input once
    set seen {}
    foreach part [split $caps ";"] {
        if {![regexp {^\s*(\w+) ([0-9.]+) / \S+\s*$} $part - p v]} { libcheck::say 0 "FAIL Liberty section $cname input capacitance: cannot read '[string trim $part]'"; continue }
        if {$p ni [dict get $ctx ins] || $p in $seen} { libcheck::say 0 "FAIL Liberty section $cname input capacitance $p: [expr {$p in $seen ? "printed twice" : "not an input of $cell"}]"; continue }
        lappend seen $p
        if {![dict exists $c pins $p rise_capacitance] || ![dict exists $c pins $p fall_capacitance]} { libcheck::say 0 "FAIL Liberty section $cname input capacitance $p: the Liberty has no rise and fall capacitance of it"; continue }
        set pd [dict get $c pins $p]
        libcheck::say {*}[judge cap "Liberty section $cname input capacitance $p (fF, the larger of rise and fall)" [expr {$v * 1e-15}] [expr {max([dict get $pd rise_capacitance], [dict get $pd fall_capacitance]) * 1e-12}] "in the Liberty"]
    }
    foreach p [dict get $ctx ins] { if {$p ni $seen} { libcheck::say 0 "FAIL Liberty section $cname input capacitance $p: not printed" } }
    if {[num [ours $leak]] eq ""} { libcheck::say 0 "FAIL Liberty section $cname leakage: cannot read '$leak'" } elseif {![dict exists $c cell_leakage_power]} { libcheck::say 0 "FAIL Liberty section $cname leakage: the Liberty has no cell_leakage_power" } else {
        libcheck::say {*}[judge lib "Liberty section $cname leakage (nW)" [num [ours $leak]] [dict get $c cell_leakage_power] "in the Liberty"]
    }
    lassign [lmap x [split $worst /] {num $x}] pr pf
    if {[llength [split $worst /]] != 2 || $pr eq "" || $pf eq ""} { libcheck::say 0 "FAIL Liberty section $cname worst cell_rise / cell_fall: cannot read '$worst'"; return }
    libcheck::say {*}[judge delay "Liberty section $cname worst cell_rise at index 3, 3 (ps)" [expr {$pr * 1e-12}] [expr {$wr * 1e-9}] "in the Liberty"]
    libcheck::say {*}[judge delay "Liberty section $cname worst cell_fall at index 3, 3 (ps)" [expr {$pf * 1e-12}] [expr {$wf * 1e-9}] "in the Liberty"]
}

# The rows of corner ONLY ("tt", "tt, 1.80 V"), or all for "".
proc figcheck::at_corner {rows only} {
    lmap r $rows { expr {$only eq "" || [regexp "^$only\\M" [lindex $r 0]] ? $r : [continue]} }
}

# Check CELL's datasheet FILE (at corner ONLY, or every corner it
# prints); work in DIR.  Returns {lines failures {}}.
proc figcheck::run {cell file dir {only ""}} {
    variable ctx; variable walked
    set text [read_text $file]
    set celld [dictfile::read [file join $::env(ADX_ROOT) cells $cell $cell.cell]]
    set ins [dict get $celld inputs]; set outs [dict keys [dict get $celld outputs]]
    set net [file join $::env(ADX_ROOT) build cells $cell.pex.spice]
    set ctx [dict create cell $cell dir $dir cond [conditions $text] pats [patterns] net $net holds {} fmins {} \
        ins $ins outs $outs k [llength $ins] truth [truth_table $cell $net $ins $outs [file join $dir dc]] \
        swing [expr {[dict exists $celld swing] ? [dict get $celld swing] : {0.0 1.0}}] reduced [dict exists $celld swing] \
        timed [expr {![dict exists $celld swing] && ![dict exists $celld untimed]}]]
    set walked [dict create]
    set ::libcheck::lines {}; set ::libcheck::nfail 0
    set glance [table $text "## At a glance"]
    if {![llength $glance]} { error "no 'At a glance' table in $file" }
    set minimum [table $text "## Minimum supply"]
    set fmin [dict create]
    # (a functional minimum "none": every supply is below it)
    foreach r $minimum {
        set f [ours [lindex $r 1]]
        if {[num $f] ne ""} { dict set fmin [lindex $r 0] [num $f] } elseif {$f eq "none"} { dict set fmin [lindex $r 0] 1e9 }
    }
    dict set ctx fmins $fmin
    set corners [expr {$only eq "" ? [dict keys $row::corners] : [list $only]}]
    # every section there, with a row for each corner checked
    set swing [table $text "## Output swing"]
    set liberty [table $text "## Liberty (our"]
    foreach {rows what why} [list $minimum "Minimum supply" "every datasheet" \
                                 $liberty "Liberty" "every datasheet (a timed cell its Liberty's figures, a reduced-swing cell its '(no Liberty' row)"] {
        if {![llength $rows]} { libcheck::say 0 "FAIL no '$what' section, which $why has"; continue }
        foreach c $corners { if {![llength [at_corner $rows $c]]} { libcheck::say 0 "FAIL '$what' section: no row for corner $c" } }
    }
    if {[dict get $ctx reduced]} {
        if {![llength $swing]} { libcheck::say 0 "FAIL no 'Output swing' section, which a reduced-swing cell (swing in its cell data) has" }
        foreach c $corners { if {[llength $swing]} { check_swing_rows [at_corner $swing $c] $c } }
    }
    foreach row [at_corner $glance $only] { check_glance $row }
    foreach row [at_corner $minimum $only] { check_minimum $row }
    foreach row [at_corner $swing $only] { check_swing $row }
    set m [table $text "## Delay matrix, ours"]
    if {"tt" in $corners} {
        if {[llength $m]} { check_matrix $m } else { libcheck::say 0 "FAIL no 'Delay matrix, ours' section (tt 1.80 V), which every datasheet has" }
    }
    foreach row [at_corner $liberty $only] { check_liberty_section $row }
    list $::libcheck::lines $::libcheck::nfail {}
}

# The cell's function as it computes it: its DC levels at the first
# corner's supply, an output above half the supply a 1 -> vector (int) ->
# {out bit ...}.
proc figcheck::truth_table {cell net ins outs dir} {
    lassign [lindex [dict values $row::corners] 0] lib vdd temp
    set t [dict create]
    dict for {bits st} [libcheck::dc_states $cell $net [list $lib $vdd $temp] $ins $outs $dir] {
        dict for {o l} [dict get $st levels] { dict set t [scan $bits %b] $o [expr {$l > $vdd / 2.0}] }
    }
    return $t
}
