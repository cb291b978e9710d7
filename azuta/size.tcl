namespace eval azuta::size {
    variable space {
        lengths {0.5 0.6 0.8 1 1.5 2}
        fingers_max 30
        segments1 {1 12}
        segments3 {1 10}
        segments2 60
        candidates_max 3000
    }

    # design margins
    variable margins {zt 0.10 bw 0.15 idd 0.10}

    # zt_mid must also hold with every feedback resistor at this share
    variable resistors_low 0.9

    # comparator with its pre-amplifier (47 uA balanced at ff_cold_high) and logic
    variable other_current 1e-4

    variable clamp {w 1.5 l 0.5}
    variable bench [file join $azuta::root benches ac.sp]
    variable capacitors {source {cpd cpad} output {cload}}
    variable comparator_estimate 15e-15

    # measured input capacitance of the comparator, once it is known
    variable comparator_load {}
    variable passes 2
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}

    variable drop 0.05

    # switch fingers are added while one more raises the stage's gm there by this share
    variable switch_corner ss_hot_low
    variable switch_gain 0.01
    variable switches_max 100

    variable memo {}
    variable hardest {}
    variable parts {}
    variable nominal {process tt vdd 3.3 temp 27}
    variable sizing_corner ff_cold_high

    # sizing file schema
    variable count_max 1000
    variable stage {fingers count segments count headers count footers count}
    variable schema [dict create \
        l length wn width wp width \
        stages [dict create 1 $stage 2 $stage 3 $stage] \
        switch {header {w width l length} footer {w width l length}} \
        clamp {w width l length} \
        replica {fingers count l length headers count footers count} \
        segment {w width l length} \
        load {source farad output farad comparator farad}]

    # present once the comparator is sized
    variable device {w width l length}
    variable comparator_schema [dict create \
        devices [dict create pre $device load $device bias $device input $device latch_n $device \
            latch_p $device reset $device tail $device gate_n $device gate_p $device] \
        expected {sigma_mv number pre_mv number load_mv number pair_mv number latch_n_mv number
            latch_p_mv number preamp_gain number preamp_gain_low number preamp_gain_least number preamp_least_corner name
            sigma_least_mv number preamp_ua number preamp_mhz number gain number
            vcm_v number vcm_low_v number latch_vcm_v number latch_vcm_low_v number headroom_v number
            tail_drop_v number} \
        cin {reset farad decided farad average farad}]
}

# shared candidate parts
proc azuta::size::fixed {} {
    variable parts
    variable clamp
    variable bench
    variable comparator_load
    if {![dict size $parts]} {
        set switches {}
        foreach {kind cell} {header switch_p footer switch_n} {
            set sizes [azuta::cells::sizes $cell]
            dict set switches $kind [dict create w [dict get $sizes w] l [dict get $sizes l]]
        }
        set segment $azuta::table::segment
        set parts [dict create \
            wn [dict get [azuta::cells::sizes inv_pair] wn] \
            switch $switches \
            clamp $clamp \
            segment [dict create w [dict get $segment w] l [dict get $segment l]] \
            load [loads $bench]]
    }
    if {$comparator_load ne ""} {
        return [dict replace $parts load [dict replace [dict get $parts load] comparator $comparator_load]]
    }
    return $parts
}

proc azuta::size::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)([fpnumk]?)$} $text -> number - - suffix]} {
        error "'$text' is not a number"
    }
    # scan reads 050 as decimal, where expr would take it as octal
    scan $number %g value
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $suffixes [string tolower $suffix]]}]
    }
    if {!(abs($value) < 1e300)} {
        error "'$text' is out of range"
    }
    return $value
}

# loads from the ac bench
proc azuta::size::loads {path} {
    variable capacitors
    variable comparator_estimate
    set lines [lrange [split [azuta::read_text $path "no ac bench $path"] \n] 1 end]
    set load {}
    dict for {key names} $capacitors {
        set sum 0.0
        foreach name $names {
            set found [lsearch -all -inline -regexp $lines "(?i)^\\s*$name\\s"]
            if {![llength $found]} {
                error "$path: no $name capacitor"
            }
            if {[llength $found] > 1} {
                error "$path: $name appears twice"
            }
            set line [lindex $found 0]
            if {[catch {llength $line} size] || $size != 4} {
                error "$path: garbled line '$line'"
            }
            set value [lindex $line 3]
            if {[catch {spice_number $value} farad] || !($farad > 0)} {
                error "$path: $name value '$value' is not a capacitance"
            }
            set sum [expr {$sum + $farad}]
        }
        dict set load $key [format %.6g $sum]
    }
    dict set load comparator $comparator_estimate
    return $load
}

