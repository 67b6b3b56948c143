# The independent check of one cell's Liberty at one corner: its own
# decks and measures (none of tech/char.tcl, bench.tcl or spice.tcl); it
# shares only the cell's extracted netlist, the kit's models and the
# Liberty reader (tech/liberty_read.py).
#
# What it compares, each entry with its own tolerance (libcheck::tol):
#   function          the Liberty's function against the cell's DC truth table
#   timing_sense, when  every arc the DC truth table implies, and no other
#   cell_rise/fall, rise/fall_transition, rise/fall_power
#                     every arc, both edges, at a point between the grid
#                     points (geometric middles of two neighbouring indices
#                     on both axes, a different pair for each arc), against
#                     the Liberty's bilinear interpolation there (as STA's),
#                     and at the grid's first point (the fastest slew and
#                     the smallest load), against the table's own value;
#                     an edge is the output's last crossings of each level
#                     before it settles, not a glitch that nears one first
#   rise/fall_capacitance, capacitance
#                     each input's charge on its rise and fall at the
#                     fastest slew and smallest load (the Liberty's
#                     definition), the largest over the input's arcs;
#                     capacitance the mean of the two (the kit's convention)
#   leakage_power, cell_leakage_power
#                     the supply power at DC in every `when` state; their mean
#   max_capacitance   at that load, the output's worst transition over its
#                     arcs at the largest input slew below max_transition
#                     equals max_transition
#   pins              a pin group for every signal port of the cell's
#                     netlist, and no other
#
# An entry the check needs that the Liberty lacks (a pin group, a table of
# an arc, an attribute) is a FAIL line naming it, never a skip.
#
# The Liberty's power convention (the kit's): rise_power / fall_power of
# an output's internal_power group is the energy (pJ) the cell's supply
# gives on one edge of that output, less what it puts on the load (C_load x
# vdd x the output's rise; nothing on a fall) and less the static power
# of the state after the edge; the load's switching energy and the
# leakage are STA's to add.
namespace eval libcheck {
    # tolerance of each entry: {relative absolute}, |Liberty - simulated|
    # <= relative x |simulated| + absolute (ns, pF, pJ, nW).  The relative
    # parts hold the bilinear interpolation's error between grid points
    # (a table curves most at small slews and loads: up to 7.2 % on delay,
    # 7.9 % on transition, 9.9 % on energy measured over all cells); the
    # absolute parts are what a value near zero can be trusted to.  An
    # edge's energy near zero beside a large one on the other edge is
    # judged on the arc's scale: power_scale x the larger of the two.
    variable tol {
        delay           {0.10 0.002}
        transition      {0.10 0.002}
        power           {0.15 0.0005}
        capacitance     {0.02 0.00002}
        leakage         {0.02 0.001}
        max_capacitance {0.10 0.002}
    }
    variable power_scale 0.03
    # settled, before an edge's window closes: the output within settle_v x
    # vdd of its rail and the supply current within settle_i of its peak
    # (or 3 x the static current); a window that has not settled is run
    # again three times as long, at most `tries` times
    variable settle_v 0.001
    variable settle_i 0.001
    variable window0 {tt 40e-9 ss 120e-9}
    variable tries 3
    variable t_start 0.5e-9    ;# DC before the first ramp
    # `mid`: between grid points; `grid` (bin/indep -grid, a diagnosis): on
    # the lower of them, where the Liberty holds the value itself
    variable at mid
}

# ---------------------------------------------------------------- reading
proc libcheck::read_lib {file} {
    variable read
    if {[info exists read] && [dict exists $read $file]} { return [dict get $read $file] }
    set py [file join $::env(ADX_ROOT) build venv bin python]
    if {![file executable $py]} { error "no $py: run make (the venv)" }
    if {[catch {exec $py [file join $::env(ADX_ROOT) tech liberty_read.py] -dump $file} d]} { error $d }
    return $d
}

# Several Liberty files read in one run of the reader, kept for read_lib.
proc libcheck::read_libs {files} {
    variable read
    set py [file join $::env(ADX_ROOT) build venv bin python]
    if {![file executable $py]} { error "no $py: run make (the venv)" }
    if {[catch {exec $py [file join $::env(ADX_ROOT) tech liberty_read.py] -dumps {*}$files} d]} { error $d }
    if {![info exists read]} { set read [dict create] }
    set read [dict merge $read $d]
}

