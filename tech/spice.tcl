# ngspice from Tcl: one session per cell and corner, driven through a pipe
# so that many analyses share one model load.
#
#   spice::corner NAME               {lib vdd temp} from the template
#   spice::header CORNER             .lib, .temp, .option lines
#   spice::models LIB                the kit's model section LIB, less legacy
#   spice::stimulus SEQ INPUTS VDD T TR   PWL sources, one per input: ideal
#                                    steps of TR seconds every T seconds
#   spice::prepare                   write every corner's model copy (before workers start)
#   spice::open DIR DECK             start `ngspice -p` on DECK in DIR
#   spice::open_many N DIR DECK      N sessions on one deck, loaded side by side,
#                                    each in its own folder DIR/s<i>
#   spice::cmd S COMMAND             run a command, return its output lines
#   spice::meas LINES                dict name -> value of `meas` results
#   spice::op_current S CMDS SOURCE  DC current through SOURCE after CMDS
#   spice::send S CMDS / spice::recv S     the halves of cmds
#   spice::recv_all SESSIONS         collect from several sessions at once
#   spice::listen S / spice::wait_any    a pool: whichever answers first
#   spice::close S
#   spice::batch DIR DECK            run `ngspice -b` once, return its output

namespace eval spice {}

proc spice::corner {name} {
    if {![dict exists $row::corners $name]} { error "unknown corner '$name' (template: [dict keys $row::corners])" }
    dict get $row::corners $name
}

proc spice::header {cname} {
    lassign [corner $cname] lib vdd temp
    set path [models $lib]
    # trap: FLOW-FACTS saw rare "timestep too small" with gear near 1.2 V
    return ".lib $path $lib\n.temp $temp\n.option method=trap\n"
}

# The models of corner LIB: the kit's combined library's section for it
# (libs.tech/combined/sky130.lib.spice), its includes made absolute, less
# its "legacy discrete models (RF, vpp caps, SONOS, and SRAM)": no cell
# of ours or of sky130_fd_sc_hd uses them, and they were most of a
# session's start (the times: README, CI), the same results to the last
# digit.  Written once per corner into build/spice at run time (a copy
# of the kit's text, never committed), by rename so that sessions
# starting side by side never read half a file.
proc spice::models {lib} {
    set kitdir [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set src [file join $kitdir sky130.lib.spice]
    set out [file join $::env(ADX_ROOT) build spice sky130A_$lib.lib.spice]
    if {[file exists $out] && [file mtime $out] >= [file mtime $src]} { return $out }
    set fh [::open $src]; set txt [read $fh]; ::close $fh
    set lines {}; set in 0; set legacy 0
    foreach l [split $txt \n] {
        if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $l - name]} { set in [expr {$name eq $lib}] }
        if {!$in} continue
        if {[regexp -nocase {legacy discrete} $l]} { set legacy 1 }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $l - f]} {
            if {$legacy} continue
            set l ".include [file join $kitdir $f]"
        }
        lappend lines $l
        if {[regexp -nocase {^\.endl} $l]} break
    }
    if {![llength $lines] || ![regexp -nocase {^\.endl} [lindex $lines end]]} {
        error "no section '.lib $lib' in $src"
    }
    file mkdir [file dirname $out]
    set tmp $out.[pid]
    set fh [::open $tmp w]; puts $fh [join $lines \n]; ::close $fh
    file rename -force $tmp $out
    return $out
}

# Every corner's model copy, written once by the parent before any worker
# starts (workers then only read it).
proc spice::prepare {} {
    dict for {name c} $row::corners { models [lindex $c 0] }
}

# Run-time .spiceinit: the kit's spinit (ngbehavior=hsa, no model check)
# and one thread per session, always: parallel work comes from more
# sessions, and a run's results never depend on the machine's cores.
proc spice::init_dir {dir} {
    file mkdir $dir
    set src [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]
    set fh [::open $src]; set txt [read $fh]; ::close $fh
    set fh [::open [file join $dir .spiceinit] w]
    puts $fh $txt
    puts $fh "set num_threads=1"
    ::close $fh
}

proc spice::need_ngspice {} {
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
}

# One session on DECK (a path, relative to DIR unless absolute), run in DIR.
proc spice::open {dir deck} {
    set s [start $dir [file join $dir $deck]]
    recv $s "loading $deck"
    return $s
}

# N sessions on the same deck, each in its own folder DIR/s<i>, loading
# side by side.
proc spice::open_many {n dir deck} {
    set deck [file join $dir $deck]
    set ss {}
    for {set i 0} {$i < $n} {incr i} { lappend ss [start [file join $dir s$i] $deck] }
    foreach s $ss { recv $s "loading $deck" }
    return $ss
}

