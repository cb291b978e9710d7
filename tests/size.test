package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require azuta

set azuta::quiet 1

# listed misses: wrong expectations kept, not run
testConstraint listedMiss 0
set azuta::predict::tables [file join $root build gmid]
set spec [file join $root build spec.json]
azuta::spec::load $spec
set cases [file join $root tests cases]

set corners [list [azuta::spec::corner ff_cold_high] [azuta::spec::corner ss_hot_low]]
set narrow {lengths {1} fingers_max 4 segments1 {1 4} segments3 {1 4} segments2 20 candidates_max 100}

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

proc case {name} {
    file join $::cases $name
}

proc found {current margin} {
    set rows [list [list zt_mid ss_hot_low 4000.0 $margin] [list idd_active ff_cold_high $current 0.2]]
    dict create sizing [list current $current margin $margin] rows $rows worst [lindex $rows 0]
}

# search in the narrow space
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
    set azuta::size::hardest {}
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
    set sizing [dict merge [azuta::size::fixed] {l 1 wp 5.82}]
    lassign [azuta::size::switch_fingers $sizing 2 $corners] headers_small footers_small
    lassign [azuta::size::switch_fingers $sizing 12 $corners] headers_large footers_large
    list [expr {$headers_large >= $headers_small}] [expr {$footers_large >= $footers_small}] \
        [expr {$headers_large + $footers_large > $headers_small + $footers_small}]
} -result {1 1 1}

