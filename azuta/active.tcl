namespace eval azuta::active {
    variable bench [file join $azuta::root benches pulse.sp]

    # static currents, through the stage and replica headers and the
    # pre-amplifier tails
    variable groups {
        "stage 1" m.xdut.xtia.xh1_*
        "stage 2" m.xdut.xtia.xh2_*
        "stage 3" m.xdut.xtia.xh3_*
        replica m.xdut.xtia.xhq_*
        comparator m.xdut.xcomparator.x?.xpt.*
    }

    # nodes charged from VDD in each clock cycle, with the share of cycles in
    # which they fall and how far: one latch output of the two falls at each
    # decision, and the tail falls from the level it rests at in reset
    variable switched {
        xdut.clkb 1 rail
        xdut.clki 1 rail
        xdut.xcomparator.xa 0.5 rail
        xdut.xcomparator.xb 0.5 rail
        xdut.xcomparator.xa.p 1 rail
        xdut.xcomparator.xb.p 1 rail
        xdut.xcomparator.tail 1 level
    }

    # capacitance at each terminal, summed as the device tables sum the gate
    # and the drain
    variable terminal_capacitances {
        gate {cgg cgso cgdo cgbo}
        drain {cdd cgdo capbd}
        source {css cgso capbs}
    }

    variable clock_source vclk
    variable tolerance 0.1
}

proc azuta::active::includes {netlists} {
    return [azuta::study::includes $netlists active]
}

proc azuta::active::bench_lines {} {
    variable bench
    return [split [string trimright [azuta::read_text $bench "active: no pulse bench $bench"]] \n]
}

# the pulse bench with a header of our own in place of signoff's
proc azuta::active::bench_deck {corner netlists} {
    variable bench
    return [azuta::study::bench_deck $bench $corner $netlists active]
}

# the bench's circuit at its operating point, where its sources sit at their
# time-zero values: EN high, CLK low and no photocurrent
proc azuta::active::op_deck {corner netlists control} {
    set lines [bench_lines]
    set end [lsearch -exact $lines .control]
    if {$end < 0} {
        error "active: the pulse bench has no .control line"
    }
    set deck [list "rx_top awake with the clock low at [dict get $corner name]" {*}[azuta::study::header $corner] \
        {*}[includes $netlists] {*}[lrange $lines 1 $end-1]]
    lappend deck .control "set num_threads=1" op {*}$control .endc .end
    return [join $deck \n]\n
}

proc azuta::active::terminals {listing} {
    return [azuta::spice::mosfets $listing active]
}

proc azuta::active::value {log name} {
    return [azuta::spice::value $log $name active]
}

# devices of each static group
proc azuta::active::members {terminals} {
    variable groups
    set result {}
    foreach {group pattern} $groups {
        set paths [lsearch -all -inline -glob [dict keys $terminals] $pattern]
        if {![llength $paths]} {
            error "active: no device of the $group matches $pattern"
        }
        dict set result $group $paths
    }
    return $result
}

# devices with a terminal on a switched node
proc azuta::active::attached {terminals} {
    variable switched
    set nodes [lmap {node share swing} $switched {set node}]
    set result {}
    dict for {path ends} $terminals {
        foreach terminal {drain gate source} {
            if {[dict get $ends $terminal] in $nodes} {
                lappend result $path
                break
            }
        }
    }
    foreach node $nodes {
        if {![llength [on_node $terminals $node]]} {
            error "active: no device has a terminal on $node"
        }
    }
    return $result
}

proc azuta::active::on_node {terminals node} {
    set result {}
    dict for {path ends} $terminals {
        foreach terminal {drain gate source} {
            if {[dict get $ends $terminal] eq $node} {
                lappend result $path $terminal
            }
        }
    }
    return $result
}

# print lines for the readings of one operating point
proc azuta::active::control {terminals} {
    variable switched
    variable terminal_capacitances
    variable clock_source
    set lines {}
    dict for {group paths} [members $terminals] {
        foreach path $paths {
            lappend lines "print @$path\[id\]"
        }
    }
    set quantities [lsort -unique [concat {*}[dict values $terminal_capacitances]]]
    foreach path [attached $terminals] {
        lappend lines "print [join [lmap quantity $quantities {string cat @ $path \[ $quantity \]}]]"
    }
    foreach {node share swing} $switched {
        lappend lines "print v($node)"
    }
    lappend lines "let clock_v = v(clk)" {echo "clock_v = $&clock_v"} "let rail_v = v(vdd)" {echo "rail_v = $&rail_v"} \
        "let clock_pulse = @$clock_source\[pulse\]" "let clock_hz = 1 / clock_pulse\[6\]" {echo "clock_hz = $&clock_hz"}
    return $lines
}

