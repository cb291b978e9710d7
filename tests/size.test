package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set azuta::predict::tables [file join $root build gmid]
azuta::spec::load [file join $root build spec.json]

set corners [list [azuta::spec::corner ff_cold_high] [azuta::spec::corner ss_hot_low]]
set narrow {lengths {1} start {2 2 2} fingers_max 4 segments1 {1 4} segments3 {1 4} segments2 20}

set small {
    l 1.0  wn 1.5  wp 5.8
    stages {1 {fingers 2 segments 3 headers 2 footers 2} 2 {fingers 2 segments 20 headers 2 footers 2} 3 {fingers 3 segments 2 headers 3 footers 3}}
    switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
    clamp {w 1.5 l 0.5}
    replica {fingers 1 l 1.0 headers 1 footers 1}
    segment {w 0.69 l 2.0}
    load {source 3e-13 output 5e-14 comparator 1.5e-14}
}

proc relative {a b} {
    expr {abs($a - $b) / abs($b)}
}

proc found {current margin} {
    set rows [list [list zt_mid ss_hot_low 4000.0 $margin] [list idd_active ff_cold_high $current 0.2]]
    dict create sizing [list current $current margin $margin] rows $rows worst [lindex $rows 0]
}

# search in the narrow space, the default space restored after
proc narrow_search {corners targets} {
    set saved $azuta::size::space
    set azuta::size::space $::narrow
    try {
        return [azuta::size::search $corners $targets]
    } finally {
        set azuta::size::space $saved
    }
}

proc forget {} {
    set azuta::predict::memo {}
    set azuta::size::memo {}
}

# greatest worst-corner transimpedance over every sizing of the narrow space
proc best_zt {corners} {
    lassign [dict get $::narrow segments1] low1 high1
    lassign [dict get $::narrow segments3] low3 high3
    set top [dict get $::narrow fingers_max]
    set l [dict get $::narrow lengths]
    set wp [azuta::size::pmos_width [dict get $azuta::size::fixed wn] $l]
    set saved $azuta::size::space
    set azuta::size::space $::narrow
    try {
        set best 0.0
        for {set f1 1} {$f1 <= $top} {incr f1} {
            for {set f2 1} {$f2 <= $top} {incr f2} {
                for {set f3 1} {$f3 <= $top} {incr f3} {
                    for {set s1 $low1} {$s1 <= $high1} {incr s1} {
                        for {set s3 $low3} {$s3 <= $high3} {incr s3} {
                            set sizing [azuta::size::candidate $l $wp [list $f1 $f2 $f3] [list $s1 $s3] $corners]
                            set best [expr {max($best, [azuta::size::least_zt $sizing $corners {}])}]
                        }
                    }
                }
            }
        }
    } finally {
        set azuta::size::space $saved
    }
    return $best
}

test size-worst {the least margin, in both orders} -body {
    set low {zt_mid ss_hot_low 3200.0 -0.03}
    set high {bw tt 180.0 0.25}
    set middle {idd_active ff_cold_high 1.5 0.1}
    list [azuta::size::worst [list $low $high]] [azuta::size::worst [list $high $low]] \
        [lmap row [azuta::size::worst_first [list $high $low $middle]] {lindex $row 0}] \
        [lmap row [azuta::size::worst_first [list $middle $high $low]] {lindex $row 0}]
} -result {{zt_mid ss_hot_low 3200.0 -0.03} {zt_mid ss_hot_low 3200.0 -0.03} {zt_mid idd_active bw} {zt_mid idd_active bw}}

test size-least-current {the smaller current at ff_cold_high, in both orders} -body {
    set cheap [found 1.2 0.05]
    set dear [found 1.4 0.30]
    list [dict get [azuta::size::least_current [list $cheap $dear]] sizing current] \
        [dict get [azuta::size::least_current [list $dear $cheap]] sizing current]
} -result {1.2 1.2}

test size-least-current-tie {on equal currents the larger worst margin, in both orders} -body {
    set thin [found 1.2 0.05]
    set wide [found 1.2 0.30]
    list [dict get [azuta::size::least_current [list $thin $wide]] sizing margin] \
        [dict get [azuta::size::least_current [list $wide $thin]] sizing margin]
} -result {0.30 0.30}

