# What the build reads back from a cell's GDS, in plain Tcl (Magic's own
# Tcl, no other tool): the shapes Magic generates only when it writes GDS
# (the cuts of its contacts), and the diffusion and taps.
#
#   gds::boxes FILE LAYERS       dict "L/D" -> {x0 y0 x1 y1 ...} (um, bounding
#                                boxes of the BOUNDARYs on those layers);
#                                the cell must be flat (our cells are)
#   gds::lef_add_cuts LEF GDS    the cell's cuts (mcon, via, via2, via3)
#                                added to its LEF as OBS
#   gds::tap_reach GDS WIDTH     the template's tap-reach rule, checked:
#                                list of faults (empty: every diffusion
#                                within row::tap_reach of a tap of the cell)
namespace eval gds {
    # sky130 GDS layer of each cut, with its name in the platform's tech LEF
    variable cuts {mcon {67 44} via {68 44} via2 {69 44} via3 {70 44}}
    variable diff {65 20}
    variable tap  {65 44}
}

# An 8-byte GDS real (excess-64, base-16 exponent).
proc gds::real8 {bytes} {
    binary scan $bytes cu8 b
    set sign [expr {[lindex $b 0] & 0x80 ? -1 : 1}]
    set exp [expr {([lindex $b 0] & 0x7f) - 64}]
    set m 0.0
    foreach x [lrange $b 1 end] { set m [expr {$m * 256.0 + $x}] }
    expr {$sign * $m / pow(2, 56) * pow(16, $exp)}
}

proc gds::boxes {file layers} {
    set fh [open $file rb]; set data [read $fh]; close $fh
    set want {}
    foreach ld $layers { lappend want [join $ld /] }
    set out [dict create]
    foreach k $want { dict set out $k {} }
    set n [string length $data]
    set i 0; set dbu 0.001
    set inel ""; set layer ""; set dtype ""; set xy {}
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucucu len rec dt
        if {$len < 4} break
        set body [string range $data [expr {$i + 4}] [expr {$i + $len - 1}]]
        switch -- $rec {
            3 { set dbu [expr {[real8 [string range $body 8 15]] * 1e6}] }
            10 - 11 { error "gds::boxes: $file has cell references (SREF/AREF): the cell must be flat" }
            8 { set inel boundary; set layer ""; set dtype ""; set xy {} }
            13 { binary scan $body S layer }
            14 { binary scan $body S dtype }
            16 { binary scan $body I* xy }
            17 {
                if {$inel eq "boundary" && [lsearch -exact $want $layer/$dtype] >= 0} {
                    set xs {}; set ys {}
                    foreach {x y} $xy { lappend xs $x; lappend ys $y }
                    dict lappend out $layer/$dtype \
                        [expr {[tcl::mathfunc::min {*}$xs] * $dbu}] [expr {[tcl::mathfunc::min {*}$ys] * $dbu}] \
                        [expr {[tcl::mathfunc::max {*}$xs] * $dbu}] [expr {[tcl::mathfunc::max {*}$ys] * $dbu}]
                }
                set inel ""
            }
        }
        incr i $len
    }
    return $out
}

# Magic's LEF gives pins and obstructions on the routing layers only: the
# cell's own contact and via cuts are missing, and a router that does not
# see them may drop a cut half over one of them (ct.1 / mcon.1).  Add them
# as OBS, each cut as it is in the GDS, to the macro's OBS (or a new one).
proc gds::lef_add_cuts {lef gds} {
    variable cuts
    set b [boxes $gds [dict values $cuts]]
    set lines {}
    set nc 0
    dict for {name ld} $cuts {
        set r [dict get $b [join $ld /]]
        if {![llength $r]} continue
        lappend lines "      LAYER $name ;"
        foreach {x0 y0 x1 y1} $r {
            lappend lines [format "        RECT %.3f %.3f %.3f %.3f ;" $x0 $y0 $x1 $y1]
            incr nc
        }
    }
    if {!$nc} { return 0 }
    set fh [open $lef]; set txt [read $fh]; close $fh
    set out {}; set done 0; set inobs 0; set macro ""
    foreach line [split [string trimright $txt \n] \n] {
        set t [string trim $line]
        if {[regexp {^MACRO (\S+)} $t - macro]} {
        } elseif {$macro ne "" && $t eq "OBS"} {
            set inobs 1
        } elseif {$inobs && $t eq "END"} {
            lappend out {*}$lines; set inobs 0; set done 1
        } elseif {$macro ne "" && $t eq "END $macro"} {
            if {!$done} { lappend out "  OBS" {*}$lines "  END" ; set done 1 }
            set macro ""
        }
        lappend out $line
    }
    if {!$done} { error "gds::lef_add_cuts: no macro in $lef" }
    set fh [open $lef w]; puts $fh [join $out \n]; close $fh
    return $nc
}