proc azuta::size::targets {} {
    return [dict create \
        zt [azuta::spec::limit zt_mid min] \
        bw [azuta::spec::limit bw min] \
        idd [azuta::spec::limit idd_active max]]
}

# trip point at vdd/2
proc azuta::size::pmos_width {wn l} {
    variable nominal
    dict with nominal {}
    set grid [dict get $azuta::cells::limits grid]
    set half [expr {$vdd / 2.0}]
    set n [azuta::predict::device $process nfet id $l $half $half $temp]
    set p [azuta::predict::device $process pfet id $l $half $half $temp]
    set wp [expr {round($wn * $n / $p / $grid) * $grid}]
    return [format %.3f [expr {max($wp, [dict get $azuta::cells::limits w_min])}]]
}

# least count for the drop
proc azuta::size::switch_drop {sizing fingers corners} {
    variable drop
    set wn [dict get $sizing wn]
    set l [dict get $sizing l]
    set headers 1
    set footers 1
    foreach corner $corners {
        dict with corner {}
        set half [expr {$vdd / 2.0}]
        set current [expr {$fingers * $wn * [azuta::predict::device $process nfet id $l $half $half $temp]}]
        set limit [expr {$drop * $vdd}]
        foreach {kind device} {header pfet footer nfet} {
            set spec [dict get $sizing switch $kind]
            set r [azuta::predict::on_resistance $process $device [dict get $spec w] [dict get $spec l] $vdd $temp]
            set need [expr {int(ceil($current * $r / $limit - 1e-9))}]
            set ${kind}s [expr {max([set ${kind}s], $need)}]
        }
    }
    return [list $headers $footers]
}

# the kind with the greater gain, the first on a tie
proc azuta::size::greater_gain {gains} {
    set best {}
    foreach {kind gain} $gains {
        if {$best eq "" || $gain > [lindex $best 1]} {
            set best [list $kind $gain]
        }
    }
    if {$best eq ""} {
        error "no switch gains to compare"
    }
    return $best
}

# from the drop count, one finger at a time where it gains the most gm
proc azuta::size::switch_fingers {sizing fingers corners} {
    variable memo
    variable switch_corner
    variable switch_gain
    variable switches_max
    set key [list switches [dict get $sizing l] [dict get $sizing wn] [dict get $sizing wp] $fingers \
        [dict get $sizing switch] $corners $switch_corner $switch_gain]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
    lassign [switch_drop $sizing $fingers $corners] headers footers
    set counts [dict create header $headers footer $footers]
    set slow [azuta::spec::corner $switch_corner]
    set gm [stage_gm $sizing $slow $fingers $counts]
    while {[dict get $counts header] < $switches_max && [dict get $counts footer] < $switches_max} {
        set gains {}
        foreach kind {header footer} {
            set trial [dict replace $counts $kind [expr {[dict get $counts $kind] + 1}]]
            lappend gains $kind [expr {[stage_gm $sizing $slow $fingers $trial] / $gm - 1}]
        }
        lassign [greater_gain $gains] kind gain
        if {!($gain >= $switch_gain)} break
        dict incr counts $kind
        set gm [stage_gm $sizing $slow $fingers $counts]
    }
    set result [list [dict get $counts header] [dict get $counts footer]]
    dict set memo $key $result
    return $result
}

# switches against the drop count
proc azuta::size::switch_report {sizing corners} {
    variable switch_corner
    set slow [azuta::spec::corner $switch_corner]
    set rows {}
    foreach index {1 2 3} {
        set stage [dict get $sizing stages $index]
        set fingers [dict get $stage fingers]
        lassign [switch_drop $sizing $fingers $corners] headers footers
        set least [stage_gm $sizing $slow $fingers [dict create header $headers footer $footers]]
        set sized [stage_gm $sizing $slow $fingers [dict create header [dict get $stage headers] footer [dict get $stage footers]]]
        lappend rows [list $index $fingers $headers $footers [dict get $stage headers] [dict get $stage footers] [expr {$sized / $least - 1}]]
    }
    return $rows
}

