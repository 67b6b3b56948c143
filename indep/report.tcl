# The independent check of the adders' report (reports/adders.md, written
# by bin/compare from tech/bench.tcl): every figure of every condition
# section simulated again by indep's own decks (indep/figures.tcl's walk
# and power patterns; none of tech/bench.tcl, char.tcl or spice.tcl).  It
# shares the extracted netlists (build/cells, build/kit), the kit's
# models, and the conditions the report states: corner, supply, load and
# fH pulse of each section, the driver, the pulse rule; the paper's nine
# sub-patterns are read from the paper itself (figcheck::patterns).
#
#   per section       the fH pulse it states against its rule: max(pwmin,
#                     pwk x the worst delay of the slowest cell that works
#                     there), from the simulated delays
#   per cell row      the worst delay of every transition (a walk of all
#                     56, vectors held as the row prints, or where it
#                     prints no hold, as the rule asks for its worst delay:
#                     10 x, at least 2 ns, at most 100 ns; held longer
#                     while short of the simulated worst's) and the transition it
#                     names (its own delay within tolerance of the
#                     printed worst); "(not functional ...)" printed where,
#                     and only where, the walk finds the cell not working
#                     (its unresolved count equal, levels off both some or
#                     both none); own-supply, through-input and total
#                     power over the nine sub-patterns at the section's
#                     pulse; PDP = total x worst delay (the report's own
#                     definition)
#   coverage          every condition of issue 5 (tt and ss, 1.80 and
#                     1.20 V, 20 and 150 fF) has its section, and every
#                     section a row for each of the four adders and their
#                     kit counterpart: a missing one is a FAIL line; a
#                     heading or row that cannot be read is bad input
#
# Not stated by the report, and read from the datasheets of its cells
# (the same bench, tech/bench.tcl, whose every figure indep checks too):
# the driver's input ramp, the fH periods per sub-pattern and the settling
# periods before them.
namespace eval repcheck {
    # what the report compares (bin/compare, issue 5)
    variable adders   {adx_fa_al3_1 adx_fa_al1_1 adx_fa_al2_1 adx_fa_pt_1}
    variable corners  {tt ss}
    variable supplies {1.80 1.20}
    variable loads    {20 150}
    # a walk again, held longer, while its hold is short of the rule
    variable reruns 3
    # the columns of a condition table, in order; a last column of the
    # vectors' hold, where the report prints one, is walked as printed
    variable columns {cell {worst delay ps} at {own supply uW} {through inputs uW} {total uW} {PDP fJ}}
    variable held_column {vectors held ns}
}

# Tolerance {relative absolute} of KIND: figcheck's for a delay, a power
# and the pulse (a delay x 10); PDP, a product of a delay and a power, the
# sum of their relative parts, and an energy's absolute part (the report
# prints it to 0.1 fJ).
proc repcheck::tol {kind} {
    set t $figcheck::tol
    switch -- $kind {
        pdp   { list [expr {[lindex [dict get $t delay] 0] + [lindex [dict get $t power] 0]}] [lindex [dict get $t energy] 1] }
        pulse { list [lindex [dict get $t delay] 0] [expr {10 * [lindex [dict get $t delay] 1]}] }
        default { dict get $t $kind }
    }
}

# One compared figure -> a result line (and its deviation, kept per kind).
# Printed and simulated in SI units, shown in the report's; AS, BS: what
# the two are.
proc repcheck::judge {kind what printed sim {as printed} {bs simulated}} {
    lassign [tol $kind] rel abs
    lassign [dict get {delay {1e12 ps} pulse {1e9 ns} power {1e6 uW} pdp {1e15 fJ}} $kind] k u
    set ok [expr {abs($printed - $sim) <= $rel * abs($sim) + $abs}]
    set pct [deviation $kind $printed $sim]
    libcheck::say $ok [format "%s %s: %s %.5g %s, %s %.5g %s (%+.2f %%; tolerance %g %% + %g %s)" [expr {$ok ? "PASS" : "FAIL"}] \
        $what $as [expr {$printed * $k}] $u $bs [expr {$sim * $k}] $u $pct [expr {$rel * 100}] [expr {$abs * $k}] $u]
}

# The deviation of PRINTED from SIM in %, the largest kept per KIND.
proc repcheck::deviation {kind printed sim} {
    variable devs
    set pct [expr {$sim != 0 ? 100.0 * ($printed - $sim) / abs($sim) : 0.0}]
    if {![dict exists $devs $kind] || abs($pct) > abs([dict get $devs $kind])} { dict set devs $kind [format %.2f $pct] }
    return $pct
}