# {lib vdd temp in_th out_th lo hi} of a Liberty dump: the process from
# the operating conditions' name, supply and temperature as stated,
# thresholds as fractions
proc libcheck::corner {libd} {
    set L [dict get $libd library]
    if {![regexp {^([a-z]+)_} [dict get $L operating_conditions] - lib]} { error "no process in operating conditions '[dict get $L operating_conditions]'" }
    list $lib [dict get $L nom_voltage] [dict get $L nom_temperature] \
        [expr {[dict get $L input_threshold_pct_rise] / 100.0}] [expr {[dict get $L output_threshold_pct_rise] / 100.0}] \
        [expr {[dict get $L slew_lower_threshold_pct_rise] / 100.0}] [expr {[dict get $L slew_upper_threshold_pct_rise] / 100.0}]
}

proc libcheck::pins_of {celld dir} {
    set r {}
    dict for {p pd} [dict get $celld pins] { if {[dict exists $pd direction] && [dict get $pd direction] eq $dir} { lappend r $p } }
    return $r
}

# Every signal port of the cell's netlist NET has a pin group in the
# Liberty, with a direction, and the Liberty has no other.
proc libcheck::check_pins {cell net celld} {
    set ports [lmap p [sim::ports $net $cell] { expr {$p in {VPWR VPB VGND VNB} ? [continue] : $p} }]
    set pins [dict keys [dict get $celld pins]]
    foreach p $ports {
        if {$p ni $pins} { say 0 "FAIL pin $p: a port of the cell's netlist, no pin group in the Liberty"; continue }
        set ok [expr {[dict exists $celld pins $p direction] && [dict get $celld pins $p direction] in {input output}}]
        say $ok "[expr {$ok ? "PASS" : "FAIL"}] pin $p: [expr {$ok ? "[dict get $celld pins $p direction], a port of the netlist" : "no direction input or output"}]"
    }
    foreach p $pins { if {$p ni $ports} { say 0 "FAIL pin $p: in the Liberty, not a port of the cell's netlist" } }
}

# An attribute ATTR of a Liberty group G (a dict), or a FAIL line naming
# WHAT and "" where the Liberty lacks it.
proc libcheck::need {g attr what} {
    if {[dict exists $g $attr]} { return [dict get $g $attr] }
    say 0 "FAIL $attr $what: not in the Liberty"
    return ""
}

# A `when` or `function` string's value for input levels LEVELS (dict
# pin -> 0/1): ! & | ^ and parentheses, as Liberty writes them.
proc libcheck::eval_bool {s levels} {
    set e [string map {& " && " | " || " ! " !" ^ " ^ "} $s]
    set e [regsub -all {\m([A-Za-z_]\w*)\M} $e {[dict get $levels \1]}]
    expr [subst $e]
}

# literal sets compare, not strings: "!B&CIN" == "CIN&!B"
proc libcheck::when_key {w} { lsort [lmap x [split $w &] {string trim $x}] }

# ---------------------------------------------------------------- decks
# The instance line of copy K of CELL: supply pins on vdd_K / 0, inputs
# on the nodes INS (dict pin -> node), outputs on o<K>_<pin>.
proc libcheck::instance {k cell ports ins} {
    set conn [lmap p $ports {
        if {$p in {VPWR VPB}} { string cat vdd_$k } elseif {$p in {VGND VNB}} { string cat 0 } \
        elseif {[dict exists $ins $p]} { dict get $ins $p } else { string cat o${k}_$p }
    }]
    return "X$k [join $conn] $cell\n"
}

# The DC truth table and static power of every input state:
# {vector {levels {out v ...} power W} ...}, vector as a bit string in the
# order of INS.
proc libcheck::dc_states {cell net corner ins outs dir} {
    lassign $corner lib vdd temp
    set d "* indep: $cell DC states\n[sim::header $lib $temp].include $net\n"
    append d "Vdd_1 vdd_1 0 $vdd\n"
    set nodes {}
    foreach p $ins { append d "Vi_$p i_$p 0 0\n"; dict set nodes $p i_$p }
    append d [instance 1 $cell [sim::ports $net $cell] $nodes]
    append d ".control\n"
    set k [llength $ins]
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set i 0
        foreach p $ins { append d "alter Vi_$p dc=[expr {(($v >> ($k - 1 - $i)) & 1) * $vdd}]\n"; incr i }
        append d "op\nlet p_$v = -i(vdd_1)*$vdd\nprint p_$v\n"
        foreach p $ins { append d "let j_${v}_$p = i(Vi_$p)\nprint j_${v}_$p\n" }
        foreach o $outs { append d "let l_${v}_$o = v(o1_$o)\nprint l_${v}_$o\n" }
    }
    append d "quit\n.endc\n.end\n"
    set m [sim::run $dir $d]
    set res {}
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set bits [string range [format %016b $v] end-[expr {$k - 1}] end]
        set lv {}
        foreach o $outs {
            set key [string tolower l_${v}_$o]
            if {![dict exists $m $key]} { error "DC state $bits: no level of $o" }
            lappend lv $o [dict get $m $key]
        }
        if {![dict exists $m p_$v]} { error "DC state $bits: no supply current" }
        set iin {}
        foreach p $ins {
            set key [string tolower j_${v}_$p]
            if {![dict exists $m $key]} { error "DC state $bits: no current of input $p" }
            lappend iin $p [dict get $m $key]
        }
        lappend res $bits [dict create levels $lv power [dict get $m p_$v] inputs $iin]
    }
    return $res
}