# drops at the drop count and one fewer
proc drops {sizing fingers corners} {
    lassign [azuta::size::switch_drop $sizing $fingers $corners] headers footers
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

test size-switch-drop {the drop at the drop count is at most 5% of vdd at each corner} -body {
    set sizing [dict merge [azuta::size::fixed] {l 1 wp 5.82}]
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

test size-switch-least {one switch finger fewer than the drop count would exceed 5% at some corner} -body {
    set sizing [dict merge [azuta::size::fixed] {l 1 wp 5.82}]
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

# stage gm at ss_hot_low with the given switch fingers
proc slow_gm {sizing fingers headers footers} {
    dict get [azuta::predict::stage_devices $sizing [azuta::spec::corner ss_hot_low] $fingers $headers $footers] gm
}

test size-switch-enough {at the sized count one more header or footer raises the gm at ss_hot_low by less than 1%} -body {
    set sizing [dict merge [azuta::size::fixed] {l 1 wp 5.82}]
    set misses {}
    foreach fingers {1 4 12} {
        lassign [azuta::size::switch_fingers $sizing $fingers $corners] headers footers
        set gm [slow_gm $sizing $fingers $headers $footers]
        set more_headers [expr {[slow_gm $sizing $fingers [expr {$headers + 1}] $footers] / $gm - 1}]
        set more_footers [expr {[slow_gm $sizing $fingers $headers [expr {$footers + 1}]] / $gm - 1}]
        if {!($more_headers < 0.01 && $more_footers < 0.01)} {
            lappend misses [format "%d fingers, %d and %d switches: %.4f and %.4f" $fingers $headers $footers $more_headers $more_footers]
        }
    }
    set misses
} -result {}

test size-switch-worth {above the drop count the last switch finger raised the gm at ss_hot_low by at least 1%} -body {
    set sizing [dict merge [azuta::size::fixed] {l 1 wp 5.82}]
    set result {}
    foreach fingers {1 4 12} {
        lassign [azuta::size::switch_drop $sizing $fingers $corners] least_headers least_footers
        lassign [azuta::size::switch_fingers $sizing $fingers $corners] headers footers
        set gm [slow_gm $sizing $fingers $headers $footers]
        set gains {}
        if {$headers > $least_headers} {
            lappend gains [expr {$gm / [slow_gm $sizing $fingers [expr {$headers - 1}] $footers] - 1}]
        }
        if {$footers > $least_footers} {
            lappend gains [expr {$gm / [slow_gm $sizing $fingers $headers [expr {$footers - 1}]] - 1}]
        }
        lappend result [expr {[llength $gains] && [tcl::mathfunc::max {*}$gains] >= 0.01}]
    }
    set result
} -result {1 1 1}

test size-switch-gain {the kind with the greater gain, in both orders, the first on a tie} -body {
    list [azuta::size::greater_gain {header 0.02 footer 0.05}] [azuta::size::greater_gain {footer 0.05 header 0.02}] \
        [azuta::size::greater_gain {header 0.03 footer 0.03}] [azuta::size::greater_gain {footer 0.03 header 0.03}]
} -result {{footer 0.05} {footer 0.05} {header 0.03} {footer 0.03}}

test size-switch-gain-none {no gains to compare fails} -body {
    azuta::size::greater_gain {}
} -returnCodes error -result {no switch gains to compare}

test size-triples {finger pairs of the three stages that add up to a sum, within the most per stage} -body {
    list [azuta::size::triples 5 2] [azuta::size::triples 3 30] [azuta::size::triples 2 30] [llength [azuta::size::triples 12 4]]
} -result {{{1 2 2} {2 1 2} {2 2 1}} {{1 1 1}} {} 1}

test size-ordered {a corner that missed comes first for that row alone, in both corner orders} -body {
    forget
    set pair [list [azuta::spec::corner tt] [azuta::spec::corner ss_hot_low]]
    azuta::size::missed bw ss_hot_low
    set result [list [lmap corner [azuta::size::ordered bw $pair] {dict get $corner name}] \
        [lmap corner [azuta::size::ordered bw [lreverse $pair]] {dict get $corner name}] \
        [lmap corner [azuta::size::ordered zt_mid $pair] {dict get $corner name}]]
    azuta::size::missed bw tt
    lappend result [lmap corner [azuta::size::ordered bw [lreverse $pair]] {dict get $corner name}]
    forget
    set result
} -result {{ss_hot_low tt} {ss_hot_low tt} {tt ss_hot_low} {tt ss_hot_low}}

test size-margins-complete {without a floor every row is given at every corner} -body {
    forget
    set rows [azuta::size::margins $small $corners {zt 3000 bw 100 idd 2}]
    lsort [lmap row $rows {string cat [lindex $row 0] / [lindex $row 1]}]
} -result {bw/ff_cold_high bw/ss_hot_low idd_active/ff_cold_high idd_active/ss_hot_low zt_low_resistors/ff_cold_high zt_low_resistors/ss_hot_low zt_mid/ff_cold_high zt_mid/ss_hot_low}

test size-margins-floor {a floor just above the worst bandwidth margin stops at it, just under the floor; one just below does not} -body {
    forget
    set targets {zt 10 bw 100 idd 100}
    set rows [azuta::size::margins $small $corners $targets]
    set least {}
    foreach row $rows {
        if {[lindex $row 0] eq "bw" && ($least eq "" || [lindex $row 3] < [lindex $least 3])} {
            set least $row
        }
    }
    set margin [lindex $least 3]
    set above [azuta::size::worst [azuta::size::margins $small $corners $targets [expr {$margin + 0.001}]]]
    set below [azuta::size::margins $small $corners $targets [expr {$margin - 0.001}]]
    list [lrange $above 0 1] [expr {[lindex $above 3] < $margin + 0.001}] [expr {[llength $below] == [llength $rows]}]
} -result {{bw ss_hot_low} 1 1}

test size-margins-row {an unknown row fails} -body {
    azuta::size::margins $small $corners {zt 3000 bw 100 idd 2} {} {zt_mid gain}
} -returnCodes error -result {no limit for row gain}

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

# ngspice on tests/cases/sizing_narrow_top.tcl, the largest sizing of the
# narrow space, with its resistors as drawn (bin/azuta study -sizing
# tests/cases/sizing_narrow_top.tcl -out build/narrow_top ss_hot_low
# ff_cold_high) and 10% low (the same with -resistors 0.9 -out
# build/narrow_top_low), both on commit 8ebf393. The prediction read 2% to
# 3.5% high there.
set top_zt {ss_hot_low 10339 ff_cold_high 17420}
set top_zt_low {ss_hot_low 7544.5 ff_cold_high 13323}
set top_tolerance 0.05

test size-search-infeasible {a transimpedance 20% above ngspice's best in the space with the resistors 10% low fails there at ss_hot_low} -body {
    forget
    set best [dict get $top_zt_low ss_hot_low]
    catch {narrow_search $corners [list zt [expr {1.2 * $best}] bw 1 idd 100]} message
    if {![regexp {^infeasible: row zt_low_resistors at corner (\S+), best (\S+) ohm} $message -> corner value]} {
        return $message
    }
    list $corner [expr {[relative $value $best] < $top_tolerance ? "within 5%" : "best $value against $best ohm"}]
} -result {ss_hot_low {within 5%}}

test size-search-reachable {a transimpedance 20% below ngspice's best in the space with the resistors 10% low passes} -body {
    forget
    azuta::size::feasible [narrow_search $corners [list zt [expr {0.8 * [dict get $top_zt_low ss_hot_low]}] bw 1 idd 100]]
} -result 1

test size-search-drawn {the same targets hold zt_mid with the resistors as drawn, within 5% of ngspice's figure} -body {
    forget
    set found [narrow_search $corners [list zt [expr {0.8 * [dict get $top_zt_low ss_hot_low]}] bw 1 idd 100]]
    set top [azuta::size::margins [azuta::size::from_file [case sizing_narrow_top.tcl]] $corners {zt 1 bw 1 idd 100}]
    set row [lsearch -inline -index 1 [lsearch -all -inline -index 0 $top zt_mid] ss_hot_low]
    list [azuta::size::feasible $found] [expr {[relative [lindex $row 2] [dict get $top_zt ss_hot_low]] < $top_tolerance}]
} -result {1 1}

# a stand-in prediction: zt is k (100 f1 s1 + 10 f2 + f3 s3) ohm with k 1 at
# ss_hot_low and 2 elsewhere, so the largest sizing of the narrow space gives
# 1656 ohm at ss_hot_low; 500 MHz and 0.1 mA everywhere. It takes no resistor
# scale, so the row with the resistors low holds whenever zt_mid does.
proc stand_in {script} {
    set names {network magnitude bandwidth quiescent}
    foreach name $names {
        rename ::azuta::predict::$name ::azuta::predict::real_$name
    }
    proc ::azuta::predict::network {sizing corner {scale 1.0}} {
        dict create stages [dict get $sizing stages] corner [dict get $corner name]
    }
    proc ::azuta::predict::magnitude {network frequency} {
        set stages [dict get $network stages]
        foreach index {1 2 3} {
            set f$index [dict get $stages $index fingers]
            set s$index [dict get $stages $index segments]
        }
        set k [expr {[dict get $network corner] eq "ss_hot_low" ? 1.0 : 2.0}]
        expr {$k * (100 * $f1 * $s1 + 10 * $f2 + $f3 * $s3)}
    }
    proc ::azuta::predict::bandwidth {network} {
        return 5e8
    }
    proc ::azuta::predict::quiescent {sizing corner network} {
        return 1e-4
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $names {
            rename ::azuta::predict::$name {}
            rename ::azuta::predict::real_$name ::azuta::predict::$name
        }
    }
}

proc stand_in_target {factor} {
    expr {$factor * 1656 / (1 + [dict get $azuta::size::margins zt])}
}

test size-search-exact-infeasible {1% above the stand-in's best fails with that best and corner, in both corner orders} -body {
    stand_in {
        lmap order [list $corners [lreverse $corners]] {
            forget
            catch {narrow_search $order [list zt [stand_in_target 1.01] bw 1 idd 100]} message
            lrange [regexp -inline {^infeasible: row (\S+) at corner (\S+), best (\S+) ohm} $message] 1 end
        }
    }
} -result {{zt_mid ss_hot_low 1656} {zt_mid ss_hot_low 1656}}

# listed miss: the expectation forgot that fingers are trimmed once feasible
test size-search-exact-reachable {1% below the stand-in's best passes with the largest sizing} -constraints listedMiss -body {
    stand_in {
        forget
        set found [narrow_search $corners [list zt [stand_in_target 0.99] bw 1 idd 100]]
    }
    list [azuta::size::feasible $found] [lmap index {1 2 3} {dict get $found sizing stages $index fingers}] \
        [lmap index {1 3} {dict get $found sizing stages $index segments}]
} -result {1 {4 4 4} {4 4}}

# by hand: 1639.4 ohm needs f1 4 and s1 4, and then 10 f2 + f3 s3 of at
# least 39.4 ohm, which 4 4 1 at s3 1 gives (1641 ohm) and no sum of 8 or 9
# does; a descent from 2 2 2 that trims one finger at a time stopped at 4 3 3
test size-search-exact-least {1% below the stand-in's best passes with the fewest finger pairs} -body {
    stand_in {
        forget
        set found [narrow_search $corners [list zt [stand_in_target 0.99] bw 1 idd 100]]
    }
    list [azuta::size::feasible $found] [lmap index {1 2 3} {dict get $found sizing stages $index fingers}] \
        [lmap index {1 3} {dict get $found sizing stages $index segments}]
} -result {1 {4 4 1} {4 1}}

test size-search-stopped {a walk cut short by the candidate count is infeasible and says so} -setup {
    set azuta::quiet 0
} -body {
    stand_in {
        forget
        set saved $::narrow
        dict set ::narrow candidates_max 5
        catch {narrow_search $corners [list zt [stand_in_target 0.99] bw 1 idd 100]} message
        set ::narrow $saved
    }
    string match "infeasible: row zt_mid at corner ss_hot_low, *" $message
} -cleanup {
    set azuta::quiet 1
} -result 1 -output "size l 1 um: infeasible, worst zt_mid at ss_hot_low, stopped after 5 candidates\n"

test size-progress {one line per length, feasible with its current or infeasible with its worst row} -setup {
    set azuta::quiet 0
} -body {
    stand_in {
        forget
        narrow_search $corners [list zt [stand_in_target 0.99] bw 1 idd 100]
        forget
        catch {narrow_search $corners [list zt [stand_in_target 1.01] bw 1 idd 100]}
    }
    return
} -cleanup {
    set azuta::quiet 1
} -output "size l 1 um: feasible, 0.2 mA at ff_cold_high\nsize l 1 um: infeasible, worst zt_mid at ss_hot_low\n"

set resized [azuta::size::from_file [case sizing_resized.tcl]]
set all_corners [lmap name [azuta::spec::corners] {azuta::spec::corner $name}]

proc rule_zt {corners targets} {
    dict get [azuta::size::resistor_rule $::resized $corners $targets] zt_ohm
}

test size-switch-report {in the sizing of make size every stage has at least its drop count, and its switches give gm back} -body {
    lmap row [azuta::size::switch_report $resized $all_corners] {
        lassign $row index fingers least_headers least_footers headers footers gain
        list $index [expr {$fingers == [dict get $resized stages $index fingers]}] [expr {$headers >= $least_headers && $footers >= $least_footers}] [expr {$gain >= 0}]
    }
} -result {{1 1 1 1} {2 1 1 1} {3 1 1 1}}

test size-rule-holds {the sizing of make size holds zt_mid with every feedback resistor 10% low at its worst corner} -body {
    set rule [azuta::size::resistor_rule $resized $all_corners]
    list [dict get $rule corner] [dict get $rule scale] [expr {[dict get $rule zt_ohm] >= 3000}] [dict get $rule limit_ohm] \
        [expr {[dict get $rule sensitivity] > 1}]
} -result {ss_hot_low_rlow 0.9 1 3000.0 1}

test size-rule-past {a zt_mid limit 0.1% above the rule's figure fails, 0.1% below passes} -body {
    set zt [rule_zt $all_corners {zt 3000 bw 100 idd 2}]
    list [catch {rule_zt $all_corners [list zt [expr {$zt * 1.001}] bw 100 idd 2]} message] \
        [string match "resistor rule: zt_mid is * ohm at ss_hot_low_rlow with every feedback resistor at 0.9 of its value, under * ohm" $message] \
        [catch {rule_zt $all_corners [list zt [expr {$zt * 0.999}] bw 100 idd 2]}]
} -result {1 1 0}

test size-rule-order {the least corner and figure in both corner orders} -body {
    set pair [list [azuta::spec::corner ss_hot_low_rlow] [azuta::spec::corner ss_hot_low]]
    set first [azuta::size::resistor_rule $resized $pair]
    set second [azuta::size::resistor_rule $resized [lreverse $pair]]
    list [dict get $first corner] [dict get $second corner] [expr {[dict get $first zt_ohm] == [dict get $second zt_ohm]}]
} -result {ss_hot_low_rlow ss_hot_low_rlow 1}

test size-rule-no-corners {the rule with no corner fails} -body {
    azuta::size::resistor_rule $resized {}
} -returnCodes error -result {resistor rule: no corners}

test size-rule-garbled {a sizing without stage 3 or a corner with a garbled temperature fails} -body {
    set cut [dict remove $resized stages]
    dict set cut stages [dict remove [dict get $resized stages] 3]
    list [catch {azuta::size::resistor_rule $cut $all_corners}] \
        [catch {azuta::size::resistor_rule $resized [list [dict replace [azuta::spec::corner tt] temp 27x]]}]
} -result {1 1}

# stand-ins for the search and the comparator: the search keeps the comparator
# load it was given, and the measured input capacitance is 20 fF, then 21 fF
proc comparator_stand_in {script} {
    set names {::azuta::size::search ::azuta::comparator::size ::azuta::comparator::input_capacitance}
    foreach name $names {
        rename $name ${name}_real
    }
    set ::seen {}
    set ::measured {2e-14 2.1e-14}
    proc ::azuta::size::search {corners {targets {}}} {
        set sizing [dict replace $::small load [dict get [azuta::size::fixed] load]]
        lappend ::seen [dict get $sizing load comparator]
        dict create sizing $sizing rows {{idd_active ff_cold_high 0.4 0.8}} worst {idd_active ff_cold_high 0.4 0.8}
    }
    proc ::azuta::comparator::size {sizing dir} {
        dict create devices {} expected {sigma_mv 4.0 headroom_v 0.3}
    }
    proc ::azuta::comparator::input_capacitance {sizing dir} {
        set ::measured [lassign $::measured value]
        if {$value eq ""} {
            error "no measurement left"
        }
        dict create reset $value decided $value average $value
    }
    try {
        uplevel 1 $script
    } finally {
        foreach name $names {
            rename $name {}
            rename ${name}_real $name
        }
    }
}

test size-comparator-passes {the second pass sizes the amplifier with the input capacitance measured in the first} -body {
    comparator_stand_in {
        set result [azuta::size::with_comparator $corners [makeDirectory size_passes]]
    }
    set sizing [dict get $result found sizing]
    list [dict get $result passes] $::seen [dict get $sizing load comparator] [dict get $sizing comparator cin average] \
        $azuta::size::comparator_load
} -result {{{1 15e-15 2e-14} {2 2e-14 2.1e-14}} {15e-15 2e-14} 2e-14 2.1e-14 {}}

test size-comparator-failed {a measurement that fails in the second pass stops the size step and leaves the estimate in place} -body {
    comparator_stand_in {
        set ::measured {2e-14}
        set status [catch {azuta::size::with_comparator $corners [makeDirectory size_passes_failed]} message]
    }
    list $status $message $azuta::size::comparator_load [dict get [azuta::size::fixed] load comparator]
} -result {1 {no measurement left} {} 15e-15}

test size-feasible-zero {a worst margin of exactly zero is feasible, one just below is not} -body {
    lmap margin {0.0 -1e-9 1e-9} {azuta::size::feasible [found 1.2 $margin]}
} -result {1 0 1}

test size-targets {the targets are the spec's bounds} -body {
    azuta::size::targets
} -result {zt 3000 bw 100 idd 2.0}

test size-targets-no-min {a zt_mid row without its min fails, naming the spec file and the row} -setup {
    azuta::spec::load [case spec_zt_no_min.json]
} -body {
    azuta::size::targets
} -cleanup {
    azuta::spec::load $spec
} -returnCodes error -match glob -result {*spec_zt_no_min.json: row zt_mid has no min}

test size-fixed {finger and switch sizes from the cells, the segment from the table, loads from the ac bench} -body {
    set fixed [azuta::size::fixed]
    list [dict get $fixed wn] [dict get $fixed switch] [dict get $fixed segment] [dict get $fixed clamp]
} -result {1.5 {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}} {w 0.69 l 2.0} {w 1.5 l 0.5}}

test size-loads {cpd plus cpad and cload of benches/ac.sp, and the comparator estimate} -body {
    set load [azuta::size::loads $azuta::size::bench]
    set fixed [dict get [azuta::size::fixed] load]
    lmap {key want} [list source 3e-13 output 5e-14 comparator $azuta::size::comparator_estimate] {
        if {[relative [dict get $load $key] $want] > 1e-9 || [relative [dict get $fixed $key] $want] > 1e-9} {
            list $key [dict get $load $key] [dict get $fixed $key]
        } else {
            set key
        }
    }
} -result {source output comparator}

# the ac bench with one line changed
proc bench_copy {name from to} {
    set text [azuta::read_text $azuta::size::bench "no ac bench"]
    set changed [regsub -line $from $text $to copy]
    if {!$changed} {
        error "no line of the ac bench matches '$from'"
    }
    set path [file join [makeDirectory size_bench] $name]
    azuta::write_text $path $copy
    return $path
}

proc loads_of {path} {
    if {[catch {azuta::size::loads $path} message]} {
        return [string map [list $path FILE] $message]
    }
    return $message
}

test size-loads-missing {a copy of the ac bench without cload fails, naming the file} -body {
    loads_of [bench_copy no_cload.sp {^cload\s.*\n} {}]
} -result {FILE: no cload capacitor}

test size-loads-garbled {a garbled or cut capacitor line fails, naming the file} -body {
    list [loads_of [bench_copy cload_unit.sp {^(cload\s+\S+\s+\S+\s+)\S+} {\1 50q}]] \
        [loads_of [bench_copy cload_cut.sp {^(cload\s+\S+\s+\S+)\s+\S+} {\1}]] \
        [loads_of [bench_copy cload_twice.sp {^(cload\s.*)$} "\\1\n\\1"]] \
        [loads_of [bench_copy cpad_zero.sp {^(cpad\s+\S+\s+\S+\s+)\S+} {\10}]]
} -result {{FILE: cload value '50q' is not a capacitance} {FILE: garbled line 'cload vout 0'} {FILE: cload appears twice} {FILE: cpad value '0' is not a capacitance}}

test size-loads-no-bench {a missing ac bench fails} -body {
    azuta::size::loads [file join [makeDirectory size_no_bench] ac.sp]
} -returnCodes error -match glob -result {no ac bench *size_no_bench/ac.sp}

test size-spice-number {spice suffixes f p n u m k in either case} -body {
    lmap text {0.15p 50f 15F 2n 1u 3m 1k 1e-12 050f .5p} {format %.6g [azuta::size::spice_number $text]}
} -result {1.5e-13 5e-14 1.5e-14 2e-09 1e-06 0.003 1000 1e-12 5e-14 5e-13}

test size-spice-number-garbled {other suffixes and garbled numbers fail} -body {
    lmap text {15q 1meg 1.5.2f f {} 1e999p} {catch {azuta::size::spice_number $text}}
} -result {1 1 1 1 1 1}

test size-file-missing {a missing sizing file fails} -body {
    azuta::size::from_file [file join [makeDirectory size_missing] sizing.tcl]
} -returnCodes error -result "no sizing [file join [makeDirectory size_missing] sizing.tcl]: make size writes it"

test size-file-garbled {a line that is not one key and one value fails} -body {
    azuta::size::from_file [case sizing_garbled.tcl]
} -returnCodes error -match glob -result "*sizing_garbled.tcl: garbled line 'wn 1.5 wp'"

test size-file-cut {a file cut off inside a brace fails} -body {
    azuta::size::from_file [case sizing_cut.tcl]
} -returnCodes error -match glob -result "*sizing_cut.tcl: garbled line 'stages {1 {fingers 2 segments 3 *"

test size-file-key {a sizing without wp fails} -body {
    azuta::size::from_file [case sizing_no_wp.tcl]
} -returnCodes error -match glob -result "*sizing_no_wp.tcl: no wp"

test size-file-twice {a key given twice fails} -body {
    azuta::size::from_file [case sizing_twice.tcl]
} -returnCodes error -match glob -result "*sizing_twice.tcl: wn appears twice"

test size-file-word {fingers four fails, naming the file and the key} -body {
    azuta::size::from_file [case sizing_fingers_word.tcl]
} -returnCodes error -match glob -result "*sizing_fingers_word.tcl: stages 1 fingers 'four' is not a whole number of at least 1"

test size-file-zero {fingers 0 fails} -body {
    azuta::size::from_file [case sizing_fingers_zero.tcl]
} -returnCodes error -match glob -result "*sizing_fingers_zero.tcl: stages 1 fingers '0' is not a whole number of at least 1"

test size-file-huge {fingers 100000000 fails} -body {
    azuta::size::from_file [case sizing_fingers_huge.tcl]
} -returnCodes error -match glob -result "*sizing_fingers_huge.tcl: stages 1 fingers 100000000 is above the limit of 1000"

test size-file-suffix {l 1.5x fails} -body {
    azuta::size::from_file [case sizing_length_suffix.tcl]
} -returnCodes error -match glob -result "*sizing_length_suffix.tcl: l '1.5x' is not a length in um"

test size-file-stage-one {a sizing with stage 1 alone fails, naming stage 2} -body {
    azuta::size::from_file [case sizing_stage_one.tcl]
} -returnCodes error -match glob -result "*sizing_stage_one.tcl: no stages 2"

# netlist_small.tcl with one value changed, read back
proc variant {path value} {
    set sizing [azuta::size::from_file [case netlist_small.tcl]]
    dict set sizing {*}$path $value
    set file [file join [makeDirectory size_variant] variant.tcl]
    azuta::write_text $file "[join [lmap {key item} $sizing {list $key $item}] \n]\n"
    if {[catch {azuta::size::from_file $file} message]} {
        return [string map [list $file FILE] $message]
    }
    return ok
}

test size-file-count-low {0 fails and 1 is read} -body {
    list [variant {stages 2 fingers} 0] [variant {stages 2 fingers} 1] [variant {replica footers} 0] [variant {replica footers} 1]
} -result {{FILE: stages 2 fingers '0' is not a whole number of at least 1} ok {FILE: replica footers '0' is not a whole number of at least 1} ok}

test size-file-count-high {1001 fails and 1000 is read} -body {
    list [variant {stages 3 segments} 1001] [variant {stages 3 segments} 1000]
} -result {{FILE: stages 3 segments 1001 is above the limit of 1000} ok}

test size-file-count-form {a count is a plain whole number} -body {
    lmap value {2.0 -1 010 0x10 { 2} 2e0} {variant {replica headers} $value}
} -result {{FILE: replica headers '2.0' is not a whole number of at least 1} {FILE: replica headers '-1' is not a whole number of at least 1} {FILE: replica headers '010' is not a whole number of at least 1} {FILE: replica headers '0x10' is not a whole number of at least 1} {FILE: replica headers ' 2' is not a whole number of at least 1} {FILE: replica headers '2e0' is not a whole number of at least 1}}

test size-file-length-least {a length of 0.495 um fails and 0.5 um is read} -body {
    set result {}
    foreach path {l {replica l} {switch header l} {switch footer l} {clamp l} {segment l}} {
        lappend result [variant $path 0.495] [variant $path 0.5]
    }
    set result
} -result {{FILE: l 0.495 um is under the least length of 0.5 um} ok {FILE: replica l 0.495 um is under the least length of 0.5 um} ok {FILE: switch header l 0.495 um is under the least length of 0.5 um} ok {FILE: switch footer l 0.495 um is under the least length of 0.5 um} ok {FILE: clamp l 0.495 um is under the least length of 0.5 um} ok {FILE: segment l 0.495 um is under the least length of 0.5 um} ok}

test size-file-width-least {a width of 0.415 um fails and 0.42 um is read} -body {
    set result {}
    foreach path {wn wp {switch header w} {switch footer w} {clamp w} {segment w}} {
        lappend result [variant $path 0.415] [variant $path 0.42]
    }
    set result
} -result {{FILE: wn 0.415 um is under the least width of 0.42 um} ok {FILE: wp 0.415 um is under the least width of 0.42 um} ok {FILE: switch header w 0.415 um is under the least width of 0.42 um} ok {FILE: switch footer w 0.415 um is under the least width of 0.42 um} ok {FILE: clamp w 0.415 um is under the least width of 0.42 um} ok {FILE: segment w 0.415 um is under the least width of 0.42 um} ok}

test size-file-grid {a size off the 5 nm grid fails, one on it is read} -body {
    list [variant l 1.502] [variant l 1.505] [variant wp 5.823] [variant wp 5.825] [variant {replica l} 1.0001]
} -result {{FILE: l 1.502 um is off the 0.005 um grid} ok {FILE: wp 5.823 um is off the 0.005 um grid} ok {FILE: replica l 1.0001 um is off the 0.005 um grid}}

test size-file-number {a size that is no plain number fails} -body {
    lmap value {1.5u {} Inf NaN {1 2}} {variant wn $value}
} -result {{FILE: wn '1.5u' is not a width in um} {FILE: wn '' is not a width in um} {FILE: wn 'Inf' is not a width in um} {FILE: wn 'NaN' is not a width in um} {FILE: wn '1 2' is not a width in um}}

test size-file-capacitance {a load of 0, below 0 or with a suffix fails, a small positive one is read} -body {
    lmap value {0 -1.5e-14 15f 1e-18} {variant {load comparator} $value}
} -result {{FILE: load comparator '0' is not a positive capacitance in F} {FILE: load comparator '-1.5e-14' is not a positive capacitance in F} {FILE: load comparator '15f' is not a positive capacitance in F} ok}

test size-file-keys {unknown, repeated and missing keys inside an entry fail} -body {
    list [variant extra 1] [variant {stages 4} {fingers 1 segments 1 headers 1 footers 1}] \
        [variant clamp {w 1.5 l 0.5 m 2}] [variant clamp {w 1.5 w 1.5 l 0.5}] \
        [variant switch {header {w 5.8 l 0.5}}] [variant replica fingers] [variant {stages 2} {fingers 1 segments 4 headers 1}]
} -result {{FILE: unknown key 'extra'} {FILE: unknown key 'stages 4'} {FILE: unknown key 'clamp m'} {FILE: clamp w appears twice} {FILE: no switch footer} {FILE: replica 'fingers' is not a list of keys and values} {FILE: no stages 2 footers}}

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

test size-write-notes {sizing.md carries the rule, the switches and the comparator passes when they are given} -body {
    set dir [makeDirectory size_write_notes]
    set rows {{zt_mid tt 3500.0 0.06} {zt_low_resistors tt 3100.0 0.03} {idd_active tt 1.1 0.39}}
    set notes [dict create rule {corner tt scale 0.9 zt_ohm 3100.0 limit_ohm 3000.0 margin 0.0333 sensitivity 3.1} \
        switches {{1 2 1 1 3 2 0.12} {2 2 1 1 3 2 0.12} {3 3 1 1 4 3 0.15}} passes {{1 15e-15 2e-14} {2 2e-14 2.1e-14}}]
    azuta::size::write [dict create sizing $small rows $rows worst [lindex $rows 1]] $dir $notes
    set text [azuta::read_text [file join $dir sizing.md] "no sizing.md"]
    list [regexp -line {^\| d ln Z_T / d ln R at tt \| 3.10 \|$} $text] [regexp -line {^\| 3 \| 3 \| 1 and 1 \| 4 and 3 \| \+15.0% \|$} $text] \
        [regexp -line {^\| 2 \| 20.00 \| 21.00 \|$} $text] [regexp -line {^\| tt \| 3500 \| \+6.0% \| 3100 \| \+3.0% \| not computed \| +\| 1.1 \| \+39.0% \|$} $text]
} -result {1 1 1 1}

proc listing {dir} {
    lsort [glob -nocomplain -tails -directory $dir *]
}

test size-write-failed {a sizing that fails its check writes neither file} -body {
    set dir [makeDirectory size_write_failed]
    set bad $small
    dict set bad stages 1 fingers 0
    set rows {{zt_mid ss_hot_low 3500.0 0.06}}
    list [catch {azuta::size::write [dict create sizing $bad rows $rows worst [lindex $rows 0]] $dir} message] $message [listing $dir]
} -result {1 {sizing: stages 1 fingers '0' is not a whole number of at least 1} {}}

test size-write-kept {a failed write leaves the earlier sizing as it was} -body {
    set dir [makeDirectory size_write_kept]
    azuta::write_text [file join $dir sizing.tcl] "l 1.0\n"
    set bad $small
    dict set bad l 1.5x
    set rows {{zt_mid ss_hot_low 3500.0 0.06}}
    list [catch {azuta::size::write [dict create sizing $bad rows $rows worst [lindex $rows 0]] $dir}] [listing $dir] \
        [azuta::read_text [file join $dir sizing.tcl] "no sizing"]
} -result {1 sizing.tcl {l 1.0
}}

test size-write-allowance {sizing.md says that its current carries 0.1 mA for the comparator and logic} -body {
    set dir [makeDirectory size_write_allowance]
    set rows {{zt_mid tt 3500.0 0.06} {idd_active tt 1.1 0.39}}
    azuta::size::write [dict create sizing $small rows $rows worst [lindex $rows 0]] $dir
    set text [azuta::read_text [file join $dir sizing.md] "no sizing.md"]
    list [regexp {includes 0.1 mA for the comparator and logic, so it is 0.1 mA above the predict bench's predicted_idd_ma} $text] \
        [regexp {\| idd_active with logic \(mA\) \|} $text]
} -result {1 1}

cleanupTests
