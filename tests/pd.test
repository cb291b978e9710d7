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

# fake parameters, which a case may change
set defaults {high 1 low 1 fall 2u early 2u late 1u step 500n abort 1}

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

# ipd_ua of a run that must succeed
proc reading {name {parameters {}}} {
    lassign [run $name $parameters] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    set values [regexp -all -inline -line {^ipd_ua = (\S+)\s*$} $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "not one ipd_ua in '$log'"
    }
    return [lindex $values 1]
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

test pd-hold {a DOUT that holds gives the late current, 1 uA, and a plain line for DOUT} -body {
    lassign [run hold] code log
    list $code [within [reading hold_figure] 1.0 1e-4] \
        [regexp -line {^pd: DOUT 3.3 V before sleep, 3.3 V at its end, 3.3 V at its lowest in sleep$} $log]
} -result {0 ok 1}

# by hand: a 2 uA current that ends at 986 ns adds 1 ns in 100 of 1 uA
test pd-window-start {a step at 984 ns lies before the window and one at 986 ns inside it} -body {
    list [within [reading before_window {step 984n}] 1.0 1e-3] [within [reading inside_window {step 986n}] 1.01 1e-3]
} -result {ok ok}

test pd-before-low {DOUT at 79% of VDD before sleep fails with no figure} -body {
    failure before_low {high 0.79}
} -result {1 0 {pd: DOUT is not high before sleep, so the lit decisions failed}}

test pd-before-high {DOUT at 81% of VDD before and through sleep passes} -body {
    within [reading before_high {high 0.81 low 0.81}] 1.0 1e-4
} -result ok

test pd-sleep-low {DOUT that falls to 79% of VDD in sleep fails with no figure} -body {
    failure sleep_low {low 0.79 fall 500n}
} -result {1 0 {pd: DOUT fell during sleep}}

test pd-sleep-high {DOUT that falls to 81% of VDD in sleep passes} -body {
    within [reading sleep_high {low 0.81 fall 500n}] 1.0 1e-4
} -result ok

test pd-falls-early {DOUT that falls 1 ns into sleep fails} -body {
    failure falls_early {low 0 fall 86n}
} -result {1 0 {pd: DOUT fell during sleep}}

test pd-falls-late {DOUT that falls 5 ns before the end of sleep fails} -body {
    failure falls_late {low 0 fall 1080n}
} -result {1 0 {pd: DOUT fell during sleep}}

test pd-missing {a transient that stops at 600 ns leaves no DOUT at the end and fails with no figure} -body {
    failure missing {abort 600n}
} -result {1 0 {pd: DOUT is not high at the end of sleep}}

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
