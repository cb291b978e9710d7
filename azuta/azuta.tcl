package require Tcl 8.6
package provide azuta 0.1

namespace eval azuta {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc azuta::read_text {path missing} {
    if {![file exists $path]} {
        error $missing
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

source [file join $azuta::root azuta cells.tcl]
source [file join $azuta::root azuta equations.tcl]
source [file join $azuta::root azuta table.tcl]
source [file join $azuta::root azuta gmid.tcl]
source [file join $azuta::root azuta spec.tcl]
source [file join $azuta::root azuta predict.tcl]
source [file join $azuta::root azuta size.tcl]
source [file join $azuta::root azuta spice.tcl]
source [file join $azuta::root azuta study.tcl]
source [file join $azuta::root azuta netlist.tcl]
