package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

set example {
    l 1.0  wn 1.5  wp 5.8
    stages {1 {fingers 5 segments 4 headers 2 footers 2} 2 {fingers 4 segments 68 headers 2 footers 2} 3 {fingers 7 segments 2 headers 3 footers 3}}
    switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
    clamp {w 1.5 l 0.5}
    replica {fingers 1 l 1.0 headers 1 footers 1}
    segment {w 0.69 l 2.0}
    load {source 3e-13 output 5e-14 comparator 1.5e-14}
}

# one switch finger per stage finger keeps the rail drops small
set small {
    l 1.0  wn 1.5  wp 5.8
    stages {1 {fingers 2 segments 3 headers 2 footers 2} 2 {fingers 2 segments 20 headers 2 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
    switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
    clamp {w 1.5 l 0.5}
    replica {fingers 1 l 1.0 headers 1 footers 1}
    segment {w 0.69 l 2.0}
    load {source 3e-13 output 5e-14 comparator 1.5e-14}
}

set tt {name tt process tt vdd 3.3 temp 27 res nom cap nom}

proc section {process} {
    set fd [open [file join $::kit sky130.lib.spice]]
    set lines [split [read $fd] \n]
    close $fd
    set first [lsearch -exact $lines ".lib $process"]
    set last [lsearch -exact $lines ".endl $process"]
    return [join [lrange $lines $first+1 $last-1] \n]
}

proc instances {deck pattern} {
    llength [lsearch -all -regexp [split $deck \n] $pattern]
}

proc table {process} {
    set path [file join $::root build gmid $process.csv]
    if {![file exists $path]} {
        error "no $path: make tables builds it"
    }
    azuta::gmid::load $path $process
}

test study-library-corner {ss at the high resistor and capacitor corner} -body {
    set text [azuta::spice::library ss high high]
    list [string match *parameters_res_high* $text] [string match *parameters_res_nom* $text] \
        [string match *parameters_cap_high* $text] [string match *res_high__cap_high.spice* $text]
} -result {1 0 1 1}

test study-library-nominal {tt at nom is the kit's section with absolute includes} -body {
    set text [azuta::spice::library tt nom nom]
    set relative [string map [list "$kit/" ""] $text]
    list [expr {$relative eq [section tt]}] [regexp -line {^\.include [^/]} $text]
} -result {1 0}

test study-library-nokit {an unknown process fails} -body {
    azuta::spice::library nokit nom nom
} -returnCodes error -match glob -result "unknown process corner 'nokit'*"

test study-library-medium {an unknown resistor corner fails} -body {
    azuta::spice::library tt medium nom
} -returnCodes error -result "unknown resistor corner 'medium': corners are nom, low, high"

test study-library-cap {an unknown capacitor corner fails} -body {
    azuta::spice::library tt nom typical
} -returnCodes error -result "unknown capacitor corner 'typical': corners are nom, low, high"

test study-library-no-root {a missing PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    catch {azuta::spice::library tt nom nom} message
    set ::env(PDK_ROOT) $saved
    set message
} -result "PDK_ROOT is not set"

test study-deck-instances {the example deck holds one instance per finger and segment} -body {
    set deck [azuta::study::deck $example $tt]
    set devices [lsearch -all -inline -regexp [split $deck \n] {^[^*.+\s]}]
    list [instances $deck {^x[np][123]_\d+ }] [instances $deck {^xr[123]_\d+ .*sky130_fd_pr__res_high_po_0p69}] \
        [llength [lsearch -all -regexp $devices {(?i)\mm\s*=}]] [instances $deck {^xc[123] }] [instances $deck {^x[np]r_\d+ vq vq }]
} -result {32 74 0 3 2}

test study-deck-corner {the title names the corner and the deck sets its temperature} -body {
    set corner {name ss_hot_low process ss vdd 2.97 temp 125 res high cap high}
    set deck [azuta::study::deck $example $corner]
    list [string match *ss_hot_low* [lindex [split $deck \n] 0]] [regexp -line {^\.temp 125$} $deck] \
        [regexp -line {^vdd vdd 0 2.97$} $deck] [string match *parameters_res_high* $deck]
} -result {1 1 1 1}

test study-deck-missing {a sizing without stage 2 fails} -body {
    set broken $example
    dict unset broken stages 2
    azuta::study::deck $broken $tt
} -returnCodes error -result "sizing has no stages 2 fingers"

test study-run-tt {a small sizing at tt against the table current} -body {
    table tt
    set figures [azuta::study::run $small $tt [makeDirectory run_tt]]
    set nfets [dict get $small replica fingers]
    foreach stage {1 2 3} {
        incr nfets [dict get $small stages $stage fingers]
    }
    set id [azuta::gmid::look_up tt nfet id 1 1.65 1.65 27]
    set estimate [expr {$id * [dict get $small wn] * $nfets * 1e3}]
    dict with figures {
        list [expr {$zt_ohm > 0 && $zt_ohm < 1e9}] [expr {$bw_mhz > 1}] \
            [expr {abs($idd_ma / $estimate - 1) < 0.25}]
    }
} -result {1 1 1}

test study-run-model {a deck with a wrong model name fails with the ngspice error} -body {
    set dir [makeDirectory run_model]
    set deck [string map {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_nokit} [azuta::study::deck $small $tt]]
    set fd [open [file join $dir study.sp] w]
    puts $fd $deck
    close $fd
    azuta::spice::run_ngspice $dir study.sp
} -returnCodes error -match glob -result "ngspice on */study.sp: Error: unknown subckt: *sky130_fd_pr__nfet_nokit*"

test study-figures-garbled {a garbled figure fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 5.1x2e+02\nbw_mhz = 175.8" "study at tt"
} -returnCodes error -result "study at tt: zt_ohm = '5.1x2e+02' is not a positive number"

test study-figures-empty {an empty figure, as ngspice prints a failed measure, fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 511.9\nbw_mhz = " "study at tt"
} -returnCodes error -result "study at tt: bw_mhz = '' is not a positive number"

test study-figures-missing {a missing figure fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 511.9" "study at tt"
} -returnCodes error -result "study at tt: ngspice printed no bw_mhz"

cleanupTests
