namespace eval azuta::cells {
    namespace export options sizes

    # drawing limits of the 5 V devices, um
    variable limits {
        w_min 0.42
        l_min 0.5
        grid  0.005
    }

    variable drawn {inv_pair}
    variable memo {}

    # cells drawn by a script of another name, relative to cells/
    variable scripts {
        ring_strip_p      ring_strip/ring_strip.tcl
        ring_strip_n      ring_strip/ring_strip.tcl
        ring_strip_p_row3 ring_strip/ring_test.tcl
        ring_strip_n_row3 ring_strip/ring_test.tcl
        ring_n_test       ring_strip/ring_test.tcl
        ring_p_inv        ring_strip/ring_test.tcl
        ring_p_inv_flip   ring_strip/ring_test.tcl
    }
    lappend drawn {*}[dict keys $scripts]

    # least sizes other than a transistor's, um
    variable least {
        ring_strip_p {length 0.36 width 0.41}
        ring_strip_n {length 0.36 width 0.41}
    }
}

proc azuta::cells::script {cell} {
    variable scripts
    if {[dict exists $scripts $cell]} {
        return [file join $azuta::root cells [dict get $scripts $cell]]
    }
    return [file join $azuta::root cells $cell $cell.tcl]
}

proc azuta::cells::schematic {cell} {
    return [file join [file dirname [script $cell]] $cell.spice]
}

proc azuta::cells::known {} {
    variable drawn
    return [lsort $drawn]
}

# default sizes from the .subckt line of the cell's schematic
proc azuta::cells::sizes {cell} {
    variable memo
    if {[dict exists $memo $cell]} {
        return [dict get $memo $cell]
    }
    set path [schematic $cell]
    set text [azuta::read_text $path "no schematic $path for cell '$cell'"]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $text -> rest]} {
        error "$path has no .subckt $cell line"
    }
    set result {}
    foreach word [regexp -all -inline {\S+} $rest] {
        if {![string match *=* $word]} continue
        lassign [split $word =] key value
        if {![string is double -strict $value]} {
            error "$path: default $key of $cell is '$value', not a number"
        }
        dict set result [string tolower $key] $value
    }
    dict set memo $cell $result
    return $result
}

proc azuta::cells::options {cell arguments} {
    variable limits
    variable least

    if {$cell ni [known]} {
        error "unknown cell '$cell': known cells are [join [known] {, }]"
    }
    set params [sizes $cell]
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
        if {[dict exists $least $cell $key]} {
            set floor [dict get $least $cell $key]
        } else {
            set floor [expr {$key eq "l" ? [dict get $limits l_min] : [dict get $limits w_min]}]
        }
        if {$value < $floor - 1e-9} {
            set what [expr {$key in {l length} ? "length" : "width"}]
            error "$cell: $what -$key $value um is under the minimum of $floor um"
        }
        set steps [expr {$value / [dict get $limits grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$cell: -$key $value um is off the [dict get $limits grid] um grid"
        }
    }
    return $params
}
