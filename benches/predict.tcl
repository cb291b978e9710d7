#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc setting {name} {
    if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set"
    }
    return $::env(SIGNOFF_$name)
}

proc passive {value} {
    return [expr {$value in {typ typical nom ""} ? "nom" : $value}]
}

if {[catch {
    set corner [dict create name [setting CORNER] process [setting PROCESS] vdd [setting VDD] \
        temp [setting TEMP] res [passive [setting RES]] cap [passive [setting CAP]]]
    set azuta::predict::tables [file join $root build gmid]
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set predicted [azuta::predict::figures [azuta::study::as_benched $sizing] $corner]
    set simulated [azuta::study::simulate [setting DIR] [list ".include [setting HEADER]"] [setting NETLIST] \
        "ac bench at [setting CORNER]"]
    foreach figure $azuta::study::figures {
        set ratio [expr {[dict get $predicted $figure] / [dict get $simulated $figure]}]
        puts "[lindex [split $figure _] 0]_ratio = [format %.4f $ratio]"
    }
    foreach figure $azuta::study::figures {
        puts "predicted_$figure = [format %.6g [dict get $predicted $figure]]"
    }
} message]} {
    puts stderr "predict bench: $message"
    exit 1
}
