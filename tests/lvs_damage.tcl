# Deliberate test damage: copies of every cell's schematic (cells/CELL/CELL.cdl),
# each broken in one way that only LVS can see, checked by netgen against
# the cell's unchanged layout netlist (build/cells/CELL.spice).  The layout
# is untouched, so DRC, FUNC and SIZE are the reference's (tests/run
# requires the lab's reference grade to pass beside these).
#
#   tclsh tests/lvs_damage.tcl OUTDIR CELL...
#
# Per cell, on its first device: W and L moved up and down just past
# netgen's tolerance for the device (read from the kit's
# sky130A_setup.tcl; netgen compares |a - b| against the tolerance times
# the mean of a and b): 5 % of the tolerance beyond it must fail, 5 %
# inside it must pass; two ports exchanged on the .subckt line must fail.
# Prints "CASES N" first, then one "PASS|FAIL lvs-damage-CELL-KIND: why".
set root [file dirname [file dirname [file normalize [info script]]]]
set ::env(ADX_ROOT) $root
foreach f {template kit jobs lvs_check} { source [file join $root tech $f.tcl] }
lassign $argv out
set cells [lrange $argv 1 end]
if {$out eq "" || ![llength $cells]} { puts stderr "usage: tests/lvs_damage.tcl OUTDIR CELL..."; exit 2 }
set setup [file join [kit::check] libs.tech netgen sky130A_setup.tcl]

# netgen's W and L tolerance of the MOS devices, from its setup
proc tolerance {setup} {
    set fh [open $setup]; set t [read $fh]; close $fh
    if {![regexp {property "-circuit1 \$dev" tolerance \{l ([0-9.]+)\} \{w ([0-9.]+)\}} $t - tl tw]} { error "$setup: no MOS tolerance {l ..} {w ..}" }
    dict create l $tl w $tw
}
set tol [tolerance $setup]
# B such that |A - B| / ((A + B) / 2) is D, above A (up) or below it
proc moved {a d dir} {
    format %.6g [expr {$dir eq "up" ? $a * (1 + $d / (1 - $d / 2.0)) : $a * (1 - $d / (1 + $d / 2.0))}]
}
set kinds {}
foreach p {w l} { foreach dir {up down} { foreach side {past inside} { lappend kinds [list $p $dir $side] } } }
lappend kinds swap
puts "CASES [expr {[llength $cells] * [llength $kinds]}]"; flush stdout

proc say {ok name why} { puts "[expr {$ok ? "PASS" : "FAIL"}] $name: $why"; flush stdout }
file mkdir $out
foreach c $cells {
    set cdl [file join $root cells $c $c.cdl]
    set lay [file join $root build cells $c.spice]
    set fh [open $cdl]; set t [read $fh]; close $fh
    set dev ""
    regexp -line -nocase {^(X\S+)\s.*\mW=([0-9.]+)\s+L=([0-9.]+)} $t dline dev w l
    regexp -line -nocase "^\\.subckt\\s+$c\\s+(.*)$" $t sline ports
    foreach k $kinds {
        set name lvs-damage-$c-[join $k -]
        if {$dev eq "" || ![info exists ports] || ![file readable $lay]} { say 0 $name "no device line, no .subckt line of $c in $cdl, or no $lay (make)"; continue }
        if {$k eq "swap"} {
            # the first two signal ports exchanged
            set sig [lsearch -all -inline -not -regexp $ports {^(VGND|VNB|VPB|VPWR)$}]
            lassign $sig p0 p1
            set np [lmap p $ports { expr {$p eq $p0 ? $p1 : $p eq $p1 ? $p0 : $p} }]
            set d [string map [list $sline ".SUBCKT $c [join $np { }]"] $t]
            set what "ports $p0 and $p1 exchanged on the .subckt line"
            set want 0
        } else {
            lassign $k p dir side
            set a [expr {$p eq "w" ? $w : $l}]
            set dd [expr {[dict get $tol $p] * ($side eq "past" ? 1.05 : 0.95)}]
            set b [moved $a $dd $dir]
            set nl [expr {$p eq "w" ? [regsub -nocase {\mW=[0-9.]+} $dline "W=$b"] : [regsub -nocase {\mL=[0-9.]+} $dline "L=$b"]}]
            set d [string map [list $dline $nl] $t]
            set what "$dev [string toupper $p] $a -> $b ([format %.2f [expr {100 * $dd}]] % of the mean, the tolerance [expr {100 * [dict get $tol $p]}] %)"
            set want [expr {$side eq "inside"}]
        }
        set dir [file join $out $name]; file mkdir $dir
        set fh [open [file join $dir $c.cdl] w]; puts -nonewline $fh $d; close $fh
        jobs::start $name $dir netgen -batch lvs "$lay $c" "[file join $dir $c.cdl] $c" $setup $c.lvs.out
        jobs::wait $name
        set rep [file join $dir $c.lvs.out]
        set detail ""
        if {[file readable $rep]} { set fh [open $rep]; set detail [read $fh]; close $fh }
        lassign [lvscheck::verdict [jobs::output $name] $detail [jobs::how $name]] ok why
        # the port order, as the grader's LVS checks it beside netgen
        set order [lvscheck::ports $lay [file join $dir $c.cdl] $c]
        if {$order ne ""} { set ok 0; lappend why $order }
        if {![regexp {Final result:} [jobs::output $name]]} {
            say 0 $name "$what: netgen gave no result ([jobs::how $name])"
        } else {
            say [expr {$ok == $want}] $name "$what: LVS [expr {$ok ? "passes" : "fails ([join $why {; }])"}], [expr {$want ? "must pass" : "must fail"}]"
        }
    }
}
