# The measurement bench ("Study of Power-Delay Characteristics of a Mixed-Logic-Style Novel Adder Circuit at 90nm Gate Length", section 5, Fig. 4 and
# Table 2): delay matrix, nine-pattern power, leakage and minimum supply of
# one cell at one corner, in ONE ngspice session (one circuit carrying both
# stimuli, the transition walk and the power patterns, chosen by a
# parameter), driven from Tcl through a pipe.  Each run's vectors are
# destroyed before the next (measures slowed as old plots piled up).
#
# The bench's conditions, stated once:
namespace eval bench {
    # Every input is driven through one of our adx_inv_1 (the last stage
    # of the paper's "chain of buffers": its edge is an inverter's own,
    # shaped by the pin it drives), extracted with parasitics and supplied
    # like the DUT, its input an ideal ramp of tr.  Not a kit buffer: the
    # kit's hvt pull-ups slow steeply near 1 V, and the bench would then
    # measure its own driver's edges, not the cell, in the minimum-supply
    # sweep.  Both sides of every comparison see the same driver.  (Two in
    # series, as before, took longer and gave longer delays and more
    # power: the second stage's input edge was slower than the ideal ramp.)
    variable driver   adx_inv_1
    variable load_ff  20         ;# fF on every output (parameter: -load)
    variable tr       20e-12     ;# edge of the ideal sources behind the drivers
    variable vmax     1.80       ;# supply sweep: 1.80 V down to 0.50 V
    variable vmin     0.50
    variable vstep    0.05
    variable tv_min   2e-9       ;# each vector held at least 2 ns ...
    variable tv_k     10         ;# ... or 10 x the step's own worst delay
    variable tv_spare 1.25       ;# (predicted from the step above, with this to spare)
    variable reruns   3          ;# walks again at most this often while the hold is short
    variable tv_cap   100e-9     ;# and at most 100 ns: the functional window
    variable pw_min   5e-9       ;# fH pulse width: the paper's 5 ns (200 MHz) ...
    variable pw_k     10         ;# ... or 10 x the worst delay at that supply
    variable pw_fixed ""         ;# or one width given by the caller (bin/bench -pw)
    variable bound    5e-9       ;# delay bound of the second minimum supply: one fH pulse at 200 MHz
    variable level    0.10       ;# an output has resolved within 10 % of its rail (swing cells: of their levels)
    # Time steps: ngspice's truncation-error control, tightened, places the
    # points; a fixed maximum step only paced the long settled stretches.
    # Against a fine fixed step these settings were both closer and faster
    # than the former fixed steps at the default tolerances (the walk's
    # figure: README, the bench); looser walks lose on the crossings.
    variable walk_opts  {reltol=1e-4 trtol=1}
    variable walk_div   3        ;# maximum time step tv / walk_div in the walk
    variable power_opts {reltol=1e-3 trtol=1}
    # Table 2 of the paper: frequency of A, B, C in each sub-pattern (H, M,
    # L, MD = M delayed by half its pulse).  Cells with fewer inputs take
    # the first columns.
    variable patterns {{H M L} {H L M} {M L H} {M H L} {L H M} {L M H} {M MD H} {M MD M} {M MD L}}
    variable sub_periods 4       ;# fH periods per sub-pattern
    variable settle_periods 1    ;# fH periods before the first
}

# Kit counterpart of a cell (its .cell data names it).
proc bench::kit_of {cell} { return "${row::kit}__[dict get [cells::data $cell] kit]" }

# The port order of subcircuit DUT in NETFILE: the kit's cell may have
# pins ours lacks (fa_1's VPB / VNB beside our tap-column adder).
proc bench::subckt_pins {netfile dut} {
    set fh [open $netfile]; set t [read $fh]; close $fh
    set t [regsub -all {\n\+} $t " "]
    if {![regexp -nocase -line "^\\.subckt\\s+[string map {. \\.} $dut]\\s+(.*)$" $t - ports]} {
        error "no .subckt $dut in $netfile"
    }
    lmap p $ports { if {[string match *=* $p]} continue; set p }
}

