# Batch Magic driver: draws the cells of one attempt and writes, per cell,
# CELL.mag, CELL.gds and a native Magic DRC count of the cell between two
# kit tap cells.  Netlists are extracted from the GDS (magic_extract.tcl).
#
# Environment (set by bin/grade or the Makefile):
#   ADX_ROOT     the repository
#   ADX_ATTEMPT  Tcl file(s) that define draw_<cell> for every cell
#   ADX_CELLS    cell names, in order
#   ADX_PINS     per cell: "cell {pin pin ...}" port order (kit order)
#   ADX_OUT      output folder (created by the caller)
# Progress and results go to stdout as lines "ADX <tag> <cell> <text>",
# which the caller parses; anything else Magic prints is noise.

proc adx_say {tag cell text} { puts "ADX $tag $cell [string map {\n { }} $text]"; flush stdout }

set root    $env(ADX_ROOT)
set attempt $env(ADX_ATTEMPT)
set out     $env(ADX_OUT)
set cells   $env(ADX_CELLS)
set pinmap  $env(ADX_PINS)

source $root/tech/template.tcl
source $root/tech/draw.tcl
source $root/tech/sizes.tcl
set before [info procs ::*]
source $root/tech/blocks.tcl
# The gate blocks are the library's own answers: an attempt calls only
# those of earlier labs (its lab's data, ADX_ALLOWED); the others answer
# with an error that says so.  Unset ADX_ALLOWED: the library's own cells
# and the labs' references, which may call any.  (info procs names them
# qualified, ::block_inv; the lab data bare, block_inv.)
if {[info exists env(ADX_ALLOWED)]} {
    foreach q [info procs ::*] {
        set p [string trimleft $q :]
        if {$q in $before || $p in $env(ADX_ALLOWED)} continue
        proc $q args [list error "$p is one of the library's answers, not a drawing proc: this lab lets an attempt call [expr {[llength $env(ADX_ALLOWED)] ? [join $env(ADX_ALLOWED) {, }] : "no gate block"}] besides tech/draw.tcl's procs"]
    }
}
source $root/tech/gds.tcl
cd $out
units internal
drc off
crashbackups stop

