package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

proc res_table {{kind ohm}} {
    set path [file join $::root build gmid res.csv]
    if {![file exists $path]} {
        error "no $path: make tables builds it"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    set table {}
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] process corner temp segments w l ohm farad
        dict set table $process,$corner,$temp,$segments [set $kind]
    }
    return $table
}

# full library, corners swapped in
proc full_library {process corner} {
    azuta::spice::library $process $corner $corner
}

proc full_run {process corner temp segments} {
    set dir [makeDirectory full_${process}_$corner]
    set lines [list "res_seg chain on the full library" [full_library $process $corner]]
    lappend lines "vchain s0 0 1"
    for {set i 1} {$i <= $segments} {incr i} {
        set next [expr {$i == $segments ? "0" : "s$i"}]
        lappend lines "x$i s[expr {$i - 1}] $next 0 sky130_fd_pr__res_high_po_0p69 l=2.0"
    }
    lappend lines .control "set num_threads=1" "option temp=$temp" op \
        "let r = -1/vchain#branch" "echo \"chain \$&r\"" .endc .end
    set fd [open [file join $dir chain.sp] w]
    puts $fd [join $lines \n]
    close $fd
    set log [azuta::spice::run_ngspice $dir chain.sp]
    if {![regexp -line {^chain (\S+)$} $log -> ohm]} {
        error "no resistance from ngspice:\n$log"
    }
    return $ohm
}

test res-hand {one segment at tt, nominal, 27 C against the card's formula} -body {
    # sky130_fd_pr__res_high_po: head 345.8312 ohm/sq over weff + 0.1558,
    # body 325 ohm/sq over (l + 0.247) / weff, weff = w - 0.001, tc from 30 C
    set weff [expr {0.69 - 0.001}]
    set head [expr {345.8312 / ($weff + 0.1558)}]
    set body [expr {325.0 * (2.0 + 0.247) / $weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * (27 - 30) ** 2)}]
    set table [dict get [res_table] tt,nom,27,1]
    list [expr {abs($table / ($head + $body) - 1) < 0.005}] [expr {$head > 380 && $head < 440}]
} -result {1 1}

test res-series {ten segments are ten times one, at every corner and temperature} -body {
    set table [res_table]
    set off {}
    dict for {key ohm} $table {
        lassign [split $key ,] process corner temp segments
        if {$segments != 1} continue
        set chain [dict get $table $process,$corner,$temp,10]
        if {abs($chain / (10 * $ohm) - 1) > 0.001} {lappend off $key}
    }
    list [dict size $table] $off
} -result {90 {}}

test res-cap-hand {capacitance of one segment at tt, nominal against the card's formula} -body {
    # cap_p2ps: 1.06e-4 F/m2 over weff by l + 2.08 um
    set hand [expr {(0.69 - 0.001) * (2.0 + 2.08) * 1.06e-4 * 1e-12}]
    set table [dict get [res_table farad] tt,nom,27,1]
    expr {abs($table / $hand - 1) < 0.01}
} -result 1

test res-cap-series {ten segments hold ten times the capacitance of one} -body {
    set table [res_table farad]
    set off {}
    dict for {key farad} $table {
        lassign [split $key ,] process corner temp segments
        if {$segments != 1} continue
        if {abs([dict get $table $process,$corner,$temp,10] / (10 * $farad) - 1) > 0.001} {lappend off $key}
    }
    set off
} -result {}

test res-full-one {one segment against the full ss library at the high corner, 125 C} -body {
    set table [dict get [res_table] ss,high,125,1]
    set full [full_run ss high 125 1]
    expr {abs($table / $full - 1) < 0.005}
} -result 1

test res-full-chain {ten segments against the full ff library at the low corner, -40 C} -body {
    set table [dict get [res_table] ff,low,-40,10]
    set full [full_run ff low -40 10]
    expr {abs($table / $full - 1) < 0.005}
} -result 1

test res-corners {the high corner reads above nominal and the low one below} -body {
    set table [res_table]
    set order {}
    foreach process {tt ss ff} {
        set low [dict get $table $process,low,27,1]
        set nom [dict get $table $process,nom,27,1]
        set high [dict get $table $process,high,27,1]
        lappend order [expr {$low < $nom && $nom < $high}]
    }
    set order
} -result {1 1 1}

cleanupTests