# --- deck ---------------------------------------------------------------------------
# Nodes: inputs at the DUT pins are the pin names; ideal 0/1 PWL sources
# srcw_<in> (walk) and srcp_<in> (power), one of them scaled by vdd and
# inverted into each driver (an inverter: the pin follows the source).
# The DUT has its own supply (Vdut) so that its power is measured alone.
proc bench::deck {dut netfile pins ins outs corner load stim} {
    variable driver
    set drv $driver
    set drvnet [file join $::env(ADX_ROOT) build cells $drv.pex.spice]
    if {![file readable $drvnet]} { error "no extracted netlist of the driver $drv ($drvnet): run 'make cells'" }
    if {![file readable $netfile]} { error "no netlist $netfile" }
    set d "* bench: $dut\n[spice::header $corner]"
    append d ".include $drvnet\n"
    if {[file normalize $netfile] ne [file normalize $drvnet]} { append d ".include $netfile\n" }
    # mode 0: the transition walk; mode 1: the nine power patterns; mode 2: static
    append d ".param vdd=1.8 tv=2n th=10n mode=0\n"
    append d "Vdut vdut 0 {vdd}\nVdrv vdrv 0 {vdd}\n"
    append d $stim \n
    # mode 2: every input held at its Vlvl_<in> (0 or 1, set by `alter`:
    # no reset between the states of the leakage run)
    foreach in $ins {
        append d "Vlvl_$in lvl_$in 0 0\n"
        append d "Bin_$in drv_$in 0 V={vdd*(1-(mode==0)*v(srcw_$in)-(mode==1)*v(srcp_$in)-(mode==2)*v(lvl_$in))}\n"
        append d "Xdrv_$in drv_$in 0 0 vdrv vdrv $in $drv\n"
    }
    set conn {}
    foreach p $pins {
        switch -- $p { VGND - VNB { lappend conn 0 } VPWR - VPB { lappend conn vdut } default { lappend conn $p } }
    }
    append d "Xdut [join $conn { }] $dut\n"
    foreach o $outs { append d "Cl_$o $o 0 ${load}f\n" }
    append d ".end\n"
}

# Transition walk stimulus: vector i held from i*tv to (i+1)*tv; edges tr.
proc bench::walk_stim {seq ins} {
    variable tr
    set k [llength $ins]
    set lines {}
    set i 0
    foreach in $ins {
        set bit [expr {$k - 1 - $i}]
        set prev [expr {([lindex $seq 0] >> $bit) & 1}]
        set pts [list 0 $prev]
        set n 0
        foreach v [lrange $seq 1 end] {
            incr n
            set b [expr {($v >> $bit) & 1}]
            if {$b != $prev} {
                lappend pts "{$n*tv}" $prev "{$n*tv+$tr}" $b
                set prev $b
            }
        }
        lappend lines "Vsrcw_$in srcw_$in 0 PWL([join $pts { }])"
        incr i
    }
    join $lines \n
}

# Power stimulus (Table 2): nine sub-patterns of sub_periods fH periods
# (th) each, after settle_periods; H toggles every th/2, M every th, L
# every 2 th, MD is M shifted by half its pulse (th/2).
proc bench::power_stim {ins} {
    variable patterns; variable tr; variable sub_periods; variable settle_periods
    set lines {}
    set col 0
    foreach in $ins {
        set pts [list 0 0]
        set level 0
        set t0 $settle_periods        ;# in units of th
        foreach p $patterns {
            set f [lindex $p $col]
            set half [dict get {H 0.5 M 1 L 2 MD 1} $f]
            set t [expr {$t0 + ($f eq "MD" ? 0.5 : 0)}]
            while {$t < $t0 + $sub_periods - 1e-9} {
                lappend pts "{$t*th}" $level "{$t*th+$tr}" [expr {1 - $level}]
                set level [expr {1 - $level}]
                set t [expr {$t + $half}]
            }
            set t0 [expr {$t0 + $sub_periods}]
        }
        lappend lines "Vsrcp_$in srcp_$in 0 PWL([join $pts { }])"
        incr col
    }
    join $lines \n
}