# The attempt, one top-level command at a time: a command that fails is
# reported with its file and line, and the rest still runs, so that the
# cells it does define are graded.  Where each proc is defined (in the
# attempt or a file it sources) is kept, to name the line of an error
# inside it.
set ::adx_defined [dict create]
set ::adx_at {}
proc adx_note_proc {cmd code res op} {
    if {$code} return
    for {set k [expr {[info frame] - 1}]} {$k > 0} {incr k -1} {
        set f [info frame $k]
        if {![string match "proc *" [dict get $f cmd]] || ![dict exists $f line]} continue
        if {[dict get $f type] eq "source"} {
            dict set ::adx_defined [string trimleft [lindex $cmd 1] :] [list [dict get $f file] [dict get $f line]]
        } elseif {[llength $::adx_at]} {
            lassign $::adx_at file first
            dict set ::adx_defined [string trimleft [lindex $cmd 1] :] [list $file [expr {$first + [dict get $f line] - 1}]]
        }
        return
    }
}
proc adx_source {file} {
    if {[catch {open $file} fh]} { adx_say TCLERROR - "[file tail $file]: cannot read it: $fh"; return }
    set lines [split [read $fh] \n]; close $fh
    set old [info script]
    info script $file
    set cmd ""; set first 0
    for {set n 1} {$n <= [llength $lines]} {incr n} {
        if {$cmd eq ""} { set first $n }
        append cmd [lindex $lines [expr {$n - 1}]] \n
        if {![info complete $cmd]} continue
        set ::adx_at [list $file $first]
        if {[catch {uplevel #0 $cmd} err]} {
            adx_say TCLERROR - "[file tail $file] line $first: $err"
        }
        set ::adx_at {}
        set cmd ""
    }
    if {[string trim $cmd] ne ""} { adx_say TCLERROR - "[file tail $file] line $first: the last command is not complete (a brace or quote is not closed)" }
    info script $old
}
# "FILE line N" of an error in a proc the attempt defined, from the
# error's stack (the innermost frame of such a proc), or ""
proc adx_where {info} {
    foreach {- p k} [regexp -all -inline {\(procedure "([^"]+)" line (\d+)\)} $info] {
        set p [string trimleft $p :]
        if {[dict exists $::adx_defined $p]} {
            lassign [dict get $::adx_defined $p] f l
            return "[file tail $f] line [expr {$l + $k - 1}]"
        }
    }
    return ""
}
trace add execution proc leave adx_note_proc
foreach f $attempt { adx_source $f }
trace remove execution proc leave adx_note_proc

addpath $env(PDK_ROOT)/sky130A/libs.ref/$row::kit/mag

proc build_cell {cell pins} {
    if {[info commands draw_$cell] eq ""} {
        adx_say MISSINGPROC $cell "the attempt defines no proc draw_$cell"
        return 0
    }
    # a .mag left by an earlier build would be loaded and drawn over
    file delete -force $cell.mag
    load $cell -silent
    set draw::cell_w 0
    set draw::taps {}
    set draw::lef_internal {}
    # pin directions for the LEF, from the cell data
    set ::adx_pin_dir [dict create]
    if {[info exists ::env(ADX_DIRS)] && [dict exists $::env(ADX_DIRS) $cell]} { set ::adx_pin_dir [dict get $::env(ADX_DIRS) $cell] }
    if {[catch {draw_$cell} err opts]} {
        set at [adx_where [dict get $opts -errorinfo]]
        adx_say TCLERROR $cell "draw_$cell[expr {$at ne "" ? " ($at)" : ""}]: $err"
        return 0
    }
    # port order as the kit's cell of the same function
    set i 1
    foreach p $pins {
        if {[catch {port $p index $i} e]} {
            adx_say NOPIN $cell "pin $p is not a port of the drawn cell"
            return 0
        }
        incr i
    }
    select top cell
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    # nothing but wells and implants may reach past the cell's left and
    # right edges: a neighbour owns that space
    foreach t {locali metal1 metal2 metal3 poly} {
        select clear
        box [expr {$x0 - 2000}] [expr {$y0 - 2000}] [expr {$x1 + 2000}] [expr {$y1 + 2000}]
        select area $t
        set bb [select bbox]
        if {[llength $bb] == 4 && ([lindex $bb 0] < $x0 || [lindex $bb 2] > $x1)} {
            adx_say TCLERROR $cell "$t reaches past the cell's edges: x [format %.3f [expr {[lindex $bb 0]*$row::grid}]]..[format %.3f [expr {[lindex $bb 2]*$row::grid}]], the cell is [format %.3f [expr {$x0*$row::grid}]]..[format %.3f [expr {$x1*$row::grid}]]"
            return 0
        }
    }
    select clear
    select top cell
    adx_say BBOX $cell "[expr {$x0*$row::grid}] [expr {$y0*$row::grid}] [expr {$x1*$row::grid}] [expr {$y1*$row::grid}]"
    adx_say TAPS $cell [lsort -real $draw::taps]
    save $cell
    gds write $cell.gds
    # LEF: a core cell on the kit's site; every shape that is not a pin is an
    # obstruction, shape by shape (-hide would block whole layers, pins too)
    property LEFclass CORE
    property LEFsite $row::site_name
    property LEFsymmetry "X Y"
    lef write $cell
    # ... and the cell's own cuts (mcon, via1, via2) as OBS, from the GDS:
    # Magic's LEF leaves them out (tech/gds.tcl)
    if {[catch {gds::lef_add_cuts $cell.lef $cell.gds} err]} {
        adx_say TCLERROR $cell "LEF cuts: $err"
        return 0
    }
    # ... and the pin wiring the cell declares internal (pin_internal) as OBS
    if {[catch {gds::lef_internal $cell.lef $draw::lef_internal} err]} {
        adx_say TCLERROR $cell "LEF internal wiring: $err"
        return 0
    }
    # a cell with its own tap columns, or too wide to sit between two kit
    # taps, must hold the tap rule by itself (template: tap_reach)
    set w [expr {($x1 - $x0) * $row::grid}]
    if {[llength $draw::taps] || $w > $row::tap_pitch - $row::site + 1e-6} {
        dict set ::adx_selftap $cell [llength $draw::taps]
    }
    adx_say BUILT $cell ok
    return 1
}

# A rule's text as Magic gives it here (internal units: 0.005 um, areas
# in units squared) in um, as the other decks write it.
proc adx_um {why} {
    if {![regexp {^(.*[<>]=? ?)(\d+)(.*)$} $why - a n b]} { return $why }
    if {[string match -nocase "*area*" $why]} {
        return "$a[format %.4g [expr {$n * $row::grid * $row::grid}]]um^2$b"
    }
    return "$a[format %.4g [expr {$n * $row::grid}]]um$b"
}

# Native Magic DRC (full style) on CELL between two kit tap cells.
proc drc_between_taps {cell} {
    set top taps_$cell
    load $top -silent
    set tap $row::tap_cell
    set tw [draw::u $row::site]
    box 0 0 0 0
    getcell $tap
    box $tw 0 $tw 0
    getcell $cell
    load $cell -silent
    select top cell
    lassign [property FIXED_BBOX] x0 y0 x1 y1
    # nothing but wells and implants may reach past the cell's left and
    # right edges: a neighbour owns that space
    foreach t {locali metal1 metal2 metal3 poly} {
        select clear
        box [expr {$x0 - 2000}] [expr {$y0 - 2000}] [expr {$x1 + 2000}] [expr {$y1 + 2000}]
        select area $t
        set bb [select bbox]
        if {[llength $bb] == 4 && ([lindex $bb 0] < $x0 || [lindex $bb 2] > $x1)} {
            adx_say TCLERROR $cell "$t reaches past the cell's edges: x [format %.3f [expr {[lindex $bb 0]*$row::grid}]]..[format %.3f [expr {[lindex $bb 2]*$row::grid}]], the cell is [format %.3f [expr {$x0*$row::grid}]]..[format %.3f [expr {$x1*$row::grid}]]"
            return 0
        }
    }
    select clear
    select top cell
    load $top -silent
    box [expr {$tw + $x1 - $x0}] 0 [expr {$tw + $x1 - $x0}] 0
    getcell $tap
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            lassign $b bx0 by0 bx1 by1
            adx_say DRC $cell "magic-native {[adx_um $why]} at ([format %.3f [expr {$bx0*$row::grid - $row::site}]], [format %.3f [expr {$by0*$row::grid}]])"
            incr n
        }
    }
    drc off
    adx_say DRCCOUNT $cell $n
}