test size-least-current-row {the current is taken from the ff_cold_high row only} -body {
    set cheap [found 1.2 0.05]
    dict lappend cheap rows {idd_active tt 0.1 0.9}
    set dear [found 1.4 0.05]
    dict lappend dear rows {idd_active tt 0.05 0.95}
    dict get [azuta::size::least_current [list $dear $cheap]] sizing current
} -result 1.2

test size-current-elsewhere {without ff_cold_high the greatest current, in both orders} -body {
    set first {sizing {} rows {{idd_active tt 0.9 0.5} {idd_active ss_hot_low 0.4 0.8}} worst {}}
    set second {sizing {} rows {{idd_active ss_hot_low 0.4 0.8} {idd_active tt 0.9 0.5}} worst {}}
    list [azuta::size::current_at $first] [azuta::size::current_at $second]
} -result {0.9 0.9}

test size-current-none {a candidate without a current row fails} -body {
    azuta::size::current_at {sizing {} rows {{zt_mid tt 4000 0.2}} worst {}}
} -returnCodes error -result {no current row in the candidate}

test size-pmos-width {the pmos width at l 1 puts the trip point at 1.65 V} -body {
    set wn 1.5
    set wp [azuta::size::pmos_width $wn 1]
    set n [expr {$wn * [azuta::gmid::look_up tt nfet id 1 1.65 1.65 27]}]
    set p [expr {$wp * [azuta::gmid::look_up tt pfet id 1 1.65 1.65 27]}]
    expr {[relative $p $n] < 0.01 ? "within 1%" : "wp $wp gives $p A against $n A"}
} -result {within 1%}

test size-switch-grows {a larger stage needs at least as many switch fingers} -body {
    set sizing [dict merge $azuta::size::fixed {l 1 wp 5.82}]
    lassign [azuta::size::switch_fingers $sizing 2 $corners] headers_small footers_small
    lassign [azuta::size::switch_fingers $sizing 12 $corners] headers_large footers_large
    list [expr {$headers_large >= $headers_small}] [expr {$footers_large >= $footers_small}] \
        [expr {$headers_large + $footers_large > $headers_small + $footers_small}]
} -result {1 1 1}

# drops at each corner with the sized count and with one finger fewer
proc drops {sizing fingers corners} {
    lassign [azuta::size::switch_fingers $sizing $fingers $corners] headers footers
    set wn [dict get $sizing wn]
    set l [dict get $sizing l]
    set result {}
    foreach corner $corners {
        dict with corner {}
        set half [expr {$vdd / 2.0}]
        set current [expr {$fingers * $wn * [azuta::gmid::look_up $process nfet id $l $half $half $temp]}]
        foreach {kind device count} [list header pfet $headers footer nfet $footers] {
            set w [dict get $sizing switch $kind w]
            set gds [azuta::gmid::look_up $process $device gds [dict get $sizing switch $kind l] $vdd 0.0 $temp]
            set ohm [expr {1.0 / ($gds * $w)}]
            lappend result [list $name $kind $count [expr {$current * $ohm / $count / $vdd}] \
                [expr {$count > 1 ? $current * $ohm / ($count - 1) / $vdd : 1.0}]]
        }
    }
    return $result
}

test size-switch-drop {the drop at the sized count is at most 5% of vdd at each corner} -body {
    set sizing [dict merge $azuta::size::fixed {l 1 wp 5.82}]
    set misses {}
    foreach fingers {2 12} {
        foreach drop [drops $sizing $fingers $corners] {
            lassign $drop name kind count fraction
            if {$fraction > 0.05} {
                lappend misses "$kind at $name, $fingers fingers: [format %.2f [expr {100 * $fraction}]]%"
            }
        }
    }
    set misses
} -result {}

test size-switch-least {one switch finger fewer would exceed 5% at some corner} -body {
    set sizing [dict merge $azuta::size::fixed {l 1 wp 5.82}]
    set spare {}
    foreach kind {header footer} {
        set over 0
        foreach drop [drops $sizing 12 $corners] {
            lassign $drop name which count fraction fewer
            if {$which eq $kind && $fewer > 0.05} {
                set over 1
            }
        }
        if {!$over} {
            lappend spare $kind
        }
    }
    set spare
} -result {}