proc azuta::size::stage_gm {sizing corner fingers counts} {
    set devices [azuta::predict::stage_devices $sizing $corner $fingers [dict get $counts header] [dict get $counts footer]]
    return [dict get $devices gm]
}

proc azuta::size::candidate {l wp fingers segments corners} {
    variable space
    set sizing [dict merge [fixed] [dict create l $l wp $wp]]
    set stages {}
    foreach index {1 2 3} count $fingers rf [list [lindex $segments 0] [dict get $space segments2] [lindex $segments 1]] {
        lassign [switch_fingers $sizing $count $corners] headers footers
        dict set stages $index [dict create fingers $count segments $rf headers $headers footers $footers]
    }
    dict set sizing stages $stages
    lassign [switch_drop $sizing 1 $corners] headers footers
    dict set sizing replica [dict create fingers 1 l $l headers $headers footers $footers]
    return $sizing
}

# corners where a row last missed come first
proc azuta::size::ordered {row corners} {
    variable hardest
    set first {}
    set rest {}
    set names [expr {[dict exists $hardest $row] ? [dict get $hardest $row] : {}}]
    foreach corner $corners {
        set at [lsearch -exact $names [dict get $corner name]]
        if {$at >= 0} {
            lappend first [list $at $corner]
        } else {
            lappend rest $corner
        }
    }
    return [concat [lmap pair [lsort -integer -index 0 $first] {lindex $pair 1}] $rest]
}

proc azuta::size::missed {row name} {
    variable hardest
    set names [expr {[dict exists $hardest $row] ? [dict get $hardest $row] : {}}]
    dict set hardest $row [linsert [lsearch -all -inline -not -exact $names $name] 0 $name]
}

# with a floor the rows stop at the first margin below it, and a bandwidth
# that fails at the floor's frequency is given as that frequency, just under
# the floor, so such rows are partial
proc azuta::size::margins {sizing corners targets {floor {}} {names {idd_active zt_mid zt_low_resistors bw}}} {
    variable other_current
    variable resistors_low
    set f_low $azuta::predict::f_low
    set rows {}
    set networks {}
    foreach row $names {
        set limit [limit $row $targets]
        foreach corner [ordered $row $corners] {
            set name [dict get $corner name]
            if {![dict exists $networks $name]} {
                dict set networks $name [azuta::predict::network $sizing $corner]
            }
            set network [dict get $networks $name]
            switch -- $row {
                idd_active {
                    set value [expr {([azuta::predict::quiescent $sizing $corner $network] + $other_current) * 1e3}]
                    set margin [expr {1 - $value / $limit}]
                }
                zt_mid {
                    set value [azuta::predict::magnitude $network $f_low]
                    set margin [expr {$value / $limit - 1}]
                }
                zt_low_resistors {
                    set value [azuta::predict::magnitude [azuta::predict::network $sizing $corner $resistors_low] $f_low]
                    set margin [expr {$value / $limit - 1}]
                }
                bw {
                    set point [expr {$floor eq "" ? 0.0 : $limit * (1 + $floor) * 1e6}]
                    if {$point > $f_low && [azuta::predict::magnitude $network $point] < [azuta::predict::magnitude $network $f_low] / sqrt(2.0)} {
                        set value [expr {$point / 1e6}]
                        set margin [expr {$floor - 1e-9}]
                    } else {
                        set value [expr {[azuta::predict::bandwidth $network] / 1e6}]
                        set margin [expr {$value / $limit - 1}]
                    }
                }
                default {
                    error "no row $row"
                }
            }
            lappend rows [list $row $name $value $margin]
            if {$floor ne "" && !($margin >= $floor)} {
                missed $row $name
                return [worst_first $rows]
            }
        }
    }
    return [worst_first $rows]
}

proc azuta::size::worst_first {rows} {
    return [lsort -real -increasing -index 3 $rows]
}

proc azuta::size::worst {rows} {
    return [lindex [worst_first $rows] 0]
}

proc azuta::size::found {sizing rows} {
    return [dict create sizing $sizing rows $rows worst [worst $rows]]
}

# both transimpedance rows at every corner
proc azuta::size::holds_zt {sizing corners targets} {
    set rows [margins $sizing $corners $targets 0.0 {zt_mid zt_low_resistors}]
    return [expr {[lindex [worst $rows] 3] >= 0}]
}

