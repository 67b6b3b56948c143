# tclsh tests/char/window.tcl OUTDIR : an edge's characterized figures do
# not hang on how long its window was.  For each point below, the window
# the characterization would settle in (its guess, doubled until both
# edges settle) and twice that: delay, transition and energy of both edges
# must agree within `tol` (relative, plus `abs` for values near zero).  (The
# pin charge has a fixed window of its own, char::pin_window.)  One line per point: "PASS|FAIL char-window-NAME: why"; the count
# first.  The points: adx_fa_al3_1 at ss, SUM from A when B & !CIN at the
# fifth slew and the largest load (a 15 ns rising edge whose figures
# moved by 0.2 % with the window when the second edge started where the
# first's window closed), and adx_ha_1 at tt, SUM from A when !B at the
# grid's first point (a glitch nears the 80 % level before the edge).
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::env(ADX_ROOT) $root
foreach f {template kit cells spice bench jobs char} { source [file join $root tech $f.tcl] }
lassign $argv out
set tol 1e-5
set abs {d 1e-6 s 1e-6 e 1e-6}
#        name      cell          corner in out when          slew load
set points {
    al3-ss-sum     adx_fa_al3_1  ss     A  SUM  {B&!CIN}     4    6
    ha1-tt-glitch  adx_ha_1      tt     A  SUM  {!B}         0    0
}
# the two windows' values V1, V2 (dicts d1 s1 e1 d2 s2 e2) -> {ok worst
# faults}: each within tol of the other (plus abs near zero)
proc judge {v1 v2} {
    global tol abs
    set bad {}; set worst 0
    foreach q {d s e} {
        foreach e {1 2} {
            set x [dict get $v1 $q$e]; set y [dict get $v2 $q$e]
            set dev [expr {abs($x - $y)}]
            set rel [expr {$dev / max(abs($x), 1e-30)}]
            if {$dev > $tol * abs($x) + [dict get $abs $q]} { lappend bad "$q$e [format %.6g $x] / [format %.6g $y]" }
            if {$rel > $worst} { set worst $rel }
        }
    }
    list [expr {![llength $bad]}] $worst $bad
}
# and its limit, on the first point's values: one value moved just past
# tol (1 % of the band beyond it, up and down) must fail, just inside pass
set limits {past-up 1.01 past-down -1.01 inside-up 0.99 inside-down -0.99}
puts "CASES [expr {[llength $points] / 8 + [dict size $limits]}]"; flush stdout
spice::prepare
foreach {name cell corner in o when si li} $points {
    if {[catch {char::arc $cell $in $o $when} a]} { puts "FAIL char-window-$name: $a"; continue }
    dict set a corner $corner
    set rc [catch {
        lassign [spice::corner $corner] - vdd
        lassign [char::axes $cell $corner] slews loads
        set dir [file join $out $name]; file mkdir $dir
        set deck [char::write_deck $dir $cell [file join $root build cells $cell.pex.spice] $corner]
        set s [spice::open [file join $dir leak] $deck]; set dc [char::dc $s $cell $vdd]; set leak [char::leakage $dc]; spice::close $s
        set ifloor [char::i_floor $leak $vdd]
        set r [expr {[lindex $slews $si] * 1e-9 / ($char::hi - $char::lo)}]; set cl [expr {[lindex $loads $li] * 1e-12}]
        set s [spice::open [file join $dir arc] $deck]
        set cap [dict get $char::window_cap $corner]
        set est [char::estimate $r "" "" $cl ""]
        set W [char::guess_window $est]
        set got {}
        while {[llength $got] < 2} {
            if {$W > 2 * $cap * (1 + 1e-9)} { error "no window up to twice the cap settles" }
            lassign [char::point_values $a [spice::meas [spice::cmds $s [char::point_cmds $cell $a $r $cl $W [char::step_of $est] $ifloor] 0]] $r $cl $W $vdd [char::edge_leak $cell $a $leak]] ok v
            if {$ok} { lappend got [list $W $v] } elseif {[llength $got]} { error "twice the settled window does not settle: $v" }
            set W [expr {2 * $W}]
        }
        spice::close $s
        lassign $got g1 g2
        if {$name eq [lindex $points 0]} { set first [lindex $g1 1] }
        lassign [judge [lindex $g1 1] [lindex $g2 1]] ok worst bad
        list $ok "windows [format %.3g [lindex $g1 0]] s and [format %.3g [lindex $g2 0]] s: worst [format %.4f [expr {100 * $worst}]] %[expr {[llength $bad] ? "; over [expr {100 * $tol}] %: [join $bad {, }]" : ""}]"
    } res]
    if {$rc} { puts "FAIL char-window-$name: $res" } else { puts "[expr {[lindex $res 0] ? "PASS" : "FAIL"}] char-window-$name: [lindex $res 1]" }
    flush stdout
}
foreach {k f} $limits {
    if {![info exists first]} { puts "FAIL char-window-limit-$k: no values of the first point"; continue }
    set x [dict get $first s2]
    set moved [dict replace $first s2 [expr {$x + $f * ($tol * abs($x) + [dict get $abs s])}]]
    lassign [judge $first $moved] ok
    set want [string match inside-* $k]
    puts "[expr {$ok == $want ? "PASS" : "FAIL"}] char-window-limit-$k: s2 moved by [format %+.2f $f] x the tolerance: [expr {$ok ? "within" : "past"}] it"
}