# --- one cell, one corner -----------------------------------------------------------
# Returns a dict (see bench::run's result).  DUT: our cell or a kit cell;
# NETFILE its parasitic netlist; CELLDATA the .cell data (truth table).
proc bench::run {dut netfile celldata corner load dir {progress ""}} {
    variable vmax; variable vmin; variable vstep; variable tv_min; variable tv_k; variable tv_spare; variable tv_cap; variable reruns
    variable pw_min; variable pw_k; variable pw_fixed; variable bound; variable level; variable patterns
    variable walk_opts; variable walk_div; variable power_opts; variable settle_periods; variable sub_periods
    set ins [dict get $celldata inputs]
    set outs [dict keys [dict get $celldata outputs]]
    set k [llength $ins]
    set seq [cells::walk $k]
    set trs [cells::transitions $seq]
    set truth [bench::truth_of $celldata]
    set lo_f 0.0; set hi_f 1.0
    if {[dict exists $celldata swing]} { lassign [dict get $celldata swing] lo_f hi_f }
    file mkdir $dir
    set fh [open [file join $dir bench.sp] w]
    puts $fh [deck $dut $netfile [subckt_pins $netfile $dut] $ins $outs $corner $load "[walk_stim $seq $ins]\n[power_stim $ins]"]
    close $fh
    set s [spice::open $dir bench.sp]
    set steps {}
    set tv $tv_min
    set nsteps [expr {int(round(($vmax - $vmin) / $vstep))}]
    set t_start [clock milliseconds]
    for {set n 0} {$n <= $nsteps} {incr n} {
        set vdd [format %.2f [expr {$vmax - $n * $vstep}]]
        # --- the walk: delays and levels ---
        lassign [walk_step $s $seq $trs $truth $ins $outs $vdd $tv] m tv worst wtr
        lassign [judge_levels $m $vdd $lo_f $hi_f] bad nr functional
        set swing [dict get $m swing]
        # --- the nine power patterns at fH from the rule ---
        set pw [expr {$pw_fixed ne "" ? $pw_fixed : max($pw_min, $pw_k * $worst)}]
        set th [expr {2 * $pw}]
        spice::cmds $s [list "destroy all" "alterparam th=$th" "alterparam mode=1" reset "option $power_opts"]
        set tp [expr {($settle_periods + $sub_periods * [llength $patterns]) * $th}]
        spice::cmd $s [format "tran %g %g 0 %g" $th $tp $th]
        # the DUT's own supply, and the input drivers' (a pass-gate cell
        # charges its load from its inputs: that energy comes through Vdrv)
        set pm [spice::meas [spice::cmds $s [list "let pdut = -v(vdut)*i(vdut)" "let pdrv = -v(vdrv)*i(vdrv)" \
            [format "meas tran pavg AVG pdut FROM=%g TO=%g" [expr {$settle_periods * $th}] $tp] [format "meas tran pdrv AVG pdrv FROM=%g TO=%g" [expr {$settle_periods * $th}] $tp]] 0]]
        set pavg [expr {[dict exists $pm pavg] ? [dict get $pm pavg] : "NaN"}]
        set pdrv [expr {[dict exists $pm pdrv] ? [dict get $pm pdrv] : "NaN"}]
        set step [dict create vdd $vdd tv $tv worst $worst worst_tr $wtr functional $functional \
                      bad [lrange $bad 0 5] nbad [llength $bad] nr $nr delays [dict get $m delays] \
                      p_avg $pavg p_drv $pdrv th $th energy [expr {$pavg eq "NaN" ? "NaN" : $pavg * $th}] \
                      leak [leakage $s $ins $vdd] swing $swing levels [dict get $m levels]]
        lappend steps $step
        if {$progress ne ""} { {*}$progress $step }
        set tv [next_hold $steps $worst]
        if {!$functional} break
    }
    # A reduced-swing cell (`swing` in its cell data): its levels at every
    # step on down to vmin, walked past the step where it stopped working
    # (the walk alone, the same hold rule), for its datasheet's swing
    # table.  Kept apart from `steps`: the minimum supplies, "At a glance"
    # and every other figure end where the functional run ends.
    set below {}
    if {[dict exists $celldata swing]} {
        set walked $steps
        for {incr n} {$n <= $nsteps} {incr n} {
            set vdd [format %.2f [expr {$vmax - $n * $vstep}]]
            lassign [walk_step $s $seq $trs $truth $ins $outs $vdd $tv] m tv worst wtr
            lassign [judge_levels $m $vdd $lo_f $hi_f] bad nr functional
            set step [dict create vdd $vdd tv $tv worst $worst worst_tr $wtr functional $functional \
                          bad [lrange $bad 0 5] nbad [llength $bad] nr $nr delays [dict get $m delays] \
                          swing [dict get $m swing] levels [dict get $m levels]]
            lappend below $step
            lappend walked $step
            if {$progress ne ""} { {*}$progress $step }
            set tv [next_hold $walked $worst]
        }
    }
    spice::close $s
    # summary: functional minimum supply (the lowest step of the unbroken
    # run of functional steps from the top); minimum supply within the bound
    set fmin ""; set bmin ""
    foreach st $steps {
        if {![dict get $st functional]} break
        set fmin [dict get $st vdd]
        if {[dict get $st worst] <= $bound} { set bmin [dict get $st vdd] }
    }
    dict create dut $dut corner $corner load $load steps $steps below $below vmin_functional $fmin vmin_bound $bmin \
        bound $bound seconds [expr {([clock milliseconds] - $t_start) / 1000.0}]
}

