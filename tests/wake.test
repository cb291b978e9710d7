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
# Rising edges fall 5 + 20 k ns after EN, so each time lies between two edges.
set defaults {lit_vss 0 lit_vdd 0 dark_vss 0 dark_vdd 0 flip_from -10 flip_to -10
    mid_from -10 mid_to -10 high 1 low 0 abort 1}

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
        ".include [file join $::root tests cases wake_pattern.spice]" $text] \n]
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

# t_ns and the four runs
proc figures {log} {
    lmap name {t_ns lit_vss_ns lit_vdd_ns dark_vss_ns dark_vdd_ns} {figure $log $name}
}

# exit code, whether t_ns was printed, and the bench's error line
proc failure {name parameters {changes {}}} {
    lassign [run $name $parameters $changes] code log
    set printed [regexp -line {^t_ns} $log]
    set message [lindex [regexp -inline -line {^error: wake bench: .*$} $log] 0]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

test wake-edges {each run reads its first right edge, and t_ns is the latest} -body {
    figures [reading edges {lit_vss 60 lit_vdd 100 dark_vss 30 dark_vdd 140}]
} -result {145 65 105 45 145}

test wake-first-edge {decisions right from EN give the first edge, 5 ns} -body {
    figures [reading first {}]
} -result {5 5 5 5 5}

test wake-last-edge {a decision right only at the last edge of the window reads 1985 ns} -body {
    figures [reading last {dark_vdd 1980}]
} -result {1985 5 5 5 1985}

test wake-past-window {a decision right only after the window counts as the window} -body {
    set log [reading past {dark_vdd 1990}]
    list {*}[figures $log] [regexp -line {^dark run from vdd: no valid edge in 100 decisions, counted as the window$} $log]
} -result {2000 5 5 5 2000 1}

# design review R5: footer_open leaves no right edge, which must fail the
# row and not void the run
test wake-dead {a receiver that reads dark throughout prints the window for both lit runs} -body {
    set log [reading dead {lit_vss 1e6 lit_vdd 1e6}]
    list {*}[figures $log] [llength [regexp -all -inline -line {^lit run from v\S\S: no valid edge.*$} $log]]
} -result {2000 2000 2000 5 5 2}

# edges at 205, 225 and 245 ns read wrong
test wake-flip {a decision that is right, flips and comes back counts from its last return} -body {
    figures [reading flip {lit_vss 20 lit_vdd 20 dark_vss 20 dark_vdd 20 flip_from 200 flip_to 250}]
} -result {265 265 265 265 265}

test wake-flip-last {a decision wrong at the last edge alone leaves no valid edge} -body {
    figures [reading flip_last {flip_from 1980 flip_to 1990}]
} -result {2000 2000 2000 2000 2000}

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

test wake-high-level {a high of 81% of the supply reads as high} -body {
    figure [reading high_level {high 0.81}] t_ns
} -result 5

test wake-high-undecided {a high of 79% of the supply stops the run at the first sample} -body {
    failure high_undecided {high 0.79}
} -result {1 0 {error: wake bench: lit run from vss, dout reads 2.607 V at 1018.05 ns, neither high nor low}}

test wake-low-level {a low of 19% of the supply reads as low} -body {
    figure [reading low_level {low 0.19}] t_ns
} -result 5

test wake-low-undecided {a low of 21% of the supply stops the run at the first dark sample} -body {
    failure low_undecided {low 0.21}
} -result {1 0 {error: wake bench: dark run from vss, dout reads 0.693 V at 1018.05 ns, neither high nor low}}

test wake-mid-rail {dout at mid-rail at two edges stops the run at the first} -body {
    failure mid_rail {mid_from 100 mid_to 130}
} -result {1 0 {error: wake bench: lit run from vss, dout reads 1.65 V at 1118.05 ns, neither high nor low}}

test wake-missing {a transient that stops at 1500 ns leaves the sample at 1518 ns missing} -body {
    failure missing {abort 1500n}
} -result {1 0 {error: wake bench: lit run from vss, no dout sample at 1518.05 ns}}

test wake-no-enable {an EN that never rises stops the run} -body {
    failure no_enable {} {{ven en 0 pwl(0 0 1005n 0 1005.1n {vdd})} {ven en 0 0}}
} -result {1 0 {error: wake bench: lit run from vss, no EN edge}}

test wake-no-clock {a CLK held low stops the run} -body {
    failure no_clock {} {{vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)} {vclk clk 0 0}}
} -result {1 0 {error: wake bench: lit run from vss, fewer than two CLK edges after EN}}

# 10 kohm and 2 pF to 1.5 V: 20 ns ln(1500 / 5) from VSS and 20 ns ln(1800 / 5) from VDD
test wake-vq-settling {the settling of VQ to 5 mV is read from the last excursion} -body {
    set log [reading settling {}]
    lmap from {vss vdd} want {114.08 117.65} {
        if {![regexp -line "^lit run from $from: vq settles to 5 mV of (\\S+) V in (\\S+) ns$" $log -> final settle]} {
            error "no settling from $from in '$log'"
        }
        list [expr {abs($final - 1.5) < 1e-3}] [expr {abs($settle - $want) < 0.5 ? "ok" : $settle}]
    }
} -result {{1 ok} {1 ok}}

# the dark runs of the bench on the receiver netlist at one corner
proc receiver {name corner} {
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
    if {[string first {foreach light 1 0} $text] < 0} {
        error "the bench has no line 'foreach light 1 0'"
    }
    set text [string map {{foreach light 1 0} {foreach light 0}} $text]
    set dir [makeDirectory receiver_$name]
    set fd [open [file join $dir wake.sp] w]
    puts $fd [join [list "wake.sp, dark runs at $corner" {*}$header {*}$includes $text] \n]
    close $fd
    return [azuta::spice::run_ngspice $dir wake.sp]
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

    set log [receiver hand ss_hot_low]
    lmap from {vss vdd} start [list 0.0 [dict get $corner vdd]] {
        if {![regexp -line "^dark run from $from: vq settles to 5 mV of \\S+ V in (\\S+) ns$" $log -> settle]} {
            error "no settling from $from in '$log'"
        }
        set hand [expr {$tau * log(abs($start - $level) / 5e-3) * 1e9}]
        set ratio [expr {$settle / $hand}]
        puts "vq from $from: [format %.1f $settle] ns against [format %.1f $hand] ns by hand, ratio [format %.2f $ratio]"
        expr {$ratio > 0.5 && $ratio < 2.0 ? "ok" : "$settle ns against $hand ns"}
    }
} -result {ok ok}

cleanupTests
