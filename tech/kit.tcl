# The process kit: sky130A under $PDK_ROOT, the only kit the template's
# numbers, layers and devices are drawn for.  PDK (the variable the kit's
# own tools read) may name it; any other name is refused in one line.
#
#   kit::check        the kit's folder, or an error that says what is wrong
#   tclsh tech/kit.tcl   the same from the shell (Make): exit 1 and one line
namespace eval kit { variable name sky130A }

proc kit::check {} {
    variable name
    if {[info exists ::env(PDK)] && $::env(PDK) ne "" && $::env(PDK) ne $name} {
        error "PDK is '$::env(PDK)': Adtrax draws for $name only (set PDK=$name or leave it unset)"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set: it must point at the folder that holds $name"
    }
    set dir [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $dir]} { error "PDK_ROOT ($::env(PDK_ROOT)) holds no $name" }
    return $dir
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit::check} e]} { puts stderr "kit: $e"; exit 1 }
    puts $e
}