# ---------------------------------------------------------------- reading
# The conditions the report must cover: "tt 1.80 20" ...
proc repcheck::expected {} {
    variable corners; variable supplies; variable loads
    set e {}
    foreach c $corners { foreach v $supplies { foreach l $loads { lappend e "$c $v $l" } } }
    return $e
}
# Its cells: the adders and the kit counterparts their data names.
proc repcheck::cells {} {
    variable adders
    set kits {}
    foreach c $adders {
        set d [dictfile::read [file join $::env(ADX_ROOT) cells $c $c.cell]]
        if {[dict exists $d kit]} { lappend kits ${row::kit}__[dict get $d kit] }
    }
    concat $adders [lsort -unique $kits]
}
proc repcheck::label {key} { lassign $key c v l; return "$c $v V $l fF" }

# The report FILE -> dict: text, sections (key -> {head pw rows}, in the
# report's order; rows: cell -> {delay note at named own through total
# pdp held}, SI units; note: "" or {unresolved levels_off}; held: "" or
# the printed hold).  A heading or row that
# cannot be read is an error (bad input), naming it.
proc repcheck::read_report {file} {
    variable columns; variable held_column
    set text [figcheck::read_text $file]
    set secs [dict create]; set key ""; set head 0
    set known [cells]
    foreach l [split $text \n] {
        if {[string match "## *" $l]} {
            set key ""
            if {![string match "* models,*" $l]} continue
            if {![regexp {^## (\w+) models, ([0-9]+\.[0-9]+) V, ([0-9]+) fF \(fH pulse ([0-9]+\.?[0-9]*) ns\)\s*$} $l - c v ld pw]} {
                error "cannot read the condition heading '$l'"
            }
            if {![dict exists $row::corners $c]} { error "unknown corner '$c' in '$l'" }
            set key "$c $v $ld"
            if {[dict exists $secs $key]} { error "two sections for [label $key]" }
            dict set secs $key [dict create head [string range $l 3 end] pw [expr {$pw * 1e-9}] rows {}]
            set head 0
            continue
        }
        if {$key eq "" || ![string match |* $l]} continue
        set cs [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {[regexp {^\|[-| ]+\|$} $l]} continue
        if {!$head} {
            if {$cs ni [list $columns [concat $columns [list $held_column]]]} { error "[label $key]: columns '[join $cs { | }]', not '[join $columns { | }]' (and '$held_column')" }
            set head [llength $cs]; continue
        }
        if {[llength $cs] != $head} { error "[label $key]: row '$l' has [llength $cs] columns, not $head" }
        lassign $cs cell dl at own thr tot pdp held
        if {$held ne "" && ![regexp {^[0-9]+(\.[0-9]+)?$} $held]} { error "[label $key] $cell: cannot read the hold '$held'" }
        if {$cell ni $known} { error "[label $key]: row of '$cell', not a cell of the report ([join $known {, }])" }
        if {[dict exists $secs $key rows $cell]} { error "[label $key]: two rows for $cell" }
        if {![regexp {^([0-9]+)(?: \(not functional: ([0-9]+) transitions unresolved, ([0-9]+)(?: or more)? vector levels off\))?$} $dl - d nr nl]} {
            error "[label $key] $cell: cannot read the worst delay '$dl'"
        }
        if {![regexp {^([01]+) ([01]+) (\w+)$} $at - a b o] || [string length $a] != [string length $b]} {
            error "[label $key] $cell: cannot read the transition '$at' (before after output)"
        }
        foreach n {own thr tot pdp} {
            if {![regexp {^[0-9]+(\.[0-9]+)?$} [set $n]]} { error "[label $key] $cell: cannot read the figure '[set $n]'" }
        }
        dict set secs $key rows $cell [dict create delay [expr {$d * 1e-12}] note [expr {$nr eq "" ? "" : [list $nr $nl]}] \
            at $at named [list $a $b $o] own [expr {$own * 1e-6}] through [expr {$thr * 1e-6}] total [expr {$tot * 1e-6}] pdp [expr {$pdp * 1e-15}] \
            held [expr {$held eq "" ? "" : $held * 1e-9}]]
    }
    dict for {key s} $secs {
        if {![dict size [dict get $s rows]]} { error "[label $key]: no rows read" }
    }
    dict create text $text sections $secs
}

# The bench's conditions: those the report states (driver, the pulse
# rule), the rest from the datasheets of its adders, which must agree
# with each other and with the report.  -> {cond notes}
proc repcheck::conditions {text} {
    variable adders
    set c [dict create]
    foreach {k re} {
        driver {each input driven through one `?(\w+)`?}
        pwmin  {max\(([0-9.]+) ns, [0-9.]+ x the worst delay of the slowest cell that works there\)}
        pwk    {max\([0-9.]+ ns, ([0-9.]+) x the worst delay of the slowest cell that works there\)}
    } {
        if {![regexp $re $text - v]} { error "the report does not state its $k ($re)" }
        dict set c $k $v
    }
    if {![string match "*nine sub-patterns of the paper's Table 2*" $text]} { error "the report does not state its power patterns (the nine sub-patterns of the paper's Table 2)" }
    set from {}
    foreach a $adders {
        set f [file join $::env(ADX_ROOT) cells $a datasheet.md]
        if {![file readable $f]} { error "no datasheet $f, whose conditions the report's bench shares" }
        set dc [figcheck::conditions [figcheck::read_text $f]]
        foreach k {driver pwmin pwk} {
            if {[dict get $dc $k] != [dict get $c $k]} { error "$k: the report states [dict get $c $k], $a's datasheet [dict get $dc $k]" }
        }
        foreach k {ramp sub settle} {
            if {[dict exists $c $k] && [dict get $dc $k] != [dict get $c $k]} { error "$k: the datasheets of [join $from {, }] state [dict get $c $k], $a's [dict get $dc $k]" }
            dict set c $k [dict get $dc $k]
        }
        lappend from $a
    }
    return $c
}

# The cell under check: netlist, inputs, outputs, levels, DC truth table.
proc repcheck::cell_ctx {cell dir} {
    variable adders
    if {[string match ${row::kit}__* $cell]} {
        set net [file join [expr {[info exists ::env(ADX_KITDIR)] ? $::env(ADX_KITDIR) : [file join $::env(ADX_ROOT) build kit]}] $cell.pex.spice]
        # the kit counterpart: the pins of the adders that name it
        set d [dictfile::read [file join $::env(ADX_ROOT) cells [lindex $adders 0] [lindex $adders 0].cell]]
        set swing {0.0 1.0}
    } else {
        set net [file join $::env(ADX_ROOT) build cells $cell.pex.spice]
        set d [dictfile::read [file join $::env(ADX_ROOT) cells $cell $cell.cell]]
        set swing [expr {[dict exists $d swing] ? [dict get $d swing] : {0.0 1.0}}]
    }
    set ins [dict get $d inputs]; set outs [dict keys [dict get $d outputs]]
    set ports [sim::ports $net $cell]
    foreach p [concat $ins $outs] { if {$p ni $ports} { error "$cell ($net) has no pin $p" } }
    dict create net $net ins $ins outs $outs k [llength $ins] swing $swing \
        truth [figcheck::truth_table $cell $net $ins $outs [file join $dir dc_$cell]]
}

# The levels of walk W off their rail (each vector of the walk, each
# output, by figcheck::functional's rule): how many.
proc repcheck::levels_off {w truth vdd swing} {
    lassign $swing lo_f hi_f
    set lo [expr {$lo_f * $vdd}]; set hi [expr {$hi_f * $vdd}]
    set marg [expr {$figcheck::level_frac * ($hi - $lo)}]
    set n 0
    dict for {key vals} [dict get $w levels] {
        lassign $key vec o
        set want [dict get $truth [scan $vec %b] $o]
        foreach v $vals { if {$v eq "NaN" || ($want && $v < $hi - $marg) || (!$want && $v > $lo + $marg)} { incr n } }
    }
    return $n
}

# ---------------------------------------------------------------- one section
# Check the section KEY of report FILE, work in DIR.  -> {lines failures devs}
proc repcheck::run_section {file key dir} {
    variable devs; variable reruns
    set devs [dict create]
    set r [read_report $file]
    set text [dict get $r text]
    if {![dict exists $r sections $key]} { error "no section [label $key] in $file" }
    set sec [dict get $r sections $key]
    lassign $key cname vdd load
    set cond [conditions $text]
    dict set cond load $load
    set pats [figcheck::patterns]
    lassign [figcheck::corner_of $cname] lib temp
    set lab [label $key]
    set pw [dict get $sec pw]
    set rows [dict get $sec rows]
    set ::libcheck::lines {}; set ::libcheck::nfail 0
    lappend ::libcheck::lines "NOTE $lab: driver [dict get $cond driver], input ramp [dict get $cond ramp] ps, [dict get $cond sub] fH periods per sub-pattern after [dict get $cond settle] settling (ramp, periods: from the adders' datasheets, the report does not state them), fH pulse [format %.4g [expr {$pw * 1e9}]] ns"
    set dtol [lindex [tol delay] 0]
    # every cell walked: its worst delay sets the pulse even without a row
    set sim [dict create]
    foreach cell [cells] {
        set c [cell_ctx $cell $dir]
        dict with c {}
        # held as printed; else as the rule asks for the printed worst
        # delay (walked again, longer, while short of the simulated one's)
        if {[dict exists $rows $cell] && [dict get $rows $cell held] ne ""} {
            set T [dict get $rows $cell held]; set again 0
        } else {
            set T [expr {[dict exists $rows $cell] ? [figcheck::hold_of [dict get $rows $cell delay]] : min($figcheck::hold_cap, $pw)}]
            set again $reruns
        }
        for {} {1} {incr again -1} {
            set w [figcheck::walk $cell $net $cond $ins $outs $truth $lib $temp $vdd $T [file join $dir walk_${cell}_[format %.4g [expr {$T * 1e9}]]]]
            lassign [figcheck::worst $w] wv
            set need [figcheck::hold_of $wv]
            if {!$again || $T >= $need * (1 - $dtol)} break
            set T $need
        }
        lassign [figcheck::functional $w $truth $k $vdd $swing] fok why
        set nr [llength [lsearch -all [dict values [dict get $w delays]] NR]]
        dict set sim $cell [dict create ctx $c w $w T $T worst $wv fok $fok why $why nr $nr off [levels_off $w $truth $vdd $swing]]
    }
    # the pulse: its rule on the slowest cell that works
    set slow 0; set who "none"
    dict for {cell s} $sim {
        if {[dict get $s fok] && [dict get $s worst] > $slow} { set slow [dict get $s worst]; set who $cell }
    }
    set rule [expr {max([dict get $cond pwmin] * 1e-9, [dict get $cond pwk] * $slow)}]
    judge pulse "$lab fH pulse (max([dict get $cond pwmin] ns, [dict get $cond pwk] x the worst delay of $who))" $pw $rule
    foreach cell [cells] {
        set s [dict get $sim $cell]
        set ll "$lab $cell"
        if {![dict exists $rows $cell]} { libcheck::say 0 "FAIL $ll: no row in the report"; continue }
        set row [dict get $rows $cell]
        dict with s {}
        dict with ctx {}
        # works there, or the note says it does not
        set note [dict get $row note]
        set simtxt [expr {$fok ? "simulated working" : "simulated not working ($nr unresolved, $off levels off: [join $why {, }])"}]
        if {$note eq ""} {
            libcheck::say $fok "[expr {$fok ? "PASS" : "FAIL"}] $ll: shown as working, $simtxt"
        } else {
            lassign $note pnr poff
            set ok [expr {!$fok && $pnr == $nr && ($poff > 0) == ($off > 0)}]
            libcheck::say $ok "[expr {$ok ? "PASS" : "FAIL"}] $ll: marked not functional ($pnr unresolved, $poff levels off), $simtxt (the count of levels off depends on the order of the walk: judged as some or none)"
        }
        set wn [figcheck::check_worst $ll [dict get $row delay] [dict get $row at] [dict get $row named] $w $T]
        deviation delay [dict get $row delay] $worst
        if {$wn ne ""} { deviation delay [dict get $row delay] $wn }
        if {$wn ne ""} { judge delay "$ll named transition [dict get $row at] against the worst" $wn $worst "simulated" "the simulated worst" }
        lassign [figcheck::power $cell $net $cond $ins $outs $lib $temp $vdd $pw $pats [file join $dir power_$cell]] pc pd
        judge power "$ll own supply" [dict get $row own] $pc
        judge power "$ll through inputs" [dict get $row through] $pd
        judge power "$ll total" [dict get $row total] [expr {$pc + $pd}]
        judge pdp "$ll PDP (total x worst delay)" [dict get $row pdp] [expr {($pc + $pd) * $worst}]
    }
    list $::libcheck::lines $::libcheck::nfail $devs
}

# ---------------------------------------------------------------- bin/indep report
# SCRIPT: bin/indep; OUT: its -o; FILE: the report; WORKER: "" or the
# worker's arguments {FILE KEY NAME}; N: workers at once (0: the cores);
# PASS: the options a worker is given.  -> exit code
proc repcheck::main {script out file worker n pass} {
    if {[llength $worker]} {
        lassign $worker file key name
        set dir [file join $out work $name]
        file delete -force $dir
        if {[catch {run_section $file $key $dir} r]} {
            puts "indep: $name: ERROR: $r"; if {[info exists ::env(ADX_DEBUG)]} { puts $::errorInfo }
            return 1
        }
        lassign $r lines nfail devs
        set fh [open [file join $out $name.txt] w]
        puts $fh "# bin/indep report: [label $key], [file tail $file]\n[join $lines \n]"
        puts $fh "deviations {$devs}"
        close $fh
        set nk [llength [lsearch -all -regexp $lines {^(PASS|FAIL) }]]
        puts "indep: $name: $nk entries, $nfail off tolerance[expr {$nfail ? ": " : ""}][join [lrange [lsearch -all -inline $lines FAIL*] 0 4] {; }]"
        return [expr {$nfail ? 1 : 0}]
    }
    set name [file rootname [file tail $file]].report
    if {![file readable $file]} { puts stderr "indep: $name: no such file $file"; return 2 }
    if {[catch {read_report $file} r]} { puts stderr "indep: $name: bad input: $r"; return 2 }
    if {[catch {conditions [dict get $r text]} err]} { puts stderr "indep: $name: bad input: $err"; return 2 }
    foreach cell [cells] {
        set net [expr {[string match ${row::kit}__* $cell] ? [file join [expr {[info exists ::env(ADX_KITDIR)] ? $::env(ADX_KITDIR) : [file join $::env(ADX_ROOT) build kit]}] $cell.pex.spice] : [file join $::env(ADX_ROOT) build cells $cell.pex.spice]}]
        if {![file readable $net]} { puts stderr "indep: no extracted netlist $net (run make)"; return 2 }
    }
    set secs [dict get $r sections]
    # coverage: every condition its section (the report's extra ones are
    # checked as well)
    set lines {}
    foreach key [expected] {
        if {![dict exists $secs $key]} { lassign $key c v l; lappend lines "FAIL [label $key]: no section '$c models, $v V, $l fF' in the report" }
    }
    file mkdir $out
    set todo {}
    dict for {key s} $secs { lappend todo [list $key $name.[string map {" " _} $key]] }
    set limit [expr {$n > 0 ? $n : [jobs::cores]}]
    set running {}; set all $todo
    while {[llength $todo] || [llength $running]} {
        while {[llength $todo] && [llength $running] < $limit} {
            lassign [lindex $todo 0] key sn; set todo [lrange $todo 1 end]
            file delete [file join $out $sn.txt]
            jobs::start $sn $::env(ADX_ROOT) [info nameofexecutable] $script -worker {*}$pass -o $out report $file $key $sn
            lappend running $sn
        }
        vwait jobs::done
        foreach sn $running {
            if {![info exists jobs::rc($sn)]} continue
            puts -nonewline [jobs::output $sn]; flush stdout
            set running [lsearch -all -inline -not -exact $running $sn]
        }
    }
    # the sections' lines, in the report's order
    set devs [dict create]
    foreach t $all {
        lassign $t key sn
        set f [file join $out $sn.txt]
        if {[jobs::rc $sn] ni {0 1} || ![file readable $f]} {
            lappend lines "FAIL [label $key]: not checked: [string trim [jobs::output $sn]]"; continue
        }
        foreach l [split [figcheck::read_text $f] \n] {
            if {[regexp {^(PASS|FAIL|NOTE) } $l]} { lappend lines $l }
            if {[regexp {^deviations \{(.*)\}$} $l - d]} {
                foreach {kind pct} $d { if {![dict exists $devs $kind] || abs($pct) > abs([dict get $devs $kind])} { dict set devs $kind $pct } }
            }
        }
    }
    set fails [lsearch -all -inline $lines FAIL*]
    set nk [llength [lsearch -all -regexp $lines {^(PASS|FAIL) }]]
    set fh [open [file join $out $name.txt] w]
    puts $fh "# bin/indep report: [file tail $file]\n[join $lines \n]\ndeviations {$devs}"
    close $fh
    puts "indep: $name: $nk entries, [llength $fails] off tolerance[expr {[llength $fails] ? ": " : ""}][join [lrange $fails 0 4] {; }]"
    expr {[llength $fails] ? 1 : 0}
}
