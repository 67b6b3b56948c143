# Liberty characterization: NLDM delay, transition and internal-energy
# tables, pin capacitances and per-state leakage of one cell at one
# corner, from ngspice runs on the cell's extracted netlist with
# parasitics.  Tcl measures; tech/liberty_write.py only writes the file.
#
# How a table is measured: two transients per table point (input slew x
# output load), one per edge (the input rises, then falls), each from the
# operating point of the state before its edge, on a one-copy deck whose
# every knob is a parameter (alterparam + reset do not reload the models).
# Each point gets its own window W: a transient's cost grows with its
# simulated time, and a small load
# settles in a fraction of the time the largest needs.  (A 49-copy deck,
# one transient per table, cost about 4 x more: every copy was stepped
# through the slowest copy's window.)  Each arc runs in a fresh ngspice
# session; several run side by side.
#
# Conventions, as the kit's Liberty: delay from 50 % of the input to 50 %
# of the output; transition 20-80 % (slew_derate 1); the output's levels
# are its last crossings in the edge's direction before the edge settles
# (a glitch that nears a threshold first is not the edge); an input slew S
# is an ideal ramp of S / 0.6 from rail to rail; table axes are the kit
# counterpart's own (index_1 input slew, index_2 output load), read from
# the kit's Liberty of the same corner, so the two tables compare point by
# point.  Internal energy of an edge: supply energy over the edge's window
# less what the supply put on the load
# when the output rises (C_load * vdd * its swing: the load's switching
# energy, which STA adds).
#
#   char::lib_name CORNER           tt_025C_1v80 style name
#   char::arcs CELL                 the timing arcs, from the truth table
#   char::arc CELL IN OUT COND      the one arc IN->OUT under COND (its `cond`)
#   char::write_deck DIR CELL NETFILE CORNER   DIR/char.sp, the deck; its path
#   char::axes CELL CORNER          {slews loads} (ns, pF)
#   char::run CELL NETFILE CORNER DIR ?PROGRESS? ?N?  -> result dict
#   char::specify CELL              the Verilog specify paths of the arcs
namespace eval char {
    variable lo 0.2            ;# slew thresholds (kit: 20 / 80 %)
    variable hi 0.8
    variable lead 0.2e-9       ;# DC before the first ramp starts
    # Time steps: ngspice's truncation-error control, tightened (opts),
    # places the points, at most a steps_per_window-th of the point's
    # settling estimate apart (char::estimate: not of its window, which
    # doubles where an edge has not settled, so that a window one step
    # longer never changes the steps).  The supply
    # and input charges are integrated by the simulator itself (a current
    # mirror into 1 pF, a state under the same error control), not by
    # `meas INTEG` over the points, which missed the input's short current
    # spikes.  tests/benchmarks/char_accuracy measures these steps against
    # a 2 ps maximum step; the former fixed step at the default tolerances
    # was further off, most on energy and input charge, and its error
    # moved with the window a point happened to get.  KLU: ngspice's other
    # sparse solver, faster than the default one (its figures: README,
    # the Liberty method).  Gear, not the trapezoidal rule: a current
    # (the supply's, which the settling rule and the peak read) under the
    # trapezoidal rule rings undamped, changing sign at every point once
    # the circuit is quiet (adx_fa_ptr_1 at ss: +-0.7 uA about the 11 nA
    # it draws, read as an edge that never settles).  A 12th of the
    # estimate: against a 2 ps step (char_accuracy) as close as a 25th
    # was (adx_fa_al3_1 tt: delay 0.08 / 0.10 %, transition 0.54 / 0.50 %,
    # energy 0.17 / 0.17 %; adx_nand2_1 ss: 0.46 / 0.37, 0.88 / 1.05,
    # 1.27 / 1.31 %), in a fifth to a quarter less time: the steps it
    # bounds are mostly the quiet tail of the energy span.
    variable opts {method=gear reltol=1e-4 trtol=0.1 klu}
    variable steps_per_window 12
    # each edge's window: guessed per point (char::guess_window), at least
    # the input ramp plus w_after, doubled until the edge has settled, at
    # most the cap
    variable w_after 0.2e-9
    variable window_cap {tt 80e-9 ss 200e-9}
    # An edge has settled, and the next may start, when at the window's end
    # the output is within settle_v x vdd of its rail and the supply
    # current is below settle_i x its peak over the edge (or, where that is
    # below the static current, i_floor_k x the cell's largest static
    # current): an edge that starts from an unsettled output measures its
    # delay and energy from the wrong state.
    variable settle_v 0.01
    variable settle_i 0.01
    # an edge's energy: from its ramp's start over energy_span x the time
    # it took to settle, at most the corner's window cap (a current below
    # settle_i of its peak can go on for a while: taken only to the
    # settling point, a NOR3's small edge energy came out up to 90 % short
    # of a 40 ns integral)
    variable energy_span 3
    # an input's pin charge: over a fixed window of pin_window after its
    # ramp starts, at the fastest slew and the smallest load (the Liberty's
    # point), less its static current over that window; a fixed span, so
    # that a pin's slow tail (a node it charges through a pass gate, drawing
    # nA long after the output settled) counts the same on every run
    variable pin_window {tt 40e-9 ss 120e-9}
    variable i_floor_k 2.0
    # 1: characterize the cells' kit counterparts (char::dut_name)
    variable kit_mode 0
}