# The arcs the DC truth table implies: for each input and output, every
# state of the other inputs under which the output follows the input:
# {in out sense when state} (when "" where there is only one such state).
proc libcheck::implied_arcs {states ins outs vdd} {
    set k [llength $ins]
    set arcs {}
    foreach o $outs {
        foreach in $ins {
            set i [lsearch $ins $in]
            set found {}
            dict for {bits st} $states {
                if {[string index $bits $i] ne "0"} continue
                set b1 [string replace $bits $i $i 1]
                set y0 [expr {[dict get $st levels $o] > $vdd / 2}]
                set y1 [expr {[dict get $states $b1 levels $o] > $vdd / 2}]
                if {$y0 == $y1} continue
                set lits {}; set state {}
                foreach q $ins j [split $bits ""] {
                    if {$q eq $in} continue
                    lappend lits [expr {$j ? $q : "!$q"}]
                    lappend state $q $j
                }
                lappend found [list $in $o [expr {$y1 ? "positive_unate" : "negative_unate"}] [join $lits &] $state]
            }
            foreach f $found {
                if {[llength $found] == 1} { lset f 3 "" }
                lappend arcs $f
            }
        }
    }
    return $arcs
}

# One arc at one point, four copies of the cell, each on its own supply:
# copies 1 and 3 at (slew S, load C) for the tables, 2 and 4 at the grid's
# first point (the fastest slew S0 and smallest load C0, which is also
# where the pin's charge is read); the input of 1 and 2 rises, that of 3
# and 4 falls, each from the operating point of the state before its edge
# (the library's convention), at t_start, with a window of T to settle in.
proc libcheck::arc_deck {cell net corner ins arc s c s0 c0 T} {
    lassign $corner lib vdd temp in_th out_th lo hi
    lassign $arc in out - - state
    variable t_start
    set ta $t_start; set te [expr {$ta + $T}]
    set ramp [expr {$s * 1e-9 / ($hi - $lo)}]; set ramp0 [expr {$s0 * 1e-9 / ($hi - $lo)}]
    set d "* indep: $cell $in->$out [dict get $state] slew $s ns load $c pF\n[sim::header $lib $temp klu].include $net\n"
    set ports [sim::ports $net $cell]
    foreach k {1 2 3 4} r [list $ramp $ramp0 $ramp $ramp0] cl [list $c $c0 $c $c0] {
        lassign [expr {$k <= 2 ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        append d "Vdd_$k vdd_$k 0 $vdd\nVin_$k in_$k 0 PWL(0 $v0 [format %.9g $ta] $v0 [format %.9g [expr {$ta + $r}]] $v1)\n"
        set nodes [dict create $in in_$k]
        dict for {q b} $state { dict set nodes $q [expr {$b ? "hi" : "0"}] }
        append d [instance $k $cell $ports $nodes]
        append d [format "Cl_%d o%d_%s 0 %.6gp\n" $k $k $out $cl]
    }
    append d "Vhi hi 0 $vdd\n"
    # the charges, integrated by the simulator under its error control
    # (node volts = charge / 0.1 pF): every copy's supply, the grid
    # copies' inputs; a measure over sparse points misses the short
    # current spikes
    set ics {}
    foreach {nd src} {qs1 Vdd_1 qs2 Vdd_2 qs3 Vdd_3 qs4 Vdd_4 qi2 Vin_2 qi4 Vin_4} {
        append d "B$nd 0 $nd I=i($src)\nC$nd $nd 0 0.1p\nR$nd $nd 0 1e12\n"
        lappend ics "v($nd)=0"
    }
    append d ".ic [join $ics]\n"
    # no maximum step: ngspice's error control places the points, tightened
    # in the header (its default cap, a fiftieth of the span)
    append d [format ".tran %g %g\n" [expr {$T / 100}] [expr {$te + $T / 1e3}]]
    set w [format "FROM=%.6g TO=%.6g" $ta $te]
    # each copy's input at its 50 % point, and its output's last crossings
    # within the window: the edge it settles on, not a glitch before it
    foreach k {1 2 3 4} ie {RISE RISE FALL FALL} {
        set o o${k}_$out
        append d [format ".meas tran xi_%d WHEN v(in_%d)=%g %s=1 %s\n" $k $k [expr {$in_th * $vdd}] $ie $w]
        append d [format ".meas tran xo_%d WHEN v(%s)=%g CROSS=LAST %s\n" $k $o [expr {$out_th * $vdd}] $w]
        foreach dir {RISE FALL} n {u d} {
            append d [format ".meas tran xl%s_%d WHEN v(%s)=%g %s=LAST %s\n" $n $k $o [expr {$lo * $vdd}] $dir $w]
            append d [format ".meas tran xh%s_%d WHEN v(%s)=%g %s=LAST %s\n" $n $k $o [expr {$hi * $vdd}] $dir $w]
        }
        append d [format ".meas tran v0_%d FIND v(%s) AT=%.6g\n.meas tran v1_%d FIND v(%s) AT=%.6g\n" $k $o $ta $k $o $te]
        append d [format ".meas tran qs0_%d FIND v(qs%d) AT=%.6g\n.meas tran qs1_%d FIND v(qs%d) AT=%.6g\n" $k $k $ta $k $k $te]
        append d ".meas tran ipk_$k MIN i(Vdd_$k) $w\n.meas tran ipx_$k MAX i(Vdd_$k) $w\n"
        append d [format ".meas tran iend_%d FIND i(Vdd_%d) AT=%.6g\n" $k $k $te]
    }
    foreach k {2 4} {
        append d [format ".meas tran qi0_%d FIND v(qi%d) AT=%.6g\n.meas tran qi1_%d FIND v(qi%d) AT=%.6g\n" $k $k $ta $k $k $te]
    }
    append d ".end\n"
}

# The static supply power and switching input current of the state after
# each edge of ARC (the input high, then low).
proc libcheck::static_after {states ins arc} {
    lassign $arc in - - - state
    lmap b {1 0} {
        set st [dict get $states [join [lmap p $ins { expr {$p eq $in ? $b : [dict get $state $p]} }] ""]]
        list [dict get $st power] [dict get $st inputs $in]
    }
}

# Bilinear interpolation in a table (as STA's between grid points).
proc libcheck::interp {tab x y} {
    set xs [dict get $tab index_1]; set ys [dict get $tab index_2]; set rows [dict get $tab values]
    for {set i 0} {$i < [llength $xs] - 2 && [lindex $xs [expr {$i + 1}]] < $x} {incr i} {}
    for {set j 0} {$j < [llength $ys] - 2 && [lindex $ys [expr {$j + 1}]] < $y} {incr j} {}
    lassign [lrange $xs $i [expr {$i + 1}]] x0 x1; lassign [lrange $ys $j [expr {$j + 1}]] y0 y1
    set u [expr {($x - $x0) / double($x1 - $x0)}]; set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $i $j]; set f01 [lindex $rows $i [expr {$j + 1}]]
    set f10 [lindex $rows [expr {$i + 1}] $j]; set f11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * (1 - $v) * $f00 + (1 - $u) * $v * $f01 + $u * (1 - $v) * $f10 + $u * $v * $f11}
}