# least Rf3 for each Rf1 down a staircase, widest worst margin kept
proc azuta::size::tune {l wp fingers corners targets} {
    variable space
    lassign [dict get $space segments1] low1 high1
    lassign [dict get $space segments3] low3 high3

    # every current and transimpedance row at the largest resistors, so that
    # infeasible fingers compare on whole rows
    set top [candidate $l $wp $fingers [list $high1 $high3] $corners]
    set rows [margins $top $corners $targets {} {idd_active zt_mid zt_low_resistors}]
    set best [found $top $rows]
    if {![feasible $best]} {
        return $best
    }

    set best {}
    set s3 $high3
    for {set s1 $low1} {$s1 <= $high1} {incr s1} {
        set sizing [candidate $l $wp $fingers [list $s1 $s3] $corners]
        if {![holds_zt $sizing $corners $targets]} continue
        while {$s3 > $low3} {
            set lower [candidate $l $wp $fingers [list $s1 [expr {$s3 - 1}]] $corners]
            if {![holds_zt $lower $corners $targets]} break
            set sizing $lower
            incr s3 -1
        }
        set floor [expr {$best ne "" && [feasible $best] ? [lindex [dict get $best worst] 3] : 0.0}]
        set next [found $sizing [margins $sizing $corners $targets $floor]]
        if {$best eq "" || [better $next $best]} {
            set best $next
        }
    }
    return $best
}

proc azuta::size::feasible {found} {
    return [expr {[lindex [dict get $found worst] 3] >= 0}]
}

proc azuta::size::better {found other} {
    return [expr {[lindex [dict get $found worst] 3] > [lindex [dict get $other worst] 3]}]
}

# sizing corner, else the greatest current
proc azuta::size::current_row {found} {
    variable sizing_corner
    set greatest {}
    foreach row [dict get $found rows] {
        lassign $row name corner value
        if {$name ne "idd_active"} continue
        if {$corner eq $sizing_corner} {
            return [list $corner $value]
        }
        if {$greatest eq "" || $value > [lindex $greatest 1]} {
            set greatest [list $corner $value]
        }
    }
    if {$greatest eq ""} {
        error "no current row in the candidate"
    }
    return $greatest
}

proc azuta::size::current_at {found} {
    return [lindex [current_row $found] 1]
}

# least current, then wider margin
proc azuta::size::least_current {found_list} {
    set best {}
    foreach found $found_list {
        if {$best eq ""} {
            set best $found
            continue
        }
        set a [current_at $found]
        set b [current_at $best]
        if {$a < $b - 1e-9 || (abs($a - $b) <= 1e-9 && [better $found $best])} {
            set best $found
        }
    }
    return $best
}

# finger pairs of stages 1, 2 and 3 that add up to total
proc azuta::size::triples {total most} {
    set result {}
    for {set f1 1} {$f1 <= min($most, $total - 2)} {incr f1} {
        for {set f2 1} {$f2 <= min($most, $total - $f1 - 1)} {incr f2} {
            set f3 [expr {$total - $f1 - $f2}]
            if {$f3 <= $most} {
                lappend result [list $f1 $f2 $f3]
            }
        }
    }
    return $result
}

proc azuta::size::over_current {found} {
    foreach row [dict get $found rows] {
        if {[lindex $row 0] eq "idd_active" && [lindex $row 3] < 0} {
            return 1
        }
    }
    return 0
}

# the sum of finger pairs orders the current up to the switch drops, so the
# first sum with a feasible sizing gives the least current
proc azuta::size::walk {l corners targets} {
    variable space
    set wp [pmos_width [dict get [fixed] wn] $l]
    set most [dict get $space fingers_max]
    set count 0
    set best_infeasible {}
    for {set total 3} {$total <= 3 * $most} {incr total} {
        set feasible {}
        set affordable 0
        foreach fingers [triples $total $most] {
            if {[incr count] > [dict get $space candidates_max]} {
                return [dict create feasible 0 found $best_infeasible stopped 1]
            }
            set found [tune $l $wp $fingers $corners $targets]
            if {[feasible $found]} {
                lappend feasible $found
            } elseif {$best_infeasible eq "" || [better $found $best_infeasible]} {
                set best_infeasible $found
            }
            if {![over_current $found]} {
                set affordable 1
            }
        }
        if {[llength $feasible]} {
            return [dict create feasible 1 found [least_current $feasible] stopped 0]
        }
        if {!$affordable} break
    }
    return [dict create feasible 0 found $best_infeasible stopped 0]
}