# The maximum time step of a point whose settling estimate is EST (s).
proc char::step_of {est} {
    variable steps_per_window
    expr {$est / $steps_per_window}
}

# The rising edge's 50 % point for a ramp of R seconds.
proc char::t1_of {r} { variable lead; expr {$lead + $r / 2} }

proc char::lib_name {corner} {
    lassign [spice::corner $corner] lib vdd temp
    format "%s_%03dC_%s" $lib $temp [string map {. v} [format %.2f $vdd]]
}

proc char::kit_lib {corner} {
    file join $::env(PDK_ROOT) sky130A libs.ref $row::kit lib "${row::kit}__[lib_name $corner].lib"
}

# The timing arcs of CELL: for each input, output and level of the other
# inputs under which the output follows the input, one arc: its sense and
# (where the input has more than one such state) its `when` condition.
proc char::arcs {cell} {
    set ins [cells::inputs $cell]
    set k [llength $ins]
    set truth [cells::truth $cell]
    set arcs {}
    foreach o [cells::outputs $cell] {
        for {set i 0} {$i < $k} {incr i} {
            set in [lindex $ins $i]
            set bit [expr {$k - 1 - $i}]
            set found {}
            for {set v 0} {$v < (1 << $k)} {incr v} {
                if {($v >> $bit) & 1} continue
                set v1 [expr {$v | (1 << $bit)}]
                set y0 [dict get [dict get $truth $v] $o]
                set y1 [dict get [dict get $truth $v1] $o]
                if {$y0 == $y1} continue
                set state {}
                set cond {}
                foreach q $ins {
                    if {$q eq $in} continue
                    set b [expr {($v >> ($k - 1 - [lsearch $ins $q])) & 1}]
                    lappend state $q $b
                    lappend cond [expr {$b ? $q : "!$q"}]
                }
                lappend found [dict create in $in out $o state $state \
                    sense [expr {$y1 ? "positive_unate" : "negative_unate"}] cond [join $cond &]]
            }
            foreach a $found {
                dict set a when [expr {[llength $found] > 1 ? [dict get $a cond] : ""}]
                lappend arcs $a
            }
        }
    }
    return $arcs
}

# The arc of CELL from input IN to output OUT under COND (an arc's `cond`,
# "" for an input with one state); an error where CELL has none.
proc char::arc {cell in out cond} {
    foreach a [arcs $cell] {
        if {[dict get $a in] eq $in && [dict get $a out] eq $out && [dict get $a cond] eq $cond} { return $a }
    }
    error "$cell has no arc $in->$out when '$cond'"
}

# The kit counterpart's table axes at CORNER: index_1 / index_2 of its
# first delay table.
proc char::axes {cell corner} {
    set kit [bench::kit_of $cell]
    set f [kit_lib $corner]
    if {![file readable $f]} { error "no kit Liberty $f" }
    set fh [open $f]; set txt [read $fh]; close $fh
    set at [string first "cell (\"$kit\")" $txt]
    if {$at < 0} { error "$kit is not in $f" }
    set at [string first "cell_rise (" $txt $at]
    if {![regexp -start $at {index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\)} $txt - i1 i2]} { error "no delay table for $kit in $f" }
    list [lmap x [split $i1 ,] {expr {double([string trim $x])}}] [lmap x [split $i2 ,] {expr {double([string trim $x])}}]
}

# The kit's slew limit at CORNER (its Liberty's default_max_transition,
# ns): our outputs keep to it as the kit's do.
proc char::kit_max_transition {corner} {
    set f [kit_lib $corner]
    set fh [open $f]; set txt [read $fh]; close $fh
    if {![regexp {default_max_transition\s*:\s*([0-9.eE+-]+)} $txt - v]} { error "no default_max_transition in $f" }
    expr {double($v)}
}

proc char::pn {pin} { string tolower $pin }

