# tclsh tests/indep/limits.tcl CORNER OUTDIR ?CACHE? : the independent checker's
# tolerances proven at their edges on adx_inv_1's Liberty at CORNER.  For
# each kind of entry (delay and transition, rise and fall; energy, rise
# and fall; pin capacitance, rise and fall; leakage), one value of a copy
# is moved to just past its tolerance (1 % of the band beyond it) above
# and below the simulated value: the checker must fail exactly that
# entry; and to just inside (1 % of the band within): it must pass.  A
# table value is moved at the checker's own point between grid points
# (its four neighbours scaled alike, so that the interpolation moves by
# the same factor).  The checker runs here, on the copies, with the
# simulations of the untouched Liberty (the decks are the same).
# One line per case: "PASS|FAIL limit-indep-tolerance-CORNER-ENTRY-SIDE-WHERE: why".
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set ::env(ADX_ROOT) $root
foreach f {sim liberty} { source [file join $root indep $f.tcl] }
lassign $argv corner out cache
file mkdir $out
set sim::cache [expr {$cache ne "" ? $cache : [file join $out cache]}]
set py [file join $root build venv bin python]
set cell adx_inv_1
set net [file join $root build cells $cell.pex.spice]
set lib [lindex [lsort [glob [file join $root cells $cell ${cell}__${corner}_*.lib]]] 0]
set edge 0.01

proc check {f} { libcheck::run $::cell $f $::net [file join $::out work [file rootname [file tail $f]]] }

# the entries, each moved high and low, just past and just inside: the
# count stated first (tests/run fails a job that prints fewer)
set entries {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_capacitance fall_capacitance leakage_power}
puts "CASES [expr {[llength $entries] * 4}]"; flush stdout
# the entries, as the untouched copy reports them
lassign [check $lib] lines nfail
if {$nfail} { puts "FAIL limit-indep-tolerance-$corner: the untouched Liberty fails: [lsearch -all -inline $lines FAIL*]"; exit 1 }
set L [dict get [libcheck::read_lib $lib] cells $cell]
set out_pin [lindex [libcheck::pins_of $L output] 0]
set in_pin [lindex [libcheck::pins_of $L input] 0]
# the leakage of the state that leaks most
set leaks [lmap lp [dict get $L leakage] {dict get $lp value}]
set nleak [lsearch -exact $leaks [tcl::mathfunc::max {*}$leaks]]
set cases {}; set batch {}
foreach e $entries {
    set line [lindex [lsearch -all -inline -glob $lines "PASS $e *"] [expr {$e eq "leakage_power" ? $nleak : 0}]]
    if {![regexp {Liberty (\S+), simulated (\S+) \([-+0-9.]+ %; tolerance (\S+) % \+ (\S+)\)} $line - lv sv rel abs]} {
        puts "FAIL limit-indep-tolerance-$corner-$e: no such entry in the checker's report"; continue
    }
    set band [expr {$rel / 100.0 * abs($sv) + $abs}]
    # a table's value: the lower grid point of the slew and load the line names
    if {[regexp {at slew (\S+) ns, load (\S+) pF} $line - x y]} {
        set grp [expr {[string match *power $e] ? "internal_power" : "timing"}]
        set tab [dict get [lindex [dict get $L pins $out_pin $grp] 0] tables $e]
        set xs [dict get $tab index_1]; set ys [dict get $tab index_2]
        for {set i 0} {$i < [llength $xs] - 2 && [lindex $xs [expr {$i + 1}]] < $x} {incr i} {}
        for {set j 0} {$j < [llength $ys] - 2 && [lindex $ys [expr {$j + 1}]] < $y} {incr j} {}
    }
    foreach {side sg} {high 1 low -1} {
        foreach {where k} [list past [expr {1 + $edge}] inside [expr {1 - $edge}]] {
            set target [expr {$sv + $sg * $band * $k}]
            set f [expr {$target / $lv}]
            set copy [file join $out $e-$side-$where.lib]
            switch -glob -- $e {
                *capacitance { set args [list scale-attr $in_pin $e $f] }
                leakage_power { set args [list scale-leak $nleak $f] }
                default { set args [list scale $out_pin $in_pin $grp $e $i $j $f] }
            }
            lappend batch "[lindex $args 0] $lib $copy [lrange $args 1 end]"
            lappend cases [list limit-indep-tolerance-$corner-$e-$side-$where $e $where $copy $target $sv $band]
        }
    }
}
# every copy written, then read, in one run each
set fh [open [file join $out copies.txt] w]; puts $fh [join $batch \n]; close $fh
if {[catch {exec $py [file join $root tests cases liberty damage.py] batch [file join $out copies.txt] 2>@1} err]} { puts "FAIL limit-indep-tolerance-$corner: damage.py: $err"; exit 1 }
libcheck::read_libs [lmap c $cases {lindex $c 3}]
foreach c $cases {
    lassign $c name e where copy target sv band
    lassign [check $copy] got nf
    set fl [lsearch -all -inline $got FAIL*]
    if {$where eq "past"} {
        set ok [expr {$nf == 1 && [llength $fl] == 1 && [string match "FAIL $e *" [lindex $fl 0]]}]
    } else {
        set ok [expr {$nf == 0 && ![llength $fl]}]
    }
    puts "[expr {$ok ? "PASS" : "FAIL"}] $name: Liberty moved to [format %.6g $target] (simulated [format %.6g $sv], band [format %.3g $band])[expr {[llength $fl] ? ": [join $fl {; }]" : ": passes"}]"
    flush stdout
}
