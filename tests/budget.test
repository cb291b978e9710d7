package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

# listed misses: wrong expectations kept, not run
testConstraint listedMiss 0

set cases [file join $root tests cases]
set run [file join $cases budget_run]
set corners {tt ss_hot_low ss_hot_low_rlow ss_cold_low ff_cold_high ff_hot_high ff_hot_low sf_hot_low fs_hot_low sf_cold_high fs_cold_high}

proc slurp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

proc log {corner} {
    file join $::run spec kickback $corner run.log
}

proc message {script} {
    catch {uplevel 1 $script} text
    return $text
}

# exit code and output of bin/azuta budget
proc command {arguments} {
    set status [catch {exec tclsh [file join $::root bin azuta] budget {*}$arguments 2>@1} output options]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}] $output]
}

test budget-limits {20 mV for the comparator and 150 mV of margin from the specification} -body {
    azuta::spec::load [file join $root build spec.json]
    azuta::threshold::limits
} -result {comparator_mv 20 margin_mv 150}

test budget-run {signoff's values and the eleven kickback logs of the case: 18.72 + 20 + 5.04 mV} -body {
    set result [azuta::threshold::check $run $corners 20 150]
    list [format %.2f [dict get $result thresh_mv]] [format %.2f [dict get $result shift_mv]] \
        [dict get $result shift_corner] [format %.2f [dict get $result sum_mv]]
} -result {18.72 5.04 ss_hot_low_rlow 43.76}

test budget-past {125.01 + 20 + 5 mV exceeds 150 mV, 124.99 + 20 + 5 mV does not} -body {
    list [message {azuta::threshold::budget {-10 125.01} {tt 5} 20 150}] \
        [format %.2f [dict get [azuta::threshold::budget {-10 124.99} {tt 5} 20 150] sum_mv]]
} -result {{threshold budget: 150.01 mV (thresh 3 sigma 125.01, comparator 20, trip shift 5.00 at tt) exceeds the 150 mV margin} 149.99}

# listed miss: the expectation wrote the size of a whole number as a double
test budget-spread-side {the lower side of the spread counts by its size, in either order} -constraints listedMiss -body {
    list [dict get [azuta::threshold::budget {-18 13} {tt 1} 20 150] thresh_mv] \
        [dict get [azuta::threshold::budget {13 -18} {tt 1} 20 150] thresh_mv] \
        [message {azuta::threshold::budget {-125.01 10} {tt 5} 20 150}]
} -result {18.0 18.0 {threshold budget: 150.01 mV (thresh 3 sigma 125.01, comparator 20, trip shift 5.00 at tt) exceeds the 150 mV margin}}

test budget-spread-lower {the lower side of the spread counts by its size, in either order} -body {
    list [dict get [azuta::threshold::budget {-18 13} {tt 1} 20 150] thresh_mv] \
        [dict get [azuta::threshold::budget {13 -18} {tt 1} 20 150] thresh_mv] \
        [message {azuta::threshold::budget {-125.01 10} {tt 5} 20 150}]
} -result {18 18 {threshold budget: 150.01 mV (thresh 3 sigma 125.01, comparator 20, trip shift 5.00 at tt) exceeds the 150 mV margin}}

test budget-shift-order {the largest shift is picked whichever corner comes first} -body {
    lmap shifts {{tt 3 ss_hot_low 5} {tt 5 ss_hot_low 3}} {
        set result [azuta::threshold::budget {18} $shifts 20 150]
        list [dict get $result shift_corner] [dict get $result shift_mv]
    }
} -result {{ss_hot_low 5} {tt 5}}

test budget-shift-sign {a negative shift counts by its size, in either order} -body {
    lmap shifts {{tt -6 ss_hot_low 5} {tt 5 ss_hot_low -6}} {
        set result [azuta::threshold::budget {18} $shifts 20 150]
        list [dict get $result shift_corner] [dict get $result shift_mv]
    }
} -result {{tt 6} {ss_hot_low 6}}

test budget-shift-logs {the two shifts of the case read from their logs, in both orders} -body {
    list [azuta::threshold::shifts [list tt [log tt] ss_hot_low [log ss_hot_low]]] \
        [lindex [azuta::threshold::largest [azuta::threshold::shifts [list ss_hot_low [log ss_hot_low] tt [log tt]]]] 0]
} -result {{tt 3.56269 ss_hot_low 5.00349} ss_hot_low}

