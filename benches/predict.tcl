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

# the ac bench on the signoff netlist
proc simulate {dir} {
    set path [file join $::root benches ac.sp]
    set lines [lrange [split [azuta::read_text $path "no ac bench $path"] \n] 1 end]
    set deck [list "predict bench: the ac bench at [setting CORNER]" \
        ".include [setting HEADER]" ".include [setting NETLIST]" {*}$lines]
    set fd [open [file join $dir predict.sp] w]
    puts $fd [join $deck \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir predict.sp]
    set figures {}
    foreach name {zt_ohm bw_mhz idd_ma} {
        if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value] || $value <= 0} {
            error "ngspice gave no $name at [setting CORNER]"
        }
        dict set figures $name $value
    }
    return $figures
}

if {[catch {
    set corner [dict create name [setting CORNER] process [setting PROCESS] vdd [setting VDD] \
        temp [setting TEMP] res [passive [setting RES]] cap [passive [setting CAP]]]
    set azuta::predict::tables [file join $root build gmid]
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set predicted [azuta::predict::figures $sizing $corner]
    set simulated [simulate [setting DIR]]
    foreach {figure name} {zt_ohm zt_ratio bw_mhz bw_ratio idd_ma idd_ratio} {
        puts "$name = [format %.4f [expr {[dict get $predicted $figure] / [dict get $simulated $figure]}]]"
    }
    foreach figure {zt_ohm bw_mhz idd_ma} {
        puts "predicted_$figure = [format %.6g [dict get $predicted $figure]]"
    }
} message]} {
    puts stderr "predict bench: $message"
    exit 1
}