# Lines of a session's answer that say a command was skipped (ngspice
# goes on after them).
proc char::skipped {lines} {
    lsearch -all -inline -regexp $lines {not found|skipped|unknown}
}

# The deck: one copy of the cell.  Its switching input follows r, a ramp
# rr long with its 50 % point at t1, rising (inv 0) or falling (inv 1);
# the load cl sits on the output chosen by on_<out>.  Everything a table
# point changes is a parameter (alterparam + reset, which does not reload
# the models).  The cell's supply is Vdd; the current into input P flows
# through V_P.
proc char::deck {cell netfile corner} {
    lassign [spice::corner $corner] - vdd
    set ins [cells::inputs $cell]
    set outs [cells::outputs $cell]
    set s "* char $cell $corner\n[spice::header $corner]"
    append s ".include $netfile\n"
    # (parameter names in lower case: alterparam matches them case-sensitively)
    append s ".param vdd=$vdd t1=1e-9 rr=1e-11 inv=0 cl=1e-15\n"
    foreach p $ins { append s ".param sel_[pn $p]=0 lvl_[pn $p]=0\n" }
    foreach o $outs { append s ".param on_[pn $o]=0\n" }
    append s "Vr r 0 PWL(0 0 {t1-rr/2} 0 {t1+rr/2} 1)\nVdd vdd 0 {vdd}\n"
    foreach p $ins {
        append s "B_$p n_$p 0 V={vdd*(sel_[pn $p]*(inv+(1-2*inv)*v(r))+(1-sel_[pn $p])*lvl_[pn $p])}\nV_$p n_$p $p 0\n"
    }
    set conn [lmap p [dut_pins $cell $netfile] {
        switch -- $p { VGND - VNB { string cat 0 } VPWR - VPB { string cat vdd } default { string cat $p } }
    }]
    append s "X0 [join $conn { }] [dut_name $cell]\n"
    foreach o $outs { append s "C_$o $o 0 {on_[pn $o]*cl+1e-18}\n" }
    # charge integrators: node q_<source> holds the charge through the
    # source since t = 0, in pC (1 pF), so that the error control keeps it;
    # 1 GOhm gives the node a DC path (an operating point with it floating
    # moved the leakage runs' supply current 20 x) and loses 1e-5 of the
    # charge over a 10 ns window
    foreach v [concat Vdd [lmap p $ins {string cat V_ $p}]] {
        set q q_[string tolower $v]
        append s "F$q 0 $q $v 1\nC$q $q 0 1p\nR$q $q 0 1e9\n.ic v($q)=0\n"
    }
    append s ".end\n"
}

# The deck written to DIR/char.sp (every run of a cell and corner reads it).
proc char::write_deck {dir cell netfile corner} {
    set f [file join $dir char.sp]
    set fh [open $f w]; puts $fh [deck $cell $netfile $corner]; close $fh
    return $f
}

# The deck's parameters for ARC at ramp R (s) and load CL (F): the
# switching input, the levels of the others, the loaded output.
proc char::arc_params {cell arc r cl} {
    set c [list "alterparam rr=[format %.6g $r]" "alterparam t1=[format %.6g [t1_of $r]]" "alterparam cl=[format %.6g $cl]"]
    foreach p [cells::inputs $cell] {
        set sel [expr {$p eq [dict get $arc in]}]
        lappend c "alterparam sel_[pn $p]=$sel" "alterparam lvl_[pn $p]=[expr {$sel ? 0 : [dict get [dict get $arc state] $p]}]"
    }
    foreach o [cells::outputs $cell] { lappend c "alterparam on_[pn $o]=[expr {$o eq [dict get $arc out]}]" }
    return $c
}