test budget-spread-missing {values.csv without thresh_3sigma fails} -body {
    message {azuta::threshold::spread [slurp [file join $cases budget_values_missing.csv]]}
} -result {threshold budget: values.csv holds no thresh_3sigma value}

test budget-spread-garbled {a garbled thresh_3sigma value fails} -body {
    message {azuta::threshold::spread [slurp [file join $cases budget_values_garbled.csv]]}
} -result {threshold budget: garbled thresh_3sigma line 'thresh_3sigma,"tt, 3sigma of 40 samples",18.72x,mV,schematic'}

test budget-spread-header {a file without signoff's header fails} -body {
    message {azuta::threshold::spread "thresh_3sigma,tt,18.7,mV,schematic"}
} -result {threshold budget: values.csv begins 'thresh_3sigma,tt,18.7,mV,schematic', not signoff's header}

test budget-shift-missing {a kickback log without trip_shift_mv fails} -body {
    set path [file join $cases budget_shift_missing.log]
    string equal [message {azuta::threshold::shifts [list tt [log tt] ss_hot_low $path]}] \
        "threshold budget: $path: no single number for trip_shift_mv"
} -result 1

test budget-shift-garbled {a garbled trip_shift_mv fails} -body {
    set path [file join $cases budget_shift_garbled.log]
    string equal [message {azuta::threshold::shifts [list tt $path]}] \
        "threshold budget: $path: no single number for trip_shift_mv"
} -result 1

test budget-shift-twice {a log that prints trip_shift_mv twice fails} -body {
    set path [file join $cases budget_shift_twice.log]
    string equal [message {azuta::threshold::shifts [list tt $path]}] \
        "threshold budget: $path: no single number for trip_shift_mv"
} -result 1

test budget-log-absent {a corner without its kickback log fails} -body {
    set path [file join $run spec kickback nowhere run.log]
    string equal [message {azuta::threshold::check $run {tt nowhere} 20 150}] \
        "threshold budget: no kickback run log $path"
} -result 1

test budget-values-absent {a folder without values.csv fails} -body {
    set dir [makeDirectory no_values]
    string equal [message {azuta::threshold::check $dir {tt} 20 150}] \
        "threshold budget: no [file join $dir spec values.csv]; signoff run writes it"
} -result 1

test budget-input {an empty spread, no shift, or a garbled limit fails} -body {
    list [message {azuta::threshold::budget {} {tt 1} 20 150}] \
        [message {azuta::threshold::budget {18} {} 20 150}] \
        [message {azuta::threshold::budget {18} {tt 1} 20 15O}] \
        [message {azuta::threshold::budget {18} {tt 1x} 20 150}]
} -result {{threshold budget: no thresh spread or no trip shift to add} {threshold budget: no thresh spread or no trip shift to add} {threshold budget: the threshold margin '15O' is not a positive number} {threshold budget: the trip shift '1x' at tt is not a number}}

# listed miss: run from the test's folder, where the default build/spec.json is not found
test budget-command {bin/azuta budget passes on the case and fails without values.csv} -constraints listedMiss -body {
    lassign [command [list -signoff $run]] pass_code pass_output
    lassign [command [list -signoff [makeDirectory command_empty]]] fail_code fail_output
    list $pass_code $pass_output $fail_code [string match "azuta: threshold budget: no *values.csv; signoff run writes it" $fail_output]
} -result {0 {threshold budget: thresh 3 sigma 18.72 mV, comparator 20 mV, trip shift 5.04 mV at ss_hot_low_rlow, sum 43.76 mV within 150 mV} 1 1}

test budget-command-root {bin/azuta budget from the project's root passes on the case and fails without values.csv} -body {
    set here [pwd]
    cd $root
    try {
        lassign [command [list -signoff $run]] pass_code pass_output
        lassign [command [list -signoff [makeDirectory command_root_empty]]] fail_code fail_output
    } finally {
        cd $here
    }
    list $pass_code $pass_output $fail_code [string match "azuta: threshold budget: no *values.csv; signoff run writes it" $fail_output]
} -result {0 {threshold budget: thresh 3 sigma 18.72 mV, comparator 20 mV, trip shift 5.04 mV at ss_hot_low_rlow, sum 43.76 mV within 150 mV} 1 1}

cleanupTests