# The point between grid points for the N-th arc: index pairs (i, i+1)
# of slew and (j, j+1) of load, each arc another pair.
proc libcheck::midpoint {tab n} {
    variable at
    set xs [dict get $tab index_1]; set ys [dict get $tab index_2]
    set i [expr {($n + 2) % ([llength $xs] - 1)}]
    set j [expr {(2 * $n + 3) % ([llength $ys] - 1)}]
    if {$at eq "grid"} { return [list [lindex $xs $i] [lindex $ys $j]] }
    list [expr {sqrt([lindex $xs $i] * [lindex $xs [expr {$i + 1}]])}] [expr {sqrt([lindex $ys $j] * [lindex $ys [expr {$j + 1}]])}]
}

# One compared entry -> a result line {ok text}.
proc libcheck::judge {kind what lib sim {more 0}} {
    variable tol
    lassign [dict get $tol $kind] rel abs
    set abs [expr {$abs + $more}]
    set dev [expr {abs($lib - $sim)}]
    set ok [expr {$dev <= $rel * abs($sim) + $abs}]
    set pct [expr {abs($sim) > 0 ? 100.0 * ($lib - $sim) / abs($sim) : 0}]
    list $ok [format "%s %s: Liberty %.6g, simulated %.6g (%+.1f %%; tolerance %g %% + %g)" \
        [expr {$ok ? "PASS" : "FAIL"}] $what $lib $sim $pct [expr {$rel * 100}] $abs] $kind $pct
}