# Commands that run ARC at one table point: input ramp R (s, rail to
# rail), load CL (F), window W (s) for each edge to settle in, at most TMAX
# (s) between time points, IFLOOR (A) the lowest supply current the
# settling rule asks for.  Each edge is a
# transient of its own from the operating point of the state before it
# (edge 1 the input's rise, edge 2 its fall), so that neither depends on
# how long the other's window was.
proc char::point_cmds {cell arc r cl W tmax ifloor} {
    variable settle_v; variable settle_i; variable energy_span; variable window_cap; variable lo; variable hi
    set cap [dict get $window_cap [dict get $arc corner]]
    lassign [spice::corner [dict get $arc corner]] - vdd
    set t1 [t1_of $r]
    set c [arc_params $cell $arc $r $cl]
    set p [dict get $arc in]; set o [dict get $arc out]
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set h [expr {$vdd / 2}]
    set from [expr {$t1 - $r / 2}]
    set to [expr {$from + $W}]
    set ft [format "FROM=%g TO=%g" $from $to]
    # (each transient runs a thousandth of its window past the window's
    # end, so that the measures at the end find their point; its step
    # argument, a quarter of TMAX, stays under a hundredth of the span, so
    # that ngspice's first step, the smaller of the two over 10, does not
    # move with the window)
    foreach e {1 2} inedge {RISE FALL} {
        set up [expr {($e == 1) == $pos}]      ;# does the output rise on this edge?
        set oe [expr {$up ? "RISE" : "FALL"}]
        set a [expr {($up ? $lo : $hi) * $vdd}]; set b [expr {($up ? $hi : $lo) * $vdd}]
        set sl [expr {($up ? 1 - $settle_v : $settle_v) * $vdd}]
        lappend c "alterparam inv=[expr {$e - 1}]" "destroy all" reset "option $char::opts" [format "tran %g %g 0 %g" [expr {$tmax / 4}] [expr {$to + $W * 1e-3}] $tmax]
        lappend c "let ia = abs(i(vdd))"
        # the input's 50 % point and the output's last crossings of 50 %,
        # the first and the second slew threshold in its direction before
        # the window closes: the edge the output settles on, not a glitch
        # that comes near a threshold before it
        lappend c [format "meas tran xi$e WHEN v($p)=%g $inedge=1 $ft" $h] \
                  [format "meas tran xo$e WHEN v($o)=%g $oe=LAST $ft" $h] \
                  [format "meas tran xa$e WHEN v($o)=%g $oe=LAST $ft" $a] \
                  [format "meas tran xb$e WHEN v($o)=%g $oe=LAST $ft" $b] \
                  [format "meas tran qa$e FIND v(q_vdd) AT=%g" $from] \
                  [format "meas tran u$e FIND v($o) AT=%g" $from] [format "meas tran v$e FIND v($o) AT=%g" $to] \
                  "meas tran t$e WHEN v($o)=[format %g $sl] $oe=LAST $ft" \
                  "meas tran ip$e MAX ia $ft" [format "meas tran ie$e FIND ia AT=%g" $to] \
                  "let th$e = [format %g $settle_i]*ip$e" "let th$e = th$e + (th$e lt [format %g $ifloor])*([format %g $ifloor] - th$e)" \
                  "print th$e" "meas tran ti$e WHEN ia=\$&th$e FALL=LAST $ft"
        # where it settled (the later of the output's last entry into its
        # band and the supply current's last fall below its level), and the
        # edge's charge and the output's level at energy_span times that
        # span, not at the window's end: a span of the edge's own, whatever
        # the window
        lappend c "let ts$e = t$e + (ti$e gt t$e)*(ti$e - t$e)" "print ts$e" \
                  "let tq$e = [format %g $energy_span]*(ts$e - [format %g $from])" \
                  "let tq$e = tq$e + (tq$e gt [format %g $cap])*([format %g $cap] - tq$e) + [format %g $from]" "print tq$e" \
                  "meas tran qb$e FIND v(q_vdd) AT=\$&tq$e" "meas tran vs$e FIND v($o) AT=\$&tq$e"
    }
    return $c
}

# One point's measures -> {ok values} or {0 why}: ok when both edges
# settled (char::settle_v, settle_i) before the window closed, the window
# at least the ramp plus w_after.  LEAK: the static power (W) of the state
# after each edge, {edge1 edge2}, left out of its energy.  VALUES: delay
# and transition (ns) and internal energy (pJ) per edge, and the time each
# edge took to settle (s, from the ramp's start).
proc char::point_values {arc m r cl W vdd leak} {
    variable settle_v; variable w_after
    if {$W < $r + $w_after * (1 - 1e-9)} { return [list 0 "window [format %.3g $W] s shorter than the ramp plus [format %g $w_after] s"] }
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set v [dict create]
    set from [expr {[t1_of $r] - $r / 2}]
    foreach e {1 2} {
        set up [expr {($e == 1) == $pos}]
        foreach q {xi xo xa xb qa qb u v vs ip ie th ts tq} {
            if {![dict exists $m $q$e]} { return [list 0 "measure $q$e failed"] }
        }
        set vend [dict get $m v$e]
        if {abs($vend - ($up ? $vdd : 0)) > $settle_v * $vdd} {
            return [list 0 "edge $e: [format %.4f $vend] V at the window's end"]
        }
        if {[dict get $m ie$e] > [dict get $m th$e]} {
            return [list 0 "edge $e: supply current [format %.3g [dict get $m ie$e]] A at the window's end, over [format %.3g [dict get $m th$e]] A"]
        }
        set tr [expr {[dict get $m xb$e] - [dict get $m xa$e]}]
        if {$tr <= 0} { return [list 0 "edge $e: the output's last crossing of its second slew threshold comes before that of its first"] }
        # over the edge's energy span: the supply's charge less what it put
        # on the load (C_load * vdd * the output's rise) and less the static
        # power of the new state over that span
        set span [expr {[dict get $m tq$e] - $from}]
        set q [expr {([dict get $m qb$e] - [dict get $m qa$e]) * 1e-12}]
        set E [expr {-$vdd * $q - $cl * $vdd * max(0.0, [dict get $m vs$e] - [dict get $m u$e]) - [lindex $leak [expr {$e - 1}]] * $span}]
        dict set v d$e [expr {([dict get $m xo$e] - [dict get $m xi$e]) * 1e9}]
        dict set v s$e [expr {$tr * 1e9}]
        dict set v e$e [expr {$E * 1e12}]
        dict set v w$e [expr {[dict get $m ts$e] - $from}]
    }
    list 1 $v
}

