# Can the router use every pin of a cell, and only the metal it can leave?
# tech/pins_check.py decides, from the cell's GDS (its nets) and its LEF,
# on the platform's track grid (the template's pin tracks): an access
# point with a way out per signal pin, no walled-in metal in a pin, the
# pin's whole net in the LEF, and metal declared internal (pin_internal)
# really walled in.
#   pinaccess::check GDS LEF PYTHON PINS   the faults, {} when there are
#                                     none; errors when the check cannot run.
#                                     PINS: the cell's signal pins, which the
#                                     LEF's must equal
namespace eval pinaccess {}

proc pinaccess::check {gds lef python pins} {
    if {![llength $pins]} { error "pinaccess: no pins given for [file tail $lef]" }
    set rc [catch {exec {*}$python [file join $::env(ADX_ROOT) tech pins_check.py] $gds $lef \
        $row::pin_x0 $row::pin_xpitch $row::pin_y0 $row::pin_ypitch [join $pins ,] 2>@1} out]
    if {!$rc} { return {} }
    set faults [lsearch -all -inline -not [split [string trim $out] \n] "child process exited abnormally"]
    if {[lsearch -glob $faults "pins_check:*"] >= 0 || [lsearch -glob $faults "*Traceback*"] >= 0} { error $out }
    return $faults
}
