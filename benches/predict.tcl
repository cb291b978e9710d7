#!/usr/bin/env tclsh
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc passive {value} {
    return [expr {$value in {typ typical nom ""} ? "nom" : $value}]
}

if {[catch {
    set corner [dict create name [azuta::spice::setting CORNER] process [azuta::spice::setting PROCESS] vdd [azuta::spice::setting VDD] \
        temp [azuta::spice::setting TEMP] res [passive [azuta::spice::setting RES]] cap [passive [azuta::spice::setting CAP]]]
    set azuta::predict::tables [file join $root build gmid]
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set predicted [azuta::predict::figures $sizing $corner]
    set simulated [azuta::study::simulate [azuta::spice::setting DIR] [list ".include [azuta::spice::setting HEADER]"] [azuta::spice::setting NETLIST] \
        [dict get $sizing load comparator] "ac bench at [azuta::spice::setting CORNER]"]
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