# The measures of one arc deck -> dict, or an error when a window did not
# settle (the caller runs it again, longer) or a measure is missing.
proc libcheck::arc_values {m corner arc c T static {c0 0}} {
    # STATIC: for the state after each edge, {supply power (W), the
    # switching input's current (A)}
    variable settle_v; variable settle_i
    lassign $corner lib vdd
    set v [dict create]
    foreach q {xi xo v0 v1 qs0 qs1 ipk ipx iend} {
        foreach k {1 2 3 4} { if {![dict exists $m ${q}_$k]} { error "measure ${q}_$k failed" } }
    }
    foreach q {qi0 qi1} { foreach k {2 4} { if {![dict exists $m ${q}_$k]} { error "measure ${q}_$k failed" } } }
    # edge r: copies 1 (the table point) and 2 (the grid's first point);
    # edge f: copies 3 and 4
    foreach e {r f} kt {1 3} kg {2 4} {
        set up [expr {[dict get $m v1_$kt] > [dict get $m v0_$kt]}]
        lassign [lindex $static [expr {$e eq "r" ? 0 : 1}]] st ist
        foreach k [list $kt $kg] {
            set rail [expr {$up ? $vdd : 0.0}]
            set vv [dict get $m v1_$k]
            if {abs($vv - $rail) > $settle_v * $vdd} { error "unsettled: $vv V at the window's end" }
            set peak [expr {max(abs([dict get $m ipk_$k]), abs([dict get $m ipx_$k]))}]
            if {abs([dict get $m iend_$k]) > max($settle_i * $peak, 3 * $st / $vdd)} { error "unsettled: supply current [dict get $m iend_$k] A at the window's end" }
        }
        dict set v up_$e $up
        # each copy: delay, transition (its last crossings of the two
        # thresholds in the edge's direction), energy
        foreach k [list $kt $kg] x {"" 2} load [list $c $c0] {
            set n [expr {$up ? "u" : "d"}]
            set a [expr {$up ? "xl" : "xh"}]; set b [expr {$up ? "xh" : "xl"}]
            if {![dict exists $m $a${n}_$k] || ![dict exists $m $b${n}_$k]} { error "no output transition on the [expr {$e eq "r" ? "rising" : "falling"}] input" }
            set tr [expr {[dict get $m $b${n}_$k] - [dict get $m $a${n}_$k]}]
            if {$tr <= 0} { error "the output's last crossings of its slew thresholds come in the wrong order" }
            dict set v d${x}_$e [expr {([dict get $m xo_$k] - [dict get $m xi_$k]) * 1e9}]
            dict set v s${x}_$e [expr {$tr * 1e9}]
            # charges (C) from the integrator nodes (0.1 pF)
            set q [expr {([dict get $m qs1_$k] - [dict get $m qs0_$k]) * 1e-13}]
            set E [expr {-$vdd * $q - ($up ? $load * 1e-12 * $vdd * ([dict get $m v1_$k] - [dict get $m v0_$k]) : 0) - $st * $T}]
            dict set v e${x}_$e [expr {$E * 1e12}]
        }
        # the pin's charge over the settled edge, less the input's static
        # current over the window (a pass input feeds the cell's leakage)
        set qi [expr {([dict get $m qi1_$kg] - [dict get $m qi0_$kg]) * 1e-13}]
        dict set v c_$e [expr {abs($qi - $ist * $T) / $vdd * 1e12}]
    }
    return $v
}

# ---------------------------------------------------------------- the check
# Result lines: one per compared entry, PASS or FAIL.
proc libcheck::say {ok text} {
    variable lines; variable nfail
    lappend lines $text
    if {!$ok} { incr nfail }
}

