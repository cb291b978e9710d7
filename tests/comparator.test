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

# sized once, two ngspice runs
proc sized {} {
    if {![info exists ::sized]} {
        set ::sized $::small
        dict set ::sized comparator [azuta::comparator::size $::small [makeDirectory sized]]
    }
    return $::sized
}

proc instance_parameters {line} {
    set found {}
    foreach word [lrange $line 15 end] {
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
        [expr {[dict get $expected pre_mv] <= 4.0 + 1e-9}] \
        [expr {[dict get $expected sigma_mv] < 5.0}]
} -result {1 1 1 1}

test comparator-common-mode {the threshold common mode is vq less 150 mV, vq from an op of the replica} -body {
    # ngspice op of the small sizing's tia netlist at tt, 27 C, 3.3 V
    set vq 1.6121
    set vcm [azuta::comparator::common_mode $::small [azuta::spec::corner tt]]
    expr {abs($vcm - ($vq - 0.15)) < 0.01 ? "within 10 mV" : "vcm $vcm"}
} -result {within 10 mV}

test comparator-headroom {the latch headroom at ss_cold_low is its common mode less vth less the tail drop} -body {
    set expected [dict get [sized] comparator expected]
    set vcm [dict get $expected latch_vcm_low_v]
    set vth [azuta::gmid::look_up ss nfet vth 1.0 $vcm $vcm -40]
    set hand [expr {$vcm - $vth - [dict get $expected tail_drop_v]}]
    expr {abs($hand - [dict get $expected headroom_v]) < 1e-3 && $hand > 0.2 ? "ok" : "hand $hand, tool $expected"}
} -result ok

test comparator-preamp-off {a pre-amplifier that is off at the threshold fails} -body {
    set saved $azuta::comparator::threshold
    set azuta::comparator::threshold 0.9
    try {
        azuta::comparator::size $::small [makeDirectory off]
    } finally {
        set azuta::comparator::threshold $saved
    }
} -returnCodes error -match glob -result {comparator: the pre-amplifier gains only * at tt *}

test comparator-preamp-gain-limit {a least gain just above the measured one fails, just below passes} -body {
    set expected [dict get [sized] comparator expected]
    set gain [expr {min([dict get $expected preamp_gain], [dict get $expected preamp_gain_low])}]
    set saved $azuta::comparator::least_gain
    set result {}
    try {
        foreach least [list [expr {$gain * 1.01}] [expr {$gain * 0.99}]] {
            set azuta::comparator::least_gain $least
            lappend result [catch {azuta::comparator::size $::small [makeDirectory limit]}]
        }
    } finally {
        set azuta::comparator::least_gain $saved
    }
    set result
} -result {1 0}

test comparator-no-headroom {a latch pair that is off fails} -body {
    set saved $azuta::comparator::preamp
    # a weak load pulls the pre-amplifier's output down below the latch's vth
    dict set azuta::comparator::preamp load {w 1.0 l 4.0}
    try {
        azuta::comparator::size $::small [makeDirectory headroom]
    } finally {
        set azuta::comparator::preamp $saved
    }
} -returnCodes error -match glob -result {comparator: the input pair is off at tt *}

test comparator-netlist-halves {two comp_half instances, mirrored by their ports} -body {
    set lines [split [azuta::comparator::netlist [sized]] \n]
    set halves [lsearch -all -inline -glob $lines x*]
    lmap line $halves {lrange $line 0 13}
} -result {{xa INP POA POB XA XB TAIL PS CLKI EN QA DOUT VDD VSS} {xb INN POB POA XB XA TAIL PS CLKI EN DOUT QA VDD VSS}}

test comparator-netlist-ports {the port line and the closing line} -body {
    set lines [split [azuta::comparator::netlist [sized]] \n]
    list [lindex $lines 1] [lindex $lines end]
} -result {{.subckt comparator INP INN CLKI EN DOUT VDD VSS} {.ends comparator}}

test comparator-netlist-sizes {each half carries every size as its own parameters, none with m=} -body {
    set sizing [sized]
    set lines [lsearch -all -inline -glob [split [azuta::comparator::netlist $sizing] \n] x*]
    set first [instance_parameters [lindex $lines 0]]
    set second [instance_parameters [lindex $lines 1]]
    list [lsort [dict keys $first]] [expr {$first eq $second}] \
        [dict get $first w_input] [dict get $sizing comparator devices input w] \
        [llength [lsearch -all -regexp $lines {\mm=}]]
} -result {{l_bias l_gate l_input l_latch l_load l_pre l_reset l_tail w_bias w_gate_n w_gate_p w_input w_latch_n w_latch_p w_load w_pre w_reset w_tail} 1 8.405 8.405 0}

test comparator-netlist-lengths {latch nfet and pfet of different lengths are refused} -body {
    set sizing [sized]
    dict set sizing comparator devices latch_p l 2.0
    azuta::comparator::netlist $sizing
} -returnCodes error -result {comparator: the latch nfet and pfet must share one length}

test comparator-schematic-defaults {comp_half's schematic holds every parameter the netlist gives} -body {
    set defaults [azuta::cells::sizes comp_half]
    lsort [dict keys $defaults]
} -result {l_bias l_gate l_input l_latch l_load l_pre l_reset l_tail w_bias w_gate_n w_gate_p w_input w_latch_n w_latch_p w_load w_pre w_reset w_tail}

test comparator-input-capacitance {cin against the pre-amplifier device's gate charge, its source following and its drain swing} -body {
    set sizing [sized]
    set measured [azuta::comparator::input_capacitance $sizing [makeDirectory cin]]
    set devices [dict get $sizing comparator devices]
    set pre [azuta::comparator::preamplifier $sizing $devices [azuta::spec::corner tt] [makeDirectory cin_pre]]
    dict with pre {}
    # hand: gm from the gain and the load, since the tables carry no body effect
    set load [dict get $devices load]
    set bias [dict get $devices bias]
    set vsg [expr {3.3 - $output_v}]
    set gm_load [expr {[dict get $load w] * [azuta::gmid::look_up tt pfet gm [dict get $load l] $vsg $vsg 27]}]
    set gm [expr {$gain * $gm_load}]
    set g_tail [expr {2.0 * [dict get $bias w] * [azuta::gmid::look_up tt nfet gds [dict get $bias l] 3.3 $source_v 27]}]
    set follow [expr {$gm / (2.0 * $gm + $g_tail)}]
    set swing [expr {$gain * (1.0 - $follow)}]
    set w [dict get $devices pre w]
    set vgs [expr {$input_v - $source_v}]
    set vds [expr {$output_v - $source_v}]
    set cgg [expr {$w * [azuta::gmid::look_up tt nfet cgg [dict get $devices pre l] $vgs $vds 27]}]
    set cgd [expr {$w * [azuta::gmid::look_up tt nfet cgd [dict get $devices pre l] $vgs $vds 27]}]
    set hand [expr {($cgg - $cgd) * (1.0 - $follow) + $cgd * (1.0 + $swing)}]
    set ratio [expr {[dict get $measured average] / $hand}]
    set phases [relative [dict get $measured reset] [dict get $measured decided]]
    list [expr {$phases < 0.1 ? "phases alike" : "phases differ by $phases"}] \
        [expr {$ratio > 0.8 && $ratio < 1.25 ? "within 25%" : "ratio $ratio"}]
} -result {{phases alike} {within 25%}}

test comparator-input-capacitance-failed {a deck whose ngspice run fails gives an error, not a value} -body {
    set sizing [sized]
    dict set sizing comparator devices input l 0.01
    azuta::comparator::input_capacitance $sizing [makeDirectory cin_failed]
} -returnCodes error -match glob -result {*}

cleanupTests
