# tclsh tests/indep/damaged.tcl OUTDIR ?CACHE? : the independent checker (bin/indep)
# on damaged copies of one Liberty and one datasheet; each copy must fail
# for its own fault.  One line per copy: "PASS|FAIL indep-damaged-KIND: why".
#
# Liberty (adx_xor2_1 tt: its rise and fall differ, each input has two
# arcs of opposite sense under `when`, its pin charge differs between
# them): a factor of 2, rise and fall exchanged, the timing sense the
# other way, every `when` inverted, min for max in the writer; an output's
# pin group removed, the cell_leakage_power removed, one arc's cell_rise
# table removed, one fall_transition at the grid's first point x 2.1 (a
# value no point between grid points reads).
# Datasheet (adx_inv_1, tt): delays x 2, power x 2, own and through-input
# power exchanged, the worst transition named the other way, the smallest
# delay printed as the worst, a minimum supply one step lower, the delay
# matrix transposed; the minimum-supply, delay-matrix and Liberty sections
# removed, an input capacitance garbled, the functional minimum printed
# "none"; of adx_fa_pt_1's (a reduced-swing cell) the swing section
# removed.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lassign $argv out cache
file mkdir $out
set py [file join $root build venv bin python]
set indep [file join $root bin indep]
if {$cache eq ""} { set cache [file join $out cache] }

proc fails {txt} { lsearch -all -inline [split $txt \n] FAIL* }
proc report {name ok why} { puts "[expr {$ok ? "PASS" : "FAIL"}] indep-damaged-$name: $why"; flush stdout }
proc check {args} {
    set rc [catch {exec $::indep -cache $::cache -o $::out {*}$args 2>@1} o]
    list $rc $o
}

# the damages of each kind, and the entries whose FAIL lines must all
# appear; the count stated first (tests/run fails a job that prints fewer)
set lib_want {
    double       {cell_rise cell_fall rise_transition fall_transition rise_power fall_power rise_capacitance fall_capacitance leakage_power cell_leakage_power}
    swap-edges   {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
    swap-sense   {timing_sense}
    reverse-when {timing_sense}
    min-for-max  {rise_capacitance fall_capacitance max_capacitance}
    drop-pin     {pin}
    drop-leakage {cell_leakage_power}
    drop-table   {cell_rise}
    grid-point   {fall_transition}
}
set sheet_want {
    double-delay {{tt, * worst delay*}}
    double-power {{tt, * own power*}}
    swap-power   {{tt, * own power*} {tt, * through inputs*}}
    swap-edge    {{tt, * named transition*}}
    min-for-max  {{tt, 1.80 V worst delay*}}
    vmin-lower   {{tt *minimum supply*}}
    transpose    {{matrix *}}
    drop-minimum {{no 'Minimum supply' section*}}
    drop-swing   {{no 'Output swing' section*}}
    drop-matrix  {{no 'Delay matrix, ours' section*}}
    drop-liberty {{no 'Liberty' section*}}
    cap-garble   {{Liberty section tt input capacitance: cannot read*}}
    vmin-none    {{tt functional minimum supply none*}}
}
# the datasheet damaged, where not adx_inv_1's
set sheet_cell {drop-swing adx_fa_pt_1}
puts "CASES [expr {[dict size $lib_want] + [dict size $sheet_want]}]"; flush stdout

# --- Liberty
set cell adx_xor2_1
set lib [lindex [lsort [glob [file join $root cells $cell ${cell}__tt_*.lib]]] 0]
set json [file join $root build lib char [file rootname [string map [list ${cell}__ $cell.] [file tail $lib]]].json]
lassign [check -lib $lib liberty $cell] rc o
if {$rc} { report liberty-untouched 0 "the untouched copy fails: [string range $o 0 400]"; exit 1 }
dict for {mode kinds} $lib_want {
    set f [file join $out liberty-$mode.lib]
    set extra [expr {$mode eq "min-for-max" ? [list $json] : {}}]
    if {[catch {exec $py [file join $root tests cases liberty damage.py] $mode $lib $f {*}$extra 2>@1} e]} { report liberty-$mode 0 "damage.py: $e"; continue }
    set txt [file join $out $cell.liberty-$mode.txt]
    file delete $txt
    lassign [check -lib $f liberty $cell] rc o
    set got [expr {[file readable $txt] ? [lsort -unique [lmap l [fails [read [set fh [open $txt]]][close $fh]] {lindex $l 1}]] : {}}]
    set missing [lmap k $kinds { if {$k in $got} continue; set k }]
    report liberty-$mode [expr {$rc == 1 && ![llength $missing]}] "exit $rc; FAIL on [join $got {, }][expr {[llength $missing] ? "; not caught: [join $missing {, }]" : ""}]"
}

# --- datasheet
dict for {mode pats} $sheet_want {
    set cell [expr {[dict exists $sheet_cell $mode] ? [dict get $sheet_cell $mode] : "adx_inv_1"}]
    set sheet [file join $root cells $cell datasheet.md]
    set f [file join $out datasheet-$mode.md]
    if {[catch {exec tclsh [file join $root tests cases datasheet damage.tcl] $mode $sheet $f 2>@1} e]} { report datasheet-$mode 0 "damage.tcl: $e"; continue }
    # (no result left from the copy before)
    set txt [file join $out $cell.datasheet.tt.txt]
    file delete $txt
    lassign [check -corner tt -sheet $f datasheet $cell] rc o
    set fl [expr {[file readable $txt] ? [fails [read [set fh [open $txt]]][close $fh]] : {}}]
    set missing [lmap p $pats { if {[llength [lsearch -all -glob $fl "FAIL $p"]]} continue; set p }]
    report datasheet-$mode [expr {$rc == 1 && ![llength $missing]}] "exit $rc; [llength $fl] FAIL lines[expr {[llength $missing] ? "; none for: [join $missing {, }]" : ""}]: [join [lrange $fl 0 1] {; }]"
}
