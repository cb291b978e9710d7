package require csv

namespace eval azuta::threshold {
    variable bench [file join $azuta::root benches thresh.sp]
    variable spread_row thresh_3sigma
    variable shift_bench kickback
    variable shift_figure trip_shift_mv
}

# stages and replica
proc azuta::threshold::stages {sizing corner} {
    set replica [dict get $sizing replica]
    set own [dict replace $sizing l [dict get $replica l]]
    set devices [azuta::predict::stage_devices $own $corner [dict get $replica fingers] \
        [dict get $replica headers] [dict get $replica footers]]
    set network [azuta::predict::network $sizing $corner]
    return [dict create replica [dict get $devices v] devices $devices stages [dict get $network stages]]
}

# dark VOUT less VQ, each stage linearised about its own trip point. IN
# carries no current, so the trip differences drive current through Rf2
# and Rf3 alone
proc azuta::threshold::dark_error {sizing corner} {
    set found [stages $sizing $corner]
    set replica [dict get $found replica]
    lassign [dict get $found stages] one two three
    foreach index {1 2 3} stage [list $one $two $three] {
        set trip($index) [dict get $stage v]
        set gm($index) [dict get $stage gm]
        set go($index) [dict get $stage gds]
        set g($index) [expr {1.0 / [dict get $stage rf]}]
    }

    # node voltages less the trip point of stage 3
    set d1 [expr {$trip(1) - $trip(3)}]
    set d2 [expr {$trip(2) - $trip(3)}]
    set diode [expr {$gm(1) + $go(1)}]
    set a1 [expr {$diode * $d1 / ($diode + $g(2))}]
    set b1 [expr {$g(2) / ($diode + $g(2))}]
    set k3 [expr {($g(3) - $gm(3)) / ($go(3) + $g(3))}]
    set x2 [expr {(($gm(2) + $go(2)) * $d2 - ($gm(2) - $g(2)) * $a1)
        / (($gm(2) - $g(2)) * $b1 + $go(2) + $g(2) + $g(3) - $g(3) * $k3)}]
    set nodes [lmap x [list [expr {$a1 + $b1 * $x2}] $x2 [expr {$k3 * $x2}]] {expr {$trip(3) + $x}}]

    return [dict create replica_v $replica trips [list $trip(1) $trip(2) $trip(3)] nodes $nodes \
        trip_mv [expr {($trip(3) - $replica) * 1e3}] err_mv [expr {([lindex $nodes 2] - $replica) * 1e3}]]
}

proc azuta::threshold::number {value} {
    return [azuta::spec::is_number [string trim $value]]
}

# mean less and plus three sigma
proc azuta::threshold::spread {text} {
    variable spread_row
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "threshold budget: values.csv begins '[lindex $lines 0]', not signoff's header"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[lindex $fields 0] ne $spread_row} {
            continue
        }
        set value [lindex $fields 2]
        if {[llength $fields] != 5 || ![number $value]} {
            error "threshold budget: garbled $spread_row line '$line'"
        }
        lappend values [string trim $value]
    }
    if {![llength $values]} {
        error "threshold budget: values.csv holds no $spread_row value"
    }
    return $values
}

# one figure, printed once
proc azuta::threshold::figure {log name} {
    set values [regexp -all -inline -line "^$name = (.*)$" $log]
    if {[llength $values] != 2 || ![number [lindex $values 1]]} {
        error "no single number for $name"
    }
    return [string trim [lindex $values 1]]
}

# trip shift of each corner
proc azuta::threshold::shifts {logs} {
    variable shift_figure
    if {![dict size $logs]} {
        error "threshold budget: no kickback run log to read"
    }
    set found [dict create]
    dict for {corner path} $logs {
        if {![file isfile $path]} {
            error "threshold budget: no kickback run log $path"
        }
        if {[catch {figure [azuta::read_text $path "no $path"] $shift_figure} value]} {
            error "threshold budget: $path: $value"
        }
        dict set found $corner $value
    }
    return $found
}

# largest by size, with its key
proc azuta::threshold::largest {values} {
    set best ""
    dict for {key value} $values {
        if {$best eq "" || abs($value) > abs([lindex $best 1])} {
            set best [list $key $value]
        }
    }
    return $best
}

# a shift or a spread of either sign counts by its size, because it takes
# the margin from one side of the threshold or the other
proc azuta::threshold::budget {spread shifts comparator_mv margin_mv} {
    foreach {what value} [list "comparator limit" $comparator_mv "threshold margin" $margin_mv] {
        if {![number $value] || !($value > 0)} {
            error "threshold budget: the $what '$value' is not a positive number"
        }
    }
    if {![llength $spread] || ![dict size $shifts]} {
        error "threshold budget: no thresh spread or no trip shift to add"
    }
    set thresh 0.0
    foreach value $spread {
        if {![number $value]} {
            error "threshold budget: the thresh spread '$value' is not a number"
        }
        set thresh [expr {max($thresh, abs($value))}]
    }
    dict for {corner value} $shifts {
        if {![number $value]} {
            error "threshold budget: the trip shift '$value' at $corner is not a number"
        }
    }
    lassign [largest $shifts] corner shift
    set shift [expr {abs($shift)}]
    set sum [expr {$thresh + $comparator_mv + $shift}]
    set result [dict create thresh_mv $thresh comparator_mv $comparator_mv shift_mv $shift \
        shift_corner $corner sum_mv $sum margin_mv $margin_mv]
    if {$sum > $margin_mv} {
        error [format "threshold budget: %.2f mV (thresh 3 sigma %.2f, comparator %g, trip shift %.2f at %s) exceeds the %g mV margin" \
            $sum $thresh $comparator_mv $shift $corner $margin_mv]
    }
    return $result
}

# the margin is the 150 mV by which VREF sits below VQ, which the
# specification splits into the thresh_sys and offset limits
proc azuta::threshold::limits {} {
    set comparator [expr {max(abs([azuta::spec::limit offset min]), abs([azuta::spec::limit offset max]))}]
    return [dict create comparator_mv $comparator margin_mv [expr {[azuta::spec::limit thresh_sys max] + $comparator}]]
}

# what signoff left in its folder
proc azuta::threshold::check {folder corners comparator_mv margin_mv} {
    variable shift_bench
    set values [file join $folder spec values.csv]
    set spread [spread [azuta::read_text $values "threshold budget: no $values; signoff run writes it"]]
    set logs [dict create]
    foreach corner $corners {
        dict set logs $corner [file join $folder spec $shift_bench $corner run.log]
    }
    return [budget $spread [shifts $logs] $comparator_mv $margin_mv]
}

# the thresh bench with a header of our own in place of signoff's
proc azuta::threshold::bench_deck {corner netlists} {
    variable bench
    return [azuta::study::bench_deck $bench $corner $netlists threshold]
}