# One walk at VDD, each vector held TV: each vector is held tv_k x this
# step's worst delay (predicted from the step above; run again, at most
# reruns times, while that was too short: a slow output would otherwise be
# judged before it could settle, and a cell whose outputs creep shows
# longer delays after a longer hold).  -> {measures tv worst worst_tr}
proc bench::walk_step {s seq trs truth ins outs vdd tv} {
    variable tv_min; variable tv_k; variable tv_cap; variable reruns; variable walk_opts; variable walk_div
    set again $reruns
    while 1 {
        # (options after the reset, which restores the deck's)
        spice::cmds $s [list "destroy all" "alterparam vdd=$vdd" "alterparam tv=$tv" "alterparam mode=0" reset "option $walk_opts"]
        set tend [expr {[llength $seq] * $tv}]
        spice::cmd $s [format "tran %g %g 0 %g" [expr {$tv / $walk_div}] $tend [expr {$tv / $walk_div}]]
        set m [walk_measure $s $seq $trs $truth $ins $outs $vdd $tv]
        set worst 0; set wtr ""
        dict for {key d} [dict get $m delays] {
            if {$d ne "NR" && $d > $worst} { set worst $d; set wtr $key }
        }
        set need [expr {min($tv_cap, max($tv_min, $tv_k * $worst))}]
        if {!$again || $tv >= $need * (1 - 1e-6)} break
        set tv $need; incr again -1
    }
    list $m $tv $worst $wtr
}

# A walk's levels: every vector's outputs within `level` of their rail
# (of the swing LO_F .. HI_F x vdd) and every transition resolved.
# -> {bad nr functional}
proc bench::judge_levels {m vdd lo_f hi_f} {
    variable level
    set bad {}
    set hi [expr {$hi_f * $vdd}]; set lo [expr {$lo_f * $vdd}]
    set marg [expr {$level * ($hi - $lo)}]   ;# of the swing (function.tcl)
    dict for {key val} [dict get $m levels] {
        lassign $key i o want
        if {$val eq "NaN" || $want && $val < $hi - $marg || !$want && $val > $lo + $marg} { lappend bad "$key=[format %.3f $val]" }
    }
    set nr [llength [lsearch -all [dict values [dict get $m delays]] NR]]
    list $bad $nr [expr {![llength $bad] && $nr == 0}]
}