# A table point's settling estimate: the ramp, plus the time the last
# point of the row needed to settle beyond its ramp scaled by the load,
# x 1.3 (the first point of all: the ramp plus 1 ns), never less than the
# ramp plus w_after.  Its window: energy_span x the estimate, on a 0.25 ns
# grid (char::run caps it); a point that has not settled, or whose energy
# span the window does not hold, runs again with twice the window, up to
# the corner's cap.
proc char::estimate {r need_prev r_prev cl cl_prev} {
    variable w_after
    set least [expr {$r + $w_after}]
    if {$need_prev eq ""} { return [expr {max($least, $r + 1e-9)}] }
    set extra [expr {max(0.0, $need_prev - $r_prev) * max(1.0, $cl / $cl_prev) * 1.3}]
    expr {max($least, $r + $extra)}
}
proc char::guess_window {est} {
    variable energy_span
    expr {ceil($energy_span * $est / 0.25e-9 - 1e-9) * 0.25e-9}
}

# Commands that give ARC's pin charge at ramp R and load CL: each edge a
# transient of its own from the operating point before it, over the fixed
# window T, at most T / steps_per_window between points.
proc char::pin_cmds {cell arc r cl T} {
    set c [arc_params $cell $arc $r $cl]
    set from [expr {[t1_of $r] - $r / 2}]
    set qp q_v_[string tolower [dict get $arc in]]
    set tmax [step_of $T]
    foreach e {1 2} {
        lappend c "alterparam inv=[expr {$e - 1}]" "destroy all" reset "option $char::opts" \
                  [format "tran %g %g 0 %g" [expr {$tmax / 4}] [expr {$from + $T * 1.001}] $tmax] \
                  [format "meas tran pa$e FIND v($qp) AT=%g" $from] [format "meas tran pb$e FIND v($qp) AT=%g" [expr {$from + $T}]]
    }
    return $c
}
# Its values: the charge into the pin on each edge over the window, less
# the pin's static current after the edge (PIN, {edge1 edge2}, A) over
# it, / vdd: {c1 c2} (pF)
proc char::pin_values {m T vdd pin} {
    lmap e {1 2} {
        foreach q {pa pb} { if {![dict exists $m $q$e]} { error "measure $q$e failed" } }
        set q [expr {([dict get $m pb$e] - [dict get $m pa$e]) * 1e-12 - [lindex $pin [expr {$e - 1}]] * $T}]
        expr {abs($q) / $vdd * 1e12}
    }
}

# The state after each edge of ARC, {edge1 edge2}: the switching input
# high after the first edge, low after the second.
proc char::edge_states {cell arc} {
    set ins [cells::inputs $cell]
    lmap b {1 0} {
        set v 0
        foreach q $ins {
            set x [expr {$q eq [dict get $arc in] ? $b : [dict get [dict get $arc state] $q]}]
            set v [expr {($v << 1) | $x}]
        }
        set v
    }
}
# The static power (W) after each edge of ARC, {edge1 edge2}, from the
# leakage per state (nW, char::leakage).
proc char::edge_leak {cell arc leak} {
    lmap v [edge_states $cell $arc] { expr {[dict get $leak $v] * 1e-9} }
}
# The static current (A) into the switching input after each edge, from
# the DC states (char::dc).
proc char::edge_pin {cell arc dc} {
    lmap v [edge_states $cell $arc] { dict get $dc $v pins [dict get $arc in] }
}

# The supply-current level below which an edge of CELL counts as settled
# whatever its peak (A): i_floor_k x the largest static current.
proc char::i_floor {leak vdd} {
    variable i_floor_k
    expr {$i_floor_k * [tcl::mathfunc::max {*}[dict values $leak]] * 1e-9 / $vdd}
}