# The Liberty's function of each output against the DC truth table.
proc libcheck::check_function {celld states ins outs vdd} {
    foreach o $outs {
        set f [need [dict get $celld pins $o] function $o]
        if {$f eq ""} continue
        set bad {}
        dict for {bits st} $states {
            set lv [dict create]; foreach p $ins b [split $bits ""] { dict set lv $p $b }
            set want [expr {[dict get $st levels $o] > $vdd / 2}]
            if {[eval_bool $f $lv] != $want} { lappend bad "$bits: $o=$want" }
        }
        say [expr {![llength $bad]}] "[expr {[llength $bad] ? "FAIL" : "PASS"}] function $o '$f': [expr {[llength $bad] ? "the cell gives [join $bad {, }]" : "as simulated at DC"}]"
    }
}

# The arc the cell implies for a listed one {in out sense when ...}, or "".
proc libcheck::implied_of {implied in o when} {
    foreach h [lsearch -all -inline -index 0 [lsearch -all -inline -index 1 $implied $o] $in] {
        if {[when_key [lindex $h 3]] eq [when_key $when]} { return $h }
    }
    return ""
}

# Every implied arc listed with its sense; every listed arc implied.
proc libcheck::check_arcs {implied listed} {
    foreach a $implied {
        lassign $a in o sense when
        set hit [implied_of $listed $in $o $when]
        if {$hit eq ""} { say 0 "FAIL arc $in->$o when '$when' ($sense): not in the Liberty"; continue }
        set ls [lindex $hit 2]
        say [expr {$ls eq $sense}] "[expr {$ls eq $sense ? "PASS" : "FAIL"}] timing_sense $in->$o when '$when': Liberty $ls, simulated $sense"
    }
    foreach l $listed {
        lassign $l in o sense when
        if {[implied_of $implied $in $o $when] eq ""} { say 0 "FAIL arc $in->$o when '$when' in the Liberty: the cell has no such arc" }
    }
}

# leakage_power of every state and their mean.
proc libcheck::check_leakage {celld states ins} {
    set n 0
    foreach lp [dict get $celld leakage] {
        set w [dict get $lp when]
        set bits [join [lmap p $ins { expr {[lsearch -exact [when_key $w] $p] >= 0 ? 1 : 0} }] ""]
        if {[llength [when_key $w]] != [llength $ins] || ![dict exists $states $bits]} { say 0 "FAIL leakage_power when '$w': not a state of every input"; continue }
        say {*}[lrange [judge leakage "leakage_power when '$w' (nW)" [dict get $lp value] [expr {[dict get $states $bits power] * 1e9}]] 0 1]
        incr n
    }
    if {$n != [dict size $states]} { say 0 "FAIL leakage_power: $n states in the Liberty, [dict size $states] simulated" }
    set mean [expr {[tcl::mathop::+ 0.0 {*}[lmap {b st} $states {dict get $st power}]] / [dict size $states] * 1e9}]
    set cl [need $celld cell_leakage_power "of the cell (the mean of the states' leakage_power)"]
    if {$cl ne ""} { say {*}[lrange [judge leakage "cell_leakage_power (nW)" $cl $mean] 0 1] }
}

# One arc simulated at slew X, load Y (its pin charge at S0, C0), the
# window tripled until both edges settle -> values, or an error text.
proc libcheck::simulate {cell net corner ins a x y s0 c0 states dir} {
    variable window0; variable tries
    set T [dict get $window0 [lindex $corner 0]]
    set static [static_after $states $ins $a]
    for {set k 0} {$k < $tries} {incr k} {
        set m [sim::run $dir [arc_deck $cell $net $corner $ins $a $x $y $s0 $c0 $T]]
        if {![catch {arc_values $m $corner $a $y $T $static $c0} v]} { return $v }
        if {![string match unsettled* $v]} break
        set T [expr {$T * 3}]
    }
    error $v
}