# The next, lower supply's hold: its delay predicted from the last step's
# growth over the one above (STEPS, WORST the last one's), with a quarter
# to spare (a hold longer than tv_k x worst costs little: the settled
# stretch is stepped coarsely; one too short costs the whole walk again)
proc bench::next_hold {steps worst} {
    variable tv_min; variable tv_k; variable tv_spare; variable tv_cap
    set grow [expr {[llength $steps] > 1 && [dict get [lindex $steps end-1] worst] > 0 ? max(1.0, $worst / [dict get [lindex $steps end-1] worst]) : 1.0}]
    expr {min($tv_cap, max($tv_min, $tv_k * $worst * $grow * $tv_spare))}
}

proc bench::truth_of {celldata} {
    # cells::truth reads the data by cell name; do the same from the dict
    set ins [dict get $celldata inputs]
    set k [llength $ins]
    set t [dict create]
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set env [dict create]
        set i 0
        foreach in $ins { dict set env $in [expr {($v >> ($k - 1 - $i)) & 1}]; incr i }
        set row {}
        dict for {out ex} [dict get $celldata outputs] {
            lappend row $out [expr {[apply [list env "dict with env {expr {$ex}}"] $env] ? 1 : 0}]
        }
        dict set t $v $row
    }
    return $t
}

# Measures of one walk run.  Delay of (from, to, output): from the last
# changed input's 50 % crossing at the DUT pin to the output's 50 %
# crossing (the paper's definition); NR when the output does not cross.
proc bench::walk_measure {s seq trs truth ins outs vdd tv} {
    set k [llength $ins]
    set half [expr {$vdd / 2.0}]
    set cmds {}
    set i 0
    foreach t $trs {
        incr i
        lassign $t a b
        set t0 [expr {$i * $tv}]
        set j 0
        foreach in $ins {
            set bit [expr {$k - 1 - $j}]
            set ba [expr {($a >> $bit) & 1}]; set bb [expr {($b >> $bit) & 1}]
            if {$ba != $bb} {
                lappend cmds [format "meas tran ti_%d_%d WHEN v(%s)=%g %s=1 TD=%g" $i $j $in $half [expr {$bb ? "RISE" : "FALL"}] $t0]
            }
            incr j
        }
        foreach {o va} [dict get $truth $a] {
            set vb [dict get [dict get $truth $b] $o]
            if {$va != $vb} {
                lappend cmds [format "meas tran to_%d_%s WHEN v(%s)=%g %s=1 TD=%g" $i [string tolower $o] $o $half [expr {$vb ? "RISE" : "FALL"}] $t0]
            }
        }
    }
    # levels at the end of every vector
    set i 0
    foreach v $seq {
        set te [expr {($i + 1) * $tv - $tv / 50}]
        foreach o $outs { lappend cmds [format "meas tran lv_%d_%s FIND v(%s) AT=%g" $i [string tolower $o] $o $te] }
        incr i
    }
    set m [spice::meas [spice::cmds $s $cmds 0]]
    # assemble
    set delays [dict create]
    set i 0
    foreach t $trs {
        incr i
        lassign $t a b
        set tin ""
        set j 0
        foreach in $ins {
            if {[dict exists $m ti_${i}_$j]} { set x [dict get $m ti_${i}_$j]; set tin [expr {$tin eq "" ? $x : max($tin, $x)}] }
            incr j
        }
        foreach {o va} [dict get $truth $a] {
            set vb [dict get [dict get $truth $b] $o]
            if {$va == $vb} continue
            set key [list [cells::bits $a $k] [cells::bits $b $k] $o]
            set tk to_${i}_[string tolower $o]
            dict set delays $key [expr {$tin ne "" && [dict exists $m $tk] ? [dict get $m $tk] - $tin : "NR"}]
        }
    }
    set levels [dict create]
    set swing [dict create]
    set i 0
    foreach v $seq {
        foreach {o want} [dict get $truth $v] {
            set key lv_${i}_[string tolower $o]
            set val [expr {[dict exists $m $key] ? [dict get $m $key] : "NaN"}]
            # each vector is entered from every other: its level is the
            # worst of them (the farthest from its rail)
            set lk [list [cells::bits $v $k] $o $want]
            if {[dict exists $levels $lk]} {
                set was [dict get $levels $lk]
                if {$was eq "NaN" || $val eq "NaN"} { set val NaN } else { set val [expr {$want ? min($was, $val) : max($was, $val)}] }
            }
            dict set levels $lk $val
            set sk [expr {$want ? "hi" : "lo"}]
            if {$val ne "NaN"} {
                if {![dict exists $swing $sk]} { dict set swing $sk $val }
                dict set swing $sk [expr {$want ? min([dict get $swing $sk], $val) : max([dict get $swing $sk], $val)}]
            }
        }
        incr i
    }
    dict create delays $delays levels $levels swing $swing
}

