namespace eval azuta::size {
    variable space {
        lengths {0.5 0.6 0.8 1 1.5 2}
        start {6 4 8}
        fingers_max 30
        segments1 {1 12}
        segments3 {1 10}
        segments2 60
    }

    # design margins over the specification's limits
    variable margins {zt 0.10 bw 0.15 idd 0.10}

    # fixed parts of every candidate
    variable fixed {
        wn 1.5
        switch {header {w 5.8 l 0.5} footer {w 1.5 l 0.5}}
        clamp {w 1.5 l 0.5}
        segment {w 0.69 l 2.0}
        load {source 3e-13 output 5e-14 comparator 1.5e-14}
    }

    # comparator and logic, until the comparator exists
    variable other_current 5e-5

    variable drop 0.05
    variable memo {}
    variable nominal {process tt vdd 3.3 temp 27}
    variable sizing_corner ff_cold_high
}

proc azuta::size::targets {} {
    return [dict create \
        zt [dict get [azuta::spec::bound zt_mid] min] \
        bw [dict get [azuta::spec::bound bw] min] \
        idd [dict get [azuta::spec::bound idd_active] max]]
}

# pmos width for a trip point at vdd/2
proc azuta::size::pmos_width {wn l} {
    variable nominal
    dict with nominal {}
    set half [expr {$vdd / 2.0}]
    set n [azuta::predict::device $process nfet id $l $half $half $temp]
    set p [azuta::predict::device $process pfet id $l $half $half $temp]
    set wp [expr {round($wn * $n / $p / 0.005) * 0.005}]
    return [format %.3f [expr {max($wp, 0.42)}]]
}

proc azuta::size::switch_fingers {sizing fingers corners} {
    variable drop
    variable memo
    set key [list [dict get $sizing l] [dict get $sizing wn] $fingers [dict get $sizing switch] $corners]
    if {[dict exists $memo $key]} {
        return [dict get $memo $key]
    }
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
    dict set memo $key [list $headers $footers]
    return [list $headers $footers]
}

proc azuta::size::candidate {l wp fingers segments corners} {
    variable fixed
    variable space
    set sizing [dict merge $fixed [dict create l $l wp $wp]]
    set stages {}
    foreach index {1 2 3} count $fingers rf [list [lindex $segments 0] [dict get $space segments2] [lindex $segments 1]] {
        lassign [switch_fingers $sizing $count $corners] headers footers
        dict set stages $index [dict create fingers $count segments $rf headers $headers footers $footers]
    }
    dict set sizing stages $stages
    lassign [switch_fingers $sizing 1 $corners] headers footers
    dict set sizing replica [dict create fingers 1 l $l headers $headers footers $footers]
    return $sizing
}

# margin of each row at each corner, the least first; the bandwidth is
# computed only where every cheaper row holds, and stops at its first miss
proc azuta::size::margins {sizing corners targets {complete 0}} {
    variable other_current
    set rows {}
    set networks {}
    foreach corner $corners {
        set name [dict get $corner name]
        set network [azuta::predict::network $sizing $corner]
        dict set networks $name $network
        set zt [azuta::predict::magnitude $network $azuta::predict::f_low]
        lappend rows [list zt_mid $name $zt [expr {$zt / [limit zt_mid $targets] - 1}]]
        set idd [expr {([azuta::predict::quiescent $sizing $corner $network] + $other_current) * 1e3}]
        lappend rows [list idd_active $name $idd [expr {1 - $idd / [limit idd_active $targets]}]]
    }
    if {!$complete && [lindex [worst $rows] 3] < 0} {
        return [worst_first $rows]
    }
    dict for {name network} $networks {
        set bw [expr {[azuta::predict::bandwidth $network] / 1e6}]
        set margin [expr {$bw / [limit bw $targets] - 1}]
        lappend rows [list bw $name $bw $margin]
        if {!$complete && $margin < 0} break
    }
    return [worst_first $rows]
}

proc azuta::size::worst_first {rows} {
    return [lsort -real -increasing -index 3 $rows]
}

proc azuta::size::worst {rows} {
    return [lindex [worst_first $rows] 0]
}

proc azuta::size::least_zt {sizing corners targets} {
    set least {}
    foreach corner $corners {
        set zt [azuta::predict::magnitude [azuta::predict::network $sizing $corner] $azuta::predict::f_low]
        if {$least eq "" || $zt < $least} {
            set least $zt
        }
    }
    return $least
}