# Move the rectangles of each {PIN LAYER} pair in PAIRS from the pin's PORT
# into the macro's OBS (the cell's declared internal wiring: pin_internal).
# Every pair must name a pin with shapes on that layer.
proc gds::lef_internal {lef pairs} {
    if {![llength $pairs]} { return 0 }
    set fh [open $lef]; set txt [read $fh]; close $fh
    set out {}; set moved [dict create]; set seen [dict create]; set pin ""; set layer ""; set macro ""
    foreach line [split [string trimright $txt \n] \n] {
        set t [string trim $line]
        if {[regexp {^MACRO (\S+)} $t - macro]} {
        } elseif {[regexp {^PIN (\S+)} $t - pin]} {
            set layer ""
        } elseif {$pin ne "" && $t eq "END $pin"} {
            set pin ""
        } elseif {$pin ne "" && [regexp {^LAYER (\S+)} $t - layer]} {
            if {[internal_pair $pairs $pin $layer]} continue
        } elseif {$pin ne "" && $t eq "END"} {
            set layer ""
        } elseif {$pin ne "" && [string match RECT* $t] && [internal_pair $pairs $pin $layer]} {
            dict lappend moved $layer $line
            dict set seen "$pin $layer" 1
            continue
        } elseif {$macro ne "" && $t eq "OBS"} {
            lappend out $line
            dict for {l rs} $moved { lappend out "      LAYER $l ;" {*}$rs }
            set moved [dict create]
            continue
        }
        lappend out $line
    }
    foreach {p l} $pairs {
        if {![dict exists $seen "$p $l"]} { error "pin_internal $p $l: the LEF has no $l shape in pin $p" }
    }
    if {[dict size $moved]} { error "no OBS section in $lef to take the internal wiring" }
    set fh [open $lef w]; puts $fh [join $out \n]; close $fh
    return 1
}

proc gds::internal_pair {pairs pin layer} {
    foreach {p l} $pairs { if {$p eq $pin && $l eq $layer} { return 1 } }
    return 0
}

# Largest distance from a point of box D to the nearest of boxes T.
# Distance to a box is piecewise linear along x, so sample D's edges on
# the grid (5 nm, a few thousand points for the widest cell).
proc gds::far {d taps} {
    lassign $d x0 y0 x1 y1
    set worst 0; set at {}
    set nx [expr {max(1, int(ceil(($x1 - $x0) / 0.005)))}]
    for {set k 0} {$k <= $nx} {incr k} {
        set x [expr {$x0 + ($x1 - $x0) * $k / $nx}]
        foreach y [list $y0 $y1] {
            set best Inf
            foreach {a b c e} $taps {
                set dx [expr {$x < $a ? $a - $x : ($x > $c ? $x - $c : 0)}]
                set dy [expr {$y < $b ? $b - $y : ($y > $e ? $y - $e : 0)}]
                set best [expr {min($best, hypot($dx, $dy))}]
            }
            if {$best > $worst} { set worst $best; set at [list $x $y] }
        }
    }
    list $worst $at
}

# The template's tap rule for a cell that carries its own taps (or has
# to): every diffusion in the pwell within tap_reach of a p tap of the
# cell, every diffusion in the nwell within tap_reach of an n tap.
proc gds::tap_reach {gds} {
    variable diff; variable tap
    set b [boxes $gds [list $diff $tap]]
    set split [expr {$row::nwell_y0}]
    set faults {}
    foreach well {pwell nwell} {
        set ds {}; set ts {}
        foreach {x0 y0 x1 y1} [dict get $b [join $diff /]] {
            if {($y1 <= $split) == ($well eq "pwell")} { lappend ds [list $x0 $y0 $x1 $y1] }
        }
        foreach {x0 y0 x1 y1} [dict get $b [join $tap /]] {
            if {($y1 <= $split) == ($well eq "pwell")} { lappend ts $x0 $y0 $x1 $y1 }
        }
        if {![llength $ts]} { lappend faults "no tap in the $well"; continue }
        foreach d $ds {
            lassign [far $d $ts] w at
            if {$w > $row::tap_reach + 1e-6} {
                lappend faults [format "diffusion in the %s at (%.3f, %.3f) is %.2f um from the nearest tap of the cell (template: tap_reach %.2f)" \
                    $well {*}$at $w $row::tap_reach]
            }
        }
    }
    return $faults
}