# Leakage: the DUT's supply power at DC, averaged over every input
# vector (each an operating point with the inputs held by their Vlvl
# sources).  The tail of a walk vector is no measure of it: a slow output
# still creeping there was read as leakage.
proc bench::leakage {s ins vdd} {
    set k [llength $ins]
    spice::cmds $s [list "destroy all" "alterparam mode=2" reset]
    set sum 0.0
    for {set v 0} {$v < (1 << $k)} {incr v} {
        set c [lmap in $ins b [split [cells::bits $v $k] ""] {string cat "alter vlvl_$in dc=$b"}]
        if {[catch {spice::op_current $s $c vdut} i]} { return NaN }
        set sum [expr {$sum - $i * $vdd}]
    }
    expr {$sum / (1 << $k)}
}

# --- results as JSON (build/bench/<dut>.<corner>.<load>fF.json) -------------
proc bench::json_str {s} { return "\"[string map {\\ \\\\ \" \\\"} $s]\"" }
proc bench::json_num {x} { expr {$x eq "" || $x eq "NaN" || $x eq "NR" ? "null" : [format %.6g $x]} }
proc bench::to_json {r} {
    set steps {}
    foreach st [dict get $r steps] {
        set ds {}
        dict for {key d} [dict get $st delays] {
            lassign $key a b o
            lappend ds "{\"from\": \"$a\", \"to\": \"$b\", \"out\": \"$o\", \"delay\": [json_num $d]}"
        }
        set lv {}
        dict for {key val} [dict get $st levels] {
            lassign $key vec o want
            lappend lv "{\"vector\": \"$vec\", \"out\": \"$o\", \"want\": $want, \"v\": [json_num $val]}"
        }
        set sw [dict get $st swing]
        lappend steps [format {    {"vdd": %s, "tv": %s, "functional": %s, "worst_delay": %s, "worst": %s, "unresolved": %d,
     "failures": %s, "p_avg": %s, "p_drv": %s, "th": %s, "energy": %s, "leakage": %s,
     "swing_lo": %s, "swing_hi": %s,
     "delays": [%s],
     "levels": [%s]}} \
            [json_num [dict get $st vdd]] [json_num [dict get $st tv]] [expr {[dict get $st functional] ? "true" : "false"}] \
            [json_num [dict get $st worst]] [json_str [dict get $st worst_tr]] [dict get $st nr] \
            "\[[join [lmap b [dict get $st bad] {json_str $b}] {, }]\]" \
            [json_num [dict get $st p_avg]] [json_num [expr {[dict exists $st p_drv] ? [dict get $st p_drv] : ""}]] [json_num [dict get $st th]] [json_num [dict get $st energy]] \
            [json_num [dict get $st leak]] \
            [json_num [expr {[dict exists $sw lo] ? [dict get $sw lo] : ""}]] [json_num [expr {[dict exists $sw hi] ? [dict get $sw hi] : ""}]] \
            [join $ds ", "] [join [lsort -unique $lv] ", "]]
    }
    format "{\"dut\": %s, \"corner\": %s, \"load_ff\": %s, \"vmin_functional\": %s, \"vmin_bound\": %s, \"bound\": %s, \"seconds\": %s,\n \"steps\": \[\n%s\n \]}" \
        [json_str [dict get $r dut]] [json_str [dict get $r corner]] [json_num [dict get $r load]] \
        [json_num [dict get $r vmin_functional]] [json_num [dict get $r vmin_bound]] [json_num [dict get $r bound]] \
        [json_num [dict get $r seconds]] [join $steps ",\n"]
}