# static current of each group in A
proc azuta::active::static {log terminals} {
    set result {}
    dict for {group paths} [members $terminals] {
        set sum 0.0
        foreach path $paths {
            set sum [expr {$sum + abs([value $log "@$path\[id\]"])}]
        }
        dict set result $group $sum
    }
    return $result
}

# capacitance of each switched node in F
proc azuta::active::farads {log terminals} {
    variable switched
    variable terminal_capacitances
    set result {}
    foreach {node share swing} $switched {
        set sum 0.0
        foreach {path terminal} [on_node $terminals $node] {
            foreach quantity [dict get $terminal_capacitances $terminal] {
                set sum [expr {$sum + [value $log "@$path\[$quantity\]"]}]
            }
        }
        if {!($sum > 0)} {
            error "active: $node has no capacitance"
        }
        dict set result $node $sum
    }
    return $result
}

# average current that charges the switched nodes from VDD, in A
proc azuta::active::clock_current {farads levels rail hertz} {
    variable switched
    foreach {name number} [list "supply" $rail "clock frequency" $hertz] {
        if {![string is double -strict $number] || !($number > 0)} {
            error "active: the $name '$number' is not a positive number"
        }
    }
    set sum 0.0
    foreach {node share swing} $switched {
        if {![dict exists $farads $node]} {
            error "active: no capacitance for $node"
        }
        switch -- $swing {
            rail {set volts $rail}
            level {
                if {![dict exists $levels $node] || ![string is double -strict [dict get $levels $node]]} {
                    error "active: no level for $node"
                }
                set volts [dict get $levels $node]
            }
            default {error "active: unknown swing '$swing' of $node"}
        }
        set sum [expr {$sum + $share * [dict get $farads $node] * $volts}]
    }
    return [expr {$sum * $hertz}]
}

proc azuta::active::ratio {bench hand} {
    variable tolerance
    foreach {name current} [list bench $bench hand $hand] {
        if {![string is double -strict $current] || !($current > 0)} {
            error "active: the $name current '$current' is not a positive number"
        }
    }
    set ratio [expr {double($bench) / $hand}]
    if {abs($ratio - 1.0) > $tolerance} {
        error "active: the bench reads $bench mA in the dark against $hand mA by hand, a ratio of [format %.3f $ratio]"
    }
    return $ratio
}

# the bench's dark current against the operating point and the clock's charge
proc azuta::active::check {corner netlists dir} {
    variable switched
    file mkdir $dir
    azuta::write_text [file join $dir pulse.sp] [bench_deck $corner $netlists]
    set log [azuta::spice::run_ngspice $dir pulse.sp]
    set bench_ma [value $log dark_ma]

    azuta::write_text [file join $dir listing.sp] [op_deck $corner $netlists {"listing expand"}]
    set terminals [terminals [azuta::spice::run_ngspice $dir listing.sp]]

    azuta::write_text [file join $dir awake.sp] [op_deck $corner $netlists [control $terminals]]
    set log [azuta::spice::run_ngspice $dir awake.sp]
    set rail [value $log rail_v]
    if {[value $log clock_v] > 0.1 * $rail} {
        error "active: CLK is not low at the operating point of the bench"
    }
    set levels {}
    foreach {node share swing} $switched {
        dict set levels $node [value $log "v($node)"]
    }
    set static [static $log $terminals]
    set farads [farads $log $terminals]
    set hertz [value $log clock_hz]
    set clock [clock_current $farads $levels $rail $hertz]

    set static_ma [expr {[tcl::mathop::+ {*}[dict values $static]] * 1e3}]
    set hand_ma [expr {$static_ma + $clock * 1e3}]
    return [dict create bench_ma $bench_ma static $static static_ma $static_ma \
        farads $farads levels $levels hertz $hertz clock_ma [expr {$clock * 1e3}] hand_ma $hand_ma \
        ratio [ratio $bench_ma $hand_ma]]
}
