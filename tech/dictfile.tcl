# Data files written as a Tcl dict with whole-line # comments (cell data,
# lab data, the specification, reports): one reader for all of them.
#
#   dictfile::read FILE      the dict; errors, naming FILE, when it is
#                            missing or not a dict
namespace eval dictfile {}

proc dictfile::read {f} {
    if {![file readable $f]} { error "cannot read $f" }
    set fh [open $f]
    set txt [regsub -all -line {^\s*#.*$} [::read $fh] ""]
    close $fh
    if {[catch {dict size $txt}]} { error "$f is not a Tcl dict" }
    return $txt
}