# Every listed arc's six tables at its point between the grid points;
# the pins' charges (rise, fall) collected into CAPSVAR.  -> deviations
proc libcheck::check_tables {cell net corner celld ins implied listed states dir capsvar} {
    variable power_scale
    upvar $capsvar caps
    set devs {}
    set n -1
    foreach l $listed {
        incr n
        lassign $l in o sense when t
        set a [implied_of $implied $in $o $when]
        if {$a eq ""} continue
        set tabs [dict get $t tables]
        # the four tables of the arc (on one pair of axes): each there
        set arcname "$in->$o[expr {$when eq "" ? "" : " when '$when'"}]"
        set have {}
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $tabs $tab]} { lappend have $tab } else { say 0 "FAIL $tab $arcname: not in the Liberty" }
        }
        if {![llength $have]} continue
        set ax [dict get $tabs [lindex $have 0]]
        lassign [midpoint $ax $n] x y
        set s0 [lindex [dict get $ax index_1] 0]; set c0 [lindex [dict get $ax index_2] 0]
        set what "$in->$o [expr {$when eq "" ? "" : "when '$when' "}]at slew [format %.4g $x] ns, load [format %.4g $y] pF"
        if {[catch {simulate $cell $net $corner $ins $a $x $y $s0 $c0 $states [file join $dir arc$n]} v]} { say 0 "FAIL $what: $v"; continue }
        # the input's rise is the output's rise on a positive arc
        set ro [expr {[dict get $v up_r] ? "r" : "f"}]; set fo [expr {$ro eq "r" ? "f" : "r"}]
        foreach {tab kind e} [list cell_rise delay $ro cell_fall delay $fo rise_transition transition $ro fall_transition transition $fo] {
            if {$tab ni $have} continue
            set j [judge $kind "$tab $what (ns)" [interp [dict get $tabs $tab] $x $y] [dict get $v [expr {$kind eq "delay" ? "d" : "s"}]_$e]]
            say {*}[lrange $j 0 1]; lappend devs [lrange $j 2 3]
        }
        set ip ""
        foreach p [dict get $celld pins $o internal_power] {
            if {[dict get $p related_pin] eq $in && [when_key [expr {[dict exists $p when] ? [dict get $p when] : ""}]] eq [when_key $when]} { set ip $p }
        }
        if {$ip eq ""} { say 0 "FAIL internal_power $in->$o when '$when': not in the Liberty" } else {
            set scale [expr {$power_scale * max(abs([dict get $v e_r]), abs([dict get $v e_f]))}]
            foreach {tab e} [list rise_power $ro fall_power $fo] {
                if {![dict exists $ip tables $tab]} { say 0 "FAIL $tab $arcname: not in the Liberty"; continue }
                set j [judge power "$tab $what (pJ)" [interp [dict get $ip tables $tab] $x $y] [dict get $v e_$e] $scale]
                say {*}[lrange $j 0 1]; lappend devs [lrange $j 2 3]
            }
        }
        # the grid's first point (the fastest slew, the smallest load: copy 2
        # of the same deck), where the tables hold the value itself
        set what0 "$in->$o [expr {$when eq "" ? "" : "when '$when' "}]at slew [format %.4g $s0] ns, load [format %.4g $c0] pF (a grid point)"
        foreach {tab kind e} [list cell_rise delay $ro cell_fall delay $fo rise_transition transition $ro fall_transition transition $fo] {
            if {$tab ni $have} continue
            set j [judge $kind "$tab $what0 (ns)" [lindex [dict get $tabs $tab values] 0 0] [dict get $v [expr {$kind eq "delay" ? "d2" : "s2"}]_$e]]
            say {*}[lrange $j 0 1]; lappend devs [list grid-[lindex $j 2] [lindex $j 3]]
        }
        if {$ip ne ""} {
            set scale [expr {$power_scale * max(abs([dict get $v e2_r]), abs([dict get $v e2_f]))}]
            foreach {tab e} [list rise_power $ro fall_power $fo] {
                if {![dict exists $ip tables $tab]} continue
                set j [judge power "$tab $what0 (pJ)" [lindex [dict get $ip tables $tab values] 0 0] [dict get $v e2_$e] $scale]
                say {*}[lrange $j 0 1]; lappend devs [list grid-[lindex $j 2] [lindex $j 3]]
            }
        }
        # the pin's charge: the input rises on edge r, falls on edge f
        foreach k {rise fall} e {r f} {
            set was [expr {[dict exists $caps $in $k] ? [dict get $caps $in $k] : 0}]
            dict set caps $in $k [expr {max($was, [dict get $v c_$e])}]
        }
    }
    return $devs
}

# rise_ / fall_capacitance: the largest over the input's arcs; capacitance
# their mean.
proc libcheck::check_caps {celld ins caps} {
    foreach p $ins {
        if {![dict exists $caps $p]} { say 0 "FAIL $p: no arc measured its charge"; continue }
        set pd [dict get $celld pins $p]
        foreach k {rise fall} {
            set v [need $pd ${k}_capacitance $p]
            if {$v ne ""} { say {*}[lrange [judge capacitance "${k}_capacitance $p (pF)" $v [dict get $caps $p $k]] 0 1] }
        }
        set v [need $pd capacitance $p]
        if {$v ne ""} { say {*}[lrange [judge capacitance "capacitance $p (pF, mean of rise and fall)" $v [expr {([dict get $caps $p rise] + [dict get $caps $p fall]) / 2}]] 0 1] }
    }
}

