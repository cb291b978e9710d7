package require tcltest
namespace import tcltest::*
tcltest::configure -verbose [concat [tcltest::configure -verbose] skip]

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set spec [file join $root build spec.json]
set tables [file join $root build gmid]
set small_file [file join $root tests cases study_small.tcl]
set small [azuta::size::from_file $small_file]
set tt {name tt process tt vdd 3.3 temp 27 res nom cap nom}
set azuta::predict::tables $tables
set azuta::quiet 1

proc slurp {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc section {process} {
    set lines [split [slurp [file join $::kit sky130.lib.spice]] \n]
    set first [lsearch -exact $lines ".lib $process"]
    set last [lsearch -exact $lines ".endl $process"]
    return [join [lrange $lines $first+1 $last-1] \n]
}

proc instances {text pattern} {
    llength [lsearch -all -regexp [split $text \n] $pattern]
}

proc near {got want tolerance} {
    expr {abs($got / $want - 1) <= $tolerance ? "ok" : "$got against $want"}
}

# bin/azuta status and output
proc azuta {args} {
    set errors [makeFile {} azuta_[incr ::calls].err]
    set status [catch {exec tclsh [file join $::root bin azuta] {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output] [string trim [slurp $errors]]]
}

# small sizing at tt, once
proc small_tt {} {
    if {![info exists ::small_tt]} {
        set dir [makeDirectory run_tt]
        set figures [azuta::study::run $::small $::tt $dir]
        set ::small_tt [list $dir $figures]
    }
    return $::small_tt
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

test study-library-scaled {a scale replaces the kit's resistor corner parameters by a copy with both res_high_po parameters scaled} -body {
    set text [azuta::spice::library ss low low 0.9]
    list [regexp -line {^\.include \S*parameters_res_low\.spice$} $text] \
        [regexp -line {^\.param sw_sky130_fd_pr__res_high_po_rs = \{0\.9\*\(325\.0\+corner_factor\*-48\.0\)\}} $text] \
        [regexp -line {^\.param sw_poly_head_res = \{0\.9\*\(1\.0\+corner_factor\*-0\.125\)\}} $text] \
        [regexp -line {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{2000\.0} $text]
} -result {0 1 1 1}

test study-library-scale-garbled {a resistor scale that is not a positive number fails} -body {
    lmap scale {0 -0.9 abc {} 1e9} {catch {azuta::spice::library tt nom nom $scale} message; set message}
} -result {{resistor scale '0' is not a positive number} {resistor scale '-0.9' is not a positive number} {resistor scale 'abc' is not a positive number} {resistor scale '' is not a positive number} {resistor scale '1e9' is not a positive number}}

test study-scaled-missing {resistor parameters without the head factor, or with the sheet resistance twice, fail} -body {
    set rs {.param sw_sky130_fd_pr__res_high_po_rs = {325.0+corner_factor*-48.0}}
    set head {.param sw_poly_head_res = {1.0+corner_factor*-0.125}}
    list [catch {azuta::spice::scaled_resistors $rs 0.9 low} one] $one \
        [catch {azuta::spice::scaled_resistors "$rs\n$head\n$rs" 0.9 low} two] $two
} -result {1 {low: no parameter sw_poly_head_res to scale} 1 {low: sw_sky130_fd_pr__res_high_po_rs appears twice}}

# a later .param leaves the kit's value in place, which is why the copy is made
test study-scaled-segment {ngspice gives one res_seg 0.9 of its resistance with the scaled parameters, and a later .param changes nothing} -body {
    set result {}
    foreach {name scale extra} {drawn 1.0 {} scaled 0.9 {} late 1.0 {.param sw_sky130_fd_pr__res_high_po_rs = 200}} {
        set dir [makeDirectory segment_$name]
        set lines [list "one res_high_po segment" [azuta::spice::library ss low low $scale] $extra ".temp 125"]
        lappend lines [slurp [file join $root cells res_seg res_seg.spice]] "x1 a 0 0 res_seg" "v1 a 0 1"
        lappend lines .control "set num_threads=1" op {let ohm = 1 / abs(v1#branch)} {echo "ohm = $&ohm"} .endc .end
        azuta::write_text [file join $dir segment.sp] [join $lines \n]\n
        if {![regexp -line {^ohm = (\S+)} [azuta::spice::run_ngspice $dir segment.sp] -> ohm]} {
            error "no resistance printed in $dir"
        }
        dict set result $name $ohm
    }
    list [near [expr {[dict get $result scaled] / [dict get $result drawn]}] 0.9 1e-4] \
        [near [dict get $result late] [dict get $result drawn] 1e-6]
} -result {ok ok}

test study-corner-crossing {a crossing takes the resistor corner for the capacitor} -body {
    azuta::study::corner ss/2.97/-40/low
} -result {name ss_2.97_-40_low process ss vdd 2.97 temp -40 res low cap low}

test study-corner-locked {a locked corner comes from the specification} -body {
    azuta::spec::load $spec
    azuta::study::corner ss_hot_low
} -result {name ss_hot_low process ss vdd 2.97 temp 125 res high cap high}

test study-corner-nokit {an unknown locked corner fails} -body {
    azuta::spec::load $spec
    azuta::study::corner nokit
} -returnCodes error -match glob -result "unknown corner 'nokit': corners are tt, *"

test study-corner-short {a crossing without its resistor corner fails} -body {
    azuta::study::corner ss/2.97/-40
} -returnCodes error -result "corner 'ss/2.97/-40' is neither a locked corner nor PROCESS/VDD/TEMP/RES"

test study-corner-process {a crossing of an unknown process fails} -body {
    azuta::study::corner nokit/2.97/-40/low
} -returnCodes error -result "corner 'nokit/2.97/-40/low' is neither a locked corner nor PROCESS/VDD/TEMP/RES"

test study-corner-supply {a crossing with a garbled supply fails} -body {
    azuta::study::corner ss/2.97V/-40/low
} -returnCodes error -result "corner 'ss/2.97V/-40/low' is neither a locked corner nor PROCESS/VDD/TEMP/RES"

test study-header {the header holds the corner's library, temperature, supply and every leaf cell} -body {
    set text [join [azuta::study::header {name ss_hot_low process ss vdd 2.97 temp 125 res high cap high}] \n]
    list [string match *parameters_res_high* $text] [regexp -line {^\.temp 125$} $text] \
        [regexp -line {^\.param vdd=2.97$} $text] \
        [lsort [regexp -all -inline -line {(?i)^\.subckt\s+\S+} $text]]
} -result {1 1 1 {{.subckt comp_half} {.subckt inv_pair} {.subckt res_seg} {.subckt ring_n_test} {.subckt ring_p_inv} {.subckt ring_p_inv_flip} {.subckt ring_strip_n} {.subckt ring_strip_n_row3} {.subckt ring_strip_p} {.subckt ring_strip_p_row3} {.subckt switch_n} {.subckt switch_p}}}

test study-deck-bench {the deck is the ac bench with the header, the netlist and the amplifier's rx_top after its title} -body {
    set bench [split [string trimright [slurp [file join $root benches ac.sp]]] \n]
    set deck [split [azuta::study::deck {{* header one} {* header two}} /run/tia.spice 1.84e-14] \n]
    list [expr {[lindex $deck 0] eq [lindex $bench 0]}] [lrange $deck 1 3] [lrange $deck 5 8] \
        [expr {[lrange $deck 9 end] eq [lrange $bench 1 end]}]
} -result {1 {{* header one} {* header two} {.include /run/tia.spice}} {{.subckt rx_top IN EN CLK VREF VQ VOUT DOUT VDD VSS} {xtia IN VOUT VQ EN VDD VSS tia} {ccomparator VOUT VSS 1.84e-14} {.ends rx_top}} 1}

test study-deck-load {a comparator load that is missing, garbled or not positive fails} -body {
    lmap load {{} 15f 0 -1.5e-14} {
        catch {azuta::study::deck {} /run/tia.spice $load} message
        set message
    }
} -result {{the comparator load '' is not a positive capacitance in F} {the comparator load '15f' is not a positive capacitance in F} {the comparator load '0' is not a positive capacitance in F} {the comparator load '-1.5e-14' is not a positive capacitance in F}}

test study-deck-sizing-load {the study's rx_top carries the sizing's comparator load} -body {
    set sizing $small
    dict set sizing load comparator 2.5e-14
    set dir [makeDirectory run_load]
    catch {azuta::study::run $sizing $tt $dir {{* no models}}}
    llength [lsearch -all -exact [split [slurp [file join $dir ac.sp]] \n] "ccomparator VOUT VSS 2.5e-14"]
} -result 1

test study-deck-no-bench {a missing ac bench fails} -body {
    set saved $azuta::study::bench
    set azuta::study::bench [file join [makeDirectory no_bench] ac.sp]
    catch {azuta::study::deck {} tia.spice 1.5e-14} message
    set azuta::study::bench $saved
    set message
} -match glob -result "no ac bench */no_bench/ac.sp"

test study-run-tt {the small sizing at tt within 2% of the figures of "tclsh bin/azuta netlist -sizing tests/cases/study_small.tcl -out build/netlist", then "signoff sim signoff/receiver.toml ac --corner tt", at commit 8ebf393} -body {
    lassign [small_tt] dir figures
    lmap {figure want} {zt_ohm 511.87 bw_mhz 176.58 idd_ma 0.34145} {
        near [dict get $figures $figure] $want 0.02
    }
} -result {ok ok ok}

test study-run-netlist {the run folder holds the sizing's netlist and the deck that includes it} -body {
    lassign [small_tt] dir figures
    set netlist [slurp [file join $dir tia.spice]]
    set deck [slurp [file join $dir ac.sp]]
    list [instances $netlist {^xs[123]_\d+ .* inv_pair }] [instances $netlist {^xr[123]_\d+ .* res_seg$}] \
        [instances $deck "^\\.include [file join $dir tia.spice]\$"]
} -result {7 25 1}

test study-run-model {a cell with a wrong model name fails with the ngspice error} -body {
    set dir [makeDirectory run_model]
    set header [string map {sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_nokit} [azuta::study::header $tt]]
    set netlist [azuta::write_text [file join $dir tia.spice] [azuta::netlist::tia $small]]
    azuta::study::simulate $dir $header $netlist [dict get $small load comparator] "study at tt"
} -returnCodes error -match glob -result "study at tt: ngspice on */ac.sp: Error: unknown subckt: *sky130_fd_pr__nfet_nokit*"

test study-figures-garbled {a garbled figure fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 5.1x2e+02\nbw_mhz = 175.8" "study at tt"
} -returnCodes error -result "study at tt: zt_ohm = '5.1x2e+02' is not a positive number"

test study-figures-empty {an empty figure, as ngspice prints a failed measure, fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 511.9\nbw_mhz = " "study at tt"
} -returnCodes error -result "study at tt: bw_mhz = '' is not a positive number"

test study-figures-missing {a missing figure fails} -body {
    azuta::study::figures "idd_ma = 0.34\nzt_ohm = 511.9" "study at tt"
} -returnCodes error -result "study at tt: ngspice printed no bw_mhz"

test study-failed-run {a failed ngspice run removes the last study.md and writes none} -body {
    set out [makeDirectory failed_run]
    set broken [makeFile [string map {" rx_top\n" " nokit_rx_top\n"} [slurp [file join $root benches ac.sp]]] broken_ac.sp]
    makeFile "| corner | figure | predicted | ngspice | ratio |" study.md $out
    set saved $azuta::study::bench
    set azuta::study::bench $broken
    set status [catch {azuta::study::compare $small [list $tt] $out} message]
    set azuta::study::bench $saved
    list $status [string match "*unknown subckt*nokit_rx_top*" $message] [glob -nocomplain -tails -directory $out *.md *.tmp]
} -result {1 1 {}}

test study-command {bin/azuta study into a relative folder prints a line per corner and writes study.md} -body {
    set out [makeDirectory command]
    lassign [azuta study -spec $spec -tables $tables -sizing $small_file -out command tt] code output errors
    list $code [regexp {^study tt: predicted over ngspice zt [0-9.]+, bw [0-9.]+, idd [0-9.]+$} [lindex [split $output \n] 0]] \
        [lsort [glob -nocomplain -tails -directory $out *]] [regexp -line {^\| tt \| zt_ohm \|} [slurp [file join $out study.md]]]
} -result {0 1 {study.md tt} 1}

test study-command-nokit {an unknown corner after tt fails before any ngspice run} -body {
    set out [makeDirectory command_nokit]
    lassign [azuta study -spec $spec -tables $tables -sizing $small_file -out $out tt nokit] code output errors
    list $code $output [string match "azuta: unknown corner 'nokit': corners are tt, *" $errors] [glob -nocomplain -directory $out *]
} -result {1 {} 1 {}}

test study-command-crossing {a garbled crossing after tt fails before any ngspice run} -body {
    set out [makeDirectory command_crossing]
    lassign [azuta study -spec $spec -tables $tables -sizing $small_file -out $out tt ss/2.97/-40] code output errors
    list $code $errors [glob -nocomplain -directory $out *]
} -result {1 {azuta: corner 'ss/2.97/-40' is neither a locked corner nor PROCESS/VDD/TEMP/RES} {}}

test study-command-out {-out without a value is refused} -body {
    azuta study -spec $spec -out
} -result {1 {} {azuta: study: -out needs a value}}

test study-command-resistors {a resistor scale that is no number fails before any ngspice run} -body {
    set out [makeDirectory command_resistors]
    lassign [azuta study -spec $spec -tables $tables -sizing $small_file -resistors 0.9x -out $out tt] code output errors
    list $code $errors [glob -nocomplain -directory $out *]
} -result {1 {azuta: resistor scale '0.9x' is not a positive number} {}}

test study-command-scaled {bin/azuta study with the resistors low by the sizing rule says so in study.md} -body {
    set out [makeDirectory command_scaled]
    lassign [azuta study -spec $spec -tables $tables -sizing $small_file -resistors low -out $out tt] code output errors
    set text [slurp [file join $out study.md]]
    list $code [string match "Every feedback resistor at 0.9 of its value*" $text] [regexp -line {^\| tt \| zt_ohm \|} $text]
} -result {0 1 1}

test study-command-fingers {a sizing with fingers four fails naming the file and the key} -body {
    set out [makeDirectory command_fingers]
    set file [file join $root tests cases study_fingers_four.tcl]
    lassign [azuta study -spec $spec -tables $tables -sizing $file -out $out tt] code output errors
    list $code [string match "*study_fingers_four.tcl*fingers*" $errors] [glob -nocomplain -directory $out *]
} -result {1 1 {}}

cleanupTests
