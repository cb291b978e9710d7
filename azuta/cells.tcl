namespace eval azuta::cells {
    namespace export options sizes

    # drawing limits of the 5 V devices, um
    variable limits {
        w_min 0.42
        l_min 0.5
        grid  0.005
    }

    # a res_high_po body is drawn 0.16 um shorter than its l, and poly.1a asks for 0.35 um
    variable least {res_seg {l 0.51}}

    # test cells drawn in their leaf cell's folder
    variable folders {res_seg_row3 res_seg}

    variable drawn {inv_pair res_seg res_seg_row3}
    variable memo {}
}

proc azuta::cells::path {cell extension} {
    variable folders
    set folder [expr {[dict exists $folders $cell] ? [dict get $folders $cell] : $cell}]
    return [file join $azuta::root cells $folder $cell.$extension]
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
    set path [path $cell spice]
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
        set minimum [expr {$key eq "l" ? [dict get $limits l_min] : [dict get $limits w_min]}]
        if {[dict exists $least $cell $key]} {
            set minimum [dict get $least $cell $key]
        }
        if {$value < $minimum - 1e-9} {
            set what [expr {$key eq "l" ? "length" : "width"}]
            error "$cell: $what -$key $value um is under the minimum of $minimum um"
        }
        set steps [expr {$value / [dict get $limits grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$cell: -$key $value um is off the [dict get $limits grid] um grid"
        }
    }
    return $params
}
