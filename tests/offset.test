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

# exit code and log of a deck, its title line replaced, around one fake comparator
proc run {name fake parameters {changes {}} {deck offset.sp}} {
    set lines [lrange [split [slurp [file join $::root benches $deck]] \n] 1 end]
    set text [join $lines \n]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the bench has no line '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set dir [makeDirectory offset_$name]
    set fd [open [file join $dir offset.sp] w]
    puts $fd [join [list "$deck on $fake" ".param vdd=3.3 $parameters" \
        ".include [file join $::root tests cases $fake.spice]" $text] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b offset.sp} offset $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the log of a run that must succeed
proc reading {name fake parameters {changes {}}} {
    lassign [run $name $fake $parameters $changes] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    return $log
}

proc vos {log} {
    set values [regexp -all -inline -line {^vos_mv = (\S+)\s*$} $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "not one vos_mv in '$log'"
    }
    return [lindex $values 1]
}

proc bracket {log kind} {
    if {![regexp -line "^$kind bracket: (\\S+) mV to (\\S+) mV\\s*$" $log -> from to]} {
        error "no $kind bracket in '$log'"
    }
    return [list $from $to]
}

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# a bracket of this width in the given order that holds the trip
proc holds {pair trip width order} {
    lassign $pair from to
    set sense [expr {$to > $from ? "rising" : "falling"}]
    if {$sense ne $order || abs(abs($to - $from) - $width) > 1e-6
            || $trip < min($from, $to) || $trip > max($from, $to)} {
        return "$from to $to for $trip"
    }
    return ok
}

# exit code, whether vos_mv was printed, and the bench's error line
proc failure {name fake parameters} {
    lassign [run $name $fake $parameters] code log
    set printed [regexp -line {^vos_mv} $log]
    set message [lindex [regexp -inline -line {^error: offset bench: .*$} $log] 0]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

set falling {{vbase base 0 dc -0.3} {vbase base 0 dc 0.3} {vstep step 0 dc 0.01} {vstep step 0 dc -0.01}}

test offset-positive {an offset of +37.3 mV is read within 0.5 mV} -body {
    set log [reading positive offset_ideal "trip=0.0373 sense=1"]
    list [within [vos $log] 37.3 0.5] [holds [bracket $log coarse] 37.3 10 rising] [holds [bracket $log fine] 37.3 0.5 rising]
} -result {ok ok ok}

test offset-negative {an offset of -12.6 mV is read within 0.5 mV} -body {
    set log [reading negative offset_ideal "trip=-0.0126 sense=1"]
    list [within [vos $log] -12.6 0.5] [holds [bracket $log coarse] -12.6 10 rising]
} -result {ok ok}

test offset-first-step {a trip between the first two coarse steps} -body {
    set log [reading first offset_ideal "trip=-0.2963 sense=1"]
    list [within [vos $log] -296.3 0.5] [holds [bracket $log coarse] -296.3 10 rising]
} -result {ok ok}

test offset-last-step {a trip between the last two coarse steps} -body {
    set log [reading last offset_ideal "trip=0.2963 sense=1"]
    list [within [vos $log] 296.3 0.5] [holds [bracket $log coarse] 296.3 10 rising]
} -result {ok ok}

test offset-above-span {an offset of +305 mV prints the upper bound} -body {
    set log [reading above offset_ideal "trip=0.305 sense=1"]
    list [vos $log] [regexp -line {^no trip .*: dout high at every step, the offset lies above the span$} $log]
} -result {300 1}

test offset-below-span {an offset of -305 mV prints the lower bound} -body {
    set log [reading below offset_ideal "trip=-0.305 sense=1"]
    list [vos $log] [regexp -line {^no trip .*: dout low at every step, the offset lies below the span$} $log]
} -result {-300 1}

test offset-inverted {an inverted comparator, dout rising on the rising staircase} -body {
    set log [reading inverted offset_ideal "trip=0.0373 sense=-1"]
    list [within [vos $log] 37.3 0.5] [holds [bracket $log coarse] 37.3 10 rising] [holds [bracket $log fine] 37.3 0.5 rising]
} -result {ok ok ok}

test offset-falling {a falling staircase, dout rising} -body {
    set log [reading falling offset_ideal "trip=-0.0126 sense=1" $falling]
    list [within [vos $log] -12.6 0.5] [holds [bracket $log coarse] -12.6 10 falling] [holds [bracket $log fine] -12.6 0.5 falling]
} -result {ok ok ok}

test offset-falling-inverted {a falling staircase on an inverted comparator, dout falling} -body {
    set log [reading falling_inverted offset_ideal "trip=0.0373 sense=-1" $falling]
    list [within [vos $log] 37.3 0.5] [holds [bracket $log coarse] 37.3 10 falling]
} -result {ok ok}

test offset-flip-coarse {decisions that flip over 10 mV windows give one coarse bracket at the last change} -body {
    set log [reading flip_coarse offset_flip "trip=0.0373 flip=0.01"]
    list [within [vos $log] 37.3 0.5] [holds [bracket $log coarse] 37.3 10 rising]
} -result {ok ok}

test offset-flip-fine {decisions that flip over 1 mV windows give one fine bracket at the last change} -body {
    set log [reading flip_fine offset_flip "trip=-0.0126 flip=0.001"]
    list [within [vos $log] -12.6 0.5] [holds [bracket $log fine] -12.6 0.5 rising]
} -result {ok ok}

test offset-ramp {the slow ramp deck reads the first fall within 0.5 mV} -body {
    lassign [run ramp offset_ideal "trip=0.0373 sense=1 center_mv=37.25" {} offset_ramp.sp] code log
    if {$code || ![regexp -line {^ramp_mv = (\S+)\s*$} $log -> value]} {
        error "no ramp_mv: $log"
    }
    within $value 37.3 0.5
} -result ok

test offset-mid-rail {dout at mid-rail on every sample fails at the first} -body {
    failure mid_rail offset_mid "trip=0.0373 window=1"
} -result {1 0 {error: offset bench: dout reads 1.65 V at 18 ns, neither high nor low}}

test offset-mid-rail-fine {dout at mid-rail within 1 mV of the trip fails in the fine staircase} -body {
    lassign [run mid_rail_fine offset_mid "trip=0.0373 window=0.001"] code log
    list [expr {$code != 0}] [regexp -line {^vos_mv} $log] [bracket $log coarse] \
        [regexp -line {^error: offset bench: dout reads 1.65 V at \S+ ns, neither high nor low$} $log]
} -result {1 0 {30 40} 1}

test offset-missing {a transient that stops at 500 ns leaves the sample at 518 ns missing} -body {
    failure missing offset_abort "trip=0.0373 abort=500n"
} -result {1 0 {error: offset bench: dout reads 1.65 V at 518 ns, neither high nor low}}

test offset-fine-no-trip {a trip that moves away before the fine staircase fails} -body {
    failure drift offset_drift "trip=0.0373 far=0.2 move=650n"
} -match glob -result {1 0 {error: offset bench: no trip in the fine staircase from *}}

# one mismatch sample of the sized comparator, build/netlist/comparator.spice
proc sample {name seed deck {parameters {}}} {
    set netlist [file join $::root build netlist comparator.spice]
    if {![file exists $netlist]} {
        error "no $netlist: make netlist writes it"
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [lrange [split [slurp [file join $::root benches $deck]] \n] 1 end]
    set dir [makeDirectory sample_$name]
    set fd [open [file join $dir deck.sp] w]
    puts $fd [join [list "$deck, sample $seed" ".lib $kit tt_mm" ".option seed=$seed" ".temp 27" \
        ".param vdd=3.3 $parameters" ".include [file join $::root cells comp_half comp_half.spice]" \
        ".include $netlist" {*}$lines] \n]
    close $fd
    return [azuta::spice::run_ngspice $dir deck.sp]
}

test offset-seed-repeats {one seed twice gives one offset, and a slow ramp at that seed agrees within 2 mV} -body {
    set first [vos [sample first 11 offset.sp]]
    set second [vos [sample second 11 offset.sp]]
    set log [sample ramp 11 offset_ramp.sp "center_mv=$first"]
    if {![regexp -line {^ramp_mv = (\S+)\s*$} $log -> ramp]} {
        error "the ramp deck printed no ramp_mv"
    }
    list [expr {$first == $second}] [within $ramp $first 2.0]
} -result {1 ok}

# design review K1: with X on the upper nfet of the nand2 the trip moved
# with the previous decision by 5 to 13 mV
test offset-no-hysteresis {the sized comparator without mismatch trips alike on a rising and a falling staircase} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set netlist [file join $::root build netlist comparator.spice]
    set bench [join [lrange [split [slurp [file join $::root benches offset.sp]] \n] 1 end] \n]
    set found {}
    foreach {name changes} [list rising {} falling $::falling] {
        set text $bench
        foreach {from to} $changes {
            set text [string map [list $from $to] $text]
        }
        set dir [makeDirectory hysteresis_$name]
        set fd [open [file join $dir deck.sp] w]
        puts $fd [join [list "offset, $name" ".lib $kit tt" ".temp 27" ".param vdd=3.3" \
            ".include [file join $::root cells comp_half comp_half.spice]" ".include $netlist" $text] \n]
        close $fd
        lappend found [vos [azuta::spice::run_ngspice $dir deck.sp]]
    }
    within [lindex $found 0] [lindex $found 1] 1.0
} -result ok

cleanupTests
