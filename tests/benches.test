package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set cells {inv_pair res_seg switch_p switch_n}

proc slurp {path what} {
    if {![file exists $path]} {
        error "no $path: $what"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $log -> value] || ![string is double -strict $value]} {
        error "no $name in '$log'"
    }
    return $value
}

proc near {got want tolerance} {
    expr {abs($got / $want - 1) <= $tolerance ? "ok" : "$got against $want"}
}

# stand-in ac run, once
proc standin {} {
    if {![info exists ::standin]} {
        set dir [makeDirectory ac_standin]
        set deck [azuta::study::deck {".param vdd=3.3"} [file join $::root tests cases bench_tia_standin.spice] 15e-15]
        azuta::write_text [file join $dir ac.sp] $deck
        set ::standin [azuta::spice::run_ngspice $dir ac.sp]
    }
    return $::standin
}

# predict bench with these settings
proc predict {settings} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    dict for {name value} $settings {
        set ::env(SIGNOFF_$name) $value
    }
    set errors [makeFile {} predict_[incr ::predicts].err]
    set status [catch {
        exec sh -c {cd "$1" && exec tclsh benches/predict.tcl} predict $::root 2> $errors
    } output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved

    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code [string trim $output] [string trim [slurp $errors "predict stderr"]]]
}

proc header {name} {
    makeFile "[azuta::spice::library tt nom nom]\n.temp 27\n.param vdd=3.3" $name
}

proc netlist {name args} {
    set parts [lmap cell $::cells {slurp [file join $::root cells $cell $cell.spice] "cell schematic"}]
    foreach path $args {
        lappend parts [slurp $path "make netlist builds it"]
    }
    makeFile [join $parts \n] $name
}

proc settings {dir header netlist} {
    dict create CORNER tt PROCESS tt VDD 3.3 TEMP 27 RES nom CAP nom DIR $dir HEADER $header NETLIST $netlist
}

# predict bench at tt, once
proc bench_tt {} {
    if {[info exists ::bench_tt]} {
        return $::bench_tt
    }
    set tia [file join $::root build netlist tia.spice]
    set ::bench_tt_files [list [makeDirectory predict_tt] [header tt_header.spice] [netlist tt_netlist.spice $tia]]
    set run [predict [settings {*}$::bench_tt_files]]
    lassign $run code output errors
    if {$code} {
        error "predict bench at tt exited with $code: $errors"
    }
    set ::bench_tt $output
}

test bench-ac-zt {the stand-in's transimpedance is its 1 kohm} -body {
    near [figure [standin] zt_ohm] 1000 0.02
} -result ok

test bench-ac-bw {the stand-in's bandwidth is that of 1 kohm on 0.3 pF} -body {
    near [figure [standin] bw_mhz] [expr {1 / (2 * acos(-1) * 1e3 * 0.3e-12) / 1e6}] 0.02
} -result ok

test bench-ac-gd {the group delay of one pole falls by tau/2 up to the -3 dB edge} -body {
    near [figure [standin] gd_var_ps] [expr {1e3 * 0.3e-12 / 2 * 1e12}] 0.02
} -result ok

# the lines of a deck that make VREF
proc network {deck} {
    lsearch -all -inline -regexp [split [slurp [file join $::root benches $deck] "the $deck bench"] \n] {^(bref|rref|cref|vref)\s}
}

test bench-ac-network {the ac bench makes VREF as the wake bench does} -body {
    set wake [network wake.sp]
    list [llength $wake] [expr {[network ac.sp] eq $wake}]
} -result {3 1}

# every deck on rx_top, the decks of the tia and the comparator alone aside
test bench-receiver-network {every receiver bench makes VREF as the wake bench does} -body {
    set wake [network wake.sp]
    set decks [lsort [lmap path [glob -directory [file join $::root benches] *.sp] {
        if {![regexp -line {^x\S+ .* rx_top\s*$} [slurp $path "the deck $path"]]} continue
        file tail $path
    }]]
    list [llength $wake] $decks [lmap deck $decks {expr {[network $deck] eq $wake}}]
} -result {3 {ac.sp kickback.sp pd.sp pulse.sp supply.sp supply_sine.sp thresh.sp wake.sp} {1 1 1 1 1 1 1 1}}

# the lines of a deck that make the photodiode clamp
proc clamp {deck} {
    lsearch -all -inline -regexp [split [slurp [file join $::root benches $deck] "the $deck bench"] \n] {^(vclamp|xclamp)\s}
}

test bench-receiver-clamp {every lit transient clamps IN as the pulse bench does, and the dark benches carry no clamp} -body {
    set pulse [clamp pulse.sp]
    list [llength $pulse] [lmap deck {kickback.sp pd.sp wake.sp} {expr {[clamp $deck] eq $pulse}}] \
        [lmap deck {ac.sp supply.sp supply_sine.sp thresh.sp} {llength [clamp $deck]}]
} -result {2 {1 1 1} {0 0 0 0}}

test bench-predict-unset {a missing SIGNOFF_TEMP stops the bench} -body {
    set values [settings [makeDirectory predict_unset] [header unset_header.spice] [netlist unset_netlist.spice]]
    dict unset values TEMP
    predict $values
} -result {1 {} {predict bench: SIGNOFF_TEMP is not set}}

test bench-predict-empty {an empty SIGNOFF_DIR stops the bench} -body {
    set values [settings {} [header empty_header.spice] [netlist empty_netlist.spice]]
    predict $values
} -result {1 {} {predict bench: SIGNOFF_DIR is not set}}

test bench-predict-no-tia {a netlist without the tia fails in ngspice} -body {
    set dir [makeDirectory predict_no_tia]
    predict [settings $dir [header no_tia_header.spice] [netlist no_tia_netlist.spice]]
} -match glob -result {1 {} {predict bench: ac bench at tt: ngspice on */ac.sp: *unknown subckt*tia*}}

test bench-predict-ratios {the prediction is within 25% of the netlist at tt} -body {
    set output [bench_tt]
    lmap name {zt_ratio bw_ratio idd_ratio} {
        set ratio [figure $output $name]
        expr {$ratio >= 0.75 && $ratio <= 1.25 ? "ok" : "$name $ratio"}
    }
} -result {ok ok ok}

test bench-predict-deck {the predict bench runs the ac bench on signoff's header and netlist, the comparator the sizing's load} -body {
    bench_tt
    lassign $::bench_tt_files dir header netlist
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set bench [split [string trimright [slurp [file join $root benches ac.sp] "the ac bench"]] \n]
    set deck [split [string trimright [slurp [file join $dir ac.sp] "the predict deck"]] \n]
    list [expr {[lindex $deck 0] eq [lindex $bench 0]}] [expr {[lrange $deck 1 2] eq [list ".include $header" ".include $netlist"]}] \
        [expr {[lrange $deck 3 7] eq [azuta::study::amplifier_top [dict get $sizing load comparator]]}] \
        [expr {[lrange $deck 8 end] eq [lrange $bench 1 end]}]
} -result {1 1 1 1}

cleanupTests