# max_capacitance of each output: there, the output's worst transition
# at the largest table slew below max_transition is max_transition (the
# arc the tables call worst is simulated); where it is the table's
# largest load, the transition there stays within the limit.
proc libcheck::check_max_capacitance {cell net corner celld ins outs implied listed states dir} {
    foreach o $outs {
        set pd [dict get $celld pins $o]
        set mc [need $pd max_capacitance $o]; set mt [need $pd max_transition $o]
        if {$mc eq "" || $mt eq ""} continue
        set worst ""; set wv -1
        foreach l $listed {
            lassign $l in oo sense when t
            if {$oo ne $o} continue
            # (an arc short of a table: its FAIL line is check_tables')
            if {![dict exists $t tables rise_transition] || ![dict exists $t tables fall_transition] || ![dict exists $t tables cell_rise]} continue
            set xs [dict get $t tables rise_transition index_1]
            set sx [tcl::mathfunc::max {*}[lmap s $xs {expr {$s < $mt ? $s : 0}}]]
            foreach tab {rise_transition fall_transition} {
                set tv [interp [dict get $t tables $tab] $sx $mc]
                if {$tv > $wv} { set wv $tv; set worst [list $l $sx] }
            }
        }
        lassign $worst l sx
        lassign $l in - - when t
        set a [implied_of $implied $in $o $when]
        if {$a eq ""} { say 0 "FAIL max_capacitance $o: no arc to judge it"; continue }
        set s0 [lindex [dict get $t tables cell_rise index_1] 0]; set c0 [lindex [dict get $t tables cell_rise index_2] 0]
        if {[catch {simulate $cell $net $corner $ins $a $sx $mc $s0 $c0 $states [file join $dir maxcap_$o]} v]} { say 0 "FAIL max_capacitance $o: $v"; continue }
        set sim [expr {max([dict get $v s_r], [dict get $v s_f])}]
        set last [lindex [dict get $t tables rise_transition index_2] end]
        if {$mc >= $last * (1 - 1e-6) && $sim <= $mt} {
            say 1 "PASS max_capacitance $o [format %.6g $mc] pF (the table's largest load): worst transition there [format %.4g $sim] ns, within max_transition $mt ns"
        } else {
            say {*}[lrange [judge max_capacitance "max_capacitance $o [format %.6g $mc] pF: worst transition there ($in->$o when '$when', slew $sx ns) against max_transition (ns)" $mt $sim] 0 1]
        }
    }
}

# Check CELL's Liberty FILE against simulation of NETFILE; work in DIR.
# Returns {lines failures deviations}: one line per compared entry.
proc libcheck::run {cell file net dir} {
    variable lines {}; variable nfail 0
    set libd [read_lib $file]
    if {![dict exists $libd cells $cell]} { error "$file has no cell $cell" }
    set celld [dict get $libd cells $cell]
    set corner [libcheck::corner $libd]
    set vdd [lindex $corner 1]
    check_pins $cell $net $celld
    set ins [pins_of $celld input]; set outs [pins_of $celld output]
    set states [dc_states $cell $net $corner $ins $outs [file join $dir dc]]
    check_function $celld $states $ins $outs $vdd
    set implied [implied_arcs $states $ins $outs $vdd]
    set listed {}
    foreach o $outs {
        foreach t [dict get $celld pins $o timing] {
            if {![dict exists $t related_pin] || ![dict exists $t timing_sense]} { say 0 "FAIL timing $o: a timing group without [expr {[dict exists $t related_pin] ? "timing_sense" : "related_pin"}]"; continue }
            lappend listed [list [dict get $t related_pin] $o [dict get $t timing_sense] [expr {[dict exists $t when] ? [dict get $t when] : ""}] $t]
        }
    }
    check_arcs $implied $listed
    check_leakage $celld $states $ins
    set caps [dict create]
    set devs [check_tables $cell $net $corner $celld $ins $implied $listed $states $dir caps]
    check_caps $celld $ins $caps
    check_max_capacitance $cell $net $corner $celld $ins $outs $implied $listed $states $dir
    list $lines $nfail $devs
}
