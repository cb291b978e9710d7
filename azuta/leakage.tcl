namespace eval azuta::leakage {
    variable bench [file join $azuta::root benches pd.sp]

    # a device blocks its path when its gate is this close to its source
    # and it holds this much across it
    variable gate_v 0.05
    variable drain_v 0.5

    variable factor 2.0
}

proc azuta::leakage::includes {netlists} {
    return [azuta::study::includes $netlists leakage]
}

# the pd bench with a header of our own in place of signoff's
proc azuta::leakage::bench_deck {corner netlists} {
    variable bench
    return [azuta::study::bench_deck $bench $corner $netlists leakage]
}

# rx_top asleep, with DOUT started at the level that the bench ends at
proc azuta::leakage::sleep_deck {corner netlists dout control} {
    if {$dout ni {0 1}} {
        error "leakage: the latch state '$dout' is neither 0 nor 1"
    }
    set level [expr {$dout ? [dict get $corner vdd] : 0}]
    set lines [list "rx_top asleep at [dict get $corner name]" {*}[azuta::study::header $corner] {*}[includes $netlists]]
    lappend lines "xdut in en clk vref vq vout dout vdd 0 rx_top" "vdd vdd 0 {vdd}" "ven en 0 0" "vclk clk 0 0" \
        "iin 0 in 0" "bref vref 0 v = v(vq) - 0.15"
    lappend lines "* a latch at rest also has its metastable solution" ".nodeset v(dout)=$level"
    lappend lines .control "set num_threads=1" op "let supply_ua = -i(vdd) * 1e6" {echo "supply_ua = $&supply_ua"} \
        "let dout_v = v(dout)" {echo "dout_v = $&dout_v"} {*}$control .endc .end
    return [join $lines \n]\n
}

# mosfets of an expanded listing
proc azuta::leakage::devices {listing} {
    return [dict keys [azuta::spice::mosfets $listing leakage]]
}

proc azuta::leakage::value {log name} {
    return [azuta::spice::value $log $name leakage]
}

# vgs, vds and id of each device, as ngspice prints them
proc azuta::leakage::readings {log paths} {
    set result {}
    foreach path $paths {
        foreach quantity {vgs vds id} {
            dict set result $path $quantity [value $log "@$path\[$quantity\]"]
        }
    }
    return $result
}

# devices that block a path, with their currents in A
proc azuta::leakage::off {readings} {
    variable gate_v
    variable drain_v
    set blocking {}
    dict for {path reading} $readings {
        foreach quantity {vgs vds id} {
            if {![dict exists $reading $quantity] || ![string is double -strict [dict get $reading $quantity]]} {
                error "leakage: $path has no number for $quantity"
            }
        }
        dict with reading {}
        # ngspice gives pfet voltages with the sign of an nfet; a negative
        # vds puts the source at the other end
        set gate [expr {$vds >= 0 ? $vgs : $vgs - $vds}]
        if {$gate < $gate_v && abs($vds) > $drain_v} {
            lappend blocking $path [expr {abs($id)}]
        }
    }
    if {![llength $blocking]} {
        error "leakage: no device blocks a path"
    }
    return $blocking
}

proc azuta::leakage::ratio {bench sum} {
    variable factor
    foreach {name current} [list bench $bench "off devices" $sum] {
        if {![string is double -strict $current] || !($current > 0)} {
            error "leakage: the $name current '$current' is not a positive number"
        }
    }
    set ratio [expr {double($bench) / $sum}]
    if {$ratio > $factor || $ratio < 1.0 / $factor} {
        error "leakage: the bench reads $bench uA against $sum uA for the off devices, a ratio of [format %.3f $ratio]"
    }
    return $ratio
}

# bench figure and op sum at one corner
proc azuta::leakage::check {corner netlists dir} {
    file mkdir $dir
    azuta::write_text [file join $dir pd.sp] [bench_deck $corner $netlists]
    set log [azuta::spice::run_ngspice $dir pd.sp]
    # the run that the sleep op stands for, clock held low after lit decisions
    set bench_ua [value $log ipd_low_lit_ua]

    azuta::write_text [file join $dir listing.sp] [sleep_deck $corner $netlists 1 {"listing expand"}]
    set log [azuta::spice::run_ngspice $dir listing.sp]
    set paths [devices $log]

    set control [lmap path $paths {string cat "print @$path\[vgs\] @$path\[vds\] @$path\[id\]"}]
    azuta::write_text [file join $dir sleep.sp] [sleep_deck $corner $netlists 1 $control]
    set log [azuta::spice::run_ngspice $dir sleep.sp]
    set supply [dict get $corner vdd]
    set dout [value $log dout_v]
    if {$dout < 0.8 * $supply} {
        error "leakage: DOUT settled at $dout V in the sleep op, not at the bench's high state"
    }
    set blocking [off [readings $log $paths]]

    set sum 0.0
    set lines {}
    foreach {path current} $blocking {
        set sum [expr {$sum + $current}]
        lappend lines "$path [format %.4g [expr {$current * 1e6}]]"
    }
    set sum_ua [expr {$sum * 1e6}]
    azuta::write_text [file join $dir off.txt] "[join $lines \n]\n"
    return [dict create bench_ua $bench_ua sum_ua $sum_ua op_ua [value $log supply_ua] devices [expr {[llength $blocking] / 2}] \
        ratio [ratio $bench_ua $sum_ua]]
}
