package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set azuta::quiet 1

proc slurp {path} {
    if {![file exists $path]} {
        error "no $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# fake levels in V, which a case may change
set defaults {out 1.7 quiet 1.65 broken 0 rq 1}

# exit code and log of the bench, its title line replaced, on the fake rx_top
proc run {name {parameters {}}} {
    set lines [lrange [split [slurp [file join $::root benches thresh.sp]] \n] 1 end]
    set values [dict merge $::defaults $parameters]
    set params [lmap {key value} $values {string cat $key = $value}]
    set dir [makeDirectory thresh_$name]
    set fd [open [file join $dir thresh.sp] w]
    puts $fd [join [list "thresh.sp on a fake rx_top" ".param vdd=3.3 [join $params]" \
        ".include [file join $::root tests cases thresh_top.spice]" {*}$lines] \n]
    close $fd

    set status [catch {
        exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && exec ngspice -b thresh.sp} thresh $dir </dev/null 2>@1
    } log options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\n?child process exited abnormally$} $log {} log
    }
    return [list $code $log]
}

proc figure {log} {
    set values [regexp -all -inline -line {^err_mv = (\S+)\s*$} $log]
    if {[llength $values] != 2 || ![string is double -strict [lindex $values 1]]} {
        error "not one err_mv in '$log'"
    }
    return [lindex $values 1]
}

# err_mv of a run that must succeed
proc reading {name {parameters {}}} {
    lassign [run $name $parameters] code log
    if {$code} {
        error "ngspice exited with $code: [lindex [split [string trim $log] \n] end]"
    }
    return [figure $log]
}

proc within {got want tolerance} {
    expr {abs($got - $want) <= $tolerance ? "ok" : "$got against $want"}
}

# exit code, whether err_mv was printed, and the bench's last message
proc failure {name parameters} {
    lassign [run $name $parameters] code log
    set printed [regexp -line {^err_mv} $log]
    set message [lindex [regexp -all -inline -line {^thresh: .*$} $log] end]
    return [list [expr {$code != 0}] $printed [string trim $message]]
}

set outside {1 0 {thresh: VOUT or VQ is missing or not between the rails}}

test thresh-above {VOUT 50 mV above VQ reads 50 mV, with a plain line for the levels} -body {
    lassign [run above] code log
    list $code [within [figure $log] 50 1e-6] [regexp -line {^thresh: VOUT 1.7 V, VQ 1.65 V, VDD 3.3 V$} $log]
} -result {0 ok 1}

test thresh-below {VOUT 50 mV below VQ reads -50 mV} -body {
    within [reading below {out 1.6}] -50 1e-6
} -result ok

# the threshold network follows VQ without drawing on it
test thresh-vq-unloaded {VQ behind 10 kohm in the fake still reads 50 mV} -body {
    within [reading vq_unloaded {rq 10k}] 50 1e-6
} -result ok

test thresh-vout-low {VOUT 1 mV below VSS fails with no figure, 1 mV above it passes} -body {
    list [failure vout_under {out -0.001}] [within [reading vout_over {out 0.001}] -1649 1e-6]
} -result [list $outside ok]

test thresh-vout-high {VOUT 1 mV above VDD fails with no figure, 1 mV below it passes} -body {
    list [failure vout_over_vdd {out 3.301}] [within [reading vout_under_vdd {out 3.299}] 1649 1e-6]
} -result [list $outside ok]

test thresh-vq-low {VQ 1 mV below VSS fails with no figure, 1 mV above it passes} -body {
    list [failure vq_under {quiet -0.001}] [within [reading vq_over {quiet 0.001}] 1699 1e-6]
} -result [list $outside ok]

test thresh-vq-high {VQ 1 mV above VDD fails with no figure, 1 mV below it passes} -body {
    list [failure vq_over_vdd {quiet 3.301}] [within [reading vq_under_vdd {quiet 3.299}] -1599 1e-6]
} -result [list $outside ok]

test thresh-no-op {an operating point that fails leaves no levels and no figure} -body {
    failure no_op {broken 1}
} -result $outside

# the systematic part at tt against the trip points of the device tables
test thresh-hand-check {at tt the bench and the stages linearised about their trip points agree within 10 mV} -body {
    azuta::spec::load [file join $root build spec.json]
    set azuta::predict::tables [file join $root build gmid]
    set sizing [azuta::size::from_file [file join $root build sizing.tcl]]
    set corner [azuta::spec::corner tt]
    set dir [makeDirectory hand_check]
    azuta::write_text [file join $dir thresh.sp] [azuta::threshold::bench_deck $corner [file join $root build netlist]]
    set bench [figure [azuta::spice::run_ngspice $dir thresh.sp]]
    set hand [azuta::threshold::dark_error $sizing $corner]
    dict with hand {}
    set stages [azuta::threshold::stages $sizing $corner]
    puts [format "thresh-hand-check: VQ %.5f V, trip points %s V, nodes %s V; stage 3 less replica %.3f mV, solved %.3f mV, bench %.3f mV" \
        $replica_v [join [lmap v $trips {format %.5f $v}] {, }] [join [lmap v $nodes {format %.5f $v}] {, }] $trip_mv $err_mv $bench]
    foreach name {replica stage_3} devices [list [dict get $stages devices] [lindex [dict get $stages stages] 2]] {
        dict with devices {}
        puts [format "thresh-hand-check: %s %.1f uA, header drop %.2f mV, footer drop %.2f mV" \
            $name [expr {$current * 1e6}] [expr {([dict get $corner vdd] - $source_p) * 1e3}] [expr {$source_n * 1e3}]]
    }
    foreach index {1 2 3} stage [dict get $stages stages] {
        puts [format "thresh-hand-check: stage %d gm %.1f uS, gds %.2f uS, rf %.1f kohm" \
            $index [expr {[dict get $stage gm] * 1e6}] [expr {[dict get $stage gds] * 1e6}] [expr {[dict get $stage rf] / 1e3}]]
    }
    within $bench $err_mv 10
} -result ok

cleanupTests
