package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

proc slurp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# fake parameters, which a case may change; target picks the run (0 to 3 in
# the bench's order) that takes before, after, fall, extra and abort
set defaults {target -1 before 1 after 1 fall 2u early 2u late 1u step 300n extra 0 pump 0 abort 1}
set names {ipd_low_lit_ua ipd_low_dark_ua ipd_running_lit_ua ipd_running_dark_ua ipd_ua}

# exit code and log of the bench, its title line replaced, on the fake rx_top
proc run {name {parameters {}}} {
    set lines [lrange [split [slurp [file join $::root benches pd.sp]] \n] 1 end]
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory pd_$name]
    set fd [open [file join $dir pd.sp] w]
    puts $fd [join [list "pd.sp on a fake rx_top" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases pd_top.spice]" {*}$lines] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b pd.sp} pd $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the five figures of a run that must succeed, each printed once
proc readings {name {parameters {}}} {
    lassign [run $name $parameters] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    set result {}
    foreach figure $::names {
        set values [regexp -all -inline -line "^$figure = (\\S+)\\s*$" $log]
        if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
            error "not one $figure in '$log'"
        }
        dict set result $figure [lindex $values 1]
    }
    return $result
}

# each figure against its expected value
proc compare {got expected {tolerance 1e-4}} {
    set result {}
    dict for {figure want} $expected {
        set value [dict get $got $figure]
        lappend result [expr {abs($value - $want) <= $tolerance ? "ok" : "$figure $value against $want"}]
    }
    return $result
}

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# exit code, whether ipd_ua was printed, and the bench's last message
proc failure {name parameters} {
    lassign [run $name $parameters] code log
    set printed [regexp -line {^ipd_ua} $log]
    set message [lindex [regexp -all -inline -line {^pd: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

set runs {low_lit low_dark running_lit running_dark}

test pd-hold {DOUT that holds gives the late current in every run, a plain line for DOUT, and none of the clamp's 3.3 uA} -body {
    lassign [run hold] code log
    list $code [compare [readings hold_figures] {ipd_low_lit_ua 1 ipd_low_dark_ua 1 ipd_running_lit_ua 1 ipd_running_dark_ua 1 ipd_ua 1}] \
        [regexp -line {^pd: run low_lit, DOUT 3.3 V before sleep, 3.3 V at its end, 3.3 V at its lowest in sleep$} $log] \
        [regexp -line {^pd: run running_dark, DOUT 0 V before sleep, 0 V at its end, 0 V at its highest in sleep$} $log]
} -result {0 {ok ok ok ok ok} 1 1}

# by hand: a 2 uA current that ends at 586 ns adds 1 ns in 100 of 1 uA
test pd-window-start {a step at 584 ns lies before the window and one at 586 ns inside it} -body {
    list [within [dict get [readings before_window {step 584n}] ipd_ua] 1.0 1e-3] \
        [within [dict get [readings inside_window {step 586n}] ipd_ua] 1.01 1e-3]
} -result {ok ok}

# DOUT before sleep and at its worst in sleep, each 1% of VDD past its limit and 1% inside
foreach index {0 1 2 3} {
    set name [lindex $runs $index]
    if {$index % 2} {
        lassign {0.21 0.19 low rose} outside inside level moved
    } else {
        lassign {0.79 0.81 high fell} outside inside level moved
    }
    test pd-before-$name "DOUT at $outside of VDD before sleep in run $name fails with no figure, at $inside it passes" -body {
        list {*}[failure before_outside_$index [list target $index before $outside after $outside]] \
            [within [dict get [readings before_inside_$index [list target $index before $inside after $inside]] ipd_ua] 1.0 1e-4]
    } -result [list 1 0 "pd: run $name, DOUT is not $level before sleep, so the decisions failed" ok]

    set nominal [expr {$index % 2 ? 0 : 1}]
    test pd-sleep-$name "DOUT at $outside of VDD from 300 ns in run $name fails with no figure, at $inside it passes" -body {
        list {*}[failure sleep_outside_$index [list target $index before $nominal after $outside fall 300n]] \
            [within [dict get [readings sleep_inside_$index [list target $index before $nominal after $inside fall 300n]] ipd_ua] 1.0 1e-4]
    } -result [list 1 0 "pd: run $name, DOUT $moved during sleep" ok]
}

test pd-falls-early {DOUT that falls 1 ns into sleep fails} -body {
    failure falls_early {target 2 after 0 fall 86n}
} -result {1 0 {pd: run running_lit, DOUT fell during sleep}}

test pd-rises-late {DOUT that rises 5 ns before the end of sleep fails} -body {
    failure rises_late {target 1 before 0 after 1 fall 680n}
} -result {1 0 {pd: run low_dark, DOUT rose during sleep}}

# 0.5 uA more in one run at a time, DOUT at that run's own decision
foreach index {0 1 2 3} {
    set name [lindex $runs $index]
    set level [expr {$index % 2 ? 0 : 1}]
    set expected [dict create ipd_ua 1.5]
    foreach other $runs {
        dict set expected ipd_${other}_ua [expr {$other eq $name ? 1.5 : 1.0}]
    }
    test pd-largest-$name "0.5 uA more in run $name makes it the largest" -body {
        compare [readings largest_$index [list target $index before $level after $level extra 0.5u]] $expected
    } -result {ok ok ok ok ok}
}

test pd-least-left {0.5 uA less in one run leaves the others as the largest} -body {
    compare [readings least {target 1 before 0 after 0 extra -0.5u}] {ipd_low_lit_ua 1 ipd_low_dark_ua 0.5 ipd_ua 1}
} -result {ok ok ok}

# with pump at 10 fF the running runs read 2.65 uA (see pd-clock-hand)
test pd-order-low {a held run 3 uA against running runs at 2.65 uA gives 3 uA} -body {
    compare [readings order_low {target 0 extra 2u pump 10f}] {ipd_low_lit_ua 3 ipd_running_lit_ua 2.65 ipd_ua 3} 1e-3
} -result {ok ok ok}

test pd-order-running {a held run 2 uA against running runs at 2.65 uA gives 2.65 uA} -body {
    compare [readings order_running {target 0 extra 1u pump 10f}] {ipd_low_lit_ua 2 ipd_running_dark_ua 2.65 ipd_ua 2.65} 1e-3
} -result {ok ok ok}

# by hand: 10 fF charged by 3.3 V at each rising edge of 50 MHz draws 1.65 uA
# over whole periods. The window from 585 to 685 ns holds the 5 edges from
# 590 to 670 ns, 5 x 33 fC in 100 ns. A window of 90 ns, from 595 ns, holds 4
# edges (1.467 uA) and one of 110 ns holds 5 (1.5 uA).
test pd-clock-hand {a pump of 10 fF adds 1.65 uA to the running runs and nothing to the held ones} -body {
    compare [readings clock_hand {pump 10f}] \
        {ipd_low_lit_ua 1 ipd_low_dark_ua 1 ipd_running_lit_ua 2.65 ipd_running_dark_ua 2.65 ipd_ua 2.65} 1e-3
} -result {ok ok ok ok ok}

test pd-stops-first {the first run stopped at 500 ns fails with no figure} -body {
    lassign [failure stops_first {target 0 abort 500n}] code printed message
    list $code $printed [regexp {^pd: run low_lit stopped at 50\d(\.\d+)? ns$} $message]
} -result {1 0 1}

test pd-stops-last {the last run stopped at 600 ns fails with no figure, after the others printed theirs} -body {
    lassign [run stops_last {target 3 abort 600n}] code log
    list [expr {$code != 0}] [regexp -line {^ipd_ua} $log] [regexp -all -line {^ipd_\w+_ua = } $log] \
        [regexp -line {^pd: run running_dark stopped at 60\d(\.\d+)? ns$} $log]
} -result {1 0 3 1}

test pd-no-current {a run that draws nothing in sleep fails with no figure} -body {
    failure no_current {target 2 extra -1u}
} -result {1 0 {pd: run running_lit, the receiver draws no current in sleep}}

test pd-negative-current {a run that returns current into VDD fails with no figure} -body {
    failure negative_current {target 3 before 0 after 0 extra -2u}
} -result {1 0 {pd: run running_dark, the receiver draws no current in sleep}}

test leakage-devices {the mosfets of a listing, the resistor left out} -body {
    azuta::leakage::devices [slurp [file join $root tests cases pd_listing.txt]]
} -result {m.xdut.xtia.xf1_1.xm.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.xtia.xh1_1.xm.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcomparator.xa.xmt.msky130_fd_pr__nfet_g5v0d10v5}

test leakage-devices-none {a listing without a mosfet fails} -body {
    azuta::leakage::devices "* nothing\n  3700 : r.xdut.r0 a b r=1"
} -returnCodes error -result {leakage: the listing holds no sky130 mosfet}

test leakage-value {one number, a missing one, a garbled one and one printed twice} -body {
    lmap log {"a = 1.5e-09\nb = 2" "b = 2" "a = 1.5e-0x" "a = 1\na = 2"} {
        catch {azuta::leakage::value $log a} message
        set message
    }
} -result {1.5e-09 {leakage: no single number for a} {leakage: no single number for a} {leakage: no single number for a}}

test leakage-readings {vgs, vds and id read by the device's vector names} -body {
    set log "@m.x1.mn\[vgs\] = 0\n@m.x1.mn\[vds\] = 3.3\n@m.x1.mn\[id\] = 1e-09\n"
    azuta::leakage::readings $log m.x1.mn
} -result {m.x1.mn {vgs 0 vds 3.3 id 1e-09}}

test leakage-readings-missing {a device without its id fails} -body {
    azuta::leakage::readings "@m.x1.mn\[vgs\] = 0\n@m.x1.mn\[vds\] = 3.3\n" m.x1.mn
} -returnCodes error -result {leakage: no single number for @m.x1.mn[id]}

# ids differ so that each pick is seen in the result
test leakage-off-gate {a gate 49 mV from the source blocks, one 51 mV from it does not} -body {
    azuta::leakage::off {a {vgs 0.049 vds 3 id 1e-9} b {vgs 0.051 vds 3 id 2e-9}}
} -result {a 1e-9}

test leakage-off-drain {0.51 V across a device blocks, 0.49 V does not} -body {
    azuta::leakage::off {a {vgs 0 vds 0.49 id 1e-9} b {vgs 0 vds 0.51 id 2e-9}}
} -result {b 2e-9}

test leakage-off-reversed {with vds negative the gate is taken from the other end, and the current by its size} -body {
    azuta::leakage::off {a {vgs -3 vds -3 id -1e-9} b {vgs 0 vds -3 id -2e-9}}
} -result {a 1e-9}

test leakage-off-garbled {a reading without a number fails} -body {
    azuta::leakage::off {a {vgs 0 vds 3 id 1e-9} b {vgs 0 vds three id 2e-9}}
} -returnCodes error -result {leakage: b has no number for vds}

test leakage-off-none {no blocking device fails} -body {
    azuta::leakage::off {a {vgs 3 vds 3 id 1e-3}}
} -returnCodes error -result {leakage: no device blocks a path}

test leakage-ratio-inside {1.99 times either way agrees} -body {
    list [format %.2f [azuta::leakage::ratio 1.99 1]] [format %.3f [azuta::leakage::ratio 1 1.99]]
} -result {1.99 0.503}

test leakage-ratio-bench-high {a bench 2.01 times the sum fails} -body {
    azuta::leakage::ratio 2.01 1
} -returnCodes error -result {leakage: the bench reads 2.01 uA against 1 uA for the off devices, a ratio of 2.010}

test leakage-ratio-bench-low {a sum 2.01 times the bench fails} -body {
    azuta::leakage::ratio 1 2.01
} -returnCodes error -result {leakage: the bench reads 1 uA against 2.01 uA for the off devices, a ratio of 0.498}

test leakage-ratio-input {a missing, garbled, zero or negative current fails} -body {
    lmap {bench sum} {{} 1 1 abc 0 1 1 -1} {
        catch {azuta::leakage::ratio $bench $sum} message
        set message
    }
} -result {{leakage: the bench current '' is not a positive number} {leakage: the off devices current 'abc' is not a positive number} {leakage: the bench current '0' is not a positive number} {leakage: the off devices current '-1' is not a positive number}}

test leakage-state {a latch state other than 0 or 1 fails} -body {
    azuta::leakage::sleep_deck {name tt vdd 3.3} . 2 {}
} -returnCodes error -result {leakage: the latch state '2' is neither 0 nor 1}

test leakage-netlist-missing {a folder without the netlists fails} -body {
    set dir [makeDirectory empty_netlists]
    catch {azuta::leakage::includes $dir} message
    string match "leakage: no */tia.spice" $message
} -result 1

# the power-down hand check at the hottest leaky corner
test pd-hand-check {at ff_hot_high the bench and the off devices of one sleep op agree within a factor of 2} -body {
    azuta::spec::load [file join $root build spec.json]
    set check [azuta::leakage::check [azuta::spec::corner ff_hot_high] [file join $root build netlist] \
        [makeDirectory hand_check]]
    dict with check {}
    puts "pd-hand-check: bench $bench_ua uA, $devices off devices [format %.6f $sum_ua] uA, op supply $op_ua uA, ratio [format %.3f $ratio]"
    expr {$ratio >= 0.5 && $ratio <= 2.0}
} -result 1

cleanupTests
