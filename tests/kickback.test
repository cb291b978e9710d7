package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# listed misses: bench faults kept, not run

proc slurp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# fake parameters, which a case may change. z = 9.7 kohm keeps the trip off
# the 0.1 uA grid, where a tie between vout and vref could go either way.
set defaults {z 9.7k rout 1k offset 0 kick 0 lag 1n inn_kick 0}

# exit code and log of the bench, its title line replaced, on a fake rx_top of the fake tia and one fake comparator
proc run {name fake {parameters {}} {changes {}}} {
    set text [join [lrange [split [slurp [file join $::root benches kickback.sp]] \n] 1 end] \n]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the bench has no line '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory kickback_$name]
    set fd [open [file join $dir kickback.sp] w]
    puts $fd [join [list "kickback.sp on $fake" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases kickback_top.spice]" \
        ".include [file join $::root tests cases kickback_tia.spice]" \
        ".include [file join $::root tests cases kickback_$fake.spice]" \
        ".include [file join $::root tests cases clamp_diode.spice]" $text] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b kickback.sp} kickback $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the log of a run that must succeed
proc reading {name fake {parameters {}}} {
    lassign [run $name $fake $parameters] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    return $log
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

# trip and shift against the hand values
proc trip {log current shift} {
    list [within [figure $log trip_ua] $current 0.1] [within [figure $log trip_shift_mv] $shift 1]
}

# exit code, whether trip_ua was printed, and the bench's last message
proc failure {name fake parameters} {
    lassign [run $name $fake $parameters] code log
    set printed [regexp -line {^trip_ua} $log]
    set message [lindex [regexp -all -inline -line {^kickback: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

test kickback-ideal {no kick and no offset: the trip at (1.62 V - 1.5 V) / 9.7 kohm = 12.371 uA} -body {
    set log [reading ideal ideal]
    concat [within [figure $log zt_ohm] 9700 97] [within [figure $log static_ua] 12.371 0.001] \
        [within [figure $log kick_mv] 0 0.1] [trip $log 12.371 0]
} -result {ok ok ok ok ok}

test kickback-zt {z = 4.7 kohm reads as zt_ohm with the trip at 25.532 uA} -body {
    set log [reading zt ideal {z 4.7k}]
    concat [within [figure $log zt_ohm] 4700 47] [trip $log 25.532 0]
} -result {ok ok ok}

# dout high while inp < inn + offset, so a positive offset needs less current
test kickback-offset-positive {an offset of +20 mV moves the trip down to 10.309 uA, a shift of +20 mV} -body {
    trip [reading positive ideal {offset 0.02}] 10.309 20
} -result {ok ok}

test kickback-offset-negative {an offset of -20 mV moves the trip up to 14.433 uA, a shift of -20 mV} -body {
    trip [reading negative ideal {offset -0.02}] 14.433 -20
} -result {ok ok}

test kickback-kick {20 uA into 1 kohm through each decision reads 20 mV and moves the trip up to 14.433 uA} -body {
    set log [reading kick ideal {kick 20u}]
    concat [within [figure $log kick_mv] 20 0.5] [trip $log 14.433 -20]
} -result {ok ok ok}

# the decision 15 ns after the edge falls in the low phase, when the kick is over
test kickback-kick-settled {a kick that is over by the decision reads 20 mV and leaves the trip} -body {
    set log [reading settled ideal {kick 20u lag 15n}]
    concat [within [figure $log kick_mv] 20 0.5] [trip $log 12.371 0]
} -result {ok ok ok}

# VREF behind 10 kohm and 1 pF (10 ns) with 2 uA drawn in each 10 ns high
# phase: it starts the phase 20 mV e / (1 + e) = 5.38 mV low and is
# 20 mV - 14.62 mV exp(-0.1) = 6.77 mV low at the decision 1 ns later, so
# the trip moves up by 6.77 mV / 9.7 kohm to 13.069 uA
test kickback-inn {a clocked 2 uA drawn from INN moves the trip through the VREF network by -6.77 mV} -body {
    set log [reading inn inn {inn_kick 2u}]
    concat [within [figure $log static_ua] 12.371 0.001] [within [figure $log kick_mv] 0 0.1] [trip $log 13.069 -6.77]
} -result {ok ok ok ok}

# half the current, half the shift
test kickback-inn-half {1 uA drawn from INN moves the trip by -3.39 mV} -body {
    trip [reading inn_half inn {inn_kick 1u}] 12.720 -3.39
} -result {ok ok}

test kickback-first-step {a trip of -59.33 uA, between the first two coarse steps} -body {
    trip [reading first ideal {offset 0.695501}] -59.33 695.501
} -result {ok ok}

test kickback-last-step {a trip of 79.33 uA, between the last two coarse steps} -body {
    trip [reading last ideal {offset -0.649501}] 79.33 -649.501
} -result {ok ok}

test kickback-below {a trip of -64.9 uA fails below the coarse span} -body {
    failure below ideal {offset 0.75}
} -result {1 0 {kickback: DOUT is high from the first coarse step, so the trip lies below -60 uA}}

test kickback-above {a trip of 89.7 uA fails above the coarse span} -body {
    failure above ideal {offset -0.75}
} -result {1 0 {kickback: DOUT never rises, so the trip lies above 80 uA}}

test kickback-mid-rail {dout at mid-rail on every sample fails at the first} -body {
    failure mid_rail mid {window 1}
} -result {1 0 {kickback: DOUT undecided at coarse step 0}}

# by hand: the fine step at 12.4 uA sits 0.28 mV past the trip
test kickback-mid-rail-fine {dout at mid-rail within 0.3 mV of the trip fails in the fine staircase} -body {
    failure mid_rail_fine mid {window 0.3m}
} -result {1 0 {kickback: DOUT undecided at fine step 44}}

# by hand: coarse steps read 6 uA low, 8 uA high, 10 and 12 uA low, 14 uA high
test kickback-flip-coarse {decisions that flip over 3.1 uA windows give one trip at the last change} -body {
    trip [reading flip_coarse flip {flip 0.03}] 12.371 0
} -result {ok ok}

# by hand: fine steps read 12.0 uA low, 12.1 and 12.2 uA high, 12.3 uA low, 12.4 uA high
test kickback-flip-fine {decisions that flip over 0.15 uA windows give one trip at the last change} -body {
    trip [reading flip_fine flip {flip 1.5m}] 12.371 0
} -result {ok ok}

# the coarse step at 12 uA lands in a high window, so the last rise
# (12.371 uA) lies above the coarse bracket
test kickback-flip-above-bracket {decisions that flip over 0.26 uA windows give one trip at the last change} -body {
    trip [reading flip_above flip {flip 2.5m}] 12.371 0
} -result {ok ok}

# by hand: before 900 ns the trip is 20.6 uA, after it 50.21 uA, so the
# coarse run brackets 50 to 52 uA and the fine run reads high throughout
test kickback-fine-drift {a trip that moves between the runs fails in the fine staircase} -body {
    failure drift drift {far -0.08 offset -0.367 move 900n}
} -result {1 0 {kickback: the fine staircase starts above the trip}}

# the sample loop of one staircase never moves to the next step
proc endless {name staircase} {
    set from "  let k = k + 1\nend\nif trip < 1\n  echo \"kickback: $staircase"
    set to "  let k = k + 0\nend\nif trip < 1\n  echo \"kickback: $staircase"
    lassign [run $name ideal {} [list $from $to]] code log
    list [expr {$code != 0}] [regexp -line {^trip_ua} $log] [regexp -inline -line {^error: .*$} $log]
}

test kickback-coarse-endless {a coarse staircase that never advances stops after 80 samples with no trip_ua} -body {
    endless coarse_endless {DOUT is high}
} -result {1 0 {{error: kickback bench: more than 80 samples in the coarse staircase}}}

test kickback-fine-endless {a fine staircase that never advances stops after 110 samples with no trip_ua} -body {
    endless fine_endless {the fine staircase starts}
} -result {1 0 {{error: kickback bench: more than 110 samples in the fine staircase}}}

test kickback-missing {a transient that stops at 1000 ns fails with no trip_ua} -body {
    lrange [failure missing abort {abort 1000n}] 0 1
} -result {1 0}

cleanupTests
