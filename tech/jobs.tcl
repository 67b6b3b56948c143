# Run external tools side by side and collect their output: every long
# step of the grader and the flows goes through here, so that a 2-core
# machine is kept busy and each job's wall time is known.
#
#   jobs::start NAME DIR CMD...   start CMD (a list) in DIR, stdout+stderr kept
#   jobs::wait ?NAMES?            until those (default: all) have ended
#   jobs::output NAME / jobs::rc NAME / jobs::secs NAME
#   jobs::how NAME                "exit N", or "killed by SIGSEGV" (a signal's
#                                 rc is 128 + its number, as a shell's)
#   set jobs::limit N             at most N at once (start waits for a slot)
namespace eval jobs {
    variable out; variable rc; variable t0; variable t1; variable chan; variable how
    array set out {}; array set rc {}; array set t0 {}; array set t1 {}; array set chan {}; array set how {}
    variable signals {SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGILL 4 SIGTRAP 5 SIGABRT 6 SIGBUS 7 SIGFPE 8 SIGKILL 9 SIGUSR1 10 SIGSEGV 11 SIGUSR2 12 SIGPIPE 13 SIGALRM 14 SIGTERM 15}
    variable done 0
    variable limit 0        ;# most jobs at once (0: no limit); jobs::start waits for a slot
}

# Cores of this machine (nproc), for callers that size their parallelism.
proc jobs::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n]} { return 2 }
    return $n
}

proc jobs::start {name dir args} {
    variable out; variable t0; variable chan; variable limit
    while {$limit > 0 && [array size chan] >= $limit} { vwait jobs::done }
    set old [pwd]
    cd $dir
    set cmd [concat | $args [list 2>@1]]
    if {[catch {set c [open $cmd r]} err]} {
        cd $old
        set out($name) "cannot start [lindex $args 0]: $err"
        set jobs::rc($name) 127
        set jobs::how($name) "not started"
        set t0($name) [clock milliseconds]; set jobs::t1($name) $t0($name)
        return
    }
    cd $old
    fconfigure $c -blocking 0 -translation auto
    set out($name) ""
    set t0($name) [clock milliseconds]
    set chan($name) $c
    fileevent $c readable [list jobs::_read $name]
}

proc jobs::_read {name} {
    variable out; variable chan; variable rc; variable t1; variable done; variable how; variable signals
    set c $chan($name)
    append out($name) [read $c]
    if {[eof $c]} {
        fconfigure $c -blocking 1
        set code 0
        set how($name) "exit 0"
        if {[catch {close $c} err opts]} {
            set ec [dict get $opts -errorcode]
            switch -- [lindex $ec 0] {
                CHILDSTATUS {
                    # a shell wrapper (magic's) passes a signal on as 128 + its number
                    set code [lindex $ec 2]
                    set sig ""
                    dict for {s n} $signals { if {$n == $code - 128} { set sig $s } }
                    set how($name) [expr {$code > 128 && $sig ne "" ? "killed by $sig (exit $code)" : "exit $code"}]
                }
                CHILDKILLED {
                    set sig [lindex $ec 2]
                    set code [expr {128 + ([dict exists $signals $sig] ? [dict get $signals $sig] : 0)}]
                    set how($name) "killed by $sig"
                }
                default { set code 1; set how($name) "failed: $err" }
            }
        }
        set rc($name) $code
        set t1($name) [clock milliseconds]
        unset chan($name)
        incr done
    }
}

proc jobs::wait {{names {}}} {
    variable chan
    if {![llength $names]} { set names [array names chan] }
    while 1 {
        set open 0
        foreach n $names { if {[info exists chan($n)]} { set open 1 } }
        if {!$open} break
        vwait jobs::done
    }
}

proc jobs::output {name} { set jobs::out($name) }
proc jobs::rc {name} { set jobs::rc($name) }
proc jobs::how {name} { set jobs::how($name) }
proc jobs::secs {name} { expr {($jobs::t1($name) - $jobs::t0($name)) / 1000.0} }
