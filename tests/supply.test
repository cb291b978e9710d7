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
set defaults {out 0.02 quiet 0.01 rise 0 fall 0 up 50n down 100n lift 0 lifted 150n
    creep 0 creep_q 0 abort 1}

# exit code and log of a deck, its title line replaced, on the fake rx_top
proc run {name parameters {changes {}} {deck supply.sp} {top supply_top}} {
    set text [join [lrange [split [slurp [file join $::root benches $deck]] \n] 1 end] \n]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the bench has no text '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory supply_$name]
    set fd [open [file join $dir $deck] w]
    puts $fd [join [list "$deck on $top" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases $top.spice]" $text] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b "$2"} supply $dir $deck </dev/null 2>@1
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

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# the four figures of a run that must succeed, each against its hand value
proc reading {name parameters want {changes {}}} {
    lassign [run $name $parameters $changes] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    lmap figure {psrr_db psrr_diff_db step_mv step_diff_mv} value $want tolerance {1e-3 1e-3 1e-2 1e-2} {
        within [figure $log $figure] $value $tolerance
    }
}

# exit code, whether a figure was printed, and the bench's last message
proc failure {name parameters {changes {}}} {
    lassign [run $name $parameters $changes] code log
    set printed [regexp -line {^(psrr|step)\S* = } $log]
    set message [lindex [regexp -all -inline -line {^supply: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

# the two figures of the sine deck, each against its hand value
proc sine_reading {name parameters want {tolerance 1e-3} {changes {}}} {
    lassign [run sine_$name $parameters $changes supply_sine.sp] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    lmap figure {sine_db sine_diff_db} value $want {
        within [figure $log $figure] $value $tolerance
    }
}

proc sine_failure {name parameters {changes {}}} {
    lassign [run sine_$name $parameters $changes supply_sine.sp] code log
    set printed [regexp -line {^sine\S* = } $log]
    set message [lindex [regexp -all -inline -line {^supply sine: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

# the lines of a deck that make VREF
proc network {deck} {
    lsearch -all -inline -regexp [split [slurp [file join $::root benches $deck]] \n] {^(bref|rref|cref|vref)\s}
}

# by hand: -20 log 0.02 and -20 log 0.01, and 100 mV times each gain
test supply-gains {gains of 0.02 and 0.01 reject by 33.979 and 40 dB, a 2 and a 1 mV step} -body {
    lassign [run gains {}] code log
    list {*}[reading gains_figures {} {33.9794 40 2 1}] \
        [regexp -line {^supply: VOUT from 1650 mV rises 2 mV and falls 0 mV after the step$} $log] \
        [regexp -line {^supply: VOUT minus VQ from 3 mV rises 1 mV and falls 0 mV after the step$} $log]
} -result {ok ok ok ok 1 1}

# each pulse adds to the 2 mV of VOUT and the 1 mV of VOUT minus VQ
test supply-rise-larger-first {a 40 mV rise before a 30 mV fall reads 42 mV} -body {
    reading rise_larger_first {rise 0.04 fall 0.03} {33.9794 40 42 41}
} -result {ok ok ok ok}

test supply-fall-larger-second {a 30 mV rise before a 40 mV fall reads 38 mV} -body {
    reading fall_larger_second {rise 0.03 fall 0.04} {33.9794 40 38 39}
} -result {ok ok ok ok}

test supply-fall-larger-first {a 40 mV fall before a 30 mV rise reads 38 mV} -body {
    reading fall_larger_first {rise 0.03 fall 0.04 up 100n down 50n} {33.9794 40 38 39}
} -result {ok ok ok ok}

test supply-rise-larger-second {a 30 mV fall before a 40 mV rise reads 42 mV} -body {
    reading rise_larger_second {rise 0.04 fall 0.03 up 100n down 50n} {33.9794 40 42 41}
} -result {ok ok ok ok}

# VQ rising 50 mV takes VOUT minus VQ 49 mV below its value before the step
test supply-difference-fall {VQ lifted more than VOUT rises gives the fall of the difference} -body {
    reading difference_fall {rise 0.04 lift 0.05} {33.9794 40 42 49}
} -result {ok ok ok ok}

test supply-difference-rise {VQ lifted less than VOUT rises gives the rise of the difference} -body {
    reading difference_rise {rise 0.04 lift 0.03} {33.9794 40 42 41}
} -result {ok ok ok ok}

test supply-creep-inside {VOUT creeping 0.9 mV in the last 100 ns passes and adds to the step} -body {
    reading creep_inside {creep 0.9m} {33.9794 40 2.9 1.9}
} -result {ok ok ok ok}

test supply-creep-past {VOUT creeping 1.1 mV in the last 100 ns fails with no figure} -body {
    lassign [failure creep_past {creep 1.1m}] code printed message
    if {![regexp {^supply: VOUT still moves by (\S+) mV in the last 100 ns$} $message -> creep]} {
        error "no creep in '$message'"
    }
    list $code $printed [within $creep 1.1 0.01]
} -result {1 0 ok}

test supply-creep-difference-inside {VQ creeping 0.9 mV in the last 100 ns passes} -body {
    reading creep_difference_inside {creep_q 0.9m} {33.9794 40 2 1}
} -result {ok ok ok ok}

# listed miss: the expectation took the printed creep to be exact, while
# the window starts at the first sample after 210 ns
test supply-creep-difference-past-exact {VQ creeping 1.1 mV in the last 100 ns fails with no figure} -constraints listedMiss -body {
    failure creep_difference_past {creep_q 1.1m}
} -result {1 0 {supply: VOUT minus VQ still moves by 1.1 mV in the last 100 ns}}

test supply-creep-difference-past {VQ creeping 1.1 mV in the last 100 ns fails with no figure} -body {
    lassign [failure creep_difference_past {creep_q 1.1m}] code printed message
    if {![regexp {^supply: VOUT minus VQ still moves by (\S+) mV in the last 100 ns$} $message -> creep]} {
        error "no creep in '$message'"
    }
    list $code $printed [within $creep 1.1 0.01]
} -result {1 0 ok}

# listed miss: the expectation wanted a decimal point in the stopping time
test supply-stopped-decimal {a transient that stops 1 ns short of its end fails with no figure} -constraints listedMiss -body {
    lassign [failure stopped {abort 309n}] code printed message
    list $code $printed [regexp {^supply: the transient stopped at 30[89]\.\d+ ns, before 310 ns$} $message]
} -result {1 0 1}

test supply-stopped {a transient that stops 1 ns short of its end fails with no figure} -body {
    lassign [failure stopped {abort 309n}] code printed message
    if {![regexp {^supply: the transient stopped at (\S+) ns, before 310 ns$} $message -> finish]} {
        error "no stopping time in '$message'"
    }
    list $code $printed [within $finish 309 0.01]
} -result {1 0 ok}

test supply-no-result {outputs that are no number from the start leave no ac result and fail} -body {
    failure no_result {abort 0}
} -result {1 0 {supply: the ac analysis gave no result}}

test supply-no-ac {a VDD without its ac source fails with no figure} -body {
    failure no_ac {} {{dc {vdd} ac 1 pwl} {dc {vdd} pwl}}
} -result {1 0 {supply: VDD carries no ac signal}}

test supply-no-response {a VOUT that does not follow VDD fails with no figure} -body {
    failure no_response {out 0}
} -result {1 0 {supply: VOUT does not follow VDD at all, so its rejection has no value}}

test supply-small-response {a VOUT that follows VDD by 1e-6 rejects by 120 dB} -body {
    lassign [run small_response {out 1e-6 quiet 2e-6}] code log
    list $code [within [figure $log psrr_db] 120 1e-3] [within [figure $log psrr_diff_db] 120 1e-3]
} -result {0 ok ok}

test supply-no-difference {VQ that follows VDD as VOUT does fails with no figure} -body {
    failure no_difference {quiet 0.02}
} -result {1 0 {supply: VOUT minus VQ does not follow VDD at all, so its rejection has no value}}

# the sign: a supply halved at VOUT is rejected, one doubled is not
test supply-rejection-half {a gain of 0.5 rejects by 6.02 dB, a 50 mV step} -body {
    reading rejection_half {out 0.5 quiet 0} {6.0206 6.0206 50 50}
} -result {ok ok ok ok}

test supply-rejection-double {a gain of 2 rejects by -6.02 dB, a 200 mV step} -body {
    reading rejection_double {out 2 quiet 0} {-6.0206 -6.0206 200 200}
} -result {ok ok ok ok}

test supply-rejection-inverted {VOUT minus VQ at a gain of -0.5 rejects by 6.02 dB as well} -body {
    reading rejection_inverted {out 0.5 quiet 1} {6.0206 6.0206 50 50}
} -result {ok ok ok ok}

# VQ behind 10 kohm keeps its level, since the network draws nothing
test supply-vq-unloaded {VQ behind 10 kohm in the fake still sits 3 mV under VOUT} -body {
    lassign [run vq_unloaded {rq 10k} {} supply.sp supply_top_vq] code log
    list $code [regexp -line {^supply: VOUT minus VQ from 3 mV rises } $log] [within [figure $log psrr_db] 33.9794 1e-3]
} -result {0 1 ok}

test supply-network {the supply bench and the sine deck make VREF as the wake bench does} -body {
    set wake [network wake.sp]
    list [llength $wake] [expr {[network supply.sp] eq $wake}] [expr {[network supply_sine.sp] eq $wake}]
} -result {3 1 1}

# the sine deck on the same fake, its 1 MHz part read from the transient
test supply-sine-gains {gains of 0.02 and 0.01 reject by 33.979 and 40 dB in the sine deck} -body {
    sine_reading gains {} {33.9794 40}
} -result {ok ok}

test supply-sine-half {a gain of 0.5 rejects by 6.02 dB in the sine deck} -body {
    sine_reading half {out 0.5 quiet 0} {6.0206 6.0206}
} -result {ok ok}

test supply-sine-double {a gain of 2 rejects by -6.02 dB in the sine deck} -body {
    sine_reading double {out 2 quiet 0} {-6.0206 -6.0206}
} -result {ok ok}

# a 1.65 V level leaves about 16 nV in the projection, well under the 1 uV floor
test supply-sine-small-inside {a VOUT part of 1.1 uV is read, 79.17 dB} -body {
    sine_reading small_inside {out 1.1e-4 quiet 0} {79.172 79.172} 0.2
} -result {ok ok}

test supply-sine-small-past {a VOUT part of 0.9 uV fails with no figure} -body {
    sine_failure small_past {out 0.9e-4 quiet 0}
} -result {1 0 {supply sine: VOUT does not follow VDD at 1 MHz, so its rejection has no value}}

test supply-sine-difference-inside {a VOUT minus VQ part of 1.1 uV is read, 79.17 dB} -body {
    sine_reading difference_inside {out 0.02 quiet 0.01989} {33.9794 79.172} 0.2
} -result {ok ok}

test supply-sine-difference-past {a VOUT minus VQ part of 0.9 uV fails with no figure} -body {
    sine_failure difference_past {out 0.02 quiet 0.01991}
} -result {1 0 {supply sine: VOUT minus VQ does not follow VDD at 1 MHz, so its rejection has no value}}

test supply-sine-no-response {a VOUT that does not follow VDD fails with no figure} -body {
    sine_failure no_response {out 0}
} -result {1 0 {supply sine: VOUT does not follow VDD at 1 MHz, so its rejection has no value}}

test supply-sine-no-difference {VQ that follows VDD as VOUT does fails with no figure} -body {
    sine_failure no_difference {quiet 0.02}
} -result {1 0 {supply sine: VOUT minus VQ does not follow VDD at 1 MHz, so its rejection has no value}}

test supply-sine-no-sine {a VDD without its sine fails with no figure} -body {
    sine_failure no_sine {} {{sin({vdd} 10m 1meg)} {{vdd}}}
} -result {1 0 {supply sine: VDD carries no 1 MHz signal}}

test supply-sine-stopped {outputs that are no number after 2 us stop the transient and fail with no figure} -body {
    sine_failure stopped {abort 2u}
} -result {1 0 {supply sine: the transient stopped before 3 us}}

# the ac figure decides the sign, so a pair that differs in sign alone fails
proc agree {ac sine tolerance} {
    foreach value [list $ac $sine] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            error "'$value' is not a number"
        }
    }
    if {abs($ac) <= $tolerance} {
        return "the sign of $ac is not decided within $tolerance dB"
    }
    within $sine $ac $tolerance
}

test supply-agree {a sine figure 0.99 dB either side of the ac figure agrees, 1.01 dB does not} -body {
    list [agree 4.77 5.76 1.0] [agree 4.77 3.78 1.0] [agree 4.77 5.78 1.0] [agree 4.77 3.76 1.0]
} -result {ok ok {5.78 against 4.77} {3.76 against 4.77}}

test supply-agree-sign {figures that differ in sign alone fail, in either order and near zero} -body {
    list [agree 4.77 -4.77 1.0] [agree -4.77 4.77 1.0] [agree 0.3 -0.3 1.0] [agree -0.3 0.3 1.0]
} -result {{-4.77 against 4.77} {4.77 against -4.77} {the sign of 0.3 is not decided within 1.0 dB} {the sign of -0.3 is not decided within 1.0 dB}}

test supply-agree-garbled {a figure that is no number fails} -body {
    list [catch {agree 4.77 nan 1.0} message] $message [catch {agree {} 4.77 1.0} message] $message
} -result {1 {'nan' is not a number} 1 {'' is not a number}}

# the bench and the sine deck on the receiver netlist at one corner
proc receiver {name corner deck} {
    set header [azuta::study::header [azuta::spec::corner $corner]]
    set includes {}
    foreach cell {tia comparator rx_top} {
        set path [file join $::root build netlist $cell.spice]
        if {![file exists $path]} {
            error "no $path: make netlist writes it"
        }
        lappend includes ".include $path"
    }
    set lines [split [string trimright [slurp [file join $::root benches $deck]]] \n]
    set dir [makeDirectory receiver_$name]
    set fd [open [file join $dir $deck] w]
    puts $fd [join [list "$deck at $corner" {*}$header {*}$includes {*}[lrange $lines 1 end]] \n]
    close $fd
    return [azuta::spice::run_ngspice $dir $deck]
}

# the rejection of the ac run against the 1 MHz part of a transient with a
# 10 mV sine on VDD, read over two whole periods after one of settling
test supply-sine-hand {at tt the ac rejection and the sine transient agree within 1 dB, with one sign} -body {
    azuta::spec::load [file join $root build spec.json]
    set bench [receiver bench tt supply.sp]
    set sine [receiver sine tt supply_sine.sp]
    puts "supply-sine-hand: [string trim [lindex [regexp -all -inline -line {^supply sine: .*$} $sine] end]]"
    lmap ac {psrr_db psrr_diff_db} transient {sine_db sine_diff_db} {
        set got [figure $bench $ac]
        set want [figure $sine $transient]
        puts "supply-sine-hand: $ac [format %.3f $got] dB, $transient [format %.3f $want] dB"
        agree $got $want 1.0
    }
} -result {ok ok}

cleanupTests