# every row of a candidate
proc azuta::size::complete {found corners targets} {
    set sizing [dict get $found sizing]
    return [found $sizing [margins $sizing $corners $targets]]
}

proc azuta::size::search {corners {targets {}}} {
    variable space
    variable hardest
    if {$targets eq ""} {
        set targets [targets]
    }
    set hardest {}
    set feasible {}
    set infeasible {}
    foreach l [dict get $space lengths] {
        set result [walk $l $corners $targets]
        set found [dict get $result found]
        if {[dict get $result feasible]} {
            lappend feasible $found
            lassign [current_row $found] corner current
            azuta::progress "size l $l um: feasible, [format %.3g $current] mA at $corner"
        } else {
            set found [complete $found $corners $targets]
            lappend infeasible $found
            lassign [dict get $found worst] row corner
            set stopped [expr {[dict get $result stopped] ? ", stopped after [dict get $space candidates_max] candidates" : ""}]
            azuta::progress "size l $l um: infeasible, worst $row at $corner$stopped"
        }
    }
    if {[llength $feasible]} {
        return [least_current $feasible]
    }

    set best [lindex $infeasible 0]
    foreach found $infeasible {
        if {[better $found $best]} {
            set best $found
        }
    }
    lassign [dict get $best worst] row corner value
    set unit [dict get {zt_mid ohm zt_low_resistors ohm bw MHz idd_active mA} $row]
    error "infeasible: row $row at corner $corner, best [format %.4g $value] $unit\
        (limit [format %.4g [limit $row $targets]] $unit with the design margin)"
}

# zt_mid with every feedback resistor low, at the least corner
proc azuta::size::resistor_rule {sizing corners {targets {}}} {
    variable resistors_low
    if {![llength $corners]} {
        error "resistor rule: no corners"
    }
    if {$targets eq ""} {
        set targets [targets]
    }
    set limit [limit zt_low_resistors $targets]
    set least {}
    foreach corner $corners {
        set zt [azuta::predict::magnitude [azuta::predict::network $sizing $corner $resistors_low] $azuta::predict::f_low]
        if {$least eq "" || $zt < [lindex $least 1]} {
            set least [list $corner $zt]
        }
    }
    lassign $least corner zt
    set name [dict get $corner name]
    if {!($zt >= $limit)} {
        error [format "resistor rule: zt_mid is %.4g ohm at %s with every feedback resistor at %g of its value, under %.4g ohm" \
            $zt $name $resistors_low $limit]
    }
    return [dict create corner $name scale $resistors_low zt_ohm $zt limit_ohm $limit margin [expr {$zt / $limit - 1}] \
        sensitivity [azuta::predict::sensitivity $sizing $corner]]
}

# limit with the design margin
proc azuta::size::limit {row targets} {
    variable margins
    switch -- $row {
        zt_mid {return [expr {[dict get $targets zt] * (1 + [dict get $margins zt])}]}
        zt_low_resistors {return [expr {double([dict get $targets zt])}]}
        bw {return [expr {[dict get $targets bw] * (1 + [dict get $margins bw])}]}
        idd_active {return [expr {[dict get $targets idd] * (1 - [dict get $margins idd])}]}
    }
    error "no limit for row $row"
}