test size-search-repeat {a narrow search gives the same sizing twice} -body {
    set targets {zt 1000 bw 100 idd 2}
    forget
    set first [narrow_search $corners $targets]
    forget
    set second [narrow_search $corners $targets]
    list [expr {[dict get $first sizing] eq [dict get $second sizing]}] \
        [azuta::size::feasible $first] [dict get $first sizing l]
} -result {1 1 1}

test size-search-space {the narrow search leaves the default space in place} -body {
    set before $azuta::size::space
    narrow_search $corners {zt 1000 bw 100 idd 2}
    expr {$azuta::size::space eq $before}
} -result 1

test size-search-subset {a narrow search at tt and ss_hot_low gives a sizing} -body {
    set pair [list [azuta::spec::corner tt] [azuta::spec::corner ss_hot_low]]
    azuta::size::feasible [narrow_search $pair {zt 1000 bw 100 idd 2}]
} -result 1

test size-search-infeasible {a transimpedance just above the best in the space fails} -body {
    set best [best_zt $corners]
    set zt [expr {1.01 * $best / (1 + [dict get $azuta::size::margins zt])}]
    catch {narrow_search $corners [list zt $zt bw 1 idd 100]} message
    if {![regexp {^infeasible: row zt_mid at corner (\S+), best (\S+) ohm} $message -> corner value]} {
        return $message
    }
    list [expr {$corner in {ff_cold_high ss_hot_low}}] \
        [expr {[relative $value $best] < 0.001 ? "best as found" : "best $value against $best ohm"}]
} -result {1 {best as found}}

test size-search-reachable {a transimpedance just below the best in the space passes} -body {
    set best [best_zt $corners]
    set zt [expr {0.99 * $best / (1 + [dict get $azuta::size::margins zt])}]
    set found [narrow_search $corners [list zt $zt bw 1 idd 100]]
    set sizing [dict get $found sizing]
    list [azuta::size::feasible $found] \
        [expr {[azuta::size::least_zt $sizing $corners {}] >= $zt * (1 + [dict get $azuta::size::margins zt])}]
} -result {1 1}

test size-file-missing {a missing sizing file fails} -body {
    azuta::size::from_file [file join [makeDirectory size_missing] sizing.tcl]
} -returnCodes error -result "no sizing [file join [makeDirectory size_missing] sizing.tcl]: make size writes it"

test size-file-garbled {a line that is not one key and one value fails} -body {
    set path [makeFile "l 1.0\nwn 1.5 wp\n" size_garbled.tcl]
    azuta::size::from_file $path
} -returnCodes error -match glob -result "*size_garbled.tcl: garbled line 'wn 1.5 wp'"

test size-file-brace {an unbalanced brace fails} -body {
    set path [makeFile "l 1.0\nstages \{1 \{fingers 2\n" size_brace.tcl]
    azuta::size::from_file $path
} -returnCodes error -match glob -result "*size_brace.tcl: garbled line 'stages {1 {fingers 2'"

test size-file-key {a sizing without wp fails} -body {
    set path [makeFile [join [lmap {key value} [dict remove $small wp] {list $key $value}] \n] size_key.tcl]
    azuta::size::from_file $path
} -returnCodes error -match glob -result "*size_key.tcl: no wp"

test size-file-round-trip {a written sizing reads back as written} -body {
    set dir [makeDirectory size_round_trip]
    set rows {{zt_mid ss_hot_low 3500.0 0.06} {idd_active ff_cold_high 1.1 0.39}}
    azuta::size::write [dict create sizing $small rows $rows worst [lindex $rows 0]] $dir
    set read [azuta::size::from_file [file join $dir sizing.tcl]]
    set differ {}
    foreach key [lsort -unique [concat [dict keys $small] [dict keys $read]]] {
        if {![dict exists $read $key] || ![dict exists $small $key] || [dict get $read $key] ne [dict get $small $key]} {
            lappend differ $key
        }
    }
    list $differ [file exists [file join $dir sizing.md]]
} -result {{} 1}

cleanupTests
