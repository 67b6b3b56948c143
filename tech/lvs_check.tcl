# The grader's LVS verdict from netgen's output and its report file: a
# unique match, no property error, pins matched.  netgen that ended
# without a final result (a crash, a cut output) is a fault, never a pass.
#
#   lvscheck::verdict OUT DETAIL HOW   {ok whys}: OUT netgen's output,
#                                      DETAIL its report file's text, HOW
#                                      how it ended (jobs::how)
#   lvscheck::ports LAYOUT SCHEMATIC CELL   "" when both netlists' .subckt
#                                      lines give CELL's ports in one order,
#                                      else what differs.  netgen matches
#                                      pins by name and lets an order
#                                      change pass; every view (LEF,
#                                      Verilog, Liberty, a block's netlist)
#                                      connects by this order.
namespace eval lvscheck {}

proc lvscheck::subckt_ports {file cell} {
    if {[catch {open $file} fh]} { error "cannot read $file" }
    set t [string map [list "\n+" " "] [read $fh]]; close $fh
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $t - ports]} { error "no .subckt $cell in $file" }
    return [regexp -all -inline {\S+} $ports]
}

proc lvscheck::ports {layout schematic cell} {
    if {[catch {list [subckt_ports $layout $cell] [subckt_ports $schematic $cell]} r]} { return $r }
    lassign $r l s
    if {$l eq $s} { return "" }
    return "the .subckt ports differ in order: [join $l { }] (layout) vs [join $s { }] (schematic)"
}

proc lvscheck::verdict {out detail how} {
    set ok 1
    set why {}
    set all "$out\n$detail"
    if {![regexp {Final result:} $out]} {
        return [list 0 [list "netgen gave no final result ($how): [lrange [split [string trim $out] \n] end-1 end]"]]
    }
    if {![regexp {Final result:\s*\n?\s*Circuits match uniquely\.} $out]} {
        set ok 0
        if {[regexp {Netlists do not match} $all]} {
            set counts {}
            foreach {- what a b} [regexp -all -inline -line {^Number of (devices|nets):\s*(\d+)[^|]*\|\s*Number of \1:\s*(\d+)} $detail] {
                if {$a != $b} { lappend counts "$what $a (layout) vs $b (schematic)" }
            }
            lappend why "netlists do not match[expr {[llength $counts] ? ": [join $counts {, }]" : ""}]"
        } elseif {![regexp {failed pin matching} $all]} {
            lappend why "no match ([lrange [split [string trim $out] \n] end-1 end])"
        }
    }
    if {[regexp {Property errors were found} $all]} {
        set ok 0
        set props [regexp -all -inline -line {^\s*\S+ circuit1: .*circuit2: .*$} $detail]
        lappend why "property errors: [string trim [join [lrange $props 0 2] {; }]]"
    }
    if {[regexp -nocase {failed pin matching} $all]} {
        set ok 0
        set mism [regexp -all -inline -line {^(\S+)\s+\|(\S+) \*\*Mismatch\*\*} $detail]
        set pairs {}
        foreach {- l r} $mism { lappend pairs "$l/$r" }
        lappend why "pins do not match the schematic's[expr {[llength $pairs] ? " (layout/schematic: [join $pairs {, }])" : ""}]"
    }
    if {$ok && $how ne "exit 0"} { set ok 0; lappend why "netgen ended $how" }
    list $ok $why
}