proc azuta::size::write {found dir {notes {}}} {
    variable other_current
    variable resistors_low
    variable drop
    set sizing [check [dict get $found sizing] sizing]
    set code [list "# generated by bin/azuta size from signoff/receiver.limits.toml, build/gmid, benches/ac.sp, the cell schematics and the comparator's measured input capacitance"]
    dict for {key value} $sizing {
        lappend code [list $key $value]
    }

    set lines [list "# Sizing" "" "Generated by bin/azuta size. Every figure is the prediction of azuta::predict from the device tables." ""]
    lappend lines "| parameter | value |" "|---|---|"
    lappend lines "| channel length | [dict get $sizing l] um |" "| finger widths, nfet and pfet | [dict get $sizing wn] um, [dict get $sizing wp] um |"
    foreach index {1 2 3} {
        set stage [dict get $sizing stages $index]
        set pairs [expr {[dict get $stage fingers] == 1 ? "finger pair" : "finger pairs"}]
        lappend lines "| stage $index | [dict get $stage fingers] $pairs, Rf$index of [dict get $stage segments] segments, [dict get $stage headers] header and [dict get $stage footers] footer fingers |"
    }
    set replica [dict get $sizing replica]
    lappend lines "| replica | [dict get $replica fingers] finger pair at L = [dict get $replica l] um, [dict get $replica headers] header and [dict get $replica footers] footer fingers |"
    lappend lines [format "| load at VOUT | %.4g fF, of which %.4g fF for the comparator |" \
        [expr {([dict get $sizing load output] + [dict get $sizing load comparator]) * 1e15}] [expr {[dict get $sizing load comparator] * 1e15}]]
    set allowance [format %.3g [expr {$other_current * 1e3}]]
    set share [format %g [expr {100 * (1 - $resistors_low)}]]
    lappend lines "" "Margins are over the limit with the design margin (transimpedance 10% and bandwidth 15% above, current 10% below).\
        The column with the resistors $share% low is held against the zt_mid limit alone.\
        The current includes $allowance mA for the comparator and logic, so it is $allowance mA above the predict bench's predicted_idd_ma at every corner." ""
    set columns {zt_mid zt_low_resistors bw idd_active}
    lappend lines "| corner | zt_mid (ohm) | margin | zt_mid, resistors $share% low (ohm) | margin | bw (MHz) | margin | idd_active with logic (mA) | margin |" \
        "|---|---|---|---|---|---|---|---|---|"
    set table {}
    foreach row [dict get $found rows] {
        lassign $row name corner value margin
        dict set table $corner $name [format "%.4g | %+.1f%%" $value [expr {100 * $margin}]]
    }
    foreach corner [azuta::spec::corners] {
        if {![dict exists $table $corner]} continue
        set cells [lmap name $columns {
            expr {[dict exists $table $corner $name] ? [dict get $table $corner $name] : "not computed | "}
        }]
        lappend lines "| $corner | [join $cells { | }] |"
    }

    if {[dict exists $notes rule]} {
        set rule [dict get $notes rule]
        lappend lines "" "## Resistors low" "" "| figure | value |" "|---|---|"
        lappend lines "| worst corner | [dict get $rule corner] |"
        lappend lines [format "| zt_mid with every feedback resistor at %g of its value | %.4g ohm against %.4g ohm, %+.1f%% |" \
            [dict get $rule scale] [dict get $rule zt_ohm] [dict get $rule limit_ohm] [expr {100 * [dict get $rule margin]}]]
        lappend lines [format "| d ln Z_T / d ln R at %s | %.2f |" [dict get $rule corner] [dict get $rule sensitivity]]
    }

    if {[dict exists $notes switches]} {
        variable switch_corner
        variable switch_gain
        lappend lines "" "## Switches" "" "Each stage has at least the header and footer fingers that hold the drop to [format %g [expr {100 * $drop}]]% of VDD at every corner,\
            and one more at a time while it raises the stage's gm at $switch_corner by [format %g [expr {100 * $switch_gain}]]% or more." ""
        lappend lines "| stage | finger pairs | headers and footers for the drop | headers and footers | gm at $switch_corner over that at the drop count |" "|---|---|---|---|---|"
        foreach row [dict get $notes switches] {
            lassign $row index fingers least_headers least_footers headers footers gain
            lappend lines [format "| %d | %d | %d and %d | %d and %d | %+.1f%% |" $index $fingers $least_headers $least_footers $headers $footers [expr {100 * $gain}]]
        }
    }

    if {[dict exists $notes passes]} {
        lappend lines "" "## Comparator load" "" "| pass | comparator load of the amplifier (fF) | measured input capacitance, average (fF) |" "|---|---|---|"
        foreach pass [dict get $notes passes] {
            lassign $pass index load cin
            lappend lines [format "| %d | %.2f | %.2f |" $index [expr {$load * 1e15}] [expr {$cin * 1e15}]]
        }
    }

    if {[dict exists $sizing comparator]} {
        lappend lines "" {*}[azuta::comparator::report $sizing]
    }

    file mkdir $dir
    azuta::write_text [file join $dir sizing.tcl] "[join $code \n]\n"
    azuta::write_text [file join $dir sizing.md] "[join $lines \n]\n"
}