# A cell that must hold the tap rule by itself: the template's reach from
# its GDS, then native Magic DRC of the cell alone, no kit taps beside it
# (LU.2 / LU.3 show what a block would see without a kit tap near).
proc drc_alone {cell} {
    set n 0
    if {[dict get $::adx_selftap $cell] == 0} {
        adx_say DRCA $cell "tap-reach {the cell is wider than fits between two kit taps and carries no tap column (tap_column)}"
        incr n
    }
    foreach f [gds::tap_reach $cell.gds] {
        adx_say DRCA $cell "tap-reach {$f}"
        incr n
    }
    load $cell -silent
    select top cell
    drc style drc(full)
    drc on
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        foreach b $boxes {
            lassign $b bx0 by0 bx1 by1
            adx_say DRCA $cell "magic-native-alone {[adx_um $why]} at ([format %.3f [expr {$bx0*$row::grid}]], [format %.3f [expr {$by0*$row::grid}]])"
            incr n
        }
    }
    drc off
    adx_say DRCALONE $cell $n
}

set built {}
set ::adx_selftap [dict create]
foreach cell $cells {
    adx_say START $cell "drawing"
    set pins [dict get $pinmap $cell]
    if {[build_cell $cell $pins]} { lappend built $cell }
}
foreach cell $built { drc_between_taps $cell }
foreach cell $built { if {[dict exists $::adx_selftap $cell]} { drc_alone $cell } }
adx_say DONE - [llength $built]
quit -noprompt
