# The independent checker's simulator: one `ngspice -b` per deck, its
# `.meas` lines read back.  Shares nothing with tech/spice.tcl but the
# model file and the netlists it is given.
#
#   sim::models LIB          the model file of process corner LIB
#   sim::header LIB TEMP ?OPTS?  .lib / .temp / .option lines of every deck
#   sim::run DIR DECK        run DECK (text) in DIR -> dict name -> value of its
#                            measures (lower case); failed measures are absent
#   sim::ports NETFILE CELL  the port order of CELL's .subckt in NETFILE
namespace eval sim {
    # a folder of runs to reuse (bin/indep -cache): a deck whose text was
    # run before is answered from there (damaged copies of a Liberty ask
    # for the same decks as the original)
    variable cache ""
    # tighter than ngspice's defaults: the measures are compared with
    # figures written to 4-6 digits; transient decks add KLU (the same
    # results to 6 digits, 1.4 to 1.8 times faster; not for the DC decks,
    # whose operating points it can slow)
    variable options {method=gear reltol=1e-4 trtol=0.1 vntol=1e-7}
}

# The kit's models of process LIB: the run-time copy under build/spice
# when it is there (the same section of the kit's combined library), else
# the kit's combined library itself.
proc sim::models {lib} {
    set copy [file join $::env(ADX_ROOT) build spice sky130A_$lib.lib.spice]
    if {[file readable $copy]} { return $copy }
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

# MORE: options that override the tightened defaults for one deck.  One
# .option line, each key once: ngspice takes the first of a repeated key,
# so a key of MORE replaces the default's rather than following it.
proc sim::header {lib temp {more ""}} {
    variable options
    return ".lib [models $lib] $lib\n.temp $temp\n.option [merge_options $options $more]\n"
}
proc sim::merge_options {base more} {
    set keys {}; set vals [dict create]
    foreach o [concat $base $more] {
        set k [string tolower [lindex [split $o =] 0]]
        if {$k ni $keys} { lappend keys $k }
        dict set vals $k $o
    }
    join [lmap k $keys {dict get $vals $k}] " "
}

# One deck in its own folder DIR: the kit's spinit and one thread, then
# `ngspice -b`.  Every `NAME = VALUE` line it prints is a result.
proc sim::run {dir deck} {
    variable cache
    if {$cache ne ""} {
        set key [format %08x [zlib crc32 $deck]]
        set f [file join $cache $key]
        if {[file readable $f.sp] && [file readable $f.out]} {
            set fh [open $f.sp]; set old [read $fh]; close $fh
            if {$old eq $deck} { set fh [open $f.out]; set log [read $fh]; close $fh; return [results $log $dir] }
        }
    }
    if {[auto_execok ngspice] eq ""} { error "ngspice is not on PATH" }
    file mkdir $dir
    set fh [open [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit]]
    set init [read $fh]; close $fh
    set fh [open [file join $dir .spiceinit] w]; puts $fh "$init\nset num_threads=1"; close $fh
    set fh [open [file join $dir deck.sp] w]; puts $fh $deck; close $fh
    set old [pwd]
    cd $dir
    set rc [catch {exec ngspice -b -o run.log deck.sp 2>@1} out]
    cd $old
    # (.control output comes on stdout, the rest in the log)
    set fh [open [file join $dir run.log]]; set log "[read $fh]\n$out"; close $fh
    if {$cache ne ""} {
        # written whole, then renamed: a reader never sees half a file
        file mkdir $cache
        foreach {ext text} [list sp $deck out $log] {
            set fh [open $f.$ext.[pid] w]; puts -nonewline $fh $text; close $fh
            file rename -force $f.$ext.[pid] $f.$ext
        }
    }
    results $log $dir
}

# A run's printout -> its results, or an error where ngspice gave up.
proc sim::results {log dir} {
    if {[regexp -line -nocase {^.*(singular|timestep too small|aborted|not found|unknown|failed to converge).*$} $log why]} {
        error "ngspice in $dir: [string trim $why]"
    }
    set m [dict create]
    foreach l [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)(\s|$)} $l - n v] && [string is double -strict $v]} {
            dict set m [string tolower $n] $v
        }
    }
    return $m
}

proc sim::ports {netfile cell} {
    set fh [open $netfile]; set t [read $fh]; close $fh
    set t [regsub -all {\n\+} $t " "]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s+(.*)$" $t - ports]} { error "no .subckt $cell in $netfile" }
    lmap p $ports { if {[string match *=* $p]} continue; set p }
}