# feedback segments for fixed fingers: for each rf1 the least rf3 that
# meets the transimpedance, then the bandwidth and current
proc azuta::size::tune {l wp fingers corners targets} {
    variable space
    lassign [dict get $space segments1] low1 high1
    lassign [dict get $space segments3] low3 high3
    set need [limit zt_mid $targets]
    set best {}
    for {set s1 $low1} {$s1 <= $high1} {incr s1} {
        set low $low3
        set high $high3
        if {[least_zt [candidate $l $wp $fingers [list $s1 $high] $corners] $corners $targets] < $need} {
            set s3 $high
        } else {
            while {$low < $high} {
                set middle [expr {($low + $high) / 2}]
                if {[least_zt [candidate $l $wp $fingers [list $s1 $middle] $corners] $corners $targets] >= $need} {
                    set high $middle
                } else {
                    set low [expr {$middle + 1}]
                }
            }
            set s3 $low
        }
        set sizing [candidate $l $wp $fingers [list $s1 $s3] $corners]
        set rows [margins $sizing $corners $targets]
        set found [dict create sizing $sizing rows $rows worst [worst $rows]]
        if {$best eq "" || [better $found $best]} {
            set best $found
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

# current at ff_cold_high, or the greatest where that corner is not searched
proc azuta::size::current_at {found} {
    variable sizing_corner
    set greatest {}
    foreach row [dict get $found rows] {
        lassign $row name corner value
        if {$name ne "idd_active"} continue
        if {$corner eq $sizing_corner} {
            return $value
        }
        if {$greatest eq "" || $value > $greatest} {
            set greatest $value
        }
    }
    if {$greatest eq ""} {
        error "no current row in the candidate"
    }
    return $greatest
}

# least current first, then the larger margin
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

# grow from the start until feasible, then drop fingers while it stays so
proc azuta::size::descend {l corners targets} {
    variable space
    variable fixed
    set wp [pmos_width [dict get $fixed wn] $l]
    set fingers [dict get $space start]
    set limit [dict get $space fingers_max]
    set found [tune $l $wp $fingers $corners $targets]
    set best_infeasible $found
    while {![feasible $found]} {
        if {[tcl::mathfunc::max {*}$fingers] >= $limit} {
            return [dict create feasible 0 found $best_infeasible]
        }
        set fingers [lmap n $fingers {expr {min($n + max(1, $n / 4), $limit)}}]
        set found [tune $l $wp $fingers $corners $targets]
        if {[better $found $best_infeasible]} {
            set best_infeasible $found
        }
    }

    while 1 {
        set moves {}
        foreach index {0 1 2} {
            if {[lindex $fingers $index] <= 1} continue
            set trial [lreplace $fingers $index $index [expr {[lindex $fingers $index] - 1}]]
            set next [tune $l $wp $trial $corners $targets]
            if {[feasible $next]} {
                lappend moves $next
            }
        }
        if {![llength $moves]} break
        set found [least_current $moves]
        set fingers [lmap index {1 2 3} {dict get $found sizing stages $index fingers}]
    }
    return [dict create feasible 1 found $found]
}

proc azuta::size::search {corners {targets {}}} {
    variable space
    if {$targets eq ""} {
        set targets [targets]
    }
    set feasible {}
    set infeasible {}
    foreach l [dict get $space lengths] {
        set result [descend $l $corners $targets]
        if {[dict get $result feasible]} {
            lappend feasible [dict get $result found]
        } else {
            lappend infeasible [dict get $result found]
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
    set unit [dict get {zt_mid ohm bw MHz idd_active mA} $row]
    error "infeasible: row $row at corner $corner, best [format %.4g $value] $unit\
        (limit [format %.4g [limit $row $targets]] $unit with the design margin)"
}

# a row's limit with the design margin
proc azuta::size::limit {row targets} {
    variable margins
    switch -- $row {
        zt_mid {return [expr {[dict get $targets zt] * (1 + [dict get $margins zt])}]}
        bw {return [expr {[dict get $targets bw] * (1 + [dict get $margins bw])}]}
        idd_active {return [expr {[dict get $targets idd] * (1 - [dict get $margins idd])}]}
    }
    error "no limit for row $row"
}

proc azuta::size::write {found dir} {
    file mkdir $dir
    set sizing [dict get $found sizing]
    set fd [open [file join $dir sizing.tcl] w]
    puts $fd "# generated by bin/azuta size from signoff/receiver.limits.toml and build/gmid"
    dict for {key value} $sizing {
        puts $fd [list $key $value]
    }
    close $fd

    set table {}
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
    lappend lines "" "Margins are over the limit with the design margin (transimpedance 10% and bandwidth 15% above, current 10% below)." ""
    lappend lines "| corner | zt_mid (ohm) | margin | bw (MHz) | margin | idd_active (mA) | margin |" "|---|---|---|---|---|---|---|"
    foreach row [dict get $found rows] {
        lassign $row name corner value margin
        dict set table $corner $name [format "%.4g | %+.1f%%" $value [expr {100 * $margin}]]
    }
    foreach corner [azuta::spec::corners] {
        if {![dict exists $table $corner]} continue
        set cells [lmap name {zt_mid bw idd_active} {
            expr {[dict exists $table $corner $name] ? [dict get $table $corner $name] : "not computed | "}
        }]
        lappend lines "| $corner | [join $cells { | }] |"
    }
    set fd [open [file join $dir sizing.md] w]
    puts $fd [join $lines \n]
    close $fd
}

proc azuta::size::from_file {path} {
    set text [azuta::read_text $path "no sizing $path: make size writes it"]
    set sizing {}
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[catch {lassign $line key value}] || [llength $line] != 2} {
            error "$path: garbled line '$line'"
        }
        dict set sizing $key $value
    }
    foreach key {l wn wp stages switch clamp replica segment load} {
        if {![dict exists $sizing $key]} {
            error "$path: no $key"
        }
    }
    return $sizing
}
