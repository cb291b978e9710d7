package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

# listed misses: wrong expectations kept, not run
testConstraint listedMiss 0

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
set defaults {rin 1k dark 1m extra 0 late 0 late_start 1 z 10k second 1 bend 0 abort 1 abort_small 1}

# exit code and log of the bench, its title line replaced, on the fake rx_top
proc run {name {parameters {}}} {
    set lines [lrange [split [slurp [file join $::root benches pulse.sp]] \n] 1 end]
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory pulse_$name]
    set fd [open [file join $dir pulse.sp] w]
    puts $fd [join [list "pulse.sp on a fake rx_top" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases pulse_top.spice]" \
        ".include [file join $::root tests cases clamp_diode.spice]" {*}$lines] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b pulse.sp} pulse $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

proc figure {log name} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*$" $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "not one $name in '$log'"
    }
    return [lindex $values 1]
}

# the figures of a run that must succeed, each against its expected value
proc figures {name parameters expected {tolerance 1e-3}} {
    lassign [run $name $parameters] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    set result {}
    dict for {key want} $expected {
        set got [figure $log $key]
        lappend result $key [expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}]
    }
    return $result
}

# exit code, whether any figure was printed, and the bench's last message
proc failure {name parameters} {
    lassign [run $name $parameters] code log
    set printed [regexp -line {^\w+ = } $log]
    set message [lindex [regexp -all -inline -line {^pulse: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

test pulse-figures {a linear fake draws 1 mA throughout and reads 10 kohm at both levels} -body {
    figures plain {} {dark_ma 1 lit_ma 1 idd_ma 1 zt_small_ohm 10000 zt_large_ohm 10000 gain_drop_db 0 in_v 0.3}
} -result {dark_ma ok lit_ma ok idd_ma ok zt_small_ohm ok zt_large_ohm ok gain_drop_db ok in_v ok}

test pulse-clamp-off {IN at 0.3 V leaves the clamp 3 V reverse biased and without current} -body {
    figures clamp_off {} {in_peak_v 0.3 in_over_v -3 clamp_peak_ua 0 clamp_avg_ua 0}
} -result {in_peak_v ok in_over_v ok clamp_peak_ua ok clamp_avg_ua ok}

# by hand, with the stand-in diode of 1 kohm past 0.5 V: 300 uA = v / 20k + (v - 3.8) / 1k
# gives IN 3.9048 V and 104.76 uA. Below the knee IN charges 0.3 pF through 20 kohm
# toward 6 V, reaching 3.8 V 6.02 ns after the middle of the edge, so the diode
# conducts for 93.98 ns of each 100 ns pulse and two pulses in 400 ns average 49.2 uA.
test pulse-clamp-hand {IN on 20 kohm is held 0.605 V above VDD by 104.8 uA in the clamp} -body {
    list {*}[figures clamp_hand {rin 20k} {in_peak_v 3.9048 in_over_v 0.6048} 2e-3] \
        {*}[figures clamp_hand {rin 20k} {clamp_peak_ua 104.76 clamp_avg_ua 49.2} 0.5]
} -result {in_peak_v ok in_over_v ok clamp_peak_ua ok clamp_avg_ua ok}

test pulse-clamp-supply {the clamp current stays out of the supply current} -body {
    figures clamp_supply {rin 20k} {dark_ma 1 lit_ma 1 idd_ma 1}
} -result {dark_ma ok lit_ma ok idd_ma ok}

# by hand: each pulse carries 100 ns of the full input in a 200 ns period
test pulse-lit-larger {0.5 mA more at the full input gives a lit average of 1.25 mA, the larger} -body {
    figures lit_larger {extra 0.5m} {dark_ma 1 lit_ma 1.25 idd_ma 1.25}
} -result {dark_ma ok lit_ma ok idd_ma ok}

test pulse-dark-larger {0.5 mA less at the full input leaves the dark 1 mA the larger} -body {
    figures dark_larger {extra -0.5m} {dark_ma 1 lit_ma 0.75 idd_ma 1}
} -result {dark_ma ok lit_ma ok idd_ma ok}

# by hand: 2 mA for 1 ns of a 400 ns window adds 0.005 mA
test pulse-window-dark {a 2 mA step at 7 ns lies before the dark window, one at 407 ns in its last nanosecond} -body {
    list {*}[figures early {late 2m late_start 7n} {dark_ma 3 lit_ma 3}] \
        {*}[figures dark_end {late 2m late_start 407n} {dark_ma 1.005 lit_ma 3}]
} -result {dark_ma ok lit_ma ok dark_ma ok lit_ma ok}

test pulse-window-lit {a 2 mA step at 807 ns lies in the last nanosecond of the lit window} -body {
    figures lit_end {late 2m late_start 807n} {dark_ma 1 lit_ma 1.005 idd_ma 1.005}
} -result {dark_ma ok lit_ma ok idd_ma ok}

# by hand: steps of -0.1 + 2/900 V and -3 + 2 V, 20 log of 9777.8 over 3333.3 ohm.
# listed miss: 0.01 ohm is finer than the six figures that ngspice prints
test pulse-gain-drop {a square law that gives back 2 V at 300 uA drops the gain by 9.348 dB} -constraints listedMiss -body {
    figures bend {bend 2} {zt_small_ohm 9777.78 zt_large_ohm 3333.33 gain_drop_db 9.348} 0.01
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-gain-drop-printed {a square law that gives back 2 V at 300 uA drops the gain by 9.348 dB} -body {
    list {*}[figures bend_printed {bend 2} {zt_small_ohm 9777.78 zt_large_ohm 3333.33} 1] \
        {*}[figures bend_printed {bend 2} {gain_drop_db 9.348} 0.01]
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-second-pulse {the steps are read on the second pulse} -body {
    figures second {second 2} {zt_small_ohm 20000 zt_large_ohm 20000 gain_drop_db 0}
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-small-falls {a small step of -1 mV is read} -body {
    figures small_falls {z 100} {zt_small_ohm 100 zt_large_ohm 100 gain_drop_db 0}
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-small-rises {a small step of +1 mV fails with no figure} -body {
    failure small_rises {z -100}
} -result {1 0 {pulse: VOUT does not fall under the small-signal pulse}}

# by hand: steps of -0.1 + 2.999/900 V and -1 mV.
# listed miss: 0.01 ohm is finer than the six figures that ngspice prints
test pulse-large-falls {a large step of -1 mV is read} -constraints listedMiss -body {
    figures large_falls {bend 2.999} {zt_small_ohm 9666.78 zt_large_ohm 3.333 gain_drop_db 69.248} 0.01
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-large-falls-printed {a large step of -1 mV is read} -body {
    list {*}[figures large_falls_printed {bend 2.999} {zt_small_ohm 9666.78} 1] \
        {*}[figures large_falls_printed {bend 2.999} {zt_large_ohm 3.333 gain_drop_db 69.248} 0.01]
} -result {zt_small_ohm ok zt_large_ohm ok gain_drop_db ok}

test pulse-large-rises {a large step of +1 mV fails with no figure} -body {
    failure large_rises {bend 3.001}
} -result {1 0 {pulse: VOUT does not fall under the large-signal pulse}}

test pulse-dark-least {1 nA in the dark and under the pulses is read} -body {
    figures least {dark 1n} {dark_ma 1e-6 lit_ma 1e-6 idd_ma 1e-6} 1e-9
} -result {dark_ma ok lit_ma ok idd_ma ok}

# listed misses: ngspice prints the exponent of a vector with a capital E,
# and the lit average of the fake is -1.00013 nA, not -1 nA
test pulse-dark-none {-1 nA in the dark fails with no figure} -constraints listedMiss -body {
    failure dark_none {dark -1n}
} -result {1 0 {pulse: the receiver draws -1e-06 mA in the dark}}

test pulse-lit-none {1 nA in the dark and -1 nA under the pulses fails with no figure} -constraints listedMiss -body {
    failure lit_none {dark 1n extra -4n}
} -result {1 0 {pulse: the receiver draws -1e-06 mA under the pulses}}

test pulse-stops-dark {a transient that stops at 300 ns in the dark fails with no figure} -constraints listedMiss -body {
    failure stops_dark {abort 300n}
} -result {1 0 {pulse: the large-signal run stopped at 3e-07 s, before 8.08e-07 s}}

test pulse-stops-late {a large-signal run that stops 1 ns before its end fails with no figure} -constraints listedMiss -body {
    failure stops_late {abort 807n}
} -result {1 0 {pulse: the large-signal run stopped at 8.07e-07 s, before 8.08e-07 s}}

test pulse-dark-none-printed {-1 nA in the dark fails with no figure} -body {
    failure dark_none_printed {dark -1n}
} -result {1 0 {pulse: the receiver draws -1E-06 mA in the dark}}

test pulse-lit-none-printed {1 nA in the dark and -1 nA under the pulses fails with no figure} -body {
    lassign [failure lit_none_printed {dark 1n extra -4n}] code printed message
    list $code $printed [regexp {^pulse: the receiver draws (\S+) mA under the pulses$} $message -> lit] \
        [expr {abs($lit + 1e-6) < 1e-9}]
} -result {1 0 1 1}

test pulse-stops-dark-printed {a transient that stops at 300 ns in the dark fails with no figure} -body {
    failure stops_dark_printed {abort 300n}
} -result {1 0 {pulse: the large-signal run stopped at 3E-07 s, before 8.08E-07 s}}

test pulse-stops-late-printed {a large-signal run that stops 1 ns before its end fails with no figure} -body {
    failure stops_late_printed {abort 807n}
} -result {1 0 {pulse: the large-signal run stopped at 8.07E-07 s, before 8.08E-07 s}}

test pulse-stops-after {a fake that would stop 1 ns after the end of the large-signal run is read} -body {
    figures stops_after {abort 809n} {idd_ma 1}
} -result {idd_ma ok}

# listed miss: ngspice prints the exponent of a vector with a capital E
test pulse-stops-small {a small-signal run that stops 1 ns before the end of its pulse fails with no figure} -constraints listedMiss -body {
    failure stops_small {abort_small 707n}
} -result {1 0 {pulse: the small-signal run stopped at 7.07e-07 s, before 7.08e-07 s}}

test pulse-stops-small-printed {a small-signal run that stops 1 ns before the end of its pulse fails with no figure} -body {
    failure stops_small_printed {abort_small 707n}
} -result {1 0 {pulse: the small-signal run stopped at 7.07E-07 s, before 7.08E-07 s}}

# the hand check's parts, on readings written out here

proc swapped {name value body} {
    set saved [set azuta::active::$name]
    set azuta::active::$name $value
    try {
        uplevel 1 $body
    } finally {
        set azuta::active::$name $saved
    }
}

test active-terminals {drain, gate, source and body of each mosfet, the resistor left out} -body {
    dict get [azuta::active::terminals [slurp [file join $root tests cases pd_listing.txt]]] \
        m.xdut.xcomparator.xa.xmt.msky130_fd_pr__nfet_g5v0d10v5
} -result {drain xdut.xcomparator.tail gate xdut.clki source 0 body 0}

test active-terminals-count {the listing case holds three mosfets} -body {
    dict size [azuta::active::terminals [slurp [file join $root tests cases pd_listing.txt]]]
} -result 3

test active-terminals-none {a listing without a mosfet fails} -body {
    azuta::active::terminals "* nothing\n  3700 : r.xdut.r0 a b r=1"
} -returnCodes error -result {active: the listing holds no sky130 mosfet}

test active-value {one number, a missing one, a garbled one and one printed twice} -body {
    lmap log {"a = 1.5e-09\nb = 2" "b = 2" "a = 1.5e-0x" "a = 1\na = 2"} {
        catch {azuta::active::value $log a} message
        set message
    }
} -result {1.5e-09 {active: no single number for a} {active: no single number for a} {active: no single number for a}}

set devices {
    m.h1 {drain vddi1 gate enb source vdd body vdd}
    m.h2 {drain vddi1 gate enb source vdd body vdd}
    m.q {drain vddq gate enb source vdd body vdd}
    m.n {drain x gate y source p body 0}
    m.i {drain clki gate x source 0 body 0}
}

test active-static {each group sums the size of its devices' currents} -body {
    swapped groups {stage m.h* replica m.q} {
        azuta::active::static "@m.h1\[id\] = -1e-4\n@m.h2\[id\] = -2e-4\n@m.q\[id\] = -3e-5\n" $devices
    }
} -result {stage 0.00030000000000000003 replica 3e-5}

test active-static-empty {a group that matches no device fails} -body {
    swapped groups {stage m.h* comparator m.t*} {
        azuta::active::static "@m.h1\[id\] = -1e-4\n@m.h2\[id\] = -2e-4\n" $devices
    }
} -returnCodes error -result {active: no device of the comparator matches m.t*}

test active-static-garbled {a device without a current fails} -body {
    swapped groups {stage m.h*} {
        azuta::active::static "@m.h1\[id\] = -1e-4\n@m.h2\[id\] = minus\n" $devices
    }
} -returnCodes error -result {active: no single number for @m.h2[id]}

# each quantity a power of two in fF, so that the sum names the picks
set capacitances {
    m.n {cgg 1 cgso 2 cgdo 4 cgbo 8 cdd 16 capbd 32 css 64 capbs 128}
    m.i {cgg 256 cgso 512 cgdo 1024 cgbo 2048 cdd 4096 capbd 8192 css 16384 capbs 32768}
}
set log [join [concat {*}[lmap {path values} $capacitances {
    lmap {quantity value} $values {string cat @ $path \[ $quantity "\] = " $value e-15}
}]] \n]

test active-farads {the drain of m.n and the gate of m.i on x, the gate of m.n on y, the source of m.n on p} -body {
    swapped switched {x 1 rail y 1 rail p 1 rail} {
        lmap {node farad} [azuta::active::farads $log $devices] {expr {round($farad * 1e15)}}
    }
} -result {3892 15 194}

# listed miss: the headers of the case have their sources on vdd
test active-farads-none {a switched node without capacitance fails} -constraints listedMiss -body {
    swapped switched {x 1 rail vdd 1 rail} {
        azuta::active::farads $log $devices
    }
} -returnCodes error -result {active: vdd has no capacitance}

test active-farads-unattached {a switched node without capacitance fails} -body {
    swapped switched {x 1 rail z 1 rail} {
        azuta::active::farads $log $devices
    }
} -returnCodes error -result {active: z has no capacitance}

test active-attached {the devices with a terminal on a switched node, a node with none failing} -body {
    list [swapped switched {x 1 rail p 1 rail} {azuta::active::attached $devices}] \
        [catch {swapped switched {x 1 rail z 1 rail} {azuta::active::attached $devices}} message] $message
} -result {{m.n m.i} 1 {active: no device has a terminal on z}}

# by hand: (10 fF + 0.5 x 20 fF) x 3 V + 40 fF x 1.5 V at 50 MHz is 6 uA
test active-clock-current {a share of one half and a level swing} -body {
    swapped switched {a 1 rail b 0.5 rail t 1 level} {
        format %.4g [azuta::active::clock_current {a 10e-15 b 20e-15 t 40e-15} {t 1.5} 3.0 50e6]
    }
} -result 6e-06

# by hand, on the project's own list with each node a power of two in fF, 3 V
# and 1.5 V on the tail: clkb 1 x 1 x 3 + clki 1 x 2 x 3 + xa 0.5 x 4 x 3 +
# xb 0.5 x 8 x 3 + xa.p 1 x 16 x 3 + xb.p 1 x 32 x 3 + tail 1 x 64 x 1.5
# = 3 + 6 + 6 + 12 + 48 + 96 + 96 = 267 fC a cycle, 13.35 uA at 50 MHz
test active-clock-current-project {the project's switched nodes, shares and swings give the hand sum} -body {
    set farads {
        xdut.clkb 1e-15 xdut.clki 2e-15 xdut.xcomparator.xa 4e-15 xdut.xcomparator.xb 8e-15
        xdut.xcomparator.xa.p 16e-15 xdut.xcomparator.xb.p 32e-15 xdut.xcomparator.tail 64e-15
    }
    format %.6g [azuta::active::clock_current $farads {xdut.xcomparator.tail 1.5} 3.0 50e6]
} -result 1.335e-05

test active-clock-missing {a node without a level or a capacitance, and a garbled supply, fail} -body {
    swapped switched {a 1 rail t 1 level} {
        lmap {farads levels rail} {{a 1e-15 t 1e-15} {} 3.0 {a 1e-15} {t 1} 3.0 {a 1e-15 t 1e-15} {t 1} x} {
            catch {azuta::active::clock_current $farads $levels $rail 50e6} message
            set message
        }
    }
} -result {{active: no level for t} {active: no capacitance for t} {active: the supply 'x' is not a positive number}}

test active-ratio-inside {9.9% either way agrees} -body {
    list [format %.3f [azuta::active::ratio 1.099 1]] [format %.3f [azuta::active::ratio 0.901 1]]
} -result {1.099 0.901}

test active-ratio-high {a bench 10.1% above the hand figure fails} -body {
    azuta::active::ratio 1.101 1
} -returnCodes error -result {active: the bench reads 1.101 mA in the dark against 1 mA by hand, a ratio of 1.101}

test active-ratio-low {a bench 10.1% below the hand figure fails} -body {
    azuta::active::ratio 0.899 1
} -returnCodes error -result {active: the bench reads 0.899 mA in the dark against 1 mA by hand, a ratio of 0.899}

test active-ratio-input {a missing, garbled, zero or negative current fails} -body {
    lmap {bench hand} {{} 1 1 abc 0 1 1 -1} {
        catch {azuta::active::ratio $bench $hand} message
        set message
    }
} -result {{active: the bench current '' is not a positive number} {active: the hand current 'abc' is not a positive number} {active: the bench current '0' is not a positive number} {active: the hand current '-1' is not a positive number}}

test active-op-deck {the op deck holds the bench's sources and no transient} -body {
    set deck [azuta::active::op_deck {name tt process tt vdd 3.3 temp 27 res nom cap nom} [file join $root build netlist] {"print v(vout)"}]
    list [regexp -line {^vclk clk 0 pulse} $deck] [regexp -line {^iin 0 in pulse} $deck] [regexp -line {^op$} $deck] \
        [regexp -line {^tran} $deck] [regexp -line {^print v\(vout\)$} $deck]
} -result {1 1 1 0 1}

test active-netlist-missing {a folder without the netlists fails} -body {
    set dir [makeDirectory empty_netlists]
    catch {azuta::active::includes $dir} message
    string match "active: no */tia.spice" $message
} -result 1

# the dark current of the bench at tt against its operating point and the clock's charge
test pulse-hand-check {at tt the dark bench current and the hand figure agree within 10%} -body {
    azuta::spec::load [file join $root build spec.json]
    set check [azuta::active::check [azuta::spec::corner tt] [file join $root build netlist] [makeDirectory hand_check]]
    dict with check {}
    dict for {group ampere} $static {
        puts "pulse-hand-check: $group [format %.4f [expr {$ampere * 1e3}]] mA"
    }
    dict for {node farad} $farads {
        puts "pulse-hand-check: $node [format %.2f [expr {$farad * 1e15}]] fF at [format %.3f [dict get $levels $node]] V"
    }
    puts "pulse-hand-check: bench $bench_ma mA, static [format %.4f $static_ma] mA,\
        clock [format %.4f $clock_ma] mA at [format %.0f [expr {$hertz / 1e6}]] MHz, hand [format %.4f $hand_ma] mA,\
        ratio [format %.3f $ratio]"
    expr {$ratio >= 0.9 && $ratio <= 1.1}
} -result 1

cleanupTests
