namespace eval azuta::equations {
    namespace export closed_loop_gain output_resistance feedback_output_resistance peak_swing
}

# check and bind arguments in the caller
proc azuta::equations::inputs {name names values {ceilings {}}} {
    if {[llength $values] < [llength $names]} {
        error "$name: missing argument [lindex $names [llength $values]], expects $names"
    }
    if {[llength $values] > [llength $names]} {
        error "$name: too many arguments, expects $names"
    }

    foreach argument $names value $values {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name: $argument must be a positive number, got '$value'"
        }
        if {$value == Inf} {
            error "$name: $argument must be finite, got '$value'"
        }
        if {[dict exists $ceilings $argument] && $value > [dict get $ceilings $argument]} {
            error "$name: $argument must not exceed [dict get $ceilings $argument], got '$value'"
        }
        upvar 1 $argument bound
        set bound $value
    }
}

# ideal shunt feedback, ohm
proc azuta::equations::closed_loop_gain {args} {
    inputs closed_loop_gain {rf} $args
    return [expr {-double($rf)}]
}

# r_o5 || r_o6 of the third stage, ohm
proc azuta::equations::output_resistance {args} {
    inputs output_resistance {va_per_um l_um id} $args
    return [expr {$va_per_um * $l_um / (2.0 * $id)}]
}

proc azuta::equations::feedback_output_resistance {args} {
    inputs feedback_output_resistance {ro a0 beta} $args {beta 1}
    return [expr {$ro / (1.0 + $a0 * $beta)}]
}

# volt, from ampere and ohm
proc azuta::equations::peak_swing {args} {
    inputs peak_swing {imax factor zt} $args {factor 1}
    return [expr {$imax * $factor * $zt}]
}
