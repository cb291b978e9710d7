package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta
set azuta::quiet 1

set azuta::predict::tables [file join $root build gmid]
azuta::spec::load [file join $root build spec.json]
set small [azuta::size::from_file [file join $root tests cases netlist_small.tcl]]

proc relative {a b} {
    expr {abs($a - $b) / abs($b)}
}

proc sized {} {
    set sizing $::small
    dict set sizing comparator [azuta::comparator::size $sizing]
    return $sizing
}

proc instance_parameters {line} {
    set found {}
    foreach word [lrange $line 11 end] {
        lassign [split $word =] key value
        dict set found $key $value
    }
    return $found
}

test comparator-pair-width {8.2 mV um and 4 mV give 2 (8.2/4)^2 = 8.405 um2, at 1 um length} -body {
    azuta::comparator::pair_width nfet 4e-3 1.0
} -result 8.405

test comparator-pair-width-pfet {12 mV um and 6 mV at 0.5 um give 16 um} -body {
    azuta::comparator::pair_width pfet 6e-3 0.5
} -result 16.000

test comparator-snap-up {a width off the grid is rounded up, never down} -body {
    list [azuta::comparator::snap 1.2001] [azuta::comparator::snap 1.2] [azuta::comparator::snap 0.1]
} -result {1.205 1.200 0.420}

test comparator-pair-sigma {sqrt 2 times 8.2 mV um over 2 um gives 5.80 mV} -body {
    format %.2f [expr {1e3 * [azuta::comparator::pair_sigma nfet 4 1]}]
} -result 5.80

test comparator-size-targets {the sized pair and latch meet their sigma targets with the margin} -body {
    set sizing [sized]
    set expected [dict get $sizing comparator expected]
    list [expr {[dict get $expected pair_mv] <= 4.0 + 1e-9}] \
        [expr {hypot([dict get $expected latch_n_mv], [dict get $expected latch_p_mv]) <= 1.6 + 1e-9}] \
        [expr {[dict get $expected sigma_mv] < 5.0}]
} -result {1 1 1}

test comparator-common-mode {the threshold common mode is vq less 150 mV, vq from an op of the replica} -body {
    # ngspice op of the small sizing's tia netlist at tt, 27 C, 3.3 V
    set vq 1.6121
    set vcm [azuta::comparator::common_mode $::small [azuta::spec::corner tt]]
    expr {abs($vcm - ($vq - 0.15)) < 0.01 ? "within 10 mV" : "vcm $vcm"}
} -result {within 10 mV}

test comparator-headroom {the headroom at ss_cold_low is the common mode less vth less the tail drop} -body {
    set expected [dict get [sized] comparator expected]
    set vth [azuta::gmid::look_up ss nfet vth 1.0 [dict get $expected vcm_low_v] [dict get $expected vcm_low_v] -40]
    set hand [expr {[dict get $expected vcm_low_v] - $vth - [dict get $expected tail_drop_v]}]
    expr {abs($hand - [dict get $expected headroom_v]) < 1e-3 && $hand > 0.2 ? "ok" : "hand $hand, tool $expected"}
} -result ok

test comparator-no-headroom {a pair that is off at the low corner fails} -body {
    set saved $azuta::comparator::threshold
    set azuta::comparator::threshold 0.9
    try {
        azuta::comparator::size $::small
    } finally {
        set azuta::comparator::threshold $saved
    }
} -returnCodes error -match glob -result {comparator: *}

test comparator-netlist-halves {two comp_half instances, mirrored by their ports} -body {
    set lines [split [azuta::comparator::netlist [sized]] \n]
    set halves [lsearch -all -inline -glob $lines x*]
    lmap line $halves {lrange $line 0 9}
} -result {{xa INP XA XB TAIL CLKI QA DOUT VDD VSS} {xb INN XB XA TAIL CLKI DOUT QA VDD VSS}}

test comparator-netlist-ports {the port line and the closing line} -body {
    set lines [split [azuta::comparator::netlist [sized]] \n]
    list [lindex $lines 1] [lindex $lines end]
} -result {{.subckt comparator INP INN CLKI DOUT VDD VSS} {.ends comparator}}

test comparator-netlist-sizes {each half carries every size as its own parameters, none with m=} -body {
    set sizing [sized]
    set lines [lsearch -all -inline -glob [split [azuta::comparator::netlist $sizing] \n] x*]
    set first [instance_parameters [lindex $lines 0]]
    set second [instance_parameters [lindex $lines 1]]
    list [lsort [dict keys $first]] [expr {$first eq $second}] \
        [dict get $first w_input] [dict get $sizing comparator devices input w] \
        [llength [lsearch -all -regexp $lines {\mm=}]]
} -result {{l_gate l_input l_latch l_reset l_tail w_gate_n w_gate_p w_input w_latch_n w_latch_p w_reset w_tail} 1 8.405 8.405 0}

test comparator-netlist-lengths {latch nfet and pfet of different lengths are refused} -body {
    set sizing [sized]
    dict set sizing comparator devices latch_p l 2.0
    azuta::comparator::netlist $sizing
} -returnCodes error -result {comparator: the latch nfet and pfet must share one length}

test comparator-schematic-defaults {comp_half's schematic holds every parameter the netlist gives} -body {
    set defaults [azuta::cells::sizes comp_half]
    lsort [dict keys $defaults]
} -result {l_gate l_input l_latch l_reset l_tail w_gate_n w_gate_p w_input w_latch_n w_latch_p w_reset w_tail}

test comparator-input-capacitance {cin in reset and decided against the gate capacitance of the input device from the tables} -body {
    set sizing [sized]
    set measured [azuta::comparator::input_capacitance $sizing [makeDirectory cin]]
    set input [dict get $sizing comparator devices input]
    set vcm [azuta::comparator::common_mode $sizing [azuta::spec::corner tt]]
    # decided: tail and drain at 0, the whole gate on the channel
    set cgg [expr {[dict get $input w] * [azuta::gmid::look_up tt nfet cgg [dict get $input l] $vcm 0.0 27]}]
    set ratio [expr {[dict get $measured decided] / $cgg}]
    list [expr {[dict get $measured reset] < [dict get $measured decided]}] \
        [expr {$ratio > 0.8 && $ratio < 1.25 ? "within 25%" : "ratio $ratio"}]
} -result {1 {within 25%}}

test comparator-input-capacitance-failed {a deck whose ngspice run fails gives an error, not a value} -body {
    set sizing [sized]
    dict set sizing comparator devices input l 0.01
    azuta::comparator::input_capacitance $sizing [makeDirectory cin_failed]
} -returnCodes error -match glob -result {*}

cleanupTests
