package require Tcl 8.6
package provide azuta 0.1

namespace eval azuta {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # progress lines go to stdout unless a caller sets this
    variable quiet 0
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

# written beside the target and renamed, so that a failed step leaves no file
proc azuta::write_text {path text} {
    set temporary $path.[pid].tmp
    try {
        set fd [open $temporary w]
        puts -nonewline $fd $text
        close $fd
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $fd}
        file delete -force $temporary
        return -options $options $message
    }
    return $path
}

proc azuta::progress {message} {
    variable quiet
    if {!$quiet} {
        puts $message
        flush stdout
    }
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
source [file join $azuta::root azuta comparator.tcl]
source [file join $azuta::root azuta leakage.tcl]
source [file join $azuta::root azuta active.tcl]
source [file join $azuta::root azuta threshold.tcl]
source [file join $azuta::root azuta segment.tcl]
source [file join $azuta::root azuta noise.tcl]