# Characterize CELL at CORNER: every arc's tables, pin capacitances,
# leakage per state.  N sessions (default: the cores) run side by side,
# each in its own folder; every arc, and the leakage, gets a fresh
# session (a session's history moves the last digits of what it measures,
# so each arc's values depend on the arc alone, never on how many
# sessions shared the work) and runs its 49 points one transient at a
# time.
proc char::run {cell netfile corner dir {progress ""} {n 0}} {
    variable window_cap
    lassign [spice::corner $corner] - vdd
    lassign [axes $cell $corner] slews loads
    set cap [dict get $window_cap $corner]
    set arcs [lmap a [arcs $cell] {dict set a corner $corner}]
    if {$n <= 0} { set n [jobs::cores] }
    set n [expr {min($n, [llength $arcs])}]
    file mkdir $dir
    set deck [write_deck $dir $cell $netfile $corner]
    set t0 [clock milliseconds]
    # the static currents first: the settling rule's floor and the energy's
    # static share
    set s [spice::open [file join $dir leakage] $deck]
    set dc [dc $s $cell $vdd]
    set leak [leakage $dc]
    # every arc's pin charge, at the fastest slew and the smallest load
    variable pin_window
    set T [dict get $pin_window $corner]
    set r0 [expr {[lindex $slews 0] * 1e-9 / ($char::hi - $char::lo)}]; set cl0 [expr {[lindex $loads 0] * 1e-12}]
    set pins [dict create]
    foreach a $arcs {
        if {[catch {pin_values [spice::meas [spice::cmds $s [pin_cmds $cell $a $r0 $cl0 $T]]] $T $vdd [edge_pin $cell $a $dc]} cv]} { error "char $cell $corner: pin charge of [dict get $a in]->[dict get $a out] ([dict get $a cond]): $cv" }
        dict set pins [list [dict get $a in] [dict get $a out] [dict get $a cond]] $cv
    }
    spice::close $s
    set ifloor [i_floor $leak $vdd]
    # per slot: its session and where its arc is (slew, load, window);
    # a slot takes the next arc as soon as its last one is done
    set todo $arcs
    set state [dict create]
    for {set k 0} {$k < $n} {incr k} { dict set state $k "" }
    set res {}; set err ""; set runs 0; set narc 0
    while 1 {
        set busy 0
        dict for {k st} $state {
            if {[dict exists $st busy]} { incr busy; continue }
            if {$st eq ""} {
                if {![llength $todo]} continue
                set s [spice::open [file join $dir arc[incr narc]] $deck]
                set st [dict create s $s a [lindex $todo 0] si 0 li 0 W "" est "" need "" need0 "" vals {}]
                set todo [lrange $todo 1 end]
            }
            set a [dict get $st a]
            set r [expr {[lindex $slews [dict get $st si]] * 1e-9 / ($char::hi - $char::lo)}]
            set cl [expr {[lindex $loads [dict get $st li]] * 1e-12}]
            if {[dict get $st W] eq ""} {
                set li [dict get $st li]
                if {$li == 0 && [dict get $st need0] eq ""} {
                    set est [estimate $r "" "" $cl ""]
                } elseif {$li == 0} {
                    # the row above's first point: same load, another ramp
                    lassign [dict get $st need0] n0 r0
                    set est [estimate $r $n0 $r0 $cl $cl]
                } else {
                    set est [estimate $r [dict get $st need] $r $cl [expr {[lindex $loads [expr {$li - 1}]] * 1e-12}]]
                }
                dict set st est $est
                dict set st W [expr {min([guess_window $est], $cap)}]
            }
            spice::send [dict get $st s] [point_cmds $cell $a $r $cl [dict get $st W] [step_of [dict get $st est]] $ifloor]
            spice::listen [dict get $st s]
            dict set st busy 1
            dict set state $k $st
            incr busy
        }
        if {!$busy} break
        foreach {s out} [spice::wait_any] {
            incr runs
            dict for {k st} $state { if {$st ne "" && [dict get $st s] eq $s} break }
            set st [dict remove $st busy]
            dict set state $k $st
            if {$err ne ""} { spice::close $s; dict set state $k ""; continue }
            set a [dict get $st a]
            if {[llength [skipped $out]]} { set err "ngspice skipped a command: [join [skipped $out] { }]"; continue }
            set r [expr {[lindex $slews [dict get $st si]] * 1e-9 / ($char::hi - $char::lo)}]
            set cl [expr {[lindex $loads [dict get $st li]] * 1e-12}]
            lassign [point_values $a [spice::meas $out] $r $cl [dict get $st W] $vdd [edge_leak $cell $a $leak]] ok v
            set where "[dict get $a in]->[dict get $a out] ([dict get $a cond]) at slew [lindex $slews [dict get $st si]] ns, load [lindex $loads [dict get $st li]] pF"
            if {!$ok} {
                if {[dict get $st W] >= $cap} { set err "$where: $v within the [expr {$cap * 1e9}] ns cap"; continue }
                dict set st W [expr {min($cap, 2 * [dict get $st W])}]
                dict set state $k $st
                continue
            }
            dict lappend st vals $v
            dict set st need [expr {max([dict get $v w1], [dict get $v w2])}]
            if {[dict get $st li] == 0} { dict set st need0 [list [dict get $st need] $r] }
            dict set st W ""
            dict incr st li
            if {[dict get $st li] >= [llength $loads]} { dict set st li 0; dict incr st si }
            if {[dict get $st si] >= [llength $slews]} {
                lappend res [dict merge $a [tables $a [dict get $st vals] [llength $slews] [llength $loads] [dict get $pins [list [dict get $a in] [dict get $a out] [dict get $a cond]]]]]
                if {$progress ne ""} { {*}$progress "[dict get $a in]->[dict get $a out] [dict get $a cond]" }
                spice::close $s
                set st ""
            }
            dict set state $k $st
        }
        # on an error: stop handing out work, let the busy sessions answer
        if {$err ne ""} {
            set todo {}
            dict for {k st} $state { if {$st ne "" && ![dict exists $st busy]} { spice::close [dict get $st s]; dict set state $k "" } }
        }
    }
    if {$err ne ""} { error "char $cell $corner: $err" }
    # arcs in the order char::arcs gives them
    set order [lmap a [arcs $cell] {list [dict get $a in] [dict get $a out] [dict get $a cond]}]
    set res [lsort -command [list apply {{order x y} {
        expr {[lsearch -exact $order [list [dict get $x in] [dict get $x out] [dict get $x cond]]] - [lsearch -exact $order [list [dict get $y in] [dict get $y out] [dict get $y cond]]]}
    }} $order] $res]
    dict create cell [dut_name $cell] data $cell corner $corner lib [lib_name $corner] vdd $vdd \
        pins [dut_pins $cell $netfile] area [dut_area $cell] \
        temp [lindex [spice::corner $corner] 2] slews $slews loads $loads arcs $res leakage $leak \
        max_transition [kit_max_transition $corner] \
        transients $runs seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
}

