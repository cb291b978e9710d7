package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

# listed misses: bench faults kept, not run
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

# fake parameters, delays in ns and levels as shares of the supply
set defaults {rise 0.8 fall 1.3 low 0 high 1 share 0.5}

# exit code and log of the bench, its title line replaced, on the fake
# comparator and the fake reference
proc run {name parameters {reference offset_reference}} {
    set lines [lrange [split [slurp [file join $::root benches decision.sp]] \n] 1 end]
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory decision_$name]
    set fd [open [file join $dir decision.sp] w]
    set header [list "decision.sp on decision_delay" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases decision_delay.spice]"]
    if {$reference ne ""} {
        lappend header ".include [file join $::root tests cases $reference.spice]"
    }
    puts $fd [join [list {*}$header {*}$lines] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b decision.sp} decision $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

# the log of a run that must succeed
proc reading {name parameters} {
    lassign [run $name $parameters] code log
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

# both figures against the fake's delays, to 10 ps
proc delays {log rise fall} {
    list [within [figure $log decide_rise_ns] $rise 0.01] [within [figure $log decide_fall_ns] $fall 0.01]
}

# exit code, whether a decide_ figure was printed, and the bench's error line
proc failure {name parameters {reference offset_reference}} {
    lassign [run $name $parameters $reference] code log
    set printed [regexp -line {^decide_} $log]
    set message [lindex [regexp -inline -line {^error: decision bench: .*$} $log] 0]
    return [list [expr {$code != 0}] $printed [expr {$message ne ""}]]
}

test decision-rise-faster {a rise of 0.8 ns and a fall of 1.3 ns read as such} -body {
    delays [reading rise_faster {rise 0.8 fall 1.3}] 0.8 1.3
} -result {ok ok}

test decision-fall-faster {a rise of 1.3 ns and a fall of 0.8 ns read as such} -body {
    delays [reading fall_faster {rise 1.3 fall 0.8}] 1.3 0.8
} -result {ok ok}

test decision-common-mode {INN sits 150 mV under VQ and the bench prints it} -body {
    regexp -inline -line {^decision bench: .*$} [reading common {share 0.45}]
} -result {{decision bench: INN held at 1.335 V}}

test decision-reference-missing {a deck without vq_reference fails with no figure} -body {
    lrange [failure missing_reference {} ""] 0 1
} -result {1 0}

# these three were listed misses while the bench checked none of its meas
test decision-never-rises {DOUT held under VDD/2 fails with no figure} -body {
    failure never_rises {high 0.49}
} -result {1 0 1}

test decision-never-falls {DOUT held over VDD/2 fails with no figure} -body {
    failure never_falls {low 0.51}
} -result {1 0 1}

test decision-late-fall {a fall 25 ns after the third edge, past the end of the run, fails with no figure} -body {
    failure late_fall {fall 25}
} -result {1 0 1}

# CLKI is high for 10 ns between its 50% crossings
test decision-inside-phase {a rise and a fall of 9.8 ns, inside the high phase, are timed} -body {
    delays [reading inside_phase {rise 9.8 fall 9.8}] 9.8 9.8
} -result {ok ok}

test decision-rise-past-phase {a rise of 10.2 ns, after CLKI has fallen, fails with no figure} -body {
    failure rise_past_phase {rise 10.2}
} -result {1 0 1}

test decision-fall-past-phase {a fall of 10.2 ns, after CLKI has fallen, fails with no figure} -body {
    failure fall_past_phase {fall 10.2}
} -result {1 0 1}

test decision-levels {DOUT from 49% to 51% of the supply, just across VDD/2, is timed} -body {
    delays [reading levels {low 0.49 high 0.51}] 0.8 1.3
} -result {ok ok}

# the comparator's figures at one corner in the bench manual, section decision
proc manual {corner} {
    set text [slurp [file join $::root doc benches.md]]
    set start [string first "\n## decision\n" $text]
    if {$start < 0} {
        error "doc/benches.md has no section decision"
    }
    set section [string range $text $start [string first "\n## " $text $start+1]]
    if {![regexp -line "^\\| $corner \\| (\\S+) \\| (\\S+) \\| (\\S+) \\|\\s*$" $section -> inn rise fall]} {
        error "doc/benches.md, section decision, has no row for $corner"
    }
    foreach value [list $inn $rise $fall] {
        if {![string is double -strict $value]} {
            error "doc/benches.md, section decision, row $corner: '$value' is not a number"
        }
    }
    return [list $inn $rise $fall]
}

# the sized comparator and the generated reference without mismatch, as signoff sim runs the bench
test decision-hand-check {at tt the bench reads the manual's common mode and both decision times within 5%} -body {
    set netlists [file join $root build netlist]
    foreach file {comparator.spice vq_reference.spice} {
        if {![file exists [file join $netlists $file]]} {
            error "no [file join $netlists $file]: make netlist writes it"
        }
    }
    azuta::spec::load [file join $root build spec.json]
    set corner [azuta::spec::corner tt]
    dict with corner {}
    set lines [lrange [split [slurp [file join $root benches decision.sp]] \n] 1 end]
    set dir [makeDirectory hand_check]
    set fd [open [file join $dir decision.sp] w]
    puts $fd [join [list "decision.sp at tt" [azuta::spice::library $process $res $cap] ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $netlists vq_reference.spice]" ".include [file join $root cells comp_half comp_half.spice]" \
        ".include [file join $netlists comparator.spice]" {*}$lines] \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir decision.sp]
    if {![regexp -line {^decision bench: INN held at (\S+) V$} $log -> common]} {
        error "no common mode in '$log'"
    }
    set rise [figure $log decide_rise_ns]
    set fall [figure $log decide_fall_ns]
    lassign [manual tt] want_common want_rise want_fall
    puts [format "decision-hand-check: INN %.3f V, rise %.3f ns, fall %.3f ns; manual %.3f V, %.2f ns, %.2f ns" \
        $common $rise $fall $want_common $want_rise $want_fall]
    list [within $common $want_common 0.002] [within $rise $want_rise [expr {0.05 * $want_rise}]] \
        [within $fall $want_fall [expr {0.05 * $want_fall}]]
} -result {ok ok ok}

cleanupTests
