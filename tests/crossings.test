package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set tables [file join $root build gmid]

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# bin/azuta crossings status and output
proc crossings {args} {
    set errors [makeFile {} crossings_[incr ::calls].err]
    set status [catch {exec tclsh [file join $::root bin azuta] crossings {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output] [string trim [slurp $errors]]]
}

test crossings-list {5 processes, 2 supplies, 2 temperatures and 2 resistor corners give 40 distinct crossings} -body {
    set names [azuta::study::crossings]
    list [llength $names] [llength [lsort -unique $names]] [lsort -unique [lmap name $names {lindex [split $name /] 0}]] \
        [lsort -unique [lmap name $names {lrange [split $name /] 1 end}]]
} -result {40 40 {ff fs sf ss tt} {{2.97 -40 high} {2.97 -40 low} {2.97 125 high} {2.97 125 low} {3.63 -40 high} {3.63 -40 low} {3.63 125 high} {3.63 125 low}}}

test crossings-corners {every crossing is a corner with the capacitor corner of its resistor corner} -body {
    lsort -unique [lmap name [azuta::study::crossings] {
        set corner [azuta::study::corner $name]
        expr {[dict get $corner cap] eq [dict get $corner res]}
    }]
} -result 1

test crossings-least-first {the least is found when it comes first} -body {
    azuta::study::least {a {zt_ohm 4100 bw_mhz 150} b {zt_ohm 4300 bw_mhz 140} c {zt_ohm 5000 bw_mhz 145}} zt_ohm
} -result {a 4100}

test crossings-least-last {the least is found when it comes last} -body {
    azuta::study::least {a {zt_ohm 5000 bw_mhz 150} b {zt_ohm 4300 bw_mhz 145} c {zt_ohm 4100 bw_mhz 140}} zt_ohm
} -result {c 4100}

test crossings-least-other {the least of the other figure is picked on its own} -body {
    azuta::study::least {a {zt_ohm 4100 bw_mhz 150} b {zt_ohm 4300 bw_mhz 140} c {zt_ohm 5000 bw_mhz 145}} bw_mhz
} -result {b 140}

test crossings-least-empty {no figures to pick from fails} -body {
    azuta::study::least {} zt_ohm
} -returnCodes error -result "no figures to pick the least zt_ohm from"

test crossings-garbled-sizing {a garbled sizing file fails and writes no table} -body {
    set out [makeDirectory garbled]
    set sizing [makeFile "l 1.0\nstages \{1 \{fingers 2" garbled.tcl]
    lassign [crossings -sizing $sizing -tables $tables -out $out] code output errors
    list $code $output [string match "azuta: $sizing: garbled line*" $errors] [glob -nocomplain -directory $out *]
} -result {1 {} 1 {}}

test crossings-missing-sizing {a missing sizing file fails} -body {
    set out [makeDirectory missing]
    crossings -sizing [file join $out sizing.tcl] -tables $tables -out $out
} -result [list 1 {} "azuta: no sizing [file join [makeDirectory missing] sizing.tcl]: make size writes it"]

test crossings-command {the command writes a row per crossing and prints the least transimpedance and bandwidth} -body {
    set out [makeDirectory command]
    lassign [crossings -sizing [file join $root tests cases study_small.tcl] -tables $tables -out $out] code output errors
    set rows [regexp -all -line {^\| [a-z]+/[0-9.]+/-?[0-9]+/(low|high) \|} [slurp [file join $out crossings.md]]]
    set names [azuta::study::crossings]
    list $code $rows [lmap line [split $output \n] {
        expr {[regexp {^least (zt_ohm|bw_mhz) [0-9.]+ at (\S+)$} $line -> figure name] && $name in $names ? $figure : $line}
    }] [glob -nocomplain -tails -directory $out *]
} -result {0 40 {zt_ohm bw_mhz} crossings.md}

cleanupTests