# One arc's 49 point values (row by row: slew outer, load inner) as its
# Liberty tables.  Edge 1 is the input's rise: the output rises on it
# when the arc is positive.
proc char::tables {arc vals ns nl caps} {
    set pos [expr {[dict get $arc sense] eq "positive_unate"}]
    set r [expr {$pos ? 1 : 2}]; set f [expr {$pos ? 2 : 1}]
    set t [dict create]
    foreach {key q} [list cell_rise d$r rise_transition s$r rise_power e$r cell_fall d$f fall_transition s$f fall_power e$f] {
        set rows {}
        for {set a 0} {$a < $ns} {incr a} {
            lappend rows [lmap v [lrange $vals [expr {$a * $nl}] [expr {$a * $nl + $nl - 1}]] {dict get $v $q}]
        }
        dict set t $key $rows
    }
    # input capacitance: the charge the input takes on its rise and fall
    # (char::pin_values, CAPS {c1 c2})
    dict set t cap_rise [lindex $caps 0]
    dict set t cap_fall [lindex $caps 1]
    return $t
}

# Every input state at DC: dict state -> {leak nW pins {PIN A ...}}, the
# supply's power and the current into each input (a pass input feeds
# part of the cell's leakage).
proc char::dc {s cell vdd} {
    set ins [cells::inputs $cell]
    set k [llength $ins]
    set res {}
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set c {}
        foreach p $ins b [split [cells::bits $v $k] ""] { lappend c "alterparam sel_[pn $p]=0" "alterparam lvl_[pn $p]=$b" }
        foreach o [cells::outputs $cell] { lappend c "alterparam on_[pn $o]=0" }
        lappend c reset op "print i(Vdd)"
        foreach p $ins { lappend c "print i(v_[pn $p])" }
        if {[catch {spice::meas [spice::cmds $s $c]} m]} { error "DC state $v of $cell: $m" }
        set pins {}
        foreach key [concat i(vdd) [lmap p $ins {string cat i(v_ [pn $p] )}]] {
            if {![dict exists $m $key]} { error "DC state $v of $cell: no $key after op" }
        }
        foreach p $ins { lappend pins $p [dict get $m i(v_[pn $p])] }
        lappend res $v [dict create leak [expr {-[dict get $m i(vdd)] * $vdd * 1e9}] pins $pins]
    }
    return $res
}
# Leakage of each input state (nW), at DC.
proc char::leakage {dc} { dict map {v d} $dc { dict get $d leak } }