# Start `ngspice -p` on DECK in folder DIR, without waiting for it to load.
proc spice::start {dir deck} {
    need_ngspice
    init_dir $dir
    set deck [file normalize $deck]
    set old [pwd]
    cd $dir
    set s [::open "|ngspice -p [list $deck] 2>@1" r+]
    cd $old
    fconfigure $s -buffering line
    send $s [list "echo ready"]
    return $s
}

proc spice::cmd {s command} { cmds $s [list $command] }

# Several commands, one round trip.  STRICT 0: an "Error:" line (a failed
# measure, say) is returned, not raised.
proc spice::cmds {s commands {strict 1}} {
    send $s $commands
    recv $s [lindex $commands end] $strict
}

# send then recv: the halves of cmds, so that several sessions can work
# at once (send to each, then collect from each).
proc spice::send {s commands} {
    foreach c $commands { puts $s $c }
    puts $s "echo @@ADX-END@@"
    flush $s
}
proc spice::recv {s {command ""} {strict 1}} {
    set out {}
    while {[gets $s line] >= 0} {
        if {$line eq "@@ADX-END@@"} {
            if {!$strict} { return $out }
            foreach l $out {
                if {[string match "Error:*" [string trim $l]]} { error "ngspice: '$command': [join $out { }]" }
            }
            return $out
        }
        lappend out $line
    }
    error "ngspice ended during '$command':\n[join [lrange $out end-15 end] \n]"
}

# recv from several sessions at once: each pipe is drained as it fills,
# so that no session stalls on a full pipe while another is read.
# Returns the output lines of each session, in order; a session that ends
# early gets an "Error:" line.
proc spice::recv_all {ss} {
    foreach s $ss { listen $s }
    set res [dict create]
    while {[dict size $res] < [llength $ss]} {
        foreach {s lines} [wait_any] { dict set res $s $lines }
    }
    lmap s $ss { dict get $res $s }
}

# listen S: collect S's answer in the background (after send);
# wait_any: until at least one listened session has answered, then
# {session lines ...} of those that have (each reported once).  A pool
# of sessions keeps every core busy: each gets its next job as soon as
# it answers, not when the slowest of a round does.
proc spice::listen {s} {
    variable buf
    set buf($s) {}
    fconfigure $s -blocking 0
    fileevent $s readable [list spice::_drain $s]
}
proc spice::wait_any {} {
    variable got; variable buf
    if {![info exists got]} { set got {} }
    while {![llength $got]} { vwait spice::tick }
    set res {}
    foreach s $got {
        fconfigure $s -blocking 1
        lappend res $s $buf($s)
        unset buf($s)
    }
    set got {}
    return $res
}
proc spice::_drain {s} {
    variable buf; variable got
    while {[gets $s line] >= 0} {
        if {$line eq "@@ADX-END@@"} {
            fileevent $s readable {}
            lappend got $s; set spice::tick 1
            return
        }
        lappend buf($s) $line
    }
    if {[eof $s]} {
        fileevent $s readable {}
        lappend buf($s) "Error: ngspice ended"
        lappend got $s; set spice::tick 1
    }
}

proc spice::close {s} {
    catch { puts $s quit; flush $s }
    catch { ::close $s }
}

# The DC current through voltage source SOURCE after COMMANDS (which set
# the circuit's state): one operating point.  Errors when ngspice printed
# none.
proc spice::op_current {s commands source} {
    set out [cmds $s [concat $commands [list op "print i($source)"]]]
    set m [meas $out]
    set key [string tolower "i($source)"]
    if {![dict exists $m $key]} { error "no current i($source) after op: [join $out { }]" }
    dict get $m $key
}

proc spice::meas {lines} {
    set m [dict create]
    foreach l $lines {
        if {[regexp {^\s*(\S+)\s*=\s*([-+0-9.eE]+)} $l - n v]} { dict set m [string tolower $n] $v }
    }
    return $m
}

proc spice::batch {dir deck} {
    need_ngspice
    init_dir $dir
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] 2>@1} out]
    cd $old
    return $out
}

# PWL sources: one per input, for the vector sequence SEQ (ints, first
# input = MSB), each vector held T seconds, edges TR seconds.  Node of
# input X is src_X.
proc spice::stimulus {seq inputs vdd T tr} {
    set k [llength $inputs]
    set lines {}
    set i 0
    foreach in $inputs {
        set bit [expr {$k - 1 - $i}]
        set prev [expr {([lindex $seq 0] >> $bit) & 1}]
        set pts [list 0 [expr {$prev * $vdd}]]
        set n 0
        foreach v [lrange $seq 1 end] {
            incr n
            set b [expr {($v >> $bit) & 1}]
            if {$b != $prev} {
                set t0 [expr {$n * $T}]
                lappend pts [format %.6g $t0] [expr {$prev * $vdd}] \
                            [format %.6g [expr {$t0 + $tr}]] [expr {$b * $vdd}]
                set prev $b
            }
        }
        lappend lines "Vsrc_$in src_$in 0 PWL([join $pts { }])"
        incr i
    }
    join $lines \n
}