proc azuta::size::from_file {path} {
    set text [azuta::read_text $path "no sizing $path: make size writes it"]
    set sizing {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[catch {llength $line} size] || $size != 2} {
            error "$path: garbled line '$line'"
        }
        lassign $line key value
        if {[dict exists $sizing $key]} {
            error "$path: $key appears twice"
        }
        dict set sizing $key $value
    }
    return [check $sizing $path]
}

# keys and values against the schema
proc azuta::size::check {sizing where} {
    variable schema
    variable comparator_schema
    set rest $sizing
    if {![catch {dict exists $sizing comparator} present] && $present} {
        check_entry $where comparator $comparator_schema [dict get $sizing comparator]
        set rest [dict remove $sizing comparator]
    }
    check_entry $where {} $schema $rest
    return $sizing
}

proc azuta::size::check_entry {where key rule value} {
    if {[llength $rule] == 1} {
        check_$rule $where $key $value
        return
    }
    if {[catch {llength $value} size] || $size % 2} {
        error "$where: $key '$value' is not a list of keys and values"
    }
    set seen {}
    foreach {name item} $value {
        set full [concat $key [list $name]]
        if {![dict exists $rule $name]} {
            error "$where: unknown key '$full'"
        }
        if {$name in $seen} {
            error "$where: $full appears twice"
        }
        lappend seen $name
    }
    dict for {name inner} $rule {
        if {$name ni $seen} {
            error "$where: no [concat $key [list $name]]"
        }
    }
    foreach {name item} $value {
        check_entry $where [concat $key [list $name]] [dict get $rule $name] $item
    }
}

proc azuta::size::check_count {where key value} {
    variable count_max
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$where: $key '$value' is not a whole number of at least 1"
    }
    if {$value > $count_max} {
        error "$where: $key $value is above the limit of $count_max"
    }
}

proc azuta::size::check_length {where key value} {
    check_size $where $key $value l_min length
}

proc azuta::size::check_width {where key value} {
    check_size $where $key $value w_min width
}

proc azuta::size::check_size {where key value least what} {
    set limits $azuta::cells::limits
    if {![azuta::spec::is_number $value]} {
        error "$where: $key '$value' is not a $what in um"
    }
    set minimum [dict get $limits $least]
    if {$value < $minimum - 1e-9} {
        error "$where: $key $value um is under the least $what of $minimum um"
    }
    set grid [dict get $limits grid]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$where: $key $value um is off the $grid um grid"
    }
}

proc azuta::size::check_number {where key value} {
    if {![azuta::spec::is_number $value]} {
        error "$where: $key '$value' is not a number"
    }
}

proc azuta::size::check_farad {where key value} {
    if {![azuta::spec::is_number $value] || $value <= 0} {
        error "$where: $key '$value' is not a positive capacitance in F"
    }
}

proc azuta::size::check_name {where key value} {
    if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
        error "$where: [join $key] '$value' is not a corner name"
    }
}

# amplifier and comparator, a fixed count of passes
proc azuta::size::with_comparator {corners dir} {
    variable comparator_load
    variable comparator_estimate
    variable passes
    set comparator_load {}
    set record {}
    try {
        for {set pass 1} {$pass <= $passes} {incr pass} {
            set load [dict get [fixed] load comparator]
            set found [search $corners]
            set sizing [dict get $found sizing]
            set work [file join $dir cin]
            dict set sizing comparator [azuta::comparator::size $sizing $work]
            set cin [azuta::comparator::input_capacitance $sizing $work]
            dict set sizing comparator cin $cin
            dict set found sizing $sizing
            set average [dict get $cin average]
            lappend record [list $pass $load $average]
            lassign [current_row $found] corner current
            azuta::progress [format "size pass %d: amplifier at L = %s um with %s finger pairs, %.3g mA at %s, for %.2f fF of comparator; comparator %.2f mV expected sigma, %.3f V headroom at %s, %.2f fF at INP" \
                $pass [dict get $sizing l] [join [lmap index {1 2 3} {dict get $sizing stages $index fingers}] /] \
                $current $corner [expr {$load * 1e15}] [dict get $sizing comparator expected sigma_mv] \
                [dict get $sizing comparator expected headroom_v] $azuta::comparator::headroom_corner [expr {$average * 1e15}]]
            set comparator_load [format %.6g $average]
        }
    } finally {
        set comparator_load {}
    }
    return [dict create found $found passes $record]
}
