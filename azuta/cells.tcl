namespace eval azuta::cells {
    namespace export options

    # drawing limits of the 5 V devices, um
    variable limits {
        w_min 0.42
        l_min 0.5
        grid  0.005
    }

    variable defaults {
        inv_pair {wn 1.5 wp 5.8 l 1.0}
    }
}

proc azuta::cells::known {} {
    variable defaults
    return [lsort [dict keys $defaults]]
}

proc azuta::cells::options {cell arguments} {
    variable defaults
    variable limits

    if {![dict exists $defaults $cell]} {
        error "unknown cell '$cell': known cells are [join [known] {, }]"
    }
    set params [dict get $defaults $cell]
    if {[llength $arguments] % 2} {
        error "$cell: options come in pairs (-name value), got '[join $arguments]'"
    }

    foreach {option value} $arguments {
        set key [string range $option 1 end]
        if {[string index $option 0] ne "-" || ![dict exists $params $key]} {
            error "$cell: unknown option '$option': options are [join [lmap k [dict keys $params] {string cat - $k}] {, }]"
        }
        if {![string is double -strict $value]} {
            error "$cell: $option must be a number in um, got '$value'"
        }
        dict set params $key $value
    }

    dict for {key value} $params {
        set least [expr {$key eq "l" ? [dict get $limits l_min] : [dict get $limits w_min]}]
        if {$value < $least - 1e-9} {
            set what [expr {$key eq "l" ? "length" : "width"}]
            error "$cell: $what -$key $value um is under the minimum of $least um"
        }
        set steps [expr {$value / [dict get $limits grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$cell: -$key $value um is off the [dict get $limits grid] um grid"
        }
    }
    return $params
}
