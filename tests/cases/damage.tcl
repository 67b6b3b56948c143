# Deliberate test bugs: damage procs for the broken attempts of tests/cases/LAB/: each breaks a
# reference cell after it is drawn, in one way, the way a student's slip
# would.  Sourced by the attempts (an attempt is still one Tcl file that
# defines the lab's draw_<cell> procs).

# Trim the nfet whose gate spans x0..x1 to W = 0.30 um: erase its
# diffusion in the two bands BANDS (y0 y1 y2 y3: below and above what
# stays).  The generator would raise a 0.30 request to the minimum, so the
# diffusion is cut after placement.  Default bands: a 0.42 finger at
# 0.37..0.79 keeps 0.43..0.73.
proc trim_nfet {x0 x1 {bands {0.37 0.43 0.73 0.79}}} {
    foreach {y0 y1} $bands {
        foreach t {ndiff nfetlvt} { draw::erase_rect $t $x0 $y0 $x1 $y1 }
    }
}

# Remove the licon of the pfet column at x (a TG output's only contact
# there): its contact diffusion becomes plain diffusion; the li1 stays.
proc remove_pfet_contact {x} {
    set y0 $row::pdiff_y0; set y1 [expr {$row::pdiff_y0 + 0.42}]
    draw::erase_rect pdiffc [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    draw::paint_rect pdiff [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    li1_column $x [expr {$y0 - 0.1}] [expr {$y0 + 0.5}]
}

# Remove the licon of the nfet column at x whose diffusion starts at y (a
# single finger's only contact there): diffusion and li1 stay.
proc remove_nfet_contact {x y} {
    draw::erase_rect ndiffc [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $row::wmin}]
    draw::paint_rect ndiff [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + $row::wmin}]
    li1_column $x [expr {$y - 0.1}] [expr {$y + 0.5}]
}

# The lab's reference with one cell's drawing followed by BODY (the
# damage): the attempt's draw_CELL draws the reference cell, then BODY
# breaks it.
proc break_reference {lab cell body} {
    uplevel #0 [list source [file join $::env(ADX_ROOT) labs $lab reference.tcl]]
    rename ::draw_$cell ::reference_$cell
    proc ::draw_$cell {} "reference_$cell\n$body"
}
