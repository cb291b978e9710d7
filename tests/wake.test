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

# fake parameters, times in ns after EN from which the decision is right.
# Rising edges fall 5 + 20 k ns after EN, so each time lies between two
# edges. out and z give a static trip of 0.15 V / 10 kohm = 15 uA, which
# the fake's own trip equals unless a case moves it.
set defaults {lit_vss 0 lit_vdd 0 dark_vss 0 dark_vdd 0 near_lit_vss 0 near_dark_vdd 0
    flip_from -10 flip_to -10 mid_from -10 mid_to -10 high 1 low 0 abort 1
    out 1.5 z 10k trip 15u cinn 1f broken 0}

# exit code and log of the bench, its title line replaced, on the fake rx_top
proc run {name parameters {changes {}}} {
    set text [join [lrange [split [slurp [file join $::root benches wake.sp]] \n] 1 end] \n]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "the bench has no line '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory wake_$name]
    set fd [open [file join $dir wake.sp] w]
    puts $fd [join [list "wake.sp on wake_pattern" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases wake_pattern.spice]" \
        ".include [file join $::root tests cases clamp_diode.spice]" $text] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b wake.sp} wake $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the log of a run that must succeed
proc reading {name parameters {changes {}}} {
    lassign [run $name $parameters $changes] code log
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

set runs {lit_vss lit_vdd dark_vss dark_vdd near_lit_vss near_dark_vdd}

# t_ns and the six runs
proc figures {log} {
    lmap name [list t {*}$::runs] {figure $log ${name}_ns}
}

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# exit code, whether t_ns was printed, and the bench's error line
proc failure {name parameters {changes {}}} {
    lassign [run $name $parameters $changes] code log
    set printed [regexp -line {^t_ns} $log]
    set message [lindex [regexp -inline -line {^error: wake bench: .*$} $log] 0]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

test wake-edges {each run reads its first right edge, and t_ns is the latest} -body {
    figures [reading edges {lit_vss 60 lit_vdd 100 dark_vss 30 dark_vdd 140 near_lit_vss 120 near_dark_vdd 80}]
} -result {145 65 105 45 145 125 85}

test wake-first-edge {decisions right from EN give the first edge, 5 ns} -body {
    figures [reading first {}]
} -result {5 5 5 5 5 5 5}

# the window ends 1000 ns after EN, and its last edge is the 50th, at 985 ns
test wake-last-edge {a decision right only at the last edge of the window reads 985 ns} -body {
    figures [reading last {dark_vdd 980}]
} -result {985 5 5 5 985 5 5}

test wake-past-window {a decision right only at the edge after the window counts as the window} -body {
    set log [reading past {dark_vdd 990}]
    list {*}[figures $log] [regexp -line {^run dark_vdd: no valid edge in 50 decisions, counted as the window$} $log]
} -result {1000 5 5 5 1000 5 5 1}

# design review R5: footer_open leaves no right edge, which must fail the
# row and not void the run
test wake-dead {a receiver that reads dark throughout prints the window for every lit run} -body {
    set log [reading dead {lit_vss 1e6 lit_vdd 1e6 near_lit_vss 1e6}]
    list {*}[figures $log] [llength [regexp -all -inline -line {^run \S*lit_v\S\S: no valid edge.*$} $log]]
} -result {1000 1000 1000 5 5 1000 5 3}

# edges at 205, 225 and 245 ns read wrong
test wake-flip {a decision that is right, flips and comes back counts from its last return} -body {
    figures [reading flip {lit_vss 20 lit_vdd 20 dark_vss 20 dark_vdd 20 near_lit_vss 20 near_dark_vdd 20
        flip_from 200 flip_to 250}]
} -result {265 265 265 265 265 265 265}

test wake-flip-last {a decision wrong at the last edge alone leaves no valid edge} -body {
    figures [reading flip_last {flip_from 980 flip_to 990}]
} -result {1000 1000 1000 1000 1000 1000 1000}

# t_ns is the largest of six runs, with the largest in the first run and in the last
test wake-first-run-latest {the first run, lit from VSS, latest of six gives its time} -body {
    figure [reading first_latest {lit_vss 300 lit_vdd 100 dark_vss 120 dark_vdd 280 near_lit_vss 200 near_dark_vdd 260}] t_ns
} -result 305

test wake-last-run-latest {the last run, near dark from VDD, latest of six gives its time} -body {
    figure [reading last_latest {lit_vss 280 lit_vdd 100 dark_vss 120 dark_vdd 260 near_lit_vss 200 near_dark_vdd 300}] t_ns
} -result 305

test wake-lit-later {lit later than dark gives the lit time} -body {
    figure [reading lit_later {lit_vss 300 dark_vss 100}] t_ns
} -result 305

test wake-dark-later {dark later than lit gives the dark time} -body {
    figure [reading dark_later {lit_vss 100 dark_vss 300}] t_ns
} -result 305

test wake-vdd-later {VQ from VDD later than from VSS gives the time from VDD} -body {
    figure [reading vdd_later {lit_vss 200 lit_vdd 400}] t_ns
} -result 405

test wake-vss-later {VQ from VSS later than from VDD gives the time from VSS} -body {
    figure [reading vss_later {dark_vss 400 dark_vdd 200}] t_ns
} -result 405

test wake-near-later {near the trip later than lit and dark gives the near time, for either near run} -body {
    list [figure [reading near_lit_later {lit_vss 200 dark_vdd 200 near_lit_vss 400}] t_ns] \
        [figure [reading near_dark_later {lit_vss 200 dark_vdd 200 near_dark_vdd 400}] t_ns]
} -result {405 405}

test wake-near-earlier {lit and dark later than both near runs gives their time} -body {
    list [figure [reading lit_vdd_later {lit_vdd 400 near_lit_vss 200 near_dark_vdd 200}] t_ns] \
        [figure [reading dark_vss_later {dark_vss 400 near_lit_vss 200 near_dark_vdd 200}] t_ns]
} -result {405 405}

# the static trip is (1.5 V - VQ + 0.15 V) / 10 kohm, VQ 15 uV under 1.5 V
# on its 1 Gohm leak; 0.3 pF beside the fake's 1 kohm input takes 0.02 ohm of Z_T
test wake-static {the static trip and the near currents come from the op and the ac} -body {
    set log [reading static {}]
    if {![regexp -line {^near-threshold runs at (\S+) uA and (\S+) uA, Z_T (\S+) ohm$} $log -> above below zt]} {
        error "no near-threshold line in '$log'"
    }
    list [within [figure $log static_ua] 15.0015 1e-3] [within $above 18.752 1e-3] [within $below 11.251 1e-3] \
        [within $zt 10000 0.05]
} -result {ok ok ok ok}

test wake-static-zt {z of 5 kohm doubles the static trip and the near currents} -body {
    set log [reading static_zt {z 5k}]
    regexp -line {^near-threshold runs at (\S+) uA and (\S+) uA} $log -> above below
    list [within [figure $log static_ua] 30.003 1e-3] [within $above 37.504 1e-3] [within $below 22.502 1e-3]
} -result {ok ok ok}

# near currents held to 300 uA: z of 640 ohm gives 234.4 uA, 1.25 times
# it 293 uA; 620 ohm gives 241.9 uA and 302.4 uA; 300 ohm gives 500 uA
proc near {log} {
    if {![regexp -line {^near-threshold runs at (\S+) uA and (\S+) uA} $log -> above below]} {
        error "no near-threshold line in '$log'"
    }
    list [format %.1f $above] [format %.1f $below] \
        [regexp -line {^near-threshold lit run held to 300 uA$} $log] \
        [regexp -line {^near-threshold dark run held to 300 uA$} $log]
}

test wake-near-under-cap {a lit near current just under 300 uA is kept} -body {
    near [reading near_under_cap {z 640}]
} -result {293.0 175.8 0 0}

test wake-near-over-cap {a lit near current just over 300 uA is held to 300 uA} -body {
    near [reading near_over_cap {z 620}]
} -result {300.0 181.5 1 0}

test wake-near-both-capped {a static trip of 500 uA holds both near runs to 300 uA} -body {
    near [reading near_both_capped {z 300}]
} -result {300.0 300.0 1 1}

# the fake's own trip just past 1.25 and 0.75 times the static trip
test wake-near-lit-right {a trip of 1.24 times the static one reads light at 1.25 times it} -body {
    figures [reading near_lit_right {trip 18.6u near_lit_vss 40}]
} -result {45 5 5 5 5 45 5}

test wake-near-lit-wrong {a trip of 1.26 times the static one reads dark at 1.25 times it, counted as the window} -body {
    set log [reading near_lit_wrong {trip 18.9u near_lit_vss 40}]
    list {*}[figures $log] [regexp -line {^run near_lit_vss: no valid edge in 50 decisions, counted as the window$} $log]
} -result {1000 5 5 5 5 1000 5 1}

test wake-near-dark-right {a trip of 0.76 times the static one reads dark at 0.75 times it} -body {
    figures [reading near_dark_right {trip 11.4u near_dark_vdd 40}]
} -result {45 5 5 5 5 5 45}

test wake-near-dark-wrong {a trip of 0.74 times the static one reads light at 0.75 times it, counted as the window} -body {
    set log [reading near_dark_wrong {trip 11.1u near_dark_vdd 40}]
    list {*}[figures $log] [regexp -line {^run near_dark_vdd: no valid edge in 50 decisions, counted as the window$} $log]
} -result {1000 5 5 5 5 5 1000 1}

test wake-high-level {a high of 81% of the supply reads as high} -body {
    figure [reading high_level {high 0.81}] t_ns
} -result 5

test wake-high-undecided {a high of 79% of the supply stops the run at the first sample} -body {
    failure high_undecided {high 0.79}
} -result {1 0 {error: wake bench: run lit_vss, dout reads 2.607 V at 318.05 ns, neither high nor low}}

test wake-low-level {a low of 19% of the supply reads as low} -body {
    figure [reading low_level {low 0.19}] t_ns
} -result 5

test wake-low-undecided {a low of 21% of the supply stops the run at the first dark sample} -body {
    failure low_undecided {low 0.21}
} -result {1 0 {error: wake bench: run dark_vss, dout reads 0.693 V at 318.05 ns, neither high nor low}}

test wake-mid-rail {dout at mid-rail at two edges stops the run at the first} -body {
    failure mid_rail {mid_from 100 mid_to 130}
} -result {1 0 {error: wake bench: run lit_vss, dout reads 1.65 V at 418.05 ns, neither high nor low}}

test wake-missing {a transient that stops at 800 ns leaves the sample at 818 ns missing} -body {
    failure missing {abort 800n}
} -result {1 0 {error: wake bench: run lit_vss, no dout sample at 818.05 ns}}

test wake-no-enable {an EN that never rises stops the run} -body {
    failure no_enable {} {{ven en 0 dc {vdd} pwl(0 0 305n 0 305.1n {vdd})} {ven en 0 dc {vdd} pwl(0 0 1 0)}}
} -result {1 0 {error: wake bench: run lit_vss, no EN edge}}

test wake-no-clock {a CLK held low stops the run} -body {
    failure no_clock {} {{vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)} {vclk clk 0 0}}
} -result {1 0 {error: wake bench: run lit_vss, fewer than two CLK edges after EN}}

test wake-no-op {an op that fails leaves no static trip and no t_ns} -body {
    failure no_op {broken 1}
} -result {1 0 {error: wake bench: no static trip, VOUT or VREF is missing or outside the rails}}

test wake-vout-rail {VOUT 1 mV outside either rail at the op stops the run, 1 mV inside does not} -body {
    list [lrange [failure vout_under {out -0.001}] 0 1] [lrange [failure vout_over {out 3.301}] 0 1] \
        [within [figure [reading vout_over_vss {out 0.001}] static_ua] -134.9 0.01] \
        [within [figure [reading vout_under_vdd {out 3.299}] static_ua] 194.9 0.01]
} -result {{1 0} {1 0} ok ok}

test wake-no-ac {an ac that does not run leaves no static trip and no t_ns} -body {
    failure no_ac {} {{ac lin 1 1meg 1meg} {ac lin 1 2meg 2meg}}
} -result {1 0 {error: wake bench: no static trip, the ac at 1 MHz did not run}}

test wake-no-zt {a VOUT that does not move with the input leaves no static trip and no t_ns} -body {
    failure no_zt {z 0}
} -result {1 0 {error: wake bench: no static trip, Z_T at 1 MHz is not positive}}

# 10 kohm and 2 pF to 1.5 V: 20 ns ln(1500 / 5) from VSS and 20 ns ln(1800 / 5) from VDD
test wake-vq-settling {the settling of VQ to 5 mV is read from the last excursion} -body {
    set log [reading settling {}]
    lmap from {vss vdd} want {114.08 117.65} {
        if {![regexp -line "^run lit_$from: vq settles to 5 mV of (\\S+) V in (\\S+) ns$" $log -> final settle]} {
            error "no settling from $from in '$log'"
        }
        list [expr {abs($final - 1.5) < 1e-3}] [expr {abs($settle - $want) < 0.5 ? "ok" : $settle}]
    }
} -result {{1 ok} {1 ok}}

proc lag {log run} {
    if {![regexp -line "^run $run: vref follows its source with a time constant of (\\S+) ns over a swing of (\\S+) V to (\\S+) V$" \
            $log -> tau before after]} {
        error "no vref time constant for $run in '$log'"
    }
    return [list $tau $before $after]
}

# 10 kohm times 1 pF and the fake's INN capacitance
test wake-vref-lag {VREF lags its source by 10 kohm times 1.001 pF, and by twice that with 1 pF more on INN} -body {
    set small [reading lag_small {}]
    set large [reading lag_large {cinn 1p}]
    list {*}[lmap run {lit_vss dark_vdd} {
        lassign [lag $small $run] tau before after
        list [within $tau 10.01 0.05] [within $before [expr {$run eq "lit_vss" ? -0.15 : 3.15}] 1e-3] [within $after 1.35 1e-3]
    }] [within [lindex [lag $large lit_vss] 0] 20.0 0.1]
} -result {{ok ok ok} {ok ok ok} ok}

# VQ held at its rail until 100 ns keeps that level on the fake's 1 Gohm
# leak until EN, so VREF is 150 mV under it there, and VQ then settles to
# 5 mV of 1.5 V in 20 ns ln(1500 / 5) from VSS and 20 ns ln(1800 / 5) from VDD
test wake-starts {every run starts VQ at its own rail and VREF 150 mV under it at EN} -body {
    set log [reading starts {}]
    lmap run $runs {
        set high [string match *_vdd $run]
        lassign [lag $log $run] tau before after
        if {![regexp -line "^run $run: vq settles to 5 mV of \\S+ V in (\\S+) ns$" $log -> settle]} {
            error "no settling for $run in '$log'"
        }
        set hand [expr {20 * log(abs($high * 3.3 - 1.5) / 5e-3)}]
        list $run [within $before [expr {$high * 3.3 - 0.15}] 1e-3] [within $settle $hand 0.5]
    }
} -result {{lit_vss ok ok} {lit_vdd ok ok} {dark_vss ok ok} {dark_vdd ok ok} {near_lit_vss ok ok} {near_dark_vdd ok ok}}

# a current into VQ while EN is high moves the fake's level through its
# 10 kohm against the 1 Gohm leak, and VREF follows 150 mV under it
proc lifted {vref} {
    set current [format %.8e [expr {(($vref + 0.15) * (1 + 1e-5) - 1.5) / 1e4}]]
    list {cvq vq 0 2p} "cvq vq 0 2p\nblift 0 vq i = v(en) > v(vdd) / 2 ? $current : 0"
}

test wake-vref-rail {VREF 1 mV outside either rail at the op stops the run, 1 mV inside does not} -body {
    set outside {1 0 {error: wake bench: no static trip, VOUT or VREF is missing or outside the rails}}
    list [expr {[failure vref_under {} [lifted -0.001]] eq $outside}] \
        [expr {[failure vref_over {} [lifted 3.301]] eq $outside}] \
        [within [figure [reading vref_over_vss {} [lifted 0.001]] static_ua] 149.9 0.01] \
        [within [figure [reading vref_under_vdd {} [lifted 3.299]] static_ua] -179.9 0.01]
} -result {1 1 ok ok}

# rising edges 16.7 ns apart from 310.65 ns put 60 in the window, 16.5 ns
# apart from 307.05 ns put 61 there
test wake-sample-limit {60 samples in the window are read, 61 stop the run} -body {
    set clock {vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)}
    set log [reading samples_60 {} [list $clock {vclk clk 0 pulse(0 {vdd} 10n 100p 100p 8.2n 16.7n)}]]
    list [figure $log t_ns] [regexp -line {^run near_dark_vdd: valid from edge 0 of 60 decisions$} $log] \
        [failure samples_61 {} [list $clock {vclk clk 0 pulse(0 {vdd} 10n 100p 100p 8.1n 16.5n)}]]
} -result {5.6 1 {1 0 {error: wake bench: run lit_vss, more than 60 samples in the window}}}

test wake-endless {a sample loop that never moves to the next edge stops at 60 samples} -body {
    failure endless {} {{    let k = k + 1} {    let k = k + 0}}
} -result {1 0 {error: wake bench: run lit_vss, more than 60 samples in the window}}

# the dark runs of the bench on the receiver netlist at one corner, run once
proc receiver {corner} {
    if {[info exists ::receiver($corner)]} {
        return $::receiver($corner)
    }
    set header [azuta::study::header [azuta::spec::corner $corner]]
    set includes {}
    foreach cell {tia comparator rx_top} {
        set path [file join $::root build netlist $cell.spice]
        if {![file exists $path]} {
            error "no $path: make netlist writes it"
        }
        lappend includes ".include $path"
    }
    set lines [split [string trimright [slurp [file join $::root benches wake.sp]]] \n]
    set text [join [lrange $lines 1 end] \n]
    if {[string first {foreach run 1 2 3 4 5 6} $text] < 0} {
        error "the bench has no line 'foreach run 1 2 3 4 5 6'"
    }
    set text [string map {{foreach run 1 2 3 4 5 6} {foreach run 3 4}} $text]
    set dir [makeDirectory receiver_$corner]
    set fd [open [file join $dir wake.sp] w]
    puts $fd [join [list "wake.sp, dark runs at $corner" {*}$header {*}$includes $text] \n]
    close $fd
    set ::receiver($corner) [azuta::spice::run_ngspice $dir wake.sp]
    return $::receiver($corner)
}

# the replica settles 2 pF as one pole, C / (gm_n + gm_p) with the switch
# degeneration of the tool, times ln of the start error over 5 mV
test wake-vq-hand {VQ settling at ss_hot_low within a factor of 2 of the replica's time constant} -body {
    azuta::spec::load [file join $root build spec.json]
    set corner [azuta::spec::corner ss_hot_low]
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set azuta::predict::tables [file join $root build gmid]
    set replica [dict get $sizing replica]
    set devices [azuta::predict::stage_devices [dict replace $sizing l [dict get $replica l]] $corner \
        [dict get $replica fingers] [dict get $replica headers] [dict get $replica footers]]
    set farad [expr {2e-12 + [dict get $devices cgg] + [dict get $devices cdd]}]
    set tau [expr {$farad / [dict get $devices gm]}]
    set level [dict get $devices v]

    set log [receiver ss_hot_low]
    lmap from {vss vdd} start [list 0.0 [dict get $corner vdd]] {
        if {![regexp -line "^run dark_$from: vq settles to 5 mV of \\S+ V in (\\S+) ns$" $log -> settle]} {
            error "no settling from $from in '$log'"
        }
        set hand [expr {$tau * log(abs($start - $level) / 5e-3) * 1e9}]
        set ratio [expr {$settle / $hand}]
        puts "vq from $from: [format %.1f $settle] ns against [format %.1f $hand] ns by hand, ratio [format %.2f $ratio]"
        expr {$ratio > 0.5 && $ratio < 2.0 ? "ok" : "$settle ns against $hand ns"}
    }
} -result {ok ok}

# 10 kohm times 1 pF and the comparator's input capacitance from the sizing
test wake-vref-hand {VREF time constant at ss_hot_low within 20% of 10 kohm times its node capacitance} -body {
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set inn [dict get $sizing comparator cin average]
    set hand [expr {10e3 * (1e-12 + $inn) * 1e9}]
    set log [receiver ss_hot_low]
    lmap run {dark_vss dark_vdd} {
        set tau [lindex [lag $log $run] 0]
        set ratio [expr {$tau / $hand}]
        puts "vref in $run: [format %.2f $tau] ns against [format %.2f $hand] ns by hand (INN [format %.1f [expr {$inn * 1e15}]] fF), ratio [format %.3f $ratio]"
        expr {$ratio > 0.8 && $ratio < 1.25 ? "ok" : "$tau ns against $hand ns"}
    }
} -result {ok ok}

cleanupTests
