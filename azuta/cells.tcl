namespace eval azuta::cells {
    namespace export options sizes

    # drawing limits of the 5 V devices, um
    variable limits {
        w_min 0.42
        l_min 0.5
        grid  0.005
    }

    variable drawn {inv_pair comp_half}
    variable memo {}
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
    set path [file join $azuta::root cells $cell $cell.spice]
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
        set length [string match l* $key]
        set least [expr {$length ? [dict get $limits l_min] : [dict get $limits w_min]}]
        if {$value < $least - 1e-9} {
            set what [expr {$length ? "length" : "width"}]
            error "$cell: $what -$key $value um is under the minimum of $least um"
        }
        set steps [expr {$value / [dict get $limits grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "$cell: -$key $value um is off the [dict get $limits grid] um grid"
        }
    }
    return $params
}

# drawn cells of a test cell's schematic, each as {name cell sizes}, where
# an instance with sizes is drawn as a cell of its own, cell_instance
proc azuta::cells::parts {path} {
    set text [azuta::read_text $path "no test cell schematic $path"]
    set top [file tail [file rootname $path]]
    set inside 0
    set closed 0
    set parts [dict create]
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $top} {
            set inside 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set closed 1
            break
        }
        if {![string match x* $first]} continue
        set sizes {}
        set nodes {}
        foreach word [lrange $words 1 end] {
            if {[string match *=* $word]} {
                lassign [split $word =] key value
                lappend sizes -[string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set cell [lindex $nodes end]
        if {$cell ni [known]} {
            error "$path: instance [lindex $words 0] is of '$cell', which is not a drawn cell"
        }
        set name $cell
        if {[llength $sizes]} {
            set name ${cell}_[string range $first 1 end]
        }
        dict set parts $name [list $name $cell $sizes]
    }
    if {!$closed} {
        error "$path has no .subckt $top closed by .ends"
    }
    if {![dict size $parts]} {
        error "$path: $top has no instance of a drawn cell"
    }
    return [dict values $parts]
}