# The cell's area (um2) from the SIZE of its LEF.
proc char::area {lef} {
    lassign [cells::lef_size $lef] w h
    format %.4f [expr {$w * $h}]
}

# The device characterized for CELL: the cell itself, or with
# char::kit_mode set (bin/char -kit) its kit counterpart, extracted from
# the kit's layout (build/kit), for the calibration against the kit's own
# Liberty.  The function, arcs and states are the cell's (.cell data).
proc char::dut_name {cell} {
    variable kit_mode
    expr {$kit_mode ? [bench::kit_of $cell] : $cell}
}
proc char::dut_pins {cell netfile} {
    variable kit_mode
    expr {$kit_mode ? [bench::subckt_pins $netfile [bench::kit_of $cell]] : [dict get [cells::data $cell] pins]}
}
proc char::dut_area {cell} {
    variable kit_mode
    if {!$kit_mode} { return [area [file join $::env(ADX_ROOT) build cells $cell.lef]] }
    set kit [bench::kit_of $cell]
    set fh [open [file join $::env(PDK_ROOT) sky130A libs.ref $row::kit lef $row::kit.lef]]; set t [read $fh]; close $fh
    set re "MACRO $kit"; append re {\s.*?SIZE\s+(\S+)\s+BY\s+(\S+)}
    if {![regexp $re $t - w h]} { error "no SIZE of $kit in the kit's LEF" }
    format %.4f [expr {$w * $h}]
}

# A result dict as JSON (for the Python writer).
proc char::to_json {r} {
    set q {x {format "\"%s\"" $x}}
    set num {x {format %.6g $x}}
    set arcs {}
    foreach a [dict get $r arcs] {
        set f {}
        foreach k {in out sense when cond} { lappend f "\"$k\": [apply $q [dict get $a $k]]" }
        lappend f "\"state\": {[join [lmap {k v} [dict get $a state] {string cat "\"$k\": $v"}] {, }]}"
        foreach k {cap_rise cap_fall} { lappend f "\"$k\": [apply $num [dict get $a $k]]" }
        foreach k {cell_rise rise_transition rise_power cell_fall fall_transition fall_power} {
            lappend f "\"$k\": \[[join [lmap row [dict get $a $k] {string cat \[ [join [lmap x $row {apply $num $x}] {, }] \]}] {, }]\]"
        }
        lappend arcs "{[join $f {, }]}"
    }
    set leak [join [lmap {v p} [dict get $r leakage] {string cat "\"$v\": " [apply $num $p]}] {, }]
    set hdr {}
    foreach k {cell corner lib} { lappend hdr "\"$k\": [apply $q [dict get $r $k]]" }
    foreach k {vdd temp area max_transition} { lappend hdr "\"$k\": [dict get $r $k]" }
    set cell [dict get $r data]
    lappend hdr "\"pins\": \[[join [lmap x [dict get $r pins] {apply $q $x}] {, }]\]"
    lappend hdr "\"inputs\": \[[join [lmap x [cells::inputs $cell] {apply $q $x}] {, }]\]"
    lappend hdr "\"outputs\": \[[join [lmap x [cells::outputs $cell] {apply $q $x}] {, }]\]"
    set tt {}
    dict for {v row} [cells::truth $cell] {
        lappend tt "\"$v\": {[join [lmap {o b} $row {string cat "\"$o\": $b"}] {, }]}"
    }
    lappend hdr "\"truth\": {[join $tt {, }]}"
    foreach k {slews loads} { lappend hdr "\"$k\": \[[join [lmap x [dict get $r $k] {apply $num $x}] {, }]\]" }
    return "{[join $hdr {, }],\n \"leakage\": {$leak},\n \"arcs\": \[\n  [join $arcs ",\n  "]\n \]\n}\n"
}

# The Verilog specify lines of CELL, in the kit's style: one path per
# Liberty arc, `if (state)` where the arc has a `when`.
proc char::specify {cell} {
    set lines {}
    foreach a [arcs $cell] {
        set op [expr {[dict get $a sense] eq "positive_unate" ? "+=>" : "-=>"}]
        set path "([dict get $a in] $op [dict get $a out]) = (0:0:0,0:0:0);"
        lappend lines [expr {[dict get $a when] ne "" ? "if (([dict get $a when])) $path" : $path}]
    }
    return $lines
}
